top-plate switch on-resistance and boost

.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* phase drive
vclock clock 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
Xdrive1_n clock_b clock 0 0 sg13_lv_nmos w=1u l=0.13u
Xdrive1_p clock_b clock vdd vdd sg13_lv_pmos w=2u l=0.13u
Xdrive2_n phi clock_b 0 0 sg13_lv_nmos w=1u l=0.13u
Xdrive2_p phi clock_b vdd vdd sg13_lv_pmos w=2u l=0.13u
Xphase_load phi 0 cap_cmim w=3.6u l=3.6u ; rest of the 30 fF phase net

* vcm through its source impedance, top plate held 10 mV below
vcommon common 0 {vcm}
rcommon common vcm_in 50
Xswitch top top_other vcm_in phi vdd 0 top_switch
vtop top 0 {vcm-10m}
vtop_other top_other 0 {vcm+10m}

.tran 20p 85n 0 100p uic

.meas tran top_ron_ohm find par('(v(vcm_in)-v(top))/i(vtop)') at=84n
.meas tran top_boost_v find par('v(xswitch.gate)-v(vcm_in)') at=84n

.end
