* stress: every device terminal over wake, input steps in track, a full-scale sine and pd entries
.include cells/sulfur_hold.sp
.include benches/macro.sp

vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)

* pd falls at 212.5 ns, rises in track at 812.5 ns, falls at 912.5 ns, rises in hold at 1087.5 ns
vpd pd_src 0 pwl(0 {vdd} 212.45n {vdd} 212.55n 0 812.45n 0 812.55n {vdd}
+ 912.45n {vdd} 912.55n 0 1087.45n 0 1087.55n {vdd})

* full scale moved while pd is high, steps of both signs mid-track, then a full-scale sine
vcmb vcm_b 0 {vcm}
vinp inp_src inp_sine pwl(0 0.3 100n 0.3 100.1n -0.3 462.45n -0.3 462.55n 0.3
+ 562.45n 0.3 562.55n -0.3 587.45n -0.3 587.55n 0)
vsinp inp_sine vcm_b sin(0 0.3 9.6875meg 600n)
vinn inn_sine inn_src pwl(0 0.3 100n 0.3 100.1n -0.3 462.45n -0.3 462.55n 0.3
+ 562.45n 0.3 562.55n -0.3 587.45n -0.3 587.55n 0)
vsinn vcm_b inn_sine sin(0 0.3 9.6875meg 600n)

.control
* step capped at 0.2 ns, longer steps across the clock_gen rc gap ended runs on "timestep too small"
tran 20p 1150n 0 0.2n
set filetype=binary
write stress.raw
.endc
.end
