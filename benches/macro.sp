* supply and common mode through their source impedance
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 50

* clock, power-down and inputs arrive through 50 ohm
rclk clk_src clk 50
rpd pd_src pd 50
rinp inp_src inp 50
rinn inn_src inn 50

xdut inp inn vcm clk pd topp topn ready vdd 0 sulfur_hold
cready ready 0 10f
