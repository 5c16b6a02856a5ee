* core ron: bootstrap switch on-resistance and boost efficiency of the drawn core, extracted

vsupply vdd 0 {vdd}
vcommon vcm 0 {vcm}

* phase drive
vclock clock 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
xdrive1_n clock_b clock 0 0 sg13_lv_nmos w=1u l=0.13u
xdrive1_p clock_b clock vdd vdd sg13_lv_pmos w=2u l=0.13u
xdrive2_n phi1 clock_b 0 0 sg13_lv_nmos w=2u l=0.13u
xdrive2_p phi1 clock_b vdd vdd sg13_lv_pmos w=4u l=0.13u

* top and hold switches held open
vphi1e phi1e 0 0
vphi2 phi2 0 0
vphi2b phi2b 0 {vdd}

* one input level a switch, output held 10 mV below the input
.param delta=10m
vsource3 source3 0 0.3
vsource4 source4 0 0.4
vsource5 source5 0 0.5
vsource6 source6 0 0.6
vsource7 source7 0 0.7
vsource8 source8 0 0.8
vsource9 source9 0 0.9
vspare spare 0 0.6
rsource3 source3 in3 50
rsource4 source4 in4 50
rsource5 source5 in5 50
rsource6 source6 in6 50
rsource7 source7 in7 50
rsource8 source8 in8 50
rsource9 source9 in9 50
rspare spare in_spare 50
xcore1 in3 in4 vcm phi1e phi1 phi2 phi2b out3 out4 vcm vcm vdd 0 th_core
xcore2 in5 in6 vcm phi1e phi1 phi2 phi2b out5 out6 vcm vcm vdd 0 th_core
xcore3 in7 in8 vcm phi1e phi1 phi2 phi2b out7 out8 vcm vcm vdd 0 th_core
xcore4 in9 in_spare vcm phi1e phi1 phi2 phi2b out9 out_spare vcm vcm vdd 0 th_core
vout3 out3 0 {0.3-delta}
vout4 out4 0 {0.4-delta}
vout5 out5 0 {0.5-delta}
vout6 out6 0 {0.6-delta}
vout7 out7 0 {0.7-delta}
vout8 out8 0 {0.8-delta}
vout9 out9 0 {0.9-delta}
vout_spare out_spare 0 {0.6-delta}

.tran 20p 85n 0 100p uic

* read late in the second track phase
* each value is found on its own, since a par() source divided by a current stalls the step
.meas tran vin3 find v(in3) at=84n
.meas tran iout3 find i(vout3) at=84n
.meas tran ron3 param='(vin3-0.3+delta)/iout3'
.meas tran vin4 find v(in4) at=84n
.meas tran iout4 find i(vout4) at=84n
.meas tran ron4 param='(vin4-0.4+delta)/iout4'
.meas tran vin5 find v(in5) at=84n
.meas tran iout5 find i(vout5) at=84n
.meas tran ron5 param='(vin5-0.5+delta)/iout5'
.meas tran vin6 find v(in6) at=84n
.meas tran iout6 find i(vout6) at=84n
.meas tran ron6 param='(vin6-0.6+delta)/iout6'
.meas tran vin7 find v(in7) at=84n
.meas tran iout7 find i(vout7) at=84n
.meas tran ron7 param='(vin7-0.7+delta)/iout7'
.meas tran vin8 find v(in8) at=84n
.meas tran iout8 find i(vout8) at=84n
.meas tran ron8 param='(vin8-0.8+delta)/iout8'
.meas tran vin9 find v(in9) at=84n
.meas tran iout9 find i(vout9) at=84n
.meas tran ron9 param='(vin9-0.9+delta)/iout9'
.meas tran vgate find v(xcore2.xbsn_gate) at=84n
.meas tran boost_efficiency param='(vgate-vin6)/vdd'
.meas tran ron_max_ohm param='max(max(max(ron3,ron4),max(ron5,ron6)),max(max(ron7,ron8),ron9))'
.meas tran ron_min_ohm param='min(min(min(ron3,ron4),min(ron5,ron6)),min(min(ron7,ron8),ron9))'
.meas tran ron_mean_ohm param='(ron3+ron4+ron5+ron6+ron7+ron8+ron9)/7'
.meas tran ron_spread_pct param='100*max(ron_max_ohm-ron_mean_ohm,ron_mean_ohm-ron_min_ohm)/ron_mean_ohm'

.end
