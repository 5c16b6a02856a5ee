model pedestal: phase timing of clock_gen, and the held top plates against a dc differential input

.option num_threads=1

vsupply vdd 0 {vdd}
vcommon vcm_src 0 {vcm}
rcommon vcm_src vcm 50

* clock as clk_run leaves th_ctrl, power-down released
vclock clock_src 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
rclock clock_src clk_run 50
vforce pd_force 0 0
xclock clk_run pd_force phi1e phi1 phi2 phi2b vdd 0 clock_gen

* sampling network, inputs about vcm through 50 ohm
vinp inp_src vcm_src dc 0
vinn vcm_src inn_src dc 0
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

* The injected charge is read to a fraction of a microvolt, so the truncation error is held
* seven times tighter than the default (trtol=1); the sfdr record at the default scattered its
* sampling edges by 0.3 ps.
.options trtol=1

.control
save clk_run phi1e phi1 phi2 topp topn
* the count is a shell variable, since each tran opens a plot that hides vectors of the last
set index = 1
foreach half 0 0.2 -0.2 0.275 -0.275
  alter vinp dc = $half
  alter vinn dc = $half
  tran 50p 105n 0 0.2n

  * second period, the boost capacitors charged by the first
  meas tran phi2_fall when v(phi2)=0.6 fall=1 td=70n
  let read_at = phi2_fall - 0.2n
  meas tran held_p find v(topp) at=read_at
  meas tran held_n find v(topn) at=read_at
  let transfer_input_v_$index = 2 * $half
  let transfer_p_v_$index = held_p
  let transfer_n_v_$index = held_n
  print transfer_input_v_$index
  print transfer_p_v_$index
  print transfer_n_v_$index
  let next = $index + 1
  set index = "$&next"
end

* timing of the last run
meas tran clock_fall when v(clk_run)=0.6 fall=1 td=70n
meas tran phi1e_fall when v(phi1e)=0.6 fall=1 td=70n
meas tran phi1_fall when v(phi1)=0.6 fall=1 td=70n
meas tran phi2_rise when v(phi2)=0.6 rise=1 td=70n
meas tran phi1e_rise when v(phi1e)=0.6 rise=1 td=80n
let sample_delay_ns = (phi1e_fall - clock_fall) * 1e9
let phi1_delay_ns = (phi1_fall - phi1e_fall) * 1e9
let hold_start_ns = (phi2_rise - phi1e_fall) * 1e9
let read_delay_ns = (read_at - phi1e_fall) * 1e9
let track_start_ns = (phi1e_rise - phi1e_fall) * 1e9
print sample_delay_ns
print phi1_delay_ns
print hold_start_ns
print read_delay_ns
print track_start_ns
.endc

.end
