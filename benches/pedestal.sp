* pedestal: zero differential input, held samples after ready on the sampling network
.include benches/sampling_network.sp

vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
vcmb vcm_b 0 {vcm}
vinp inp_src vcm_b dc 0
vinn vcm_b inn_src dc 0

.control
save topp topn phi1e phi2 ready pd inp_src inn_src
* step capped at 0.2 ns, longer steps across the clock_gen rc gap ended runs on "timestep too small"
tran 50p 310n 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata wave.txt topp topn phi1e phi2 ready pd inp_src inn_src
.endc
.end
