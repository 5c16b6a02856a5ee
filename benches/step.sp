* step: full-scale differential step at the start of track, then a long track, on the sampling network
.include benches/sampling_network.sp

* the clock stays high from 350 to 525 ns for the long-track sample
vclkp clk_pulse 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
vclkh clk_hold 0 pwl(0 0 370n 0 370.1n {vdd} 524.9n {vdd} 525n 0)
bclk clk_src 0 v = max(v(clk_pulse), v(clk_hold))

* -0.6 v to +0.6 v differential as track starts at 250 ns
vcmb vcm_b 0 {vcm}
vinp inp_src vcm_b pwl(0 -0.3 250n -0.3 250.1n 0.3)
vinn vcm_b inn_src pwl(0 -0.3 250n -0.3 250.1n 0.3)

.control
save topp topn phi1e phi2 bp bn ready pd inp_src inn_src
* step capped at 0.2 ns, longer steps across the clock_gen rc gap ended runs on "timestep too small"
tran 50p 555n 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata wave.txt topp topn phi1e phi2 bp bn ready pd inp_src inn_src
.endc
.end
