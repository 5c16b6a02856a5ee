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
     - make sfdr_cpu (one tt sfdr run: 4.8 CPU minutes on the schematic at the first step, 15.1 CPU minutes with the core extracted and th_ctrl routed, 2026-12-25) and the CI wall time in the README, which misses the 30 minute aim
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
     - The stress bench prints the worst hand-written device (stress.hand_max_v) and the worst kit device (stress.kit_max_v) apart. The goals check of signoff reads only row and cell figures, so a bound on stress.hand_max_v there cannot be judged. The bound of 1.35 V is applied by ``make test`` to the stress runs of the signoff run (sulfurhold/bound.py), and the goal stays listed as open.
     - ``make test`` (target budgets); pending row with a 'tool:' reason
   * - 14
     - Once th_core is drawn, a planted fault that patches only a drawn block's schematic leaves the extracted netlist, and so every figure, unchanged.
     - blocks faults
     - The second circuit fault sits in a block that stays schematic: the comparator input stage left out of reset in sulfur_hold.sp. The layout fault patches the drawing and rebuilds it. cmp_input first had no DC load out of reset, so the fault drew no current (design failures). The stage now holds its preamplifier's diode loads, which carry nothing in reset, and the faulty copy draws 354.6 uW against 102.9 uW at tt (`signoff sim` power on a patched copy, 2026-12-25).
     - faults check of both configurations
   * - 15
     - The kit's LU.b reports an N+ shape only when no part of it lies within 20 um of a tie, and the matching of BP and BN was only printed.
     - risks faults
     - The layout fault removes every tie of one half, ring included. layout/rules.py measures the stricter rule on every point and runs as a fault command as well. The extracted matching of BP to BN and TOPP to TOPN is bounded at 1 % by ``make match``, since the goals check cannot read it.
     - faults check of the th_core configuration (kit DRC and layout/rules.py); ``make match``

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
