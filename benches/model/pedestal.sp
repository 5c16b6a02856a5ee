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
vinp inp_src vcm_src pwl(0 0 1n 0)
vinn vcm_src inn_src pwl(0 0 1n 0)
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

* The held values are read to a fraction of a microvolt, and the slope terms of the ramp holds
* moved by 1.6 dB of HD3 between trtol = 1 and 0.1 but not between 0.1 and 0.03.
.options trtol=0.1

.control
save clk_run phi1e phi1 phi2 topp topn
* the count is a shell variable, since each tran opens a plot that hides vectors of the last
set index = 1
foreach half 0 0.2 -0.2 0.275 -0.275
  alter @vinp[pwl] = [ 0 $half 200n $half ]
  alter @vinn[pwl] = [ 0 $half 200n $half ]
  tran 50p 105n 0 0.2n

  * second period, the boost capacitors charged by the first
  * A failed measure keeps the value of an earlier one of the same name, so each run names its own.
  meas tran dc_phi2_fall_$index when v(phi2)=0.6 fall=1 td=70n
  let dc_read_at_$index = dc_phi2_fall_$index - 0.2n
  meas tran dc_held_p_$index find v(topp) at=dc_read_at_$index
  meas tran dc_held_n_$index find v(topn) at=dc_read_at_$index
  let transfer_input_v_$index = 2 * $half
  let transfer_p_v_$index = dc_held_p_$index
  let transfer_n_v_$index = dc_held_n_$index
  print transfer_input_v_$index
  print transfer_p_v_$index
  print transfer_n_v_$index
  let next = $index + 1
  set index = "$&next"
end

* ramp holds: the input passes a level at 75.45 ns with a set slope, 5 ns of ramp before and 3 ns
* after, at the full-scale sine's largest slope (16.74 mV/ns a side) and half of it. The previous
* sample sits at the same level for every slope, since the memory of a sample before would
* otherwise read as a slope term. The values are averaged over 0.5 ns ending 1 ns before phi2
* falls, ahead of the kick that the next CLK edge gives both plates; a measure keeps 7 digits only.
set index = 1
foreach level 0.275 0 -0.275
  foreach half 0.01674 -0.01674 0.00837 -0.00837 0
    let start = $level - $half * 5
    let stop = $level + $half * 3
    alter @vinp[pwl] = [ 0 $level 52n $level 52.1n $&start 70.45n $&start 78.45n $&stop 200n $&stop ]
    alter @vinn[pwl] = [ 0 $level 52n $level 52.1n $&start 70.45n $&start 78.45n $&stop 200n $&stop ]
    tran 50p 105n 0 0.2n
    meas tran ramp_phi1e_$index when v(phi1e)=0.6 fall=1 td=70n
    meas tran ramp_phi2_$index when v(phi2)=0.6 fall=1 td=70n
    let window = (time gt (ramp_phi2_$index - 1.5n)) * (time lt (ramp_phi2_$index - 1n))
    let ramp_level_v_$index = $level
    let ramp_slope_v_ns_$index = $half
    let ramp_p_v_$index = mean(v(topp) * window) / mean(window)
    let ramp_n_v_$index = mean(v(topn) * window) / mean(window)
    let ramp_center_ns_$index = (75.45n - ramp_phi1e_$index) * 1e9
    print ramp_level_v_$index
    print ramp_slope_v_ns_$index
    print ramp_p_v_$index
    print ramp_n_v_$index
    print ramp_center_ns_$index
    let next = $index + 1
    set index = "$&next"
  end
end
let ramp_lead_ns = 5
let ramp_tail_ns = 3
print ramp_lead_ns
print ramp_tail_ns

* timing of the last run, a flat input at -0.275 V a side as in the last dc hold
meas tran phi2_fall when v(phi2)=0.6 fall=1 td=70n
let read_at = phi2_fall - 0.2n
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
