* step: full-scale differential step at the start of track, then a long track
.include cells/sulfur_hold.sp
.include benches/macro.sp

* the clock stays high from 750 to 925 ns for the long-track sample
vclkp clk_pulse 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
vclkh clk_hold 0 pwl(0 0 770n 0 770.1n {vdd} 924.9n {vdd} 925n 0)
bclk clk_src 0 v = max(v(clk_pulse), v(clk_hold))
vpd pd_src 0 pwl(0 {vdd} 212.45n {vdd} 212.55n 0)

* -0.6 v to +0.6 v differential as track starts at 650 ns
vcmb vcm_b 0 {vcm}
vinp inp_src vcm_b pwl(0 -0.3 650n -0.3 650.1n 0.3)
vinn vcm_b inn_src pwl(0 -0.3 650n -0.3 650.1n 0.3)

.control
save topp topn xdut.phi1e xdut.phi2 xdut.bp xdut.bn ready pd inp_src inn_src
* step capped at 0.2 ns, longer steps across the clock_gen rc gap ended runs on "timestep too small"
tran 50p 955n 0 0.2n
let phi1e = v(xdut.phi1e)
let phi2 = v(xdut.phi2)
let bp = v(xdut.bp)
let bn = v(xdut.bn)
set wr_singlescale
set wr_vecnames
wrdata wave.txt topp topn phi1e phi2 bp bn ready pd inp_src inn_src
.endc
.end
