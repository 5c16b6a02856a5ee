.subckt sulfur_hold inp inn vcm clk pd topp topn ready vdd vss

xctrl clk pd clk_run pd_force wake_short wake_short_b wake_tie ready vdd vss th_ctrl
xclock clk_run pd_force phi1e phi1 phi2 phi2b vdd vss clock_gen
xcore inp inn vcm phi1e phi1 phi2 phi2b bp bn topp topn vdd vss th_core
xcaps bp bn topp topn vss sample_caps
xwake bp bn topp topn vcm wake_short wake_short_b wake_tie vdd vss wake_switch

* comparator held in reset
xcmp topp topn vss vdd vss cmp_input

* wire loads, estimated from the floorplan
cw_clk_run clk_run vss 5f ; 40 um of metal2 to clock_gen
cw_pd_force pd_force vss 5f ; 40 um of metal2 to clock_gen
cw_phi1e phi1e vss 5f ; 40 um of metal2 from clock_gen to the pin of th_core, whose extraction holds the rest
cw_phi1 phi1 vss 5f ; 40 um of metal2 from clock_gen to the pin of th_core, whose extraction holds the rest
cw_phi2 phi2 vss 5f ; 40 um to the hold switch on the axis
cw_phi2b phi2b vss 5f ; 40 um to the hold switch on the axis
cw_bp bp vss 5f ; bottom-plate strap from the switch to the capacitor
cw_bn bn vss 5f ; bottom-plate strap from the switch to the capacitor
cw_topp topp vss 3f ; top-plate route to the comparator
cw_topn topn vss 3f ; top-plate route to the comparator
cw_wake_short wake_short vss 5f ; 40 um of metal2 to the wake switch
cw_wake_short_b wake_short_b vss 5f ; 40 um of metal2 to the wake switch
cw_wake_tie wake_tie vss 5f ; 40 um of metal2 to the wake switch
cw_wake_topp topp vss 1f ; 10 um tap from the capacitor edge to the wake switch
cw_wake_topn topn vss 1f ; 10 um tap from the capacitor edge to the wake switch

.ends
