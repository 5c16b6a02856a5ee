* stress: every device terminal over wake, input steps in track, a full-scale sine and pd entries
.include cells/sulfur_hold.sp
.include benches/macro.sp

vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)

* pd falls at 212.5 ns, rises in track at 962.5 ns, falls at 1062.5 ns, rises in hold at 1387.5 ns
vpd pd_src 0 pwl(0 {vdd} 212.45n {vdd} 212.55n 0 962.45n 0 962.55n {vdd}
+ 1062.45n {vdd} 1062.55n 0 1387.45n 0 1387.55n {vdd})

* full scale moved while pd is high, steps of both signs mid-track, then a full-scale sine
vcmb vcm_b 0 {vcm}
vinp inp_src inp_sine pwl(0 0.3 100n 0.3 100.1n -0.3 612.45n -0.3 612.55n 0.3
+ 712.45n 0.3 712.55n -0.3 737.45n -0.3 737.55n 0)
vsinp inp_sine vcm_b sin(0 0.3 9.6875meg 750n)
vinn inn_sine inn_src pwl(0 0.3 100n 0.3 100.1n -0.3 612.45n -0.3 612.55n 0.3
+ 712.45n 0.3 712.55n -0.3 737.45n -0.3 737.55n 0)
vsinn vcm_b inn_sine sin(0 0.3 9.6875meg 750n)

* plates preset before the first wake, in the later runs only
.param preset=0 bottoms_high=1
.if (preset == 1)
.ic v(xdut.bp)={bottoms_high*vdd} v(xdut.bn)={bottoms_high*vdd}
+ v(topp)={(1-bottoms_high)*vdd} v(topn)={(1-bottoms_high)*vdd}
.endif

* The preset runs stop after the first hold and two track phases, at full scale, before
* the input steps. Each run writes its own raw file, and the post script reads them all.
.control
* step capped at 0.2 ns, longer steps across the clock_gen rc gap ended runs on "timestep too small"
tran 20p 1450n 0 0.2n
set filetype=binary
write stress.raw

alterparam preset=1
alterparam bottoms_high=1
reset
tran 20p 550n 0 0.2n
write stress_bottoms_high.raw

alterparam bottoms_high=0
reset
tran 20p 550n 0 0.2n
write stress_bottoms_low.raw
.endc
.end
