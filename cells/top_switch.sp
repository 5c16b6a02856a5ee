.subckt top_switch topp topn vcm phi vdd vss

* main switches on one gate
* Both plates share the boosted gate. The gate floats once charged, and each plate starts the
* track at vcm plus or minus half the last held value, so a gate of its own would keep a share
* of that value through the overlap charge. On a shared gate the two shares cancel.
Xmain_p vcm gate topp vss sg13_lv_nmos w=24u l=0.13u ng=4 ; 101 ohm at the cold corner, top_ron
Xmain_n vcm gate topn vss sg13_lv_nmos w=24u l=0.13u ng=4 ; mirror of Xmain_p

* boost capacitor
Xboost boost bottom cap_cmim w=13u l=13u ; 0.26 pF against the gate node, boost 0.68 to 0.74 vdd

* sampling edge
* On phi falling the pass device opens, the bottom plate is grounded and the discharge starts
* together, within one gate delay. The gate falls to vss at once, while the boost node only
* drops by vcm to about 0.92 V, so no device holds the boost node against a grounded gate.
Xcharge vdd gate boost boost sg13_lv_pmos w=2u l=0.13u ng=1 ; refills the boost loss in under 1 ns
Xground bottom ground vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; boost node down by vcm in about 60 ps at tt
Xpass boost pass_gate gate boost sg13_lv_pmos w=8u l=0.13u ng=2
Xpass_off vdd phi pass_gate vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; small, its charge kicked the pass gate past vdd as phi rose
Xpass_hold vdd late pass_gate vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; holds the pass gate at vdd through the phi edge

* start of track
* The gate rises in three slow steps: from vdd through the parked discharge node and the
* cascode to about 0.6 V, then from the boost capacitor as the weak start device lets the pass
* device in, and last by vcm as the weak link lifts the bottom plate once the ground is released.
Xpass_start pass_gate phi bottom vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ; weak start, the pass device closes over about 0.3 ns at tt
Xlink vcm link_gate bottom vss sg13_lv_nmos w=1u l=0.13u ng=1 ; weak, the bottom plate rises to vcm over about 0.5 ns at tt
Xlink_feed boost pass_gate link_gate boost sg13_lv_pmos w=1u l=0.13u ng=1
Xlink_cascode link_gate vdd link_release vss sg13_lv_nmos w=2u l=0.13u ng=1 ; keeps the release devices under vdd
Xlink_release link_release phase_b bottom vss sg13_lv_nmos w=2u l=0.13u ng=1 ; low rail on the bottom plate, never on vss
Xlink_park vdd phi link_release vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* cascoded discharge
* Both cascode sources are parked a threshold under vdd by an nmos on phi. Parked at vdd by a
* pmos on phase_b, the fast phase_b edge kicked them 80 mV past vdd.
Xcascode gate vdd discharge vss sg13_lv_nmos w=4u l=0.13u ng=1
Xdischarge discharge phase_b vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ; gate below vcm plus 0.1 V 0.3 ns after phi at the cold corner
Xdischarge_park vdd phi discharge vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* phase logic
Xinv_n phase_b phi vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Xinv_p phase_b phi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* pass gate release after the phi edge
* The phi wire couples about 4 fF into the pass gate, and with the gate node still at vss the
* pass device has only 30 mV left. Xpass_hold keeps the pass gate on vdd until the phi edge is
* over and lets go slowly, so the weak start device takes it down from vdd without a kick.
Xlate_n late phase_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xlate_p late phase_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; slow release of xpass_hold

* ground release after the gate ramp
Xdelay_n delay phase_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xdelay_p delay phase_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xdelay_load delay vss cap_cmim w=5u l=5u ; timing, 38 fF hold the bottom plate grounded until the pass device is in, and absorb the kick of xnand_na

* ground = nand(phi, delay)
Xnand_na ground delay nand_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Xnand_nb nand_mid phi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; phi at the bottom so the middle node never floats below ground
Xnand_pa ground phi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xnand_pb ground delay vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

.ends top_switch
