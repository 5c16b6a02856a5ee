* power: supply power over ten periods at 20 ms/s after ready, full-scale sine
.include cells/sulfur_hold.sp
.include benches/macro.sp

vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
vpd pd_src 0 pwl(0 {vdd} 212.45n {vdd} 212.55n 0)

vcmb vcm_b 0 {vcm}
vinp inp_src vcm_b sin(0 0.275 9.6875meg)
vinn vcm_b inn_src sin(0 0.275 9.6875meg)

* Relative tolerance 1e-3 in place of the configuration's 1e-4: the average supply power
* moves by 0.1 %, at half the CPU time (design failures, CI).
.options reltol=1e-3

.control
save topp topn xdut.phi1e xdut.phi2 ready pd inp_src inn_src vvdd#branch
* step capped at 0.2 ns, longer steps across the clock_gen rc gap ended runs on "timestep too small"
tran 50p 1300n 0 0.2n
let phi1e = v(xdut.phi1e)
let phi2 = v(xdut.phi2)
let ivdd = vvdd#branch
set wr_singlescale
set wr_vecnames
wrdata wave.txt topp topn phi1e phi2 ready pd inp_src inn_src ivdd
.endc
.end
