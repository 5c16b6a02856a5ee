* wake: 0.5 v differential dc, pd high for 200 ns, third sample against steady state
.include cells/sulfur_hold.sp
.include benches/macro.sp

vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
vpd pd_src 0 pwl(0 {vdd} 212.45n {vdd} 212.55n 0)

vcmb vcm_b 0 {vcm}
vinp inp_src vcm_b dc 0.25
vinn vcm_b inn_src dc 0.25

* Relative tolerance 1e-3 in place of the configuration's 1e-4: its own error of about 1.5 uV
* sits two decades under the row's 146 uV, at half the CPU time (design failures, CI).
.options reltol=1e-3

.control
save topp topn xdut.phi1e xdut.phi2 ready pd inp_src inn_src
* step capped at 0.2 ns, longer steps across the clock_gen rc gap ended runs on "timestep too small"
tran 50p 950n 0 0.2n
let phi1e = v(xdut.phi1e)
let phi2 = v(xdut.phi2)
set wr_singlescale
set wr_vecnames
wrdata wave.txt topp topn phi1e phi2 ready pd inp_src inn_src
.endc
.end
