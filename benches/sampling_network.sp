* sampling network: clock_gen, th_core, the capacitors, the comparator and the off wake switch
* th_ctrl's clock gate (nand2 and inverter) drives clk_run with its enable latched high, as once
* READY has risen; the rest of th_ctrl only runs the wake and holds no sample, so it is left out

vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 50
rclk clk_src clk 50
rinp inp_src inp 50
rinn inn_src inn 50

* clock gate of th_ctrl, enable high and pd_force low
xgate clk_gate clk vdd vdd 0 sg13g2_nand2_1
xrun clk_run clk_gate vdd 0 sg13g2_inv_1
xclock clk_run 0 phi1e phi1 phi2 phi2b vdd 0 clock_gen

xcore inp inn vcm phi1e phi1 phi2 phi2b bp bn topp topn vdd 0 th_core
xcaps bp bn topp topn 0 sample_caps
xwake bp bn topp topn vcm 0 vdd 0 vdd 0 wake_switch
xcmp topp topn 0 vdd 0 cmp_input

* wire loads of the macro's top level
cw_clk_run clk_run 0 5f
cw_phi1e phi1e 0 5f
cw_phi1 phi1 0 5f
cw_phi2 phi2 0 5f
cw_phi2b phi2b 0 5f
cw_bp bp 0 5f
cw_bn bn 0 5f
cw_topp topp 0 4f
cw_topn topn 0 4f

* Sample markers for the reader, which counts samples from PD falling and READY rising. The
* boost capacitors charge in the first hold phases, so the record starts two periods later.
vpd pd 0 pwl(0 {vdd} 12.45n {vdd} 12.55n 0)
vready ready 0 pwl(0 0 112.45n 0 112.55n {vdd})
