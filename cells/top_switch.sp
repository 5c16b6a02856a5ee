.subckt top_switch topp topn vcm phi vdd vss

* main switches on one gate
* Both plates share the boosted gate. The gate floats once charged, and each plate starts the
* track at vcm plus or minus half the last held value, so a gate of its own would keep a share
* of that value through the overlap charge. On a shared gate the two shares cancel.
Xmain_p vcm gate topp vss sg13_lv_nmos w=24u l=0.13u ng=4 ; ron 95 ohm at vgs 0.8 vsb 0.6 cold, ron_nmos_cold
Xmain_n vcm gate topn vss sg13_lv_nmos w=24u l=0.13u ng=4 ; mirror of Xmain_p

* boost capacitor
Xboost boost bottom cap_cmim w=16.3u l=16.3u ; 0.4 pF against about 140 fF on the gate node for a boost near 0.75 vdd

* charge and bottom devices
Xcharge vdd gate boost boost sg13_lv_pmos w=2u l=0.13u ng=1 ; refills 120 fF of boost loss in under 1 ns, ron_pmos_tt
Xground bottom ground vss vss sg13_lv_nmos w=20u l=0.13u ng=2 ; sets the sampling edge, gate node down by vcm in about 100 ps, ron_nmos_slow, 20 um keeps the plate within 20 mV of ground while the gate charges

* input link
* The link keeps its own gate so that it can open before the bottom plate is grounded.
Xlink vcm link_gate bottom vss sg13_lv_nmos w=4u l=0.13u ng=1 ; vcm is quiet, 550 ohm at vgs 0.8 vsb 0.6 cold, ron_nmos_cold
Xlink_feed boost pass_gate link_gate boost sg13_lv_pmos w=1u l=0.13u ng=1 ; kept weak so the link release wins the short overlap
Xlink_cascode link_gate vdd link_release vss sg13_lv_nmos w=2u l=0.13u ng=1 ; keeps the release devices under vdd
Xlink_release link_release phase_b bottom vss sg13_lv_nmos w=2u l=0.13u ng=1 ; low rail on the bottom plate, never on vss
Xlink_hold vdd phase_b link_release vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; parks the cascode source at vdd in track, 1 um against the kick of the bottom node at the start of track

* pass device
Xpass boost pass_gate gate boost sg13_lv_pmos w=8u l=0.13u ng=2 ; 650 ohm at vgs 0.8 cold, 60 ps into the gate, ron_pmos_cold
Xpass_gate_load pass_gate bottom cap_cmim w=3.6u l=3.6u ; 20 fF, holds the pass gate at vdd while link_gate and late_b rise at the start of track
Xpass_off vdd late_b pass_gate vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; opens the pass device within 100 ps into 30 fF of pass gate with its load
Xpass_on pass_gate link_gate bottom vss sg13_lv_nmos w=1u l=0.13u ng=1 ; holds the pass gate on the bottom plate in track
Xpass_start pass_gate late_b bottom vss sg13_lv_nmos w=1u l=0.13u ng=1 ; starts the pass device and follows the bottom plate down

* cascoded discharge
Xcascode gate vdd discharge vss sg13_lv_nmos w=4u l=0.13u ng=1 ; gate node of 140 fF to 0.3 V in about 150 ps
Xdischarge discharge drain vss vss sg13_lv_nmos w=4u l=0.13u ng=1
Xdischarge_hold vdd drain discharge vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; parks the cascode source at vdd and holds it against the kick of the discharge edge, 0.5 um let it reach 1.42 V

* phase logic
Xinv_n phase_b phi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 12 fF load, delay_inv_tt
Xinv_p phase_b phi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xphase_b_load phase_b vss cap_cmim w=3.6u l=3.6u ; 20 fF, a fast phase_b kicked the link and ground nodes 45 mV past a rail

* turn-off delay
* After the ground step the shared gate still sits about 0.35 V above vcm, so the top plates
* are sampled only when the discharge pulls the gate down. The late phase therefore follows
* the ground step by one stage, and the gate is off before phi1 falls (0.4 ns at fast). With
* the three-stage chain of the bootstrap switch here the gate came down 2 ns after phi1e,
* after the bottom plates had moved, and the extracted core lost 35 dB of sfdr. The slower
* delay3 only releases the bottom plate at the start of track.
Xdelay1_n delay1 phase_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; about 80 ps into 30 fF with the nor and nand inputs, held hard against the kicks of phase_b, delay_inv_tt
Xdelay1_p delay1 phase_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xdelay1_load delay1 vss cap_cmim w=2.5u l=2.5u ; 10 fF edge load
Xdelay2_n delay2 delay1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xdelay2_p delay2 delay1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xdelay3_n delay3 delay2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; holds delay3 against the edges of ground
Xdelay3_p delay3 delay2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xdelay3_load delay3 vss cap_cmim w=5u l=5u ; 38 fF, holds delay3 against the ground edges and keeps its own edge slow

* late = nor(phi, delay1)
Xnor_na late phi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xnor_nb late delay1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; holds late low against the falling phi edge
Xnor_pa nor_mid phi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; series pair, sized for a 60 ps rise into the 10 fF load
Xnor_pb late delay1 nor_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xnor_mid_load nor_mid vss cap_cmim w=2.5u l=2.5u ; 10 fF, the rising phi edge pushed the floating middle node 35 mV past vdd
Xlate_load late vss cap_cmim w=2.5u l=2.5u ; 10 fF edge load
Xlate_n late_b late vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives the late_b load
Xlate_p late_b late vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; holds late_b against the bottom plate rising under xpass_start
Xlate_b_load late_b vss cap_cmim w=4.4u l=4.4u ; 30 fF, a fast late_b kicked the pass gate 50 to 60 mV past vdd

* drain = nor(late_b, phi)
* The discharge starts one stage after the pass device opens, and stops with phi at the start
* of track, one stage before the pass device closes onto the gate. Driven from late_b alone it
* overlapped the gate charge and cost 0.01 to 0.02 of boost efficiency, by an amount that
* moved with every size on the path.
Xdrain_na drain late_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xdrain_nb drain phi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; shuts the discharge first at the start of track
Xdrain_pa drain_mid phi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; series pair, phi rises first so it sits at vdd and the middle node never floats high
Xdrain_pb drain late_b drain_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xdrain_load drain vss cap_cmim w=3.6u l=3.6u ; 20 fF, slows the edge that kicks the discharge node

* ground = nand(phi, delay3)
* The bottom plate stays grounded for three delay stages after phi rises. Released together with
* the pass device, it would float and be pulled below ground as the gate takes its charge.
Xnand_na ground delay3 nand_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 ; holds ground against the kick of input steps through xground
Xnand_nb nand_mid phi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; phi at the bottom so the middle node never floats below ground
Xnand_pa ground phi vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; raises ground within 100 ps at tt, the ground step sets when the late phase may start
Xnand_pb ground delay3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xground_load ground vss cap_cmim w=3.6u l=3.6u ; 20 fF, the rising delay3 edge kicked ground 45 mV past vdd while only xnand_pb held it

.ends top_switch
