bootstrap switch on-resistance against input

.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* phase drive
vclock clock 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
Xdrive1_n clock_b clock 0 0 sg13_lv_nmos w=1u l=0.13u
Xdrive1_p clock_b clock vdd vdd sg13_lv_pmos w=2u l=0.13u
Xdrive2_n phi clock_b 0 0 sg13_lv_nmos w=1u l=0.13u
Xdrive2_p phi clock_b vdd vdd sg13_lv_pmos w=2u l=0.13u
Xphase_load phi 0 cap_cmim w=3.6u l=3.6u ; rest of the 30 fF phase net

* one switch per input level, output held 10 mV below the input
.param delta=10m
* the dummies' input at mid-scale
vother other 0 0.6

vsource3 source3 0 0.3
vsource4 source4 0 0.4
vsource5 source5 0 0.5
vsource6 source6 0 0.6
vsource7 source7 0 0.7
vsource8 source8 0 0.8
vsource9 source9 0 0.9
rsource3 source3 in3 50
rsource4 source4 in4 50
rsource5 source5 in5 50
rsource6 source6 in6 50
rsource7 source7 in7 50
rsource8 source8 in8 50
rsource9 source9 in9 50
Xswitch3 in3 other out3 phi vdd 0 bootstrap_switch
Xswitch4 in4 other out4 phi vdd 0 bootstrap_switch
Xswitch5 in5 other out5 phi vdd 0 bootstrap_switch
Xswitch6 in6 other out6 phi vdd 0 bootstrap_switch
Xswitch7 in7 other out7 phi vdd 0 bootstrap_switch
Xswitch8 in8 other out8 phi vdd 0 bootstrap_switch
Xswitch9 in9 other out9 phi vdd 0 bootstrap_switch
vout3 out3 0 {0.3-delta}
vout4 out4 0 {0.4-delta}
vout5 out5 0 {0.5-delta}
vout6 out6 0 {0.6-delta}
vout7 out7 0 {0.7-delta}
vout8 out8 0 {0.8-delta}
vout9 out9 0 {0.9-delta}

.tran 20p 85n 0 100p uic

* read late in the second track phase
.meas tran ron3 find par('(v(in3)-v(out3))/i(vout3)') at=84n
.meas tran ron4 find par('(v(in4)-v(out4))/i(vout4)') at=84n
.meas tran ron5 find par('(v(in5)-v(out5))/i(vout5)') at=84n
.meas tran ron6 find par('(v(in6)-v(out6))/i(vout6)') at=84n
.meas tran ron7 find par('(v(in7)-v(out7))/i(vout7)') at=84n
.meas tran ron8 find par('(v(in8)-v(out8))/i(vout8)') at=84n
.meas tran ron9 find par('(v(in9)-v(out9))/i(vout9)') at=84n
.meas tran boost_efficiency find par('(v(xswitch6.gate)-v(in6))/v(vdd)') at=84n
.meas tran ron_max_ohm param='max(max(max(ron3,ron4),max(ron5,ron6)),max(max(ron7,ron8),ron9))'
.meas tran ron_min_ohm param='min(min(min(ron3,ron4),min(ron5,ron6)),min(min(ron7,ron8),ron9))'
.meas tran ron_mean_ohm param='(ron3+ron4+ron5+ron6+ron7+ron8+ron9)/7'
.meas tran ron_spread_pct param='100*max(ron_max_ohm-ron_mean_ohm,ron_mean_ohm-ron_min_ohm)/ron_mean_ohm'

.end
