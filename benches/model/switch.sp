model switch: bootstrap and top switch resistance on the drawn core, main device alone at two gate drives

.option num_threads=1

vsupply vdd 0 {vdd}
vcommon vcm 0 {vcm}

* phase drive, top and bootstrap switches together
vclock clock 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
xdrive1_n clock_b clock 0 0 sg13_lv_nmos w=1u l=0.13u
xdrive1_p clock_b clock vdd vdd sg13_lv_pmos w=2u l=0.13u
xdrive2_n phi1 clock_b 0 0 sg13_lv_nmos w=2u l=0.13u
xdrive2_p phi1 clock_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xdrive3_n phi1e clock_b 0 0 sg13_lv_nmos w=1u l=0.13u
xdrive3_p phi1e clock_b vdd vdd sg13_lv_pmos w=2u l=0.13u

* hold switch open
vphi2 phi2 0 0
vphi2b phi2b 0 {vdd}

* one input level a bootstrap switch, output held 10 mV below
.param delta=10m
vsource1 source1 0 0.3
vsource2 source2 0 0.375
vsource3 source3 0 0.45
vsource4 source4 0 0.525
vsource5 source5 0 0.6
vsource6 source6 0 0.675
vsource7 source7 0 0.75
vsource8 source8 0 0.825
vsource9 source9 0 0.9
rsource1 source1 in1 50
rsource2 source2 in2 50
rsource3 source3 in3 50
rsource4 source4 in4 50
rsource5 source5 in5 50
rsource6 source6 in6 50
rsource7 source7 in7 50
rsource8 source8 in8 50
rsource9 source9 in9 50
vout1 out1 0 {0.3-delta}
vout2 out2 0 {0.375-delta}
vout3 out3 0 {0.45-delta}
vout4 out4 0 {0.525-delta}
vout5 out5 0 {0.6-delta}
vout6 out6 0 {0.675-delta}
vout7 out7 0 {0.75-delta}
vout8 out8 0 {0.825-delta}
vout9 out9 0 {0.9-delta}

* top plates tied to vcm, except the pair of xcore5 that measures the top switch
vtopp topp 0 {vcm-delta}
vtopn topn 0 {vcm+delta}
xcore1 in1 in2 vcm phi1e phi1 phi2 phi2b out1 out2 vcm vcm vdd 0 th_core
xcore2 in3 in4 vcm phi1e phi1 phi2 phi2b out3 out4 vcm vcm vdd 0 th_core
xcore3 in5 in6 vcm phi1e phi1 phi2 phi2b out5 out6 vcm vcm vdd 0 th_core
xcore4 in7 in8 vcm phi1e phi1 phi2 phi2b out7 out8 vcm vcm vdd 0 th_core
vspare spare 0 0.6
rspare spare in_spare 50
vout_spare out_spare 0 {0.6-delta}
xcore5 in9 in_spare vcm phi1e phi1 phi2 phi2b out9 out_spare topp topn vdd 0 th_core

* main device alone, gate a fixed share of vdd above its input, swept over the inputs
.param drive_low=0.89
.param drive_high=0.96
.csparam drive_low = {drive_low}
.csparam drive_high = {drive_high}
vsweep sweep 0 0.6
vbody_in body_in sweep 0
ebody_out body_out 0 sweep 0 1
vbody_drop body_out body_source {delta}
elow_gate low_gate sweep vdd 0 {drive_low}
ehigh_gate high_gate sweep vdd 0 {drive_high}
xmain_low body_in low_gate body_low_source 0 sg13_lv_nmos w=40u l=0.13u ng=8
xmain_high body_in high_gate body_high_source 0 sg13_lv_nmos w=40u l=0.13u ng=8
vlow_sense body_low_source body_source 0
vhigh_sense body_high_source body_source 0

.control
tran 20p 85n 0 100p uic

* read late in the second track phase; each measure gets its own name, since a failed one keeps its old value
let delta = 10m
let index = 1
foreach level 0.3 0.375 0.45 0.525 0.6 0.675 0.75 0.825 0.9
  meas tran vin$&index find v(in$&index) at=84n
  meas tran iout$&index find i(vout$&index) at=84n
  let vin = vin$&index
  let ron = (vin - $level + delta) / iout$&index
  echo "ron_ohm_$&index = $&ron"
  echo "vin_v_$&index = $&vin"
  let index = index + 1
end
meas tran gate1 find v(xcore1.xbsp_gate) at=84n
meas tran gate2 find v(xcore1.xbsn_gate) at=84n
meas tran gate3 find v(xcore2.xbsp_gate) at=84n
meas tran gate4 find v(xcore2.xbsn_gate) at=84n
meas tran gate5 find v(xcore3.xbsp_gate) at=84n
meas tran gate6 find v(xcore3.xbsn_gate) at=84n
meas tran gate7 find v(xcore4.xbsp_gate) at=84n
meas tran gate8 find v(xcore4.xbsn_gate) at=84n
meas tran gate9 find v(xcore5.xbsp_gate) at=84n
let index = 1
foreach gate gate1 gate2 gate3 gate4 gate5 gate6 gate7 gate8 gate9
  let value = $gate
  echo "gate_v_$&index = $&value"
  let index = index + 1
end
meas tran top_current find i(vtopp) at=84n
let top_ron = delta / top_current
echo "top_ron_ohm = $&top_ron"

dc vsweep 0.3 0.9 0.075
let delta = 10m
let low_ohm = delta / i(vlow_sense)
let high_ohm = delta / i(vhigh_sense)
let index = 0
while index < length(low_ohm)
  let low = low_ohm[index]
  let high = high_ohm[index]
  let point = index + 1
  let input = v(sweep)[index]
  echo "main_level_v_$&point = $&input"
  echo "main_low_ohm_$&point = $&low"
  echo "main_high_ohm_$&point = $&high"
  let index = index + 1
end
echo "drive_low = $&drive_low"
echo "drive_high = $&drive_high"
.endc

.end
