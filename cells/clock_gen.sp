.subckt clock_gen clk_run pd_force phi1e phi1 phi2 phi2b vdd vss

* clock and force inputs
xc_clk_run clk_run vss cap_cmim w=3.6u l=3.6u ; 20 fF, calms the logic gate's edge at the first hand-written input
xn_clk_b clk_b clk_run vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; smallest table inverter, delay_inv
xp_clk_b clk_b clk_run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice wn for equal edges, delay_inv
xc_clk_b clk_b vss cap_cmim w=2.5u l=2.5u ; 10 fF, with the transmission gate off the unloaded stage overshot a rail by 60 to 80 mV
xn_clk_late clk_late clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; second stage holds phi1e 0.2 ns or more behind clk at fast
xp_clk_late clk_late clk_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice wn, delay_inv
xc_clk_late clk_late vss cap_cmim w=2.5u l=2.5u ; 10 fF, as xc_clk_b
xc_pd_force pd_force vss cap_cmim w=3.6u l=3.6u ; 20 fF, the logic gate's output overshot into xn_force_b
xn_force_b force_b pd_force vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static in operation, smallest
xp_force_b force_b pd_force vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; static in operation, smallest
xc_force_b force_b vss cap_cmim w=4.4u l=4.4u ; 30 fF, a slow force edge keeps the gated nodes from kicking past a rail

* clock gated by force
* Every gate below is a transmission gate with a pull-down, so each node is driven at every
* instant. Series stacks left their inner nodes floating when pd_force arrived between clk
* edges, and the next gate edge pulled them up to 0.2 V below ground.
xn_track_en clk_late force_b track_en vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; passes clk_late while pd_force is low
xp_track_en clk_late pd_force track_en vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice wn, passes the high level
xn_track_en_off track_en pd_force vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds track_en low in power-down
xn_hold_en clk_b force_b hold_en vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; passes clk_b while pd_force is low
xp_hold_en clk_b pd_force hold_en vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice wn, passes the high level
xn_hold_en_off hold_en pd_force vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds hold_en low in power-down

* track set
xn_track track_en phi2_off track vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; passes track_en once phi2 has been off for the settle delay
xp_track track_en settle_1 track vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice wn
xn_track_off track settle_1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds track low from phi2 until the settle delay ends
xn_track_b track_b track vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; smallest, delay_inv
xp_track_b track_b track vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; sets the sampling edge, delay_inv 1/2

* phi1e driver
xn_phi1e phi1e track_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; 29 ps into 20 fF at tt, 45 ps at slow, delay_inv 2/4
xp_phi1e phi1e track_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; twice wn, delay_inv 2/4

* phi1 lags phi1e
xn_lag_1 lag_1 track_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 183 ps into 50 fF at tt, 123 ps at fast, delay_inv
xp_lag_1 lag_1 track_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice wn, delay_inv
xc_lag_1 lag_1 vss cap_cmim w=5.7u l=5.7u ; 50 fF, sets the phi1 lag behind phi1e
xn_lag_2 lag_2 lag_1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 168 ps into 50 fF at tt, 108 ps at fast, delay_inv
xp_lag_2 lag_2 lag_1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice wn, delay_inv
xc_lag_2 lag_2 vss cap_cmim w=5.7u l=5.7u ; 50 fF, sets the phi1 lag behind phi1e

* phi1 driver
xn_phi1 phi1 lag_2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; about 65 ps into 30 fF plus the rc driver, delay_inv 1/2
xp_phi1 phi1 lag_2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; twice wn, delay_inv 1/2

* phi1 to phi2 gap
* the gap is an rppd and mim rc rather than an inverter chain because gate delay alone spreads
* about 2.1x from fast to slow, wider than the 2.0 to 4.0 ns window allows
xn_rc_drive rc_drive phi1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; about 3 kohm, small beside the 29 kohm rc resistor
xp_rc_drive rc_drive phi1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; twice wn
xr_gap rc_drive rc_node vss rppd w=0.5u l=55u ; 29 kohm, rppd 260 ohm per square and +-10 % at wcs and bcs
xc_gap rc_node vss cap_cmim w=8u l=8u ; 97 fF, rc 2.8 ns sets the gap
xn_rc_b rc_b rc_node vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; smallest, slow input ramp so crowbar current stays small
xp_rc_b rc_b rc_node vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice wn
xn_phi1_off phi1_off rc_b vss vss sg13_lv_nmos w=0.65u l=0.13u ng=1 ; 1 um slowed rc_b past the phi2 window at cold
xp_phi1_off phi1_off rc_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; holds phi1_off high against the hold gate's edges

* hold set
xn_hold hold_en phi1_off hold_set vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; passes hold_en once phi1 has been off for the rc gap
xp_hold hold_en rc_b hold_set vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice wn
xn_hold_off hold_set rc_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds hold_set low from phi1 until the gap ends
xn_hold_b hold_b hold_set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; smallest, delay_inv
xp_hold_b hold_b hold_set vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; ends the hold phase, delay_inv 1/2

* phi2 and phi2b drivers
xn_phi2 phi2 hold_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; holds phi2 against the bottom-plate kick at the end of track
xp_phi2 phi2 hold_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; twice wn, delay_inv 1/2
xn_hold_d hold hold_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; one small stage to invert, delay_inv
xp_hold_d hold hold_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice wn
xc_hold hold vss cap_cmim w=3.6u l=3.6u ; 20 fF, a faster hold edge pushed phi2b past vdd
xn_phi2b phi2b hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; about 60 ps into 30 fF at tt, delay_inv 1/2
xp_phi2b phi2b hold vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; twice wn, delay_inv 1/2

* phi2 to phi1 gap
xn_settle_1 settle_1 phi2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 183 ps into 50 fF at tt, 123 ps at fast, delay_inv
xp_settle_1 settle_1 phi2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice wn, delay_inv
xc_settle_1 settle_1 vss cap_cmim w=5.7u l=5.7u ; 50 fF, sets the settle delay, 0.47 ns margin at fast with bcs
xn_phi2_off phi2_off settle_1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 168 ps into 50 fF at tt, 108 ps at fast, delay_inv
xp_phi2_off phi2_off settle_1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice wn, delay_inv
xc_settle_2 phi2_off vss cap_cmim w=5.7u l=5.7u ; 50 fF, sets the settle delay

.ends clock_gen
