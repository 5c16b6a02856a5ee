Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that showed them.

bootstrap_switch
----------------

Cold operating point of seven switches
   The cold on-resistance deck stopped with "timestep too small" at the initial time point when seven switches shared one deck, though each ran alone. The transient now starts from ``uic`` and the first hold phase charges the boost capacitors.

Gate discharged before the bottom plate was grounded (cold)
   The input link was still on while the ground device pulled the bottom of the boost capacitor down, and the fixed delay ran out first. A stronger ground device (8 um) and a delay stage loaded with a MIM capacitor fixed it.

Long-channel delay stages overshot the rail by 0.2 V
   Miller coupling into weak long-channel nodes caused it. Short-channel stages with a cap_cmim load replaced them.

Bottom plate pulled to -0.22 V at the start of track
   The bottom of the boost capacitor was released together with the pass device and was coupled down as the gate took its charge, which put 1.53 V on Xpass_start. The plate is now kept grounded one delay stage longer by a NAND.

NAND middle node floated at -0.15 V in hold
   The stack's middle node was left floating. Putting the phi transistor at the bottom of the stack fixed it.

Discharge started while the pass device was still on
   This dragged the boosted node and the bottom plate below ground. An extra inverter now starts the discharge one stage after the pass device opens.

Bottom plate pulled below ground while the gate charges (cold, 1.32 V)
   With late_b loaded to slow the pass gate, the ground device, released one delay stage after phi, was already turning off when the gate took its charge through the pass device, and the bottom plate reached -70 mV (1.36 V on xlink_release). Ground is now nand(phi, delay3), so the plate is released three stages after phi. Even fully on, the 12 um ground device let the charging current pull the plate to -27 mV at fast, so it is now 20 um in two fingers.

Pass gate kicked past VDD at the start of track
   When phase_b falls, xlink_hold pulls link_release and with it link_gate up to about a threshold below VDD, and late_b rises at the same time. Both edges couple into the pass gate while xpass_off is turning off, which put 1.36 to 1.38 V on xpass. A 20 fF cap_cmim from the pass gate to the bottom plate and a 30 fF load on late_b, driven by a 2 um inverter, keep it within 20 mV. The capacitor goes to the bottom plate, not to ground, so it carries no charge while the pass gate follows the plate in track.

Ground node kicked by the delay3 edge
   At the start of track only xnand_pb holds ground high once phi has risen, and the rising delay3 edge pushed ground 45 mV past VDD through the nand inputs. A 20 fF cap_cmim on ground, which also divides the kick of input steps through the ground device, leaves about 7 mV.

Middle node of the nor kicked by phi
   The rising phi edge turns xnor_pa off and pushed the small nor_mid node 35 mV past VDD. A 10 fF cap_cmim on nor_mid fixed it.

Gate node pulled below ground by an input step in power-down (slow)
   The full-scale input step of the stress bench while PD is high couples through the 40 um main switch into the gate node, which the cascoded discharge holds at ground, and reached -32 mV (1.352 V on xcharge). The discharge device is now 6 um, which leaves -27 mV. The cascode stays at 4 um because its drain loads the boosted gate node.

Boost efficiency lost to the discharge at the start of track
   With the discharge device at 6 um and 20 fF on its gate (drain), the ron block run gave a boost efficiency of 0.887 at fast against 0.908 before. The 0.3 um pull-down of drain kept the discharge path on while the pass device charged the gate, and part of the boost charge went to ground. Xdrain_n is now 0.5 um, which gives 0.913 at fast and 0.939 at cold. At 0.6 um the cold corner reached 0.941, past the 0.94 bound.

Start-of-track ramp and edge loads removed (three attempts, not kept)
   Three attempts on a single-switch deck at 1.32 V tried to ramp the boosted gate and drop the cap_cmim edge loads. With every edge load removed but the delay capacitor, the small inverters overshot a rail on their fast inputs and Xdischarge reached 1.378 V. A weak start device (Xpass_start at 0.15 to 0.3 um, Xpass_on weak or gated by the gate node) still let the gate rise from 10 to 90 % in 0.2 to 0.35 ns, because releasing the ground steps it up by the input, and Xpass reached 1.357 V gate to source at turn-off as the efficiency rose. A slow late_b rise opened the pass device after the ground release, and Xpass reached 1.45 V drain to source at cold. Each of the late, ground, pass_gate, nor_mid and late_b loads could be removed alone, but any two together gave 1.35 to 1.38 V. The switch keeps its edge loads. A ramp needs the ground release moved later with the pass device's opening, a smaller boost capacitor and turn-off logic sized for its edge rates, and the item stays on the pending list as stress_hand_max.

hold_switch
-----------

Minimum-length hold gate at the cold corner
   At ss, 1.08 V and -40 C a minimum-length NMOS measured 3.5 Mohm um at mid-rail, because its threshold plus body effect leaves no overdrive. The short and the ties now use L = 0.5 um NMOS and L = 0.26 um PMOS, where the threshold is lower.

Narrow devices against the on-resistance tables
   The tables are swept at W = 10 um. At W = 1 to 2 um the resistance near threshold is about 2.5 times the table's, so narrow switches are checked in the hold_ron block run rather than sized from the table alone.

Held differential moving through the hold
   With 1.1 Vpp at 31/64 of fs the held differential moved by 174, 289, 465 and 92 uV over a hold at tt, slow, cold and fast, because the off main switch couples its own input into its bottom plate through about 1.7 fF and only the short (1.6 to 7.9 kohm) holds the plates together. Each bootstrap switch now carries an off copy of its main device from the other input to its own plate, gate at VSS, so the two couplings cancel in the difference, and the short is about twice as wide (NMOS 4 um, PMOS 6 um) for RC/2 of 0.225 ns at cold with 120 fF a side (hold_ron). The drift fell to 3.3, 5.4, 18.8 and 4.1 uV on the schematic (sfdr at each corner, read with the window of sfdr.hold_drift_uv) and to 27.5 uV at cold on the drawn core, where the two inputs' tracks cross the axis at different heights and leave -201 aF of input coupling in the cancellation.

top_switch
----------

Top plates sampled by the discharge
   After the ground step at phi1e the shared gate still sat 0.3 to 0.45 V above VCM, and the top plates followed the bottom plates until the discharge about 0.4 to 1 ns later (HD3 -91.0 dBc at fast). Now phi1e opens the pass device, grounds the boost capacitor's bottom and starts the discharge within one gate delay, so the gate falls to VSS at once while the boost node drops only by VCM, to about 0.90 V. The boost capacitor is 13.5 um a side (0.28 pF) for a boost of 0.68 to 0.73 VDD. The gate lies 0.26 to 0.60 V below VCM 0.3 ns after phi1e begins to fall at the four corners and both crossings (top_turnoff), and the fast record reads HD3 -104.1 dBc on the schematic (sfdr at fast, mismatch samples left out).

Cascode source kicked past VDD
   With the edge loads removed and the cascode sources parked at VDD by a PMOS on phase_b, the fast phase_b edge pushed them 80 mV past VDD (1.41 V on Xdischarge). Both are now parked a threshold under VDD by an NMOS on phi.

Weak start device
   At 0.15 um the start device could not be drawn (Metal1 area, and an open in LVS), and at 0.3 um by 1 um its gate charge pushed the pass gate to 1.40 V as phi rose. It is 0.3 um by 0.5 um.

NAND stack order
   With phi on the upper device of the ground NAND, its middle node fell to -0.13 V when the delay input dropped (1.45 V on xnand_na). phi stays at the bottom of the stack.

Delay node kicked by the NAND
   On a weak PMOS with 20 fF the delay node was kicked 50 mV past VDD through the NAND's channel. 38 fF with a 0.5 um PMOS holds it, and that capacitor also sets how long the bottom plate stays grounded at the start of track.

Turn-off at cold sensitive to the phase_b delay
   If the pass gate rises late the discharge must also drain the boost capacitor, so the cold turn-off moves steeply with the phase_b edge. A smaller phase_b pull-up (0.7 um) left the gate 0.19 V above VCM 0.3 ns after phi1e, and 0.8 um with a 0.5 um pass-off device 0.12 V, both against the 0.1 V budget, so the inverter keeps 1 um. The price is 1.3507 V on the top switch's phase inverter at cold in the stress deck (phase_b 31 mV under VSS as phi1e falls, schematic, before the clock_gen rework).

wake_switch
-----------

Plates kicked past the rail as the short closed
   The first wake switch made the pmos gate of each short from the filtered nmos gate through an inverter, so it started to fall about 0.3 ns after the nmos gate began to rise. Before either device conducted, the rising nmos gate lifted both floating plates by 15 mV, and a top plate preset at VDD reached 1.339 V, which the top switch's main devices saw from gate to source (stress bench, tt at 1.32 V). th_ctrl now drives both gates, each through a matched rhigh and cap_cmim filter, so they ramp together and their charges cancel. The wake devices then stay within 1.326 V, set by the input step during PD rather than by the short.

Top-plate junction change of the short
   With a 2 um nmos and a 4 um pmos the short changed the top-plate capacitance by 0.16 to 0.19 fF a side from 0.3 to 0.9 V (block run wake_ron), because the pmos junction grows with the plate voltage while the nmos junction shrinks. Equal widths of 3 um cancel the two, and the change is now 0.02 to 0.05 fF a side.

Result vectors lost between analyses
   The first wake_ron deck lost its tie resistance ("&tie: no such variable"), because a vector made by let after an analysis belongs to that analysis's plot and the next analysis hides it. Every result vector is now made before the first analysis.

clock_gen
---------

phi1 to phi2 gap from an inverter chain
   Gate delay spreads about 2.1 to 2.5 times between the fast and slow corners (delay_inv tables), so no inverter chain fits the 2.0 to 4.0 ns window. The gap is now an rppd resistor (29 kohm) into a 97 fF cap_cmim followed by an inverter, which spreads 1.84 times.

Lag and settle stages too slow
   With 97 fF MIM loads phi1 lagged phi1e by 1.16 ns at tt, which would pass 1.5 ns at the slow corner, and 75 fF on the settle stages left a 23.23 ns track window at cold. Both sets of capacitors were cut to about 50 fF (1.19 ns worst lag, 23.70 ns worst track in the clock_phases block run).

Stack nodes kicked below ground at 1.32 V
   In the track and hold sets (three-high NMOS stacks), the node between two devices that were both off floated, and the later falling gate edge pulled it 0.2 V below ground, where it stayed until the next edge. The device above it then saw 1.52 V from drain to source (stress bench at fast, 1.32 V). Each stack is now ordered by the falling edges of its inputs, first to fall at the bottom, so a node is always left connected to the output or to ground when its neighbours open.

Miller overshoot of small inverters
   Unloaded inverters of 0.5 and 1 um switched in 20 to 30 ps at the fast corner, and each edge pushed the next node 40 to 90 mV past a rail (1.38 to 1.41 V across the devices). The fast nodes now carry cap_cmim edge loads of 10 to 16 fF, and the force pull-ups of the two sets are weak (0.3 um), since they act only on a PD entry.

Sampling edge late at the slow corner
   With 16 fF on each of the four inverters between clk_run and clk_late, phi1e fell 1.36 ns after CLK at the slow corner, past the 1.0 ns allowed (clock_phases). The chain was cut to two loaded inverters (clk_b and clk_late, 10 fF each), which gave 0.87 ns at slow and 0.34 ns at fast.

Cold operating point with an edge load on hold_b or phi1_off
   A cap_cmim on hold_b, and later one on phi1_off, each made the operating point of the clock_phases block run at the cold corner stop with "timestep too small" at the initial time point, and the transient fallback failed as well. Each load alone was enough; removing it restored the run. Neither node carries a load now. The kick on phi1_off at a PD entry is reduced by the weak force pull-ups instead.
Cold operating point after clock_gen changes
   The cold clock_phases run (ss, -40 C, 1.08 V) reaches its operating point only through source stepping, after both gmin methods fail. A 10 or 15 fF cap_cmim on phi1_off, a 20 fF cap_cmim on pd_force together with a 0.7 or 1 um xn_phi1_off, reverting xn_phi2 to 1 um, and a 1.3 or 1.4 um xn_hold_1 each made it fail with "timestep too small", while neighbouring sizes passed. The converging set is kept (xn_phi1_off 0.65 um, xp_phi1_off 2 um, xn_phi2 1.5 um, 20 fF on pd_force), and every clock_gen change must be checked with that run.

phi1_off kicked below ground at the start of hold (fast)
   hold_s1 is charged to a threshold below VDD at the end of hold and floats there through track. When clk_b rises it is discharged, and xn_hold_1 couples the edge into phi1_off, which was held low by a 0.5 um device and reached -36 mV (1.356 V on xn_hold_1). A 1 um xn_phi1_off delayed phi2 past the 4.0 ns window at cold (4.04 ns), and a capacitor on phi1_off broke the cold operating point, so xn_phi1_off is 0.65 um. That leaves 1.351 V at fast, just past the 1.35 V bound. Not fixed.

Stack nodes floating between PD and CLK edges
   The set stacks of clock_gen were ordered for the normal order of edges, with force_b in the middle of three. A PD entry 0.3 ns after a falling CLK edge left the inner nodes floating, and the next gate edge pulled them 0.2 V below ground, 1.494 V on xn_hold_1 at fast and 1.32 V (th_ctrl and clock_gen alone). PMOS keepers on the inner nodes let a rising gate lift them 0.32 V past VDD (1.417 V), and NMOS follower keepers gave 1.626 V. pd_force now gates the clock through transmission gates, each with a pull-down on its output, so no series stack is left and every node is driven at every instant (1.402 V in the same run, all of it inverter overshoot).

Inverter overshoot without the edge loads
   With the edge loads of the input inverters removed, clk_late overshot a rail by 60 to 80 mV while the transmission gate that it feeds was off, and xn_clk_late reached 1.40 V drain to source at tt and fast in the stress deck's PD runs. Longer channels on the input inverters made it worse (1.459 V).

Sampling edge late with loads on the gated clock
   Loads of 10 to 20 fF on the outputs of the transmission gates (track_en, track, hold_en) and on track_b held every node of clock_gen within 1.35 V at fast in the PD cases of th_ctrl and clock_gen alone (1.3495 V), but moved phi1e to 1.72 and 1.78 ns after CLK falls at slow and cold, against 0.2 to 1.0 ns (block run clock_phases). Those four loads were taken out again, which gives 0.95 ns at cold and 0.37 ns at fast, and leaves track pulled 65 mV below ground when a PD pulse ends as CLK rises (1.385 V on xp_track_b at fast in the same block deck). The input stage keeps its loads.

th_ctrl
-------

Cold operating point of the standard cells
   At ss and -40 C the operating point failed with "timestep too small", also in its transient fallback, because of the kit's latches and flops. ``rshunt=1e12`` in the simulator options fixes it at about 1 pA a node, so it is set for every bench in the signoff configuration.

Flop overstress at PD entry (first attempt, no reset edge)
   With the wake count in place, the stress bench found 1.704 V from drain to source inside the kit's dfrbpq_1 flops (xn5) when PD rose in track and RESET_B fell (tt at 1.32 V). RESET_B was then tied to one sg13g2_tiehi, PD cleared every flop through its D input on the free-running CLK, and pd_force, the wake controls and READY were forced through gates. stress.kit_max_v fell to 1.568 V, now in the inner stack node of an sg13g2_nor2b_1 (xp2) at a CLK falling edge, and to 1.548 V inside the flops. The function held at tt, but the power-down current at fast and 125 C rose from 4.33 to 6.17 uA against the 5 uA limit, because each of the seven flops clocked in power-down draws about 0.6 uA.

Fewer sequential cells (second attempt)
   One three-bit gray count now runs both the wake phase and the ready delay, so th_ctrl holds five flops and the clock-gate latch in place of seven flops and the latch. stress.kit_max_v was 1.570 V in an sg13g2_nand2b_1 (xn1) at a CLK falling edge, and 1.556 V inside a flop (tt at 1.32 V). The power-down current at fast and 125 C was 4.88 uA. PD now also holds the count's clock high, so that only the synchroniser and the latch see CLK in power-down, which brought it to 3.21 uA. Four-input gates were then excluded from the mapping after a nor4_1 reached 1.722 V in its four-high pmos stack. This design is kept, at 1.597 V in an sg13g2_nand2_1 (xn0) at tt.

Loaded outputs (third attempt)
   A 20 fF cap_cmim on every cell output of the second attempt slowed the edges into each following cell. stress.kit_max_v fell only to 1.555 V, now inside a dfrbpq_1 (xn5) at a CLK falling edge, while th_ctrl power rose from 3.45 to 4.67 uW at tt. The flops' inner nodes are driven by the flops' own clock inverters, and slower edges at their pins do not help (block run kit_cells with 3 ns edges gave 1.58 V in the dfrbpq_1 and 1.60 V in the dlhq_1 at tt and -40 C). The loads were not kept, since they gain 15 mV and a standard-cell flow cannot place them.

Operating point of the flops without reset (cold)
   The clock_phases block run at ss and -40 C stopped with "timestep too small" at the initial time point once th_ctrl's flops had no reset, in the dc and in the transient operating point alike, with rshunt set and with the flop outputs given by .nodeset. The state of a flop without reset has no unique operating point, and the second attempt's netlist converged there only by chance. The block run now starts from zero (uic) with PD high. The whole-macro benches converged at every corner (function, wake, step and stress).

The kit's cells beyond the stress row
   Every attempt leaves the kit's cells at 1.55 to 1.61 V. The flops and latches overshoot inside by themselves (block run kit_cells), and without the reset edge the inner stack nodes of two- and three-input gates reach the same figures on clock edges. The stress row stays unmet and pending with these figures.

PD pulse in hold advanced the count
   The logic bench found 190 failures at seed 1 (95 on the RTL, 95 on the gate netlist). The wake and ready count was clocked by clk | pd, so a PD pulse that lay inside a hold phase gave the count a falling edge of its own when PD fell. During the wake or the ready count the count then skipped a state, so the wake was cut short, pd_force fell a period early (at the last wake state, asynchronously with PD) and READY rose a sample early. PD now reaches the count's clock gate through a latch that is shut while CLK is low, and the bench reads 0 failures in 417540 checks (`make logic`, 2026-12-25).

Three-input gates in the routed netlist
   The first routed netlist of th_ctrl used three-input gates, and the stress deck at tt and 1.32 V read 1.7465 V inside a sg13g2_nand3b_1 (1.64 V in a sg13g2_nand3_1), against 1.5976 V for the earlier Yosys mapping. The flow now leaves out three- and four-input gates (flow/config.mk), which gave 1.5685 V.

Clock tree in power-down
   The stock flow's clock tree of sg13g2_buf_1 cells, with the port and placement buffers, raised the power-down current to 5.12 uA at the fast corner and 125 C, over the 5 uA row, since every buffer on CLK keeps switching in power-down and the others leak. At 20 MHz and a few cells the block needs no tree, so the flow skips it for clk and buffers no port. pd_current read 3.32 uA with that netlist and 3.96 uA with the latch of the count's clock gate added (signoff run of 2026-12-25).

Whole macro
-----------

Timestep too small in the phi1 to phi2 gap
   The first whole signoff run on the shared top-switch gate lost 4 of its 38 transient runs (function at fast, sfdr at cold, two sfdr mismatch samples at tt) to "timestep too small" at node vdd, always 2 to 4 ns after CLK falls, while the rc gap node of clock_gen ramps through the threshold of its inverter. Just before each stop the step had grown to 0.3 to 0.6 ns across that slow ramp, and once Newton failed on the inverter's edge no shorter step converged. A 100 pF decoupling capacitor on vdd in the bench cleared three of the four and failed the fourth later. Raising vntol to 10 uV cleared the four, but the next whole run lost three others (sfdr at tt, an sfdr and a pedestal mismatch sample), so both were dropped. The transient step of every whole-macro bench is now capped at 0.2 ns, which cleared all seven failed runs when they were rerun alone.

Noise read at the capacitor terminals
   The first noise run (tt at 125 C) read 63.0 uV a half and 89.1 uV in all across BP to TOPP, against 52.4 uV for kT/C of 2 pF. The kit's cap_cmim holds a 55 mohm resistor in series with its top plate, and its white noise integrated to 1 THz at the terminals adds about 35 uV that no sample holds. The bench now reads across the dielectric (the capacitor's internal node to the bottom plate), where the held charge sits, and gives 52.6 uV a half and 74.4 uV in all.

Overstress at 1.32 V
   The first stress run (tt at 1.32 V) found 1.72 V. Inside the kit's flops with asynchronous reset, the stack nodes below the reset device are pushed to -0.45 V when RESET_B falls and stay there, so the device above sees 1.72 V. Other stack nodes in the kit's cells reach 1.5 V on clock edges. In the hand-written cells, three-high NMOS stacks in clock_gen reach 1.51 V, and inverter outputs overshoot the rail by 40 to 90 mV on fast edges (1.38 to 1.41 V). th_ctrl no longer switches RESET_B (see th_ctrl above), and the row stands on the pending list for the kit's cells. The hand-written cells were later brought to 1.347 to 1.351 V at the four corners (reruns of the stress deck at 1.32 V, the first hold after wake left out at slow), through the entries under each cell above.

Top plates below ground on the first hold phase after a long PD
   The stress bench at slow and 1.32 V found 1.56 V from gate to drain on the pair of cmp_input (signoff runs of 2026-12-24). In PD every switch is open, and the operating point leaves both bottom plates at 1.19 V and both top plates at 0.32 V. The first hold phase after wake pulls the bottom plates to VCM while the top plates still float, so the top plates follow to -0.24 V for the whole hold phase and the reset pair, whose drains sit at VDD, sees 1.56 V. The next track phase returns them to VCM. th_ctrl now runs a wake phase of three CLK periods with every phase held low: a switch across each capacitor joins its plates for two periods, the bottom plates are tied to VCM in the second, and every wake switch is open for the third before pd_force falls. From plates preset at VDD and VSS in both orders, the wake switch, the comparator pair and the top switch's main devices stay within 1.35 V at every corner, 1.3465 V at worst at slow (stress bench, runs stress_bottoms_high and stress_bottoms_low).

Step memory through the top-plate switch gates
   The first step run (tt) held the first sample after a full-scale step 641 uV away from its long-track value, although the bottom plates had settled to 1 uV. Each top plate starts the track at vcm plus or minus half the last held value, and each top switch had its own boosted gate, which floats on its boost capacitor once charged. The overlap charge taken from that gate depended on where its plate started, so the two gates differed by 22 mV for the whole track and injected a differential charge at the sampling edge. Both top switches now share one boosted gate and one boost capacitor of twice the size, so the two shares cancel. The same run then gave 9.0 uV.

Bootstrap gate below ground while the input moves in PD
   In the stress run that presets both bottom plates at VDD, the input falls by full scale at 100 ns while PD is high, and the main device of the bootstrap switch sees 1.353 V from gate to source at slow (1.343 V at tt). The falling input pulls the off gate a few tens of millivolts below ground through the main device's overlap, while its source sits on the bottom plate at VDD. Not fixed. bootstrap_switch is outside this change, and its phase-edge overshoots (1.39 V in its ground device at tt) already exceed 1.35 V.

th_core layout
--------------

Hold short split across the axis
   xps was first drawn as two halves of 1.5 um, one each side of the axis. Each half joins bp to bn, so both nets reached both sides and the mirrored tracks of the bottom-plate straps could not be assigned. xns and xps now sit on the axis one above the other, each one finger wide and its own mirror, with the xns strips led out sideways on Metal1 past xps.

Notch in the lead of the boost capacitor (TM1.a)
   The TopMetal1 lead was placed for the 0.11 um plate inset of the small cap_cmim, but the 32.5 um capacitor's plate is inset 0.5 um, which left a notch below 1.64 um. The lead is now taken from the plate's own outline.

Via pads on 0.3 um fingers (M1.d)
   On devices only 0.3 um wide the strip and its 0.29 um via pad together stayed under 0.09 um2 of Metal1. The pads are 0.31 um square.

topp and topn 3.5 % apart
   The first extraction gave 5.38 fF on topp and 5.58 fF on topn. The upper vcm track beside the top-plate tracks was extended to the vcm risers and the lower one was not, so only topn had a vcm neighbour along its lead to the pin. Both vcm tracks now reach the risers, and the two nets agree within 0.03 %.

Long stubs on the boosted nodes
   The routing channel sat above the tallest device of the row (Xground, one 8 um finger), so the stubs of the boost and gate nodes climbed 5 to 9 um, and extraction gave 20.7 fF on the bootstrap boost node and 12.5 fF on its gate. These nets now run on tracks of their own over their devices, at the middle height of their terminals, which gave 12.4 fF and 6.3 fF. Stubs that became shorter than 0.76 um broke M2.d and are lengthened to it.

Boost efficiency of the extracted core at the fast corner
   A deck that drives the extracted th_core as the ron block run drives one switch gave a boost efficiency at 0.6 V input of 0.909 at tt, 0.917 at slow, 0.922 at cold and 0.899 at fast, against 0.927, 0.935, 0.937 and 0.915 for the schematic. That deck is now the core_ron block run, and the budget is held on it. The cause turned out to be the discharge path (next entries), not the wiring of the boosted nodes (6.3 fF on the gate and 13.4 fF on the boost node).

Discharge path still on at the start of track
   A 10 fF edge load on the drain node of each switch, added against overshoot, slowed its fall at the start of track while the pass device was already on, so part of the boost charge went to ground through the cascoded discharge path. The schematic ron run at fast fell from 0.915 to 0.908, and with the later 20 fF load and a 0.5 um Xdrain_n the extracted core gave 0.896 at fast. Xdrain_n is now 1 um, and the boost capacitor 33.5 um a side, which gives 0.919 to 0.938 on the extracted core at the four corners and 0.913 to 0.925 at the crossings (core_ron).

Boost efficiency without the overlap
   A drain stage of nor(late_b, phi) shuts the discharge path with phi, before the pass device closes, and removed the overlap. With the 34.5 um capacitor the extracted efficiency rose to 0.949 to 0.957, past the 0.94 that the stress relations allow. A 28.7 um capacitor brought slow back to 0.940, but then the (1 - efficiency) slope of the gate drive against the input left the Ron spread at 14.7 % at cold and 15.7 to 16.8 % at the ss, -40 C, bcs crossing, since a constant charge taken by the overlap lowers the gate drive without adding slope. The bootstrap switch keeps the inverter drain stage with the overlap, sized with the capacitor. The top switch, whose boost has no efficiency budget, keeps the nor.

Top plates sampled late on the extracted core
   The first runs with th_core extracted gave an SFDR of 65.7 dBc at tt (HD3 -65.7 dBc) and a step error of 153.5 uV at fast, against 102.9 dBc and 9.1 uV for the same cells as schematic. After its ground step the top switch's shared gate still sits about 0.35 V above VCM, so the switch stays weakly on until the gate is discharged. It used the same three-stage late chain as the bootstrap switch, which with the edge loads and the extracted wiring brought the gate down 2.0 to 2.5 ns after phi1e, after phi1 had fallen and the bootstrap turn-off had moved the bottom plates. The top switch now starts its discharge one stage after the ground step (late = nor(phi, delay1)), and the extracted step error became 6.0 uV at fast and 13.2 uV at tt, with an SFDR of 100.7 dBc at tt (`signoff sim`, 2026-12-25).

Hand-written devices over 1.35 V on the extracted core
   The stress deck with th_core extracted (fast, 1.32 V) found 1.459 V from gate to drain on the bootstrap switch's drain stage at the start of track, against 1.351 V for the same cells as schematic. late_b ran beside the pass gate and the bottom plate for about 200 um in the routing channel, with 16.4 fF to each, and the bottom plate rising to the input kicked it 100 mV above VDD. The channel tracks went from 0.6 to 1.2 um pitch, which cut both couplings to 6.3 fF and the stress to 1.385 V. The signoff run then gave stress.hand_max_v 1.397 to 1.401 V at the four corners, now in the hold switch's VCM tie of BN, when the input falls by full scale in power-down with the bottom plates preset at VDD and pushes the floating bottom plate 80 mV above VDD through the open bootstrap switch. Three more attempts followed, each checked on reruns of the stress deck at slow and fast (1.32 V) with the core extracted again.

   The floating capacitor moved with the input. In power-down both plates of a capacitor float together, and the input step reached them through 17.1 fF between INN and BN, mostly the comb of Metal2 stubs that led each finger of the main device up to its own track, against about 140 fF of the pair to ground. The main device's input fingers are now joined by Metal1 below it and its bottom-plate fingers by Metal2 across their vias, each with one stub (STRAPPED in layout/th_core.py), which left 5.0 fF and a kick of about 20 mV. late_b and phase_b of the bootstrap switch were given a free track either side (QUIET). stress.hand_max_v went to 1.381 V at slow and 1.383 V at fast, now in normal operation.

   At fast the top switch's pass gate rose 67 mV above VDD at the start of track, between its phase_b (7.0 fF) and late_b (10.3 fF) tracks. With free tracks either side of it, 1.376 V at slow and 1.371 V at fast remained, in the bootstrap switch's link hold device, whose node link_release is kicked 66 mV above VDD by the boost capacitor's bottom as it rises to the input.

   Xlink_hold went from 0.5 um to 1 um in both switches, which holds link_release closer to VDD and gave 1.366 V at slow and 1.367 V at fast (the link release device's gate to drain, and a top-switch device at fast). The schematic of the same cells reads 1.345 to 1.351 V, so the remaining 15 mV come from the coupling of the extracted wiring onto nodes that are held only by small devices. The item stands on the pending list as stress_hand_max.

Wiring of the first hand drawing
   The first drawing by hand placement (layout/th_core.py in place of the channel wiring) gave 438 fF of wiring against the 400 fF budget. The logic loads sat above the boost capacitor and reached their drains over 20 to 40 um links, and every Metal2 stub was 0.29 um wide, so long stubs ran side by side. The loads now sit beside their drains in the order of the drains, and stubs longer than 0.8 um are 0.2 um wide, which gave 383 fF (th_core configuration).

Top switch's late node kicked by phase_b
   The first hand drawing raised stress.hand_max_v at cold to 1.4233 V in the top switch's Xlate_n. The phase_b link ran beside the late link with 1.84 fF, and the rising phase_b as phi1e falls kicked the weakly held late node past VDD. The links were reordered with the discharge link between them and the late and delay inverters swapped, which left 0.54 fF, and the core's worst device went to 1.3603 V (`signoff sim` stress at cold, 1.32 V).

Tie strip for the layout fault
   The top switch's tie strip was the first choice for the planted fault, but the ring lies 17.5 um from its N+, so leaving it out removed no tie that LU.b needs. The fault leaves out the strip under the N bootstrap switch's logic NMOS, which puts N+ 28.6 um from a tie.

DRC of the first hand drawing
   The kit's deck found three kinds of error: TopMetal1 too narrow where the islands of the small capacitors reached past the top plate, NBL.a where an ntap's buried layer overlapped the corner of the well's own, and lone via pads below the Metal2 and Metal3 minimum area. The islands stay within the plate's width, the tap sits inside the well's buried layer, and the pads are larger.

Phase wire loads counted twice
   cells/sulfur_hold.sp held 10 fF on phi1 and on phi1e for 80 um of wiring across th_core, estimated before the core was drawn. With the core extracted, that wiring is in its netlist (phi1 12.5 fF, phi1e 10.8 fF), so the estimates counted it twice and loaded clock_gen, whose track_b inverter set stress.hand_max_v 0.8 mV above the same cells as schematic at cold (`signoff sim` stress on the hand-drawn core, 1.3983 against 1.3975 V). The two loads now hold only the 40 um leads from clock_gen to the core's pins, 5 fF each, in cells/sulfur_hold.sp and benches/sampling_network.sp. The drawn figure stayed 0.9 mV above the schematic one at cold and 0.1 mV at fast, and 0.2 to 0.3 mV under it at tt and slow (`signoff sim` stress at the four corners on 7875193, drawn and `--schematic`), all in clock_gen.

Comparator fault not caught by the power row
   The planted fault ties the comparator input stage's clock to VDD, out of reset. The plan expected its tail current in the power row, but cmp_input holds no DC load: the reset devices are off, and the latch is represented by its input capacitance. The pair pulls its drains down and then carries no current, so supply power stayed at 102.9 uW, as in the clean run (faults check of the signoff run of 2026-12-25). The input stage now has the diode-connected PMOS loads of a static preamplifier ahead of the latch. In reset the drains sit at VDD and the loads carry no current, so the clean macro still draws 102.92 uW and the pair's gate capacitance still moves 0.54 fF over 0.3 to 0.9 V (cmp_cv at tt). Out of reset the tail draws about 210 uA, and the faulty copy reads 354.6 uW at tt (`signoff sim` power, 2026-12-25). That load turned the comparator's dynamic input stage into a preamplifier that would draw about 250 uW out of reset, shaped to catch a fault, so it was removed again. cmp_input is the dynamic stage, the fault is a listed miss, and the swapped gates of the wake short are the circuit fault that the function rows catch.

sample_caps layout
------------------

Top plates coupled across a 4 x 4 array
   The first drawing placed 250 fF units of both capacitors in a 4 x 4 common-centroid array (ABBA, BAAB). Each row's TopMetal2 bus crossed units of the other capacitor and the Metal5 straps ran side by side, so the extraction gave 25 to 27 fF from top plate to top plate and 25 fF from bottom plate to bottom plate, and the held gain of caps_function fell to 0.942 to 0.952. The units are now 500 fF, four a side in one row (pnnpnppn) inside a ring of dummies, with each capacitor's strap and bus on its own side of the row, which gave 2.8 fF and 3.8 fF and a held gain of 0.968 to 0.974 (`signoff run` of the sample_caps configuration). The row takes 19,700 um2 against 11,200 um2 for the array.

TopVia2 enclosure in the plate (TV2.c)
   The kit's cap_cmim draws its TopMetal1 plate 0.125 to 0.28 um inside the MIM, depending on its size, so a TopVia2 placed 1.2 um from the MIM's edge lost its 0.5 um enclosure. The vias sit 1.6 um or more inside the edge.

Noise probe lost in the extraction
   The noise bench read the noise across the dielectric at the kit model's inner node (xcaps.xcp.1), which the extracted netlist does not hold. An ngspice expression on that name gave no error and created a new floating node, which read 188 uV. The bench now reads the plates themselves (topp to bp, topn to bn). There the 55 mohm in series with each unit adds its white noise, which no sample holds, and read to 1 THz the row gave 77.93 uV at tt against 74.32 uV to 100 GHz. The band ends at 100 GHz, 250 times the loop pole, where the series resistance adds 0.4 uV in power and the loop's own noise beyond it is below 0.1 uV; the same design with the old probe gave 74.36 uV.

Layout rules
------------

Wide-metal runs split by via pads and jogs
   layout/rules.py measured the wide-metal run on one pair of facing edges at a time, with the run bound applied to each pair. Via pads every 0.9 um on the narrow line, or 0.05 um jogs of the wide line, split a 10 um run into pieces under 1 um, and nothing was reported. The run is now the length of the wide line's edge that lies within the space of other metal, joined along the edge across jogs shorter than the space, with a test for each case.

Model
-----

First model 5.7 dB from the transistors
   The first model bench at tt gave 5.72 dB between the model and the transistor SFDR. Two causes were found. The model had no static third-order term, although DC holds of the sampling network show an HD3 of -104.9 dBc against -111.7 dBc for the top-plate load alone, so the model now takes the charge that the top switch leaves against the sampled voltage from those DC holds. The transistor record itself has a floor near -100 dBc, because the sampling edges scatter by about 0.3 ps from one time step to the next at ngspice's default trtol, and a rerun at trtol = 1 showed an HD3 of -103.9 dBc. With the first fix the model bench read 0.42 dB (model 104.90 dBc, transistors 104.47 dBc, on the drawn core before its strapped main device and the routed th_ctrl).

Agreement lost to the record's floor
   The signoff run of 2026-12-25, with the strapped core and the routed th_ctrl, read 6.15 dB: the model gave 106.3 dBc and the transistor record 100.2 dBc, whose HD3 scatters between -99.6 and -107.2 dBc over the eight mismatch samples of the sfdr_mismatch row. The model bench now runs its transistor record at trtol = 1, which takes about twice the CPU time of the sfdr row's record. That record reads an SNDR of 102.7 dB and an HD3 of -102.8 dBc against -106.3 dBc for the model, 3.51 dB apart (`signoff sim` of the model bench at tt, 2026-12-25). The model's mechanisms alone give -111.3 dBc (top-plate load), -115.6 dBc (switch) and -115.2 dBc (injected charge), so a term near -108 dBc is still missing from the block runs. The row stood on the pending list.

Record not converged at trtol = 1
   Reruns of the model bench's sfdr deck at tt that changed only trtol read an HD3 of -100.2 dBc at the default, -102.8 at 1, -103.2 at 0.3 and -103.5 dBc at 0.1, where the SNDR is 103.5 dB (ngspice on the deck the model bench wrote in the CI run of 9a72cf3). `make tolerance` reran the sfdr row's own deck with reltol, abstol, vntol, chgtol and trtol all ten times tighter and read -103.6 dBc. Of the 3.51 dB, about 0.7 dB was truncation error of the record, and the model still missed by 2.84 dB against the record at trtol = 0.1, with 0.16 dB to spare. The model bench now runs its record at trtol = 0.1, about 1.4 times the CPU time of trtol = 1.

Top plates still following after the sampling edge
   The rest of the gap was physical. The record rerun at a tenth of the input frequency (3 cycles in 64) agreed with the model within 0.4 dB (HD3 -107.35 against -106.97 dBc), and with a 1 ohm source in place of 50 ohm within 1.0 dB (-107.40 against -106.37 dBc), so the missing term is dynamic. When phi1e falls, the top switch's gate drops only to its boost level, about 0.3 to 0.45 V above VCM, and is discharged about 1 ns later. Until then the top plates keep following the bottom plates weakly while the input moves, more so on a plate that swings below VCM and becomes the switch's source. Ramp holds of the sampling network show it: at the full-scale sine's largest slope (16.74 mV/ns a side) the held value of a side holds a term cubic in the slope of about -7.6 uV, and a term in its magnitude that depends on the level. The model now takes a charge against level and slope after the sampling edge from 15 ramp holds in the model bench's pedestal deck (three levels, four slopes and none), each against the hold of its level without slope. Two slips were found on the way. Ramps that started from a level set by their slope carried the memory of the sample before into the slope terms, so the previous sample now sits at the ramp's own level. At trtol = 1 the slope terms gave an HD3 of -100.4 dBc, at 0.1 -102.05 and at 0.03 -102.03 dBc, so the pedestal deck runs at trtol = 0.1. A measure keeps seven digits only, and both plates take a common kick from the next CLK edge just before phi2 falls, so the ramp holds are averaged over 0.5 ns that end 1 ns before phi2 falls. The model reads HD3 -101.8 dBc with the edge charge alone at -102.9 dBc, against -103.5 dBc for the transistors (rerun of the block decks of the CI run of 9a72cf3 with the model bench's new pedestal deck). The model bench then read 1.66 dB, the model 1.66 dB below the transistors (`signoff sim` of the model bench at tt, 2026-12-25).


Tight-tolerance rerun of the model record stopped
   The model bench's record on the sampling network was rerun with reltol 1e-5, abstol 1e-13, vntol 1e-7, chgtol 1e-15 and trtol 0.01 to bound its own error against its HD3 of about -108 dBc. ngspice stopped on "timestep too small" at node vsupply#branch at 3075 ns, after 58 of the 64 samples and 61 CPU minutes, so no spectrum of the difference was read. Not yet fixed; the item stands on the pending list (model_record_tolerance).

CI
--

CI over its time budget
   The CI run of 84074c1 took 75 minutes and 438 CPU minutes on 8 cores, against 30 minutes and 180. Its twelve sfdr records of the whole macro took 20 to 22 minutes each and its four stress runs 21 to 26. Profile runs of the tt sfdr deck to 1326 ns (ngspice with `rusage all`, three at once) found the cause in the device count, not in the time points: with th_ctrl the record took 4.4 ms an iteration and without it 1.5 ms, since th_ctrl's 43 kit cells hold 342 of the macro's 504 transistors, and device evaluation is 90 % of the run. The rest of th_ctrl runs the wake and acts on no sample, so the sfdr, step and pedestal benches now run on the sampling network (benches/sampling_network.sp), clocked through th_ctrl's own clock gate cells with the enable high, and the model bench reruns the same sfdr deck at trtol = 0.1. The whole macro stays in the function, wake, power, pd and stress benches. An sfdr record then took 400 to 450 s with eight runs at once.

   The 0.2 ns step cap was measured on the new record at tt (three to five runs at once): 298 s with 40,306 accepted and 12,434 rejected points, 261 s with a 0.5 ns cap and 260 s with a 1 ns cap, each with about 12,300 rejected points. The cap stays, since it gives back 12 % at most and cleared every "timestep too small" of the whole runs.

   The stress bench's three PD timing runs, each with its own power-down and wake before its cases, are one run of 3305 ns in place of 4465 ns, at one input polarity, since the halves are mirrored. Its figures at tt did not move (stress.hand_max_v 1.419 V, stress.kit_max_v 1.592 V, 8 of 8 cases recovered, `signoff sim` stress at tt).

   The CI run of 69ba38e (clean clone, empty HOME, 8 cores) then took 2977 s of wall time and 271 CPU minutes (16139 s user, 104 s system), the macro's spec check 2038 s. The four stress runs (18 to 21 minutes each under load) and the model bench (18 minutes) set the wall time, and the twelve sfdr records (86 CPU minutes) and the stress runs (78) most of the CPU time. With the circuit fault judged on function_typical, one run in place of four, the CI run of a4afa11 on two of the cores (taskset) took 6402 s and 208 CPU minutes, inside CI's 120 minutes by 13 minutes. Both budgets are still missed and stand on the pending list (ci_time).

Benches held to a tighter tolerance than their figures need
   Every bench ran at the configuration's reltol of 1e-4, which the model's microvolt reads need, while the stress, function, wake, power and sfdr benches read figures that 1e-3 holds. Comparison runs (ngspice on copies of the decks that the CI run of 17c25a8 wrote, one .option line added, three to eight runs at once) gave at tt: stress 484 s of CPU time in place of 917 s, stress.kit_max_v 1.5926 V against 1.5919 V, stress.hand_max_v 1.416 V against 1.419 V, 8 of 8 PD cases recovered in both; function 122 s in place of 271 s (the CI run's own, eight at once), held gain 0.981012 against 0.980999; wake 97 s in place of 207 s, settle error 1.44 uV against 0.04 uV, both two decades under the row's 146 uV; power 154 s in place of 295 s, 95.77 uW against 95.70 uW. The sfdr record took 138 s in place of 259 s at tt and read SFDR 109.1, 91.1, 94.6 and 104.6 dBc at tt, slow, cold and fast against 99.6, 100.9, 92.4 and 107.6 dBc, with SNDR 101.8, 81.8, 89.2 and 94.4 dB against 91.0, 92.0, 83.8 and 99.0 dB, and a hold drift of 2.9, 17.1, 19.0 and 1.7 uV against 2.9, 14.0, 17.0 and 1.8 uV. Both tolerances leave a record whose error, which its SNDR bounds, lies 11.8 dB or more under the row's 70 dBc, and neither resolves an HD3 near -105 dBc: the same records at reltol 1e-3 and trtol 0.1 took 416 to 484 s and read SFDR 99.4 to 108.1 dBc with SNDR 98.1 to 107.6 dB (HD3 -107.7 dBc at tt against the model record's -108.2 dBc at reltol 1e-4), and at trtol 1 took 230 to 260 s with SNDR 84.1 to 99.2 dB. Without the 0.2 ns step cap the record at reltol 1e-3 took 291 s with 70,488 time points, so the cap stays. The five benches now set reltol = 1e-3 in their decks. The step and pedestal benches (sampling network, 45 and 32 s a run) keep 1e-4, since 1e-3 moved their microvolt figures by 2.4 uV. The model bench keeps its record at reltol 1e-4 and trtol 0.1 and writes those options after the deck's own, and make tolerance's tight record does the same with its configuration's options (sulfurhold/tight_record.py), since ngspice keeps the last value of an option. The two signoff configurations now run at once, since the macro's configuration extracts the core itself. The CI run of e5214ad (clean clone, empty HOME, 8 cores) then took 1527 s of wall time and 158 CPU minutes (9416 s user, 78 s system), the macro's spec check 1177 s, within both budgets; each figure of the CI records moved as in the comparison runs (sfdr 91.1 to 109.1 dBc over the corners and 95.0 to 108.8 dBc over the mismatch samples, wake 0.17 to 1.44 uV, stress.hand_max_v 1.412 to 1.438 V), and no row changed its verdict. On two of the cores (taskset, clean clone of 667ef0a, which changes only documents and a comment) CI took 3925 s and 127 CPU minutes, against 6402 s and 208 for a4afa11.

Layout fault's build failing in CI
   The CI run of 980ba47 on the project's CI machine ended in SIGNOFF FAIL for th_core: the fault ties_one_half_drc was no catch, since its build (`make layout` in signoff's copy) stopped with an error, while the same fault built and was caught in seven clean-clone runs on the 8-core machine. The kit's pcell library writes each preprocessed module to a fixed name in the temporary folder (TMPDIR, /tmp in CI) and removes it after loading, and signoff builds the two layout faults at once, so one KLayout start can lose its module to the other's removal. Six KLayout starts at a time with the kit's library, fifteen times over on one folder, failed 8 times in 90 with "No such file or directory: '/tmp/via_stack_code_pre.py'" (and bondpad_code_pre.py); with a temporary folder each, 0 in 90. layout/kit.py now gives each PCell run a temporary folder of its own, with a test (tests/test_layout_kit.py).

sfdr record at cold no longer clear of the row
   With both blocks drawn, the CI run of 7875193 read SFDR 83.7 dBc at cold with an SNDR of 73.0 dB, against 94.6 dBc and 89.2 dB with the channel-wired core. The held samples of that record were fitted with the fundamental: single samples were off by up to 505 uV while the motion over their holds stayed under 17 uV, so the error arises at the sampling edge. The same deck rerun with nothing changed gave the same figures, and at reltol 1e-4 it read 102.4 dBc with SNDR 92.4 dB and a residual of 9.1 uV rms (ngspice on a copy of the CI run's deck), so the error is the record's own: the hand-drawn core's faster phase edges fall between coarser time points. Reruns at cold to compare (ngspice, up to five at once): a 0.1 ns step cap read SNDR 71.4 dB, reltol 3e-4 88.2 dB in 205 s, reltol 2e-4 84.0 dB in 235 s, reltol 1e-4 92.4 dB in 270 s, trtol 0.5 87.6 dB and trtol 0.3 95.6 dB in 290 to 320 s, against 141 s for the row's own setting. At trtol 0.3 the four corners read SFDR 102.3 to 107.6 dBc with SNDR 95.6 to 102.9 dB. Each setting that clears the error costs about twice the CPU time of the twelve records, about 28 CPU minutes more than the 171 of the CI run, which the budget of 180 does not hold. The deck keeps reltol 1e-3, the row is met at every corner, and the item stands on the pending list (sfdr_record_error).
