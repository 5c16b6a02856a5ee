.subckt cmp_input inp inn clkc vdd vss

* input pair
xip drainn inp tail vss sg13_lv_nmos w=8u l=0.13u ng=2 ; gmid_nmos_tt, gm/id 11.4 at 16 uA/um, so 1.4 mS a side at 130 uA and 4.9 nV/rtHz input-referred
xin drainp inn tail vss sg13_lv_nmos w=8u l=0.13u ng=2 ; matched to xip

* tail
xtail tail clkc vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ; 260 uA at tt, 210 uA slow, 110 uA cold, drains at vdd and inputs at 0.6 V

* reset
xresetp drainp clkc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; drains to vdd in reset
xresetn drainn clkc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; mirror of xresetp
xresett tail clkc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; source held at vdd in reset, so the pair stays depleted and its gate capacitance moves 0.5 fF over 0.3 to 0.9 V

* latch load
cdrainp drainp vss 10f ; estimated latch input and wire
cdrainn drainn vss 10f ; estimated latch input and wire

.ends cmp_input
