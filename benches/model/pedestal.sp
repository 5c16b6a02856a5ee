model pedestal: phase timing of clock_gen and the held value of a zero differential input

.option num_threads=1

vsupply vdd 0 {vdd}
vcommon vcm_src 0 {vcm}
rcommon vcm_src vcm 50

* clock as clk_run leaves th_ctrl, power-down released
vclock clock_src 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
rclock clock_src clk_run 50
vforce pd_force 0 0
xclock clk_run pd_force phi1e phi1 phi2 phi2b vdd 0 clock_gen

* sampling network, inputs at vcm through 50 ohm
rinp vcm_src inp 50
rinn vcm_src inn 50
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

.control
save clk_run phi1e phi1 phi2 topp topn
tran 50p 175n 0 0.2n

* third period, boost capacitors charged
meas tran clock_fall when v(clk_run)=0.6 fall=1 td=120n
meas tran phi1e_fall when v(phi1e)=0.6 fall=1 td=120n
meas tran phi1_fall when v(phi1)=0.6 fall=1 td=120n
meas tran phi2_rise when v(phi2)=0.6 rise=1 td=120n
meas tran phi2_fall when v(phi2)=0.6 fall=1 td=120n
meas tran phi1e_rise when v(phi1e)=0.6 rise=1 td=130n
let read_at = phi2_fall - 0.2n
meas tran held_p find v(topp) at=read_at
meas tran held_n find v(topn) at=read_at
let sample_delay = (phi1e_fall - clock_fall) * 1e9
let phi1_delay = (phi1_fall - phi1e_fall) * 1e9
let hold_start = (phi2_rise - phi1e_fall) * 1e9
let read_delay = (read_at - phi1e_fall) * 1e9
let track_start = (phi1e_rise - phi1e_fall) * 1e9
let pedestal = (held_p - held_n) * 1e6
let pedestal_common = ((held_p + held_n) / 2 - 0.6) * 1e3
echo "sample_delay_ns = $&sample_delay"
echo "phi1_delay_ns = $&phi1_delay"
echo "hold_start_ns = $&hold_start"
echo "read_delay_ns = $&read_delay"
echo "track_start_ns = $&track_start"
echo "pedestal_uv = $&pedestal"
echo "pedestal_common_mv = $&pedestal_common"
.endc

.end
