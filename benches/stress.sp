* stress: every device terminal over wake, input steps in track, a full-scale sine and pd at every phase of clk
.include cells/sulfur_hold.sp
.include benches/macro.sp

.param run=0 preset=0 bottoms_high=1

vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
vcmb vcm_b 0 {vcm}

.if (run == 0)

* full scale moved while pd is high, steps of both signs mid-track, then a full-scale sine
vpd pd_src 0 pwl(0 {vdd} 212.45n {vdd} 212.55n 0)
vinp inp_src inp_sine pwl(0 0.3 100n 0.3 100.1n -0.3 612.45n -0.3 612.55n 0.3
+ 712.45n 0.3 712.55n -0.3 737.45n -0.3 737.55n 0)
vsinp inp_sine vcm_b sin(0 0.3 9.6875meg 750n)
vinn inn_sine inn_src pwl(0 0.3 100n 0.3 100.1n -0.3 612.45n -0.3 612.55n 0.3
+ 712.45n 0.3 712.55n -0.3 737.45n -0.3 737.55n 0)
vsinn vcm_b inn_sine sin(0 0.3 9.6875meg 750n)

.else

* pd pulses shorter than a period: 0.6 ns across a rising clk edge, inside track, inside hold,
* and 0.6 ns across a falling edge, which clears the synchroniser and starts a wake; then entry
* 0.3 ns before a rising edge and release 0.3 ns after the falling edge, entry 0.3 ns before a
* falling edge and release 0.3 ns after the rising edge, entry 0.3 ns after a rising edge and
* release 0.3 ns before the next falling edge but one, and entry 0.3 ns after a falling edge and
* release 0.3 ns before the next rising edge but one
vpd pd_src 0 pwl(0 {vdd} 212.45n {vdd} 212.55n 0
+ 649.7n 0 649.8n {vdd} 650.3n {vdd} 650.4n 0
+ 709.95n 0 710.05n {vdd} 714.95n {vdd} 715.05n 0
+ 779.95n 0 780.05n {vdd} 789.95n {vdd} 790.05n 0
+ 824.7n 0 824.8n {vdd} 825.3n {vdd} 825.4n 0
+ 1299.7n 0 1299.8n {vdd} 1325.3n {vdd} 1325.4n 0
+ 1774.7n 0 1774.8n {vdd} 1800.3n {vdd} 1800.4n 0
+ 2300.3n 0 2300.4n {vdd} 2374.7n {vdd} 2374.8n 0
+ 2825.3n 0 2825.4n {vdd} 2899.7n {vdd} 2899.8n 0)
* one input polarity only, since the halves are mirrored and the other polarity repeats the
* same stress on the other half
vinp inp_src vcm_b 0.2
vinn vcm_b inn_src 0.2

.endif

* plates preset before the first wake, in the preset runs only
.if (preset == 1)
.ic v(xdut.bp)={bottoms_high*vdd} v(xdut.bn)={bottoms_high*vdd}
+ v(topp)={(1-bottoms_high)*vdd} v(topn)={(1-bottoms_high)*vdd}
.endif

* Each pd case starts after a hold that follows READY and leaves eight falling clk edges and
* a hold for READY and the held values to return. The sine run stops before any pd case and
* the preset runs after the first hold and two track phases. Each run writes its own raw
* file, and the post script reads them all.

* Relative tolerance 1e-3 in place of the configuration's 1e-4: the bench reads peak terminal
* voltages to a millivolt, which 1e-3 holds at half the CPU time (design failures, CI).
.options reltol=1e-3

* Node voltages only, since the devices' internal nodes outnumber the circuit's.
.control
save all nointernals
set filetype=binary

* step capped at 0.2 ns, longer steps across the clock_gen rc gap ended runs on "timestep too small"
tran 20p 960n 0 0.2n
write stress.raw

alterparam run=1
reset
tran 20p 3305n 0 0.2n
write stress_pd.raw

alterparam run=0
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
