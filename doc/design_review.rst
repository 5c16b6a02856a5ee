Design review
=============

The plan was reviewed before design work by reviewers who had only the requirement and the plan. Each finding was worked in numbers from the kit's process data and models, without simulation. A second set of cases was read from the plan and the specification later. The table keeps each failing case, its severity, the fix taken and the test or run that covers it in this project. Where a part is not built yet, the row says so and the part is on the pending list (signoff/pending).

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The block diagram joined INP to INN behind their 50 ohm resistors (held gain of zero) and joined CLK to PD, so clock_gen received neither the clock nor PD.
     - blocks function
     - Diagram redrawn. th_ctrl hands clock_gen clk_run (the gated clock) and pd_force (an asynchronous force low).
     - function bench, rows function_typical and function
   * - 2
     - At tt the bootstrap turn-off puts 16 to 30 fC on a floating bottom plate, so the plates settle 0.16 to 0.34 V below VCM in hold, where the reset input pair's capacitance steps from 5 to 20 fF (SFDR near 67 dBc).
     - blocks sfdr
     - hold_switch ties the shorted bottom plates to VCM. cmp_input holds its tail node at VDD in reset, so its pair stays depleted, and is budgeted by the change of its gate capacitance.
     - function bench prints the hold common mode (function.hold_cm_v); block run cmp_cv (capacitance change from 0.3 to 0.9 V in reset); sfdr bench
   * - 3
     - The HD3 shares added in amplitude to -71.1 dBc, and a boost efficiency of 0.85 at the cold corner spreads Ron by -28 % to +42 %.
     - risks sfdr
     - Shares re-split to add to -74.9 dBc. Boost efficiency held to 0.90 to 0.94 and Ron spread to 15 % at every corner.
     - block run ron (Ron against input and boost efficiency) at every corner; sfdr bench
   * - 4
     - The noise bench named no node or band. Read at TOPP and TOPN it gives 148 to 318 uV, and stopped at 1 GHz it gives a false pass below 2kT/C.
     - blocks noise
     - Noise read across each sampling capacitor from 1 Hz to 1 THz, halves added in power, labelled an estimate. The reading is taken on the dielectric of the kit's capacitor, inside its 55 mohm series resistor (see the failure log).
     - noise bench
   * - 5
     - The wake record ended before the third sample, PD fell on a CLK edge, and benches that start with PD low begin on an unresolved synchroniser.
     - blocks wake, risks function and sfdr
     - Every bench starts with PD high and releases it at 212.5 ns, a quarter period from any CLK edge. Samples are counted from phi1e edges after PD falls, the wake record runs 8 periods and more, and every figure refuses a record in which READY never rises.
     - wake, function and sfdr benches; tests of the held-sample script (READY held low and too few samples are refused)
   * - 6
     - Thirteen 3.35 us transistor records at 10 CPU minutes each come to 22 to 34 minutes of CI before layout checks.
     - CI time
     - Each sfdr record budgeted near 5 CPU minutes, only the read nodes saved.
     - make sfdr_cpu (one tt sfdr run: 4.8 CPU minutes on the schematic at the first step, 15.1 CPU minutes with the core extracted and th_ctrl routed, 2026-12-25) and the CI wall time in the README (27 minutes in the CI run of 7875193, within the 30 minute aim)
   * - 7
     - At 1.32 V with the input at 0.9 V, the discharge cascode sees 1.6 to 1.9 V when phi1 falls, before the gate moves.
     - blocks stress
     - Ordered turn-off in the switch: the bottom of the boost capacitor returns to ground while the pass device is on, then the gate is discharged. The top switch does the same.
     - block run turnoff (cascode Vds during turn-off); stress bench at phi1 falling with the input at 0.9 V
   * - 8
     - A top-switch gate boosted by a whole VDD sees 1.47 to 1.64 V at the start of track when the top plate is dragged from VCM.
     - blocks stress
     - Top-switch boost of about 0.7 VDD. The first phase after wake is a hold phase that returns the bottom plates to VCM.
     - block run top_ron (boost); stress bench with the input moved by full scale while PD is high
   * - 9
     - With an efficiency of 0.95, the main switch's gate to bottom plate reaches 1.38 V at 1.32 V.
     - risks stress
     - Efficiency 0.90 to 0.94 at every corner.
     - block run ron; stress bench
   * - 10
     - The short NMOS leaks up to 1 nA/um at 27 C on the fast side and ten times that at 125 C, so the 5 uA power-down limit allows only a few tens of microns of off width across the supply.
     - risks power-down current
     - Leakage share of 2.5 uA. Drivers sized to their loads, smallest cells in th_ctrl.
     - pd bench at the fast corner and 125 C

Second set of cases
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Mid-track at 1.32 V, the input steps from 0.9 to 0.3 V in 100 ps while the boosted gate sits at 2.14 V. The gate follows only through the input link to the boost capacitor, so a resistive link lets Vgd of the main device exceed 1.35 V. No bench stepped the input in track.
     - blocks stress
     - The input link has a budget of 250 ohm at the slow corner (6 um). Steps of both signs with 100 ps edges were added in track.
     - block run turnoff (gate_lag_vgd_max); stress bench (steps at 462.5 and 562.5 ns)
   * - 2
     - The logic that ships is the routed netlist, whose port, clock-tree and hold buffers on CLK keep toggling in power-down (1.2 uA for three buffers) and delay the sampling edge.
     - risks power-down current and phase timing
     - cells/th_ctrl.sp is written from the routed netlist of the stock flow with the wire loads of its extraction, and every whole-macro bench uses it, pd and power included. The flow builds no clock tree, since one raised the power-down current to 5.12 uA.
     - flow bench (rows flow_setup, flow_hold, flow_violations); ``make build`` compares cells/th_ctrl.sp with a fresh flow run; pd and power benches
   * - 3
     - The model holds Ron(Vin), boost, pedestal, noise and jitter, but not the top-plate capacitance against voltage or the hold switch. A circuit on budget then differs from the model by 5.5 dB against the 3 dB allowed.
     - risks model agreement
     - The model takes the top-plate load against voltage, the hold short's residue, the feedthrough of the open switches and the charge the top switch leaves (DC holds) from block runs of the model bench at the same corner, and SFDR is compared with noise and jitter off.
     - model bench (row model_agreement); tests/test_model.py

Second round of the plan
------------------------

The plan was revised after the first step for the wake sequence, the overstress of the kit's cells, the drawn core and the planted faults, and the revision was read again against the requirement. Findings 11 to 15 are numbered on from the first round.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - With 1.32 V held across a capacitor after a long PD, ties to VCM on both plates closed together split the plates about VCM in the ratio of the tie resistances, so matched ties put the top plate at -0.06 V (1.38 V from gate to drain on the reset pair).
     - blocks stress
     - A switch across each capacitor (wake_switch) joins its plates for two CLK periods. The bottom plates are tied to VCM only in the second period, and the closed short takes the top plates along.
     - stress bench, runs from plates preset at VDD and VSS in both orders at every corner; block run wake_ron
   * - 12
     - A pd_force that follows PD lets clock_gen's idle state, hold, run for the 62.5 to 87.5 ns of the synchroniser, pulling the bottom plates to VCM while the top plates float (1.56 V on the reset pair).
     - blocks stress
     - th_ctrl holds pd_force through a wake count of three CLK periods with every phase low and releases it on a CLK falling edge, one period after the wake switches open.
     - block run clock_phases (wake_short_ns, wake_tie_ns, wake_open_ns, release_ns, first_phase_hold); stress bench wake runs; logic bench (rows logic_bench and logic_reset), which compares pd_force and the wake controls with a reference model after every CLK and PD edge in 179 directed cases and 400 random PD episodes, on the RTL and the gate netlist; planted fault sync_one_stage
   * - 13
     - With the stress row over every device unmet in the kit's flops, overstress of the hand-written cells moves no figure that gates anything.
     - risks stress
     - The stress bench prints the worst hand-written device (stress.hand_max_v) and the worst kit device (stress.kit_max_v) apart. The goals check of signoff reads only row and cell figures, so the bound of 1.35 V is applied by ``make test`` to the stress runs of the signoff run (sulfurhold/bound.py), which fails CI on a miss unless the pending list holds it as stress_hand_max.
     - ``make test`` (target budgets)
   * - 14
     - Once th_core is drawn, a planted fault that patches only a drawn block's schematic leaves the extracted netlist, and so every figure, unchanged.
     - blocks faults
     - The second circuit fault sits in a block that stays schematic: the comparator input stage left out of reset in sulfur_hold.sp. The layout fault patches the drawing and rebuilds it, and so does the fault that halves the sampling capacitors, which changes both the drawing and the schematic of sample_caps. cmp_input is a dynamic stage with no DC load, so the fault draws no current and is a listed miss (finding 23). The wake short's swapped gates in wake_switch, a schematic block, are the circuit fault that a row catches.
     - faults check of both configurations
   * - 15
     - The kit's LU.b reports an N+ shape only when no part of it lies within 20 um of a tie, and the matching of BP and BN was only printed.
     - risks faults
     - The layout fault leaves out one tie strip (finding 25). layout/rules.py measures the stricter rule on every point and runs as a fault command as well. ``make match`` bounds the extracted couplings per aggressor and the totals of BP to BN and TOPP to TOPN at 1 %, since the goals check cannot read them.
     - faults check of the th_core configuration (kit DRC and layout/rules.py); ``make match``

Third round: the drawn core, the model and the logic as built
--------------------------------------------------------------

The landed design, with th_core extracted, th_ctrl routed and the model in place, was read against the requirement and run against cases that the project does not hold. Findings 16 to 26 come from that reading and 27 to 31 from a second reading of the revised plan. Rows 21 and 22 concern the model, which is reworked in a later step, and name the step that covers them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - After the ground step the top switch's shared gate still sat 0.3 to 0.45 V above VCM, so the top plates followed the bottom plates until the discharge, 0.4 to 1 ns after phi1e, and the sampling instant was set by the discharge (HD3 -91.0 dBc at fast). The boost measured 0.81 to 0.83 VDD.
     - risks sfdr, model
     - On phi1e the pass device opens, the boost capacitor's bottom is grounded and the discharge starts within one gate delay, so the gate falls to VSS at once. The boost capacitor is 13 um a side, for a boost of 0.68 to 0.74 VDD. The gate lies 0.21 to 0.60 V below VCM 0.3 ns after phi1e begins to fall at the four corners and both crossings (top_turnoff). The fast sfdr record reads HD3 -104.1 dBc on the schematic, against -91.0 dBc before.
     - block run top_turnoff at the four corners and both crossings (``make blocks``, ``make crossings``); sfdr at fast (HD3 -110.6 dBc in the last CI run)
   * - 17
     - In hold the off main switch couples its input into its bottom plate through 1.5 to 1.9 fF, and only the hold short holds the plates together, so the held differential moved by 174, 289, 465 and 92 uV over a hold (tt, slow, cold, fast) with 1.1 Vpp at 31/64 of fs. No row saw it.
     - blocks the SAR
     - Each bootstrap switch carries an off copy of its main device from the other input to its own plate, gate at VSS, so the two couplings cancel in the difference, and the short is about twice as wide. The sfdr bench prints the largest motion of the held differential from 3 ns after phi2 rises to the read instant (sfdr.hold_drift_uv).
     - sfdr.hold_drift_uv at every corner, bounded at 73 uV by ``make budgets`` (0.9 to 16.2 uV in the last CI run, 8.3 to 122.6 uV over the mismatch samples at tt, pending as hold_drift_mismatch); tests of its measurement in tests/test_held.py
   * - 18
     - The hand-written devices reached 1.366 to 1.368 V on the extracted core, kicked at the start of track when the boosted gate and the input link rose 0.8 V in about 150 ps. About 0.9 pF of cap_cmim edge loads only hid such overshoot, at about 26 uW.
     - risks stress
     - The top switch now starts its track through a weak start device and a weak link and holds its pass gate at VDD through the phi edge, and its edge loads are gone but the one that sets its ground release. Three recorded attempts on the bootstrap switch (design failures) found no ramp that keeps its devices within 1.35 V without the edge loads, so it keeps them. clock_gen keeps edge loads on its input stage only, since loads on its gated sampling path put phi1e 1.8 ns behind CLK at cold.
     - stress.hand_max_v at every corner, bounded by ``make budgets`` (1.372 to 1.398 V in the last CI run, set by clock_gen, with th_core's own devices at 1.356 to 1.361 V on the hand-drawn core; pending as stress_hand_max); power row (95.8 uW with the channel-wired core, 65.1 uW with the hand-drawn core and capacitors, was 105.0 uW)
   * - 19
     - PD pulses of 0.6 ns across a falling CLK edge put 1.49 V on clock_gen's three-high hold stack at fast. Every bench had moved PD a quarter period away from CLK.
     - blocks stress
     - clock_gen gates the clock with pd_force through transmission gates with pull-downs in place of three-high stacks, so no node floats between PD and CLK edges. The stress bench runs PD pulses of 0.6 ns across both CLK edges and inside track and hold, and PD rising and falling 0.3 ns before and after both edges, and prints how many cases recover (READY again and the held value back at its steady state).
     - stress bench PD cases at every corner, with the recovery of each printed (8 of 8 cases recovered at every corner in the last CI run; clock_gen's worst 1.372 to 1.398 V, pending as stress_hand_max)
   * - 20
     - th_core is wired by a channel router over every schematic net (1316 fF of wiring, 37,980 um2), and logic nodes run in the channels of boosted nodes.
     - blocks layout
     - th_core is drawn by hand placement in signal order (layout/th_core.py): each device at a written coordinate, each net its own Metal1 link with Metal2 stubs, tracks only for the supplies, phases, VCM, inputs and bottom plates, and boosted and logic nets in separate link channels. 383 fF of wiring and 11,539 um2, against goals of 400 fF and 12,000 um2, and 0.45 fF at most from a logic node to a boosted node or a plate.
     - goals of the th_core configuration (th_core.wiring_fF, th_core.area_um2); ``make match`` (logic nodes at 1 fF); stress.hand_max_v
   * - 21
     - The model's edge-charge term fitted 12 coefficients to ramp holds of the model's own residue at the comparison's slope, so wrong switch equations stayed inside the 3 dB row.
     - risks model agreement
     - Each mechanism from its own block run, with no fit that sees the comparison, and the agreement stated on HD3 as a vector.
     - the step after the redrawn core (model reworked, ``make model_check``)
   * - 22
     - The model's tests passed with the gate-drive tables swapped, the edge-charge sign flipped and the feedthrough's quadrature sign flipped.
     - risks model
     - Off-centre cases with a slope, signed expectations and a feedthrough with known real and imaginary parts.
     - the step after the redrawn core (model tests)
   * - 23
     - cmp_input had diode loads so that the out-of-reset fault would draw current, which made the comparator's dynamic input stage a 250 uW preamplifier out of reset.
     - risks faults
     - cmp_input is the dynamic input stage again, with no static load. The out-of-reset fault stays in as a listed miss. A second circuit fault joins it, the gates of the wake short swapped in wake_switch, which closes the short across each capacitor outside the wake phase and is caught by the function rows (held gain 0.0001 at tt, `signoff sim` function on a patched copy, schematic blocks).
     - faults check of the macro configuration; signoff/pending lists the miss
   * - 24
     - layout/rules.py measured the wide-metal run on single edge pairs, so via pads or 0.05 um jogs along a wide line hid a violation.
     - risks layout
     - The run is measured along the wide line's edge over the region within the space, joined across jogs shorter than the space.
     - tests of layout/rules.py: a 0.5 um Metal2 line beside a narrow line at 0.23 um over 10 um, with and without 0.29 um via pads every 0.9 um, and a wide line with 0.05 um jogs, each one violation; the no-tie cell and each layer term of the N+ region; ``make rules`` on both drawn blocks
   * - 25
     - The layout fault stripped every tie of a half, which is no slip a designer makes, and the matching goals summed total capacitance, so 50 aF moved onto the top gate from TOPP alone passed.
     - risks faults, matching
     - The layout fault leaves out the tie strip under the N bootstrap switch's logic NMOS, which puts N+ 28.6 um from a tie and changes nothing else. ``make match`` bounds each phase and boosted net into TOPP against TOPN and into BP against BN, each per-side net against its mirror, within 20 aF (0.4 aF at most on the drawn core).
     - faults check of the th_core configuration (the kit's DRC, LU.b alone, and layout/rules.py as a fault command); ``make match`` and its tests (a difference just inside and just past 20 aF, the worst pair in both orders, a missing net refused)
   * - 26
     - CI took 48 to 62 minutes on 8 cores, and the model bench's 30-minute record started last, since signoff starts runs in the order of the rows.
     - risks CI
     - The locked rows list the model bench first, then the sfdr records. The model bench reruns the sfdr deck, on the sampling network, at trtol = 0.1 and reltol 1e-4 (20 minutes in the last CI run), and .ci/run prints the wall and CPU time of the test command. The last CI run on 8 cores took 27 minutes and 171 CPU minutes, with the three signoff configurations at once (25 and 158 the run before with two, 50 and 271 before that), within the budget, and a run of an earlier commit on two of the cores 65 minutes and 127 CPU minutes (CI run of 667ef0a).
     - CI wall and CPU time, printed by .ci/run and recorded in the README (CI run of 7875193)
   * - 27
     - Grounding the top switch's gate at phi1e while its boost node stays at VCM plus 0.7 VDD would put 1.52 V across the pass and charge devices.
     - risks stress
     - The boost node drops by VCM with its capacitor's bottom while the gate falls, to about 0.90 V at tt, so the pass, charge and cascode devices hold about VDD during the turn-off (turnoff_max_v of top_turnoff, 1.08 to 1.32 V).
     - block run top_turnoff (pass, charge and cascode voltages during the turn-off); stress bench
   * - 28
     - At cold the short (7.9 kohm, about 6.6 kohm with the ties) settles 100 to 120 fF a side with RC/2 of 0.33 to 0.40 ns, so 0.1 to 0.45 mV of the plates' difference is still settling 3 ns into hold.
     - blocks the hold budget
     - The short is 4 um NMOS and 6 um PMOS, for RC/2 of 0.225 ns at cold with 120 fF a side (hold_ron, from a transient of the plate difference).
     - block run hold_ron (hold_rc_half_ns); sfdr.hold_drift_uv
   * - 29
     - The dummy cancellation rests on the inputs' couplings to the plates, and 0.27 fF of difference between an input's coupling to its own plate and to the other's uses the whole 73 uV budget.
     - risks the hold budget
     - INP and INN bounded as aggressors into BP, BN, TOPP and TOPN within 50 aF by ``make match``, each against its mirror (4.3 aF at most on the drawn core).
     - ``make match`` and its tests (input pairs just inside and just past 50 aF); sfdr.hold_drift_uv
   * - 30
     - With the top switch opening at phi1e, HD3 at tt may fall to -104 to -109 dBc, near the record's own error, and the model bench's record at trtol 0.1 took 30 minutes.
     - risks model agreement, CI
     - The model bench's record is the sfdr deck on the sampling network (clocked through th_ctrl's clock gate cells, the rest of th_ctrl left out, since it acts on no sample) at trtol = 0.1 and reads HD3 -108.5 dBc (model_agreement 2.19 dB). Its rerun at ten times tighter tolerances stopped on "timestep too small" after 58 of 64 samples, so the record's own error is not shown yet (pending model_record_tolerance).
     - model bench wall time; ``make tolerance``
   * - 31
     - One sfdr record took about 15 CPU minutes with the routed logic, so the twelve took about 180, and the whole run used 200 CPU minutes.
     - risks CI
     - Profile runs found the time in device evaluation: th_ctrl's 342 transistors took two thirds of every time step of the whole macro, while a 0.5 ns or 1 ns step cap saved 12 % at most. The sfdr, step and pedestal rows now run on the sampling network, clocked through th_ctrl's clock gate cells, and an sfdr record took about 430 s under full load in place of 1316 s. The stress bench's PD timing cases are one run, and the circuit fault is judged on function_typical. The stress, function, wake, power and sfdr decks run at reltol 1e-3, each figure compared with the configuration's 1e-4 (design failures, CI), and the last CI run took 171 CPU minutes with the sample_caps configuration beside the others. At reltol 1e-3 the sfdr record's own error at cold lies 3 dB under the row with the hand-drawn core, and the settings that clear it cost about 28 CPU minutes more (pending as sfdr_record_error).
     - CI wall and CPU time, printed by .ci/run and recorded in the README

Cases from the review of the first step
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Wake from any plate voltage. The first hold after PD pulled the bottom plates to VCM while the top plates floated (-0.24 V, 1.56 V on the reset pair at slow).
     - blocks stress
     - Wake sequence of th_ctrl and wake_switch (findings 11 and 12).
     - stress bench wake runs at every corner; wake bench
   * - 2
     - clock_gen's three-high stacks reached 1.51 V and inverter outputs overshot to 1.38 to 1.41 V on fast edges.
     - blocks stress
     - Stacks ordered by falling edge, edge loads on the fast nodes of clock_gen and of the switches' turn-off logic, weak force pull-ups (design failures, clock_gen). The schematic reached 1.345 to 1.351 V. With th_core extracted, channel coupling and an input step in power-down first left 1.397 to 1.401 V. Four recorded attempts on the drawing and the link hold device brought that to 1.366 V at slow, which stays open.
     - stress.hand_max_v at every corner, bounded by ``make budgets``; pending row stress_hand_max
   * - 3
     - The kit's sequential cells reach 1.57 V inside their clocked stacks by themselves.
     - stress row unmet
     - Three attempts on th_ctrl, each recorded in the design failures with its figure. The row stays on the pending list with the analysis.
     - block run kit_cells (the cells alone); stress.kit_max_v
   * - 4
     - The pedestal row prints mean minus and mean plus three sigma, and the mean minus three sigma had been reported.
     - reporting
     - The README reports mean plus three sigma, with the mean and sigma, and names its run.
     - pedestal row of the signoff run
   * - 5
     - The bootstrap Ron spread reached 15.13 % at ss, 1.08 V, -40 C with bcs passives.
     - risks sfdr
     - Measured again on the extracted core (core_ron). With a boost capacitor of 33.5 um a side and a discharge stage of 1 um it reads 14.8 % (`make crossings` after the strapped main device and the 1 um link hold, 2026-12-25), and 13.7 % at the cold corner.
     - ``make crossings`` (core_ron at slow_cold_bcs)

Changes after the review
------------------------

The plan placed one top_switch on each top plate, each with its own boost capacitor and floating gate. Each top plate starts track at VCM plus or minus half the last held value, and the overlap charge of the two main devices left the two floating gates 22 mV apart at the next sampling edge. The phi1e edge then injected a differential charge that carried the last held value into the next one (641 uV after a full-scale step). Both main devices now share one boosted gate, driven by one boost capacitor, so both top plates see the same gate voltage when phi1e falls. The shared gate is boosted to the same level as before and is discharged by the same ordered path. The stress bench and the top_ron block run cover it at every corner.

.. list-table::
   :header-rows: 1
   :widths: 40 10 25 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Two floating top-switch gates differ by their overlap charge at the sampling edge, so a held value leaks into the next sample.
     - blocks step
     - One shared boosted gate for both top-plate switches.
     - step bench; block run top_ron at every corner
