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

hold_switch
-----------

Minimum-length hold gate at the cold corner
   At ss, 1.08 V and -40 C a minimum-length NMOS measured 3.5 Mohm um at mid-rail, because its threshold plus body effect leaves no overdrive. The short and the ties now use L = 0.5 um NMOS and L = 0.26 um PMOS, where the threshold is lower.

Narrow devices against the on-resistance tables
   The tables are swept at W = 10 um. At W = 1 to 2 um the resistance near threshold is about 2.5 times the table's, so narrow switches are checked in the hold_ron block run rather than sized from the table alone.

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

Whole macro
-----------

Timestep too small in the phi1 to phi2 gap
   The first whole signoff run on the shared top-switch gate lost 4 of its 38 transient runs (function at fast, sfdr at cold, two sfdr mismatch samples at tt) to "timestep too small" at node vdd, always 2 to 4 ns after CLK falls, while the rc gap node of clock_gen ramps through the threshold of its inverter. Just before each stop the step had grown to 0.3 to 0.6 ns across that slow ramp, and once Newton failed on the inverter's edge no shorter step converged. A 100 pF decoupling capacitor on vdd in the bench cleared three of the four and failed the fourth later. Raising vntol to 10 uV cleared the four, but the next whole run lost three others (sfdr at tt, an sfdr and a pedestal mismatch sample), so both were dropped. The transient step of every whole-macro bench is now capped at 0.2 ns, which cleared all seven failed runs when they were rerun alone.

Noise read at the capacitor terminals
   The first noise run (tt at 125 C) read 63.0 uV a half and 89.1 uV in all across BP to TOPP, against 52.4 uV for kT/C of 2 pF. The kit's cap_cmim holds a 55 mohm resistor in series with its top plate, and its white noise integrated to 1 THz at the terminals adds about 35 uV that no sample holds. The bench now reads across the dielectric (the capacitor's internal node to the bottom plate), where the held charge sits, and gives 52.6 uV a half and 74.4 uV in all.

Overstress at 1.32 V
   The first stress run (tt at 1.32 V) found 1.72 V. Inside the kit's flops with asynchronous reset, the stack nodes below the reset device are pushed to -0.45 V when RESET_B falls and stay there, so the device above sees 1.72 V. Other stack nodes in the kit's cells reach 1.5 V on clock edges. In the hand-written cells, three-high NMOS stacks in clock_gen reach 1.51 V, and inverter outputs overshoot the rail by 40 to 90 mV on fast edges (1.38 to 1.41 V). th_ctrl no longer switches RESET_B (see th_ctrl above). The rest is not fixed yet, and the row stands on the pending list.

Top plates below ground on the first hold phase after a long PD
   The stress bench at slow and 1.32 V found 1.56 V from gate to drain on the pair of cmp_input (signoff runs of 2026-12-24). In PD every switch is open, and the operating point leaves both bottom plates at 1.19 V and both top plates at 0.32 V. The first hold phase after wake pulls the bottom plates to VCM while the top plates still float, so the top plates follow to -0.24 V for the whole hold phase and the reset pair, whose drains sit at VDD, sees 1.56 V. The next track phase returns them to VCM. th_ctrl now runs a wake phase of three CLK periods with every phase held low: a switch across each capacitor joins its plates for two periods, the bottom plates are tied to VCM in the second, and every wake switch is open for the third before pd_force falls. From plates preset at VDD and VSS in both orders, the wake switch, the comparator pair and the top switch's main devices stay within 1.35 V at every corner, 1.3465 V at worst at slow (stress bench, runs stress_bottoms_high and stress_bottoms_low).

Step memory through the top-plate switch gates
   The first step run (tt) held the first sample after a full-scale step 641 uV away from its long-track value, although the bottom plates had settled to 1 uV. Each top plate starts the track at vcm plus or minus half the last held value, and each top switch had its own boosted gate, which floats on its boost capacitor once charged. The overlap charge taken from that gate depended on where its plate started, so the two gates differed by 22 mV for the whole track and injected a differential charge at the sampling edge. Both top switches now share one boosted gate and one boost capacitor of twice the size, so the two shares cancel. The same run then gave 9.0 uV.

Bootstrap gate below ground while the input moves in PD
   In the stress run that presets both bottom plates at VDD, the input falls by full scale at 100 ns while PD is high, and the main device of the bootstrap switch sees 1.353 V from gate to source at slow (1.343 V at tt). The falling input pulls the off gate a few tens of millivolts below ground through the main device's overlap, while its source sits on the bottom plate at VDD. Not fixed. bootstrap_switch is outside this change, and its phase-edge overshoots (1.39 V in its ground device at tt) already exceed 1.35 V.
