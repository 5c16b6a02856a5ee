bootstrap switch turn-off and input steps in track

.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* phase drive, track 10 to 30 ns and 50 to 70 ns
vclock clock 0 pulse(0 {vdd} 10n 100p 100p 19.9n 40n)
Xdrive1_n clock_b clock 0 0 sg13_lv_nmos w=1u l=0.13u
Xdrive1_p clock_b clock vdd vdd sg13_lv_pmos w=2u l=0.13u
Xdrive2_n phi clock_b 0 0 sg13_lv_nmos w=1u l=0.13u
Xdrive2_p phi clock_b vdd vdd sg13_lv_pmos w=2u l=0.13u
Xphase_load phi 0 cap_cmim w=3.6u l=3.6u ; rest of the 30 fF phase net

* input at 0.9 V, stepped down and back up during the second track phase
vsource source 0 pwl(0 0.9 56n 0.9 56.1n 0.3 63n 0.3 63.1n 0.9)
rsource source in 50
vother other 0 0.6
Xswitch in other out phi vdd 0 bootstrap_switch
Xsample out 0 cap_cmim w=36.5u l=36.5u

* the boost capacitor is charged in the first hold phase
.tran 10p 80n 0 50p uic

* turn-off at 30 ns
.meas tran gate_low_s trig v(phi) val='vdd/2' td=25n fall=1 targ v(xswitch.gate) val=0.3 td=25n fall=1
.meas tran gate_low_ns param='gate_low_s*1e9'
.meas tran cascode_vds_max max par('v(xswitch.gate)-v(xswitch.discharge)') from=29.5n to=40n

* steps, gate against each side of the main device
.meas tran gate_in_max max par('v(xswitch.gate)-v(in)') from=55n to=69n
.meas tran gate_out_max max par('v(xswitch.gate)-v(out)') from=55n to=69n
.meas tran gate_lag_vgd_max param='max(gate_in_max,gate_out_max)'
.meas tran link_vgs_max max par('v(xswitch.link_gate)-min(v(in),v(xswitch.bottom))') from=55n to=69n

.end
