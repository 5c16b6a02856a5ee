clock phases, th_ctrl and clock_gen

.param period=50n
.param t_wake=212.5n

* supplies
vsupply_ctrl vdd_ctrl 0 {vdd}
vsupply_gen vdd_gen 0 {vdd}

* clock and power-down through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclk clk_source clk 50
vpd pd_source 0 pwl(0 {vdd} {t_wake-50p} {vdd} {t_wake+50p} 0)
rpd pd_source pd 50

xctrl clk pd clk_run pd_force wake_short wake_short_b wake_tie ready vdd_ctrl 0 th_ctrl
xgen clk_run pd_force phi1e phi1 phi2 phi2b vdd_gen 0 clock_gen

* switch phase inputs and wire
cphi1e phi1e 0 30f
cphi1 phi1 0 30f
cphi2 phi2 0 30f
cphi2b phi2b 0 30f
cready ready 0 10f

* wake switch gate filters behind their wires
cwake_short wake_short 0 5f
cwake_short_b wake_short_b 0 5f
cwake_tie wake_tie 0 5f
xr_short wake_short short_gate 0 rhigh w=0.5u l=8u
xc_short short_gate 0 cap_cmim w=8u l=8u
xr_short_b wake_short_b short_b_gate 0 rhigh w=0.5u l=8u
xc_short_b short_b_gate 0 cap_cmim w=8u l=8u
xr_tie wake_tie tie_gate 0 rhigh w=0.5u l=8u
xc_tie tie_gate 0 cap_cmim w=8u l=8u

* the standard-cell latches find no operating point at ss and -40 C without a shunt to ground
.options method=gear reltol=1e-4 rshunt=1e12

* th_ctrl's flops have no reset, so its state has no unique operating point, and at ss and
* -40 C neither the dc nor the transient operating point converged. The run starts from zero
* with PD high instead, and the flops settle on the clock edges before PD falls.
.save v(clk) v(pd) v(pd_force) v(wake_short) v(wake_short_b) v(wake_tie) v(phi1e) v(phi1) v(phi2) v(phi2b) v(ready) i(vsupply_ctrl) i(vsupply_gen)
.tran 10p 1110n 0 50p uic

* edges of the tenth period, after ready
.meas tran t_clk_fall when v(clk)={vdd/2} fall=1 td=620n
.meas tran t_phi1e_fall when v(phi1e)={vdd/2} fall=1 td=620n
.meas tran t_phi1_fall when v(phi1)={vdd/2} fall=1 td=620n
.meas tran t_phi2_rise when v(phi2)={vdd/2} rise=1 td=620n
.meas tran t_phi2_fall when v(phi2)={vdd/2} fall=1 td=640n
.meas tran t_phi1e_rise when v(phi1e)={vdd/2} rise=1 td=640n
.meas tran t_phi1_rise when v(phi1)={vdd/2} rise=1 td=640n
.meas tran t_phi1_fall_next when v(phi1)={vdd/2} fall=1 td=670n
.meas tran phi1e_delay_ns param='(t_phi1e_fall-t_clk_fall)*1e9'
.meas tran t_phi1e_edge trig v(phi1e) val={0.8*vdd} fall=1 td=620n targ v(phi1e) val={0.2*vdd} fall=1 td=620n
.meas tran phi1e_fall_ps param='t_phi1e_edge*1e12'
.meas tran phi1_after_phi1e_ns param='(t_phi1_fall-t_phi1e_fall)*1e9'
.meas tran phi2_after_phi1_ns param='(t_phi2_rise-t_phi1_fall)*1e9'
.meas tran phi2_fall_margin_ns param='(min(t_phi1e_rise,t_phi1_rise)-t_phi2_fall)*1e9'
.meas tran track_ns param='(t_phi1_fall_next-t_phi1_rise)*1e9'

* wake
.meas tran t_pd_fall when v(pd)={vdd/2} fall=1
.meas tran t_ready when v(ready)={vdd/2} rise=1
.meas tran ready_ns param='(t_ready-t_pd_fall)*1e9'
.meas tran t_first_hold when v(phi2)={vdd/2} rise=1 td=t_wake
.meas tran t_first_hold_end when v(phi2)={vdd/2} fall=1 td=t_wake
.meas tran t_first_track when v(phi1)={vdd/2} rise=1 td=t_wake
.meas tran t_first_track_end when v(phi1)={vdd/2} fall=1 td=t_wake
.meas tran t_first_sample when v(phi1e)={vdd/2} rise=1 td=t_wake
.meas tran first_hold_ns param='(t_first_hold_end-t_first_hold)*1e9'
.meas tran first_track_ns param='(t_first_track_end-t_first_track)*1e9'
* a whole hold phase opens within 5 ns of a clk fall, lasts more than 22 ns, and comes before any track
.meas tran first_phase_hold param='(t_first_track > t_first_hold) * (t_first_sample > t_first_hold) * (first_hold_ns > 22) * (first_hold_ns < 25.5) * (first_track_ns > 23) * ((t_first_hold - period/2) % period < 5n)'

* wake sequence: short, then the tie, both open a period before pd_force falls
.meas tran t_short_on when v(wake_short)={vdd/2} rise=1
.meas tran t_short_off when v(wake_short)={vdd/2} fall=1
.meas tran t_short_b_on when v(wake_short_b)={vdd/2} fall=1
.meas tran t_short_b_off when v(wake_short_b)={vdd/2} rise=1 td=t_wake
.meas tran t_tie_on when v(wake_tie)={vdd/2} rise=1
.meas tran t_tie_off when v(wake_tie)={vdd/2} fall=1
.meas tran t_release when v(pd_force)={vdd/2} fall=1
.meas tran wake_short_ns param='(t_short_off-t_short_on)*1e9'
.meas tran wake_short_skew_ps param='max(abs(t_short_b_on-t_short_on),abs(t_short_b_off-t_short_off))*1e12'
.meas tran wake_tie_ns param='(t_tie_off-t_tie_on)*1e9'
.meas tran wake_open_ns param='(t_release-max(t_short_off,t_tie_off))*1e9'
.meas tran wake_ns param='(t_release-t_short_on)*1e9'
.meas tran release_ns param='(t_release-t_pd_fall)*1e9'

* power after ready and in power-down
.meas tran i_ctrl avg i(vsupply_ctrl) from=600n to=1100n
.meas tran i_gen avg i(vsupply_gen) from=600n to=1100n
.meas tran th_ctrl_uw param='-i_ctrl*vdd*1e6'
.meas tran clock_gen_uw param='-i_gen*vdd*1e6'
.meas tran supply_uw param='-(i_ctrl+i_gen)*vdd*1e6'
.meas tran i_ctrl_pd avg i(vsupply_ctrl) from=10n to=210n
.meas tran i_gen_pd avg i(vsupply_gen) from=10n to=210n
.meas tran pd_ua param='-(i_ctrl_pd+i_gen_pd)*1e6'

.end
