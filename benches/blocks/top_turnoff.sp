top-plate switch turn-off at the sampling edge

.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* phase drive as clock_gen drives phi1e, track from 10 to 35 ns
vclock clock 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
Xdrive1_n clock_b clock 0 0 sg13_lv_nmos w=1u l=0.13u
Xdrive1_p clock_b clock vdd vdd sg13_lv_pmos w=2u l=0.13u
Xdrive2_n phi clock_b 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
Xdrive2_p phi clock_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xphase_wire phi 0 cap_cmim w=2.5u l=2.5u ; 10 fF of phase wire

* vcm through its source impedance
vcommon common 0 {vcm}
rcommon common vcm_in 50
Xswitch topp topn vcm_in phi vdd 0 top_switch

* each top plate on 2.2 pF to a bottom plate driven from vcm through 50 ohm
Xsample_p topp bottom_p cap_cmim w=38.3u l=38.3u
rsource_p source bottom_p 50
Xsample_n topn bottom_n cap_cmim w=38.3u l=38.3u
rsource_n source bottom_n 50
vsource source 0 {vcm}

.tran 10p 40n 0 20p uic
.csparam threshold={0.9*vdd}
.csparam supply={vdd}

.control
run

* sampling edge, phi1e through 90 % of vdd, and the gate 0.3 ns later
meas tran t_edge when v(phi)=threshold fall=1 td=30n
let gate_above = v(xswitch.gate)-v(vcm_in)
let t_off = t_edge+0.3n
meas tran gate_off_v find gate_above at=$&t_off

* terminal voltages of the pass, charge and cascode devices over the turn-off
let boost = v(xswitch.boost)
let gate = v(xswitch.gate)
let pass_v = max(abs(boost-gate),max(abs(boost-v(xswitch.pass_gate)),abs(v(xswitch.pass_gate)-gate)))
let charge_v = max(abs(boost-gate),max(abs(boost-v(vdd)),abs(v(vdd)-gate)))
let cascode_v = max(abs(gate-v(xswitch.discharge)),max(abs(v(vdd)-v(xswitch.discharge)),abs(gate-v(vdd))))
meas tran pass_max_v max pass_v from=34.5n to=40n
meas tran charge_max_v max charge_v from=34.5n to=40n
meas tran cascode_max_v max cascode_v from=34.5n to=40n
let turnoff_max_v = max(pass_max_v,max(charge_max_v,cascode_max_v))
print turnoff_max_v

* boost late in track
let boost_ratio_v = gate_above/supply
meas tran boost_ratio find boost_ratio_v at=34n
.endc

.end
