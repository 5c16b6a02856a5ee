.subckt bootstrap_switch in other out phi vdd vss

* main switch
Xmain in gate out vss sg13_lv_nmos w=40u l=0.13u ng=8 ; ron 32 ohm at vgs 1.0 vsb 0.9 slow, ron_nmos_slow

* feedthrough dummy
* An off copy of the main device from the other input to this plate. In hold both plates then take
* the same charge through the drain-source capacitance, and only the common mode moves.
Xdummy other vss out vss sg13_lv_nmos w=40u l=0.13u ng=8 ; as xmain

* boost capacitor
Xboost boost bottom cap_cmim w=33.5u l=33.5u ; 1.69 pF against about 90 fF on the drawn gate node, efficiency 0.92 to 0.94 extracted with the discharge overlap (core_ron)

* charge and bottom devices
Xcharge vdd gate boost boost sg13_lv_pmos w=2u l=0.13u ng=1 ; refills 0.1 pF of boost loss in under 1 ns, ron_pmos_tt
Xground bottom ground vss vss sg13_lv_nmos w=20u l=0.13u ng=2 ; pulls the gate node down by the input in about 100 ps, ron_nmos_slow, 20 um keeps the plate within 20 mV of ground while the gate charges

* input link
* The link keeps its own gate so that it can open before the bottom plate is grounded. Its
* budget is 250 ohm at the slow corner, which keeps the gate lag under 70 mV on a 2.7 V/ns step.
Xlink in link_gate bottom vss sg13_lv_nmos w=6u l=0.13u ng=1 ; 210 ohm at vgs 1.0 vsb 0.9 slow, ron_nmos_slow
Xlink_feed boost pass_gate link_gate boost sg13_lv_pmos w=1u l=0.13u ng=1 ; kept weak so the link release wins the short overlap
Xlink_cascode link_gate vdd link_release vss sg13_lv_nmos w=3u l=0.13u ng=1 ; keeps the release devices under vdd
Xlink_release link_release phase_b bottom vss sg13_lv_nmos w=3u l=0.13u ng=1 ; low rail on the bottom plate, never on vss
Xlink_hold vdd phase_b link_release vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; parks the cascode source at vdd in track, 1 um against the kick of the bottom node at the start of track

* pass device
Xpass boost pass_gate gate boost sg13_lv_pmos w=12u l=0.13u ng=2 ; 280 ohm at vgs 1.0, ron_pmos_slow
Xpass_gate_load pass_gate bottom cap_cmim w=3.6u l=3.6u ; 20 fF, holds the pass gate at vdd while link_gate and late_b rise at the start of track
Xpass_off vdd late_b pass_gate vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; 45 fF of pass gate with its load
Xpass_on pass_gate link_gate bottom vss sg13_lv_nmos w=1u l=0.13u ng=1 ; holds the pass gate on the bottom plate in track
Xpass_start pass_gate late_b bottom vss sg13_lv_nmos w=1u l=0.13u ng=1 ; starts the pass device and follows the bottom plate down

* cascoded discharge
Xcascode gate vdd discharge vss sg13_lv_nmos w=4u l=0.13u ng=1 ; gate node of 100 fF to 0.3 V in about 150 ps
Xdischarge discharge drain vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ; holds the gate node low against full-scale input steps through xmain in hold
Xdischarge_hold vdd drain discharge vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; parks the cascode source at vdd and holds it against the kick of the discharge edge

* phase logic
Xinv_n phase_b phi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 12 fF load, delay_inv_tt
Xinv_p phase_b phi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xphase_b_load phase_b vss cap_cmim w=3.6u l=3.6u ; 20 fF, a fast phase_b kicked the link and ground nodes 45 mV past a rail

* turn-off delay
* Unloaded, these small stages switched in about 25 ps at the fast corner and their Miller
* charge pushed the next node 30 to 60 mV past a rail, so each fast node carries a 10 fF mim.
* The late phase rises about 0.35 ns after phi falls and falls with phi, so the bottom plate
* reaches ground before the pass device opens, and the track start is not delayed.
Xdelay1_n delay1 phase_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; 150 ps into 40 fF, held hard against the kick of phase_b, delay_inv_tt
Xdelay1_p delay1 phase_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xdelay1_load delay1 vss cap_cmim w=5u l=5u ; 38 fF linear delay load
Xdelay2_n delay2 delay1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xdelay2_p delay2 delay1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xdelay3_n delay3 delay2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; holds delay3 against the edges of late and ground
Xdelay3_p delay3 delay2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xdelay3_load delay3 vss cap_cmim w=5u l=5u ; 38 fF, holds delay3 against the nor_mid and ground edges and keeps its own edge from pulling late past a rail

* late = nor(phi, delay3)
Xnor_na late phi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xnor_nb late delay3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; holds late low against the falling phi edge
Xnor_pa nor_mid phi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; series pair
Xnor_pb late delay3 nor_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xnor_mid_load nor_mid vss cap_cmim w=2.5u l=2.5u ; 10 fF, the rising phi edge pushed the floating middle node 35 mV past vdd
Xlate_load late vss cap_cmim w=2.5u l=2.5u ; 10 fF edge load
Xlate_n late_b late vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives the late_b load
Xlate_p late_b late vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; holds late_b against the bottom plate rising under xpass_start
Xlate_b_load late_b vss cap_cmim w=4.4u l=4.4u ; 30 fF, a fast late_b kicked the pass gate 50 to 60 mV past vdd

* discharge one stage after the pass device opens
* At the start of track the discharge path stays on for a moment while the pass device
* charges the gate, and the charge it takes sets the boost efficiency as much as the
* capacitor ratio does. Xdrain_n and the boost capacitor are sized together for it.
Xdrain_n drain late_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 0.5 um gave 0.896 efficiency at fast, extracted, and without the overlap the 34.5 um capacitor gave 0.95
Xdrain_p drain late_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xdrain_load drain vss cap_cmim w=3.6u l=3.6u ; 20 fF, slows the edge that kicks the discharge node

* ground = nand(phi, delay3)
* The bottom plate stays grounded for three delay stages after phi rises. Released together with
* the pass device, it would float and be pulled below ground as the gate takes its charge.
Xnand_na ground delay3 nand_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 ; holds ground against the kick of input steps through xground
Xnand_nb nand_mid phi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; phi at the bottom so the middle node never floats below ground
Xnand_pa ground phi vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; drives the ground device and its load
Xnand_pb ground delay3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xground_load ground vss cap_cmim w=3.6u l=3.6u ; 20 fF, the rising delay3 edge kicked ground 45 mV past vdd while only xnand_pb held it

.ends bootstrap_switch
