.subckt clock_gen clk_run pd_force phi1e phi1 phi2 phi2b vdd vss

* clock and force inputs
* Unloaded small inverters switch in 20 to 30 ps at the fast corner, and the Miller charge
* of each edge pushed the next node 40 to 90 mV past a rail. The mim loads slow every edge
* so that no node passes a rail by more than the 30 mV between 1.32 and 1.35 V.
xc_clk_run clk_run vss cap_cmim w=3.6u l=3.6u ; 20 fF, calms the logic gate's edge at the first hand-written input
xn_clk_b clk_b clk_run vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; smallest table inverter, delay_inv
xp_clk_b clk_b clk_run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice wn for equal edges, delay_inv
xc_clk_b clk_b vss cap_cmim w=2.5u l=2.5u ; 10 fF edge load
xn_clk_late clk_late clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; smallest table inverter, delay_inv
xp_clk_late clk_late clk_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice wn, delay_inv
xc_clk_late clk_late vss cap_cmim w=2.5u l=2.5u ; 10 fF edge load, two loaded stages hold phi1e 0.2 ns or more behind clk at fast

xc_pd_force pd_force vss cap_cmim w=3.6u l=3.6u ; 20 fF, the logic gate's output overshot 43 mV into xn_force_b
xn_force_b force_b pd_force vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static in operation, smallest
xp_force_b force_b pd_force vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; static in operation, smallest
xc_force_b force_b vss cap_cmim w=4.4u l=4.4u ; 30 fF, a slow force edge keeps the set nodes from kicking phi1_off

* track set
* Each stack is ordered by the falling edges of its inputs, first to fall at the bottom. A node
* left floating between two off devices was pulled 0.2 V below ground by the later gate edge,
* which put 1.52 V across the device above it.
xn_track_1 track_b phi2_off track_s1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; three in series, 3x the 0.5 um inverter
xn_track_2 track_s1 force_b track_s2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; three in series, 3x the 0.5 um inverter
xn_track_3 track_s2 clk_late vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; three in series, 3x the 0.5 um inverter
xp_track_1 track_b clk_late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; lone pull-up sets the sampling edge, delay_inv 1/2
xp_track_2 track_b phi2_off vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as xp_track_1
xp_track_3 track_b force_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; weak, acts on a pd entry only
xc_track_b track_b vss cap_cmim w=2.5u l=2.5u ; 10 fF edge load

* phi1e driver
xn_phi1e phi1e track_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; 29 ps into 20 fF at tt, 45 ps at slow, delay_inv 2/4
xp_phi1e phi1e track_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; twice wn, delay_inv 2/4

* phi1 lags phi1e
xn_lag_1 lag_1 track_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 183 ps into 50 fF at tt, 123 ps at fast, delay_inv
xp_lag_1 lag_1 track_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice wn, delay_inv
xc_lag_1 lag_1 vss cap_cmim w=5.7u l=5.7u ; 50 fF
xn_lag_2 lag_2 lag_1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 168 ps into 50 fF at tt, 108 ps at fast, delay_inv
xp_lag_2 lag_2 lag_1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice wn, delay_inv
xc_lag_2 lag_2 vss cap_cmim w=5.7u l=5.7u ; 50 fF

* phi1 driver
xn_phi1 phi1 lag_2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; about 65 ps into 30 fF plus the rc driver, delay_inv 1/2
xp_phi1 phi1 lag_2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; twice wn, delay_inv 1/2

* phi1 to phi2 gap
* the gap is an rppd and mim rc rather than an inverter chain because gate delay alone spreads
* about 2.1x from fast to slow, wider than the 2.0 to 4.0 ns window allows
xn_rc_drive rc_drive phi1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; about 3 kohm, small beside the 29 kohm rc resistor
xp_rc_drive rc_drive phi1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; twice wn
xr_gap rc_drive rc_node vss rppd w=0.5u l=55u ; 29 kohm, rppd 260 ohm per square and +-10 % at wcs and bcs
xc_gap rc_node vss cap_cmim w=8u l=8u ; 97 fF, rc 2.8 ns
xn_rc_b rc_b rc_node vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; smallest, slow input ramp so crowbar current stays small
xp_rc_b rc_b rc_node vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice wn
xn_phi1_off phi1_off rc_b vss vss sg13_lv_nmos w=0.65u l=0.13u ng=1 ; holds phi1_off low against the falling hold_s1 at the start of hold, 1 um slowed rc_b past the phi2 window at cold
xp_phi1_off phi1_off rc_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; holds phi1_off high against the rising hold_b edge

* hold set
xn_hold_1 hold_b phi1_off hold_s1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; three in series, 3x the 0.5 um inverter
xn_hold_2 hold_s1 force_b hold_s2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; three in series, 3x the 0.5 um inverter
xn_hold_3 hold_s2 clk_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; three in series, 3x the 0.5 um inverter
xp_hold_1 hold_b clk_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; lone pull-up ends the hold phase, delay_inv 1/2
xp_hold_2 hold_b phi1_off vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as xp_hold_1
xp_hold_3 hold_b force_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; weak, a fast pd entry edge kicked phi1_off 57 mV past the rail

* phi2 and phi2b drivers
xn_phi2 phi2 hold_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; holds phi2 against the bottom-plate kick at the end of track
xp_phi2 phi2 hold_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; twice wn, delay_inv 1/2
xn_hold hold hold_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; one small stage to invert, delay_inv
xp_hold hold hold_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice wn
xc_hold hold vss cap_cmim w=3.6u l=3.6u ; 20 fF, a faster hold edge pushed phi2b 32 mV past vdd
xn_phi2b phi2b hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; about 60 ps into 30 fF at tt, delay_inv 1/2
xp_phi2b phi2b hold vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; twice wn, delay_inv 1/2

* phi2 to phi1 gap
xn_settle_1 settle_1 phi2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 183 ps into 50 fF at tt, 123 ps at fast, delay_inv
xp_settle_1 settle_1 phi2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice wn, delay_inv
xc_settle_1 settle_1 vss cap_cmim w=5.7u l=5.7u ; 50 fF, 0.47 ns margin at fast with bcs
xn_phi2_off phi2_off settle_1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 168 ps into 50 fF at tt, 108 ps at fast, delay_inv
xp_phi2_off phi2_off settle_1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice wn, delay_inv
xc_settle_2 phi2_off vss cap_cmim w=5.7u l=5.7u ; 50 fF

.ends clock_gen
