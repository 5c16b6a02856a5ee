model record: 1.1 vpp differential at 31/64 of fs on the sampling network, 64 coherent held samples

.option num_threads=1

vsupply vdd 0 {vdd}
vcommon vcm_src 0 {vcm}
rcommon vcm_src vcm 50

* clock as clk_run leaves th_ctrl, power-down released
* th_ctrl only gates the clock and runs the wake, so it acts on no sample of this record
vclock clock_src 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
rclock clock_src clk_run 50
vforce pd_force 0 0
xclock clk_run pd_force phi1e phi1 phi2 phi2b vdd 0 clock_gen

* sampling network, inputs through 50 ohm
vinp inp_src vcm_src sin(0 0.275 9.6875meg)
vinn vcm_src inn_src sin(0 0.275 9.6875meg)
rinp inp_src inp 50
rinn inn_src inn 50
xcore inp inn vcm phi1e phi1 phi2 phi2b bp bn topp topn vdd 0 th_core
xcaps bp bn topp topn 0 sample_caps
xcmp topp topn 0 vdd 0 cmp_input
xwake bp bn topp topn vcm 0 vdd 0 vdd 0 wake_switch

* wire loads of the top level
cw_phi1e phi1e 0 10f
cw_phi1 phi1 0 10f
cw_phi2 phi2 0 5f
cw_phi2b phi2b 0 5f
cw_bp bp 0 5f
cw_bn bn 0 5f
cw_topp topp 0 4f
cw_topn topn 0 4f

* Sample markers for the reader, which counts samples from PD falling and READY rising. The
* boost capacitors charge in the first hold phases, so the record starts two periods later.
vpd pd 0 pwl(0 {vdd} 12.45n {vdd} 12.55n 0)
vready ready 0 pwl(0 0 112.45n 0 112.55n {vdd})

.control
save topp topn phi1e phi2 ready pd inp_src inn_src
* step capped at 0.2 ns, as the macro's sfdr record
tran 50p 3410n 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata wave.txt topp topn phi1e phi2 ready pd inp_src inn_src
.endc
.end
