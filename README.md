# SULFUR-HOLD

SULFUR-HOLD is a differential bottom-plate track-and-hold for the input of a 12-bit, 20 MS/s SAR ADC, built in IHP SG13G2 with sg13_lv devices at 1.2 V. Each input drives the bottom plate of a 2 pF cap_cmim sampling capacitor through a constant-VGS bootstrapped NMOS switch. The top plates are held at VCM by a pair of switches on one boosted gate, which open first on an early phase (phi1e), so the sampling instant is set at a fixed voltage and its charge injection does not depend on the signal. The falling phi1e opens the top switch's pass device, grounds its boost capacitor and discharges its gate together, so the gate is at VSS within a few hundred picoseconds. The bootstrapped switches then open, a transmission gate shorts the bottom plates and ties them to VCM, and the held differential appears on the top plates. An off copy of each main switch runs from the other input to each bottom plate, so the input feedthrough of the open switches cancels in the held difference. The top plates feed the input pair of the SAR comparator. A non-overlapping clock generator makes the phases from the bench clock, and a small control block gates that clock with PD. After a power-down, a switch across each capacitor brings both of its plates to VCM before the first hold phase.

Full scale is 1.2 Vpp differential at 0.6 V common mode, each input driven through 50 ohm. One LSB is 293 uV, so half an LSB is 146 uV.

```
            50 ohm         bottom plate BP               top plate
  INP --/\/\-- bootstrap_switch --+-- Cs 2 pF --+------------------ TOPP --> cmp_input
                   (phi1)         |  cap_cmim   |
                                  |             +--+
                             hold_switch (phi2)    top_switch (phi1e, one shared boosted gate) -- VCM
                              ties to VCM          |
                   (phi1)         |             +--+
  INN --/\/\-- bootstrap_switch --+-- Cs 2 pF --+------------------ TOPN --> cmp_input
            50 ohm         bottom plate BN

  CLK ---> th_ctrl --clk_run--> clock_gen --> phi1e, phi1, phi2, phi2b
  PD  ---> th_ctrl --pd_force-> clock_gen
           th_ctrl --wake_short, wake_short_b, wake_tie--> wake_switch (BP to TOPP, BN to TOPN, BP and BN to VCM)
           th_ctrl --ready----> READY
```

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, -40 to 125 C |
| INP, INN | analog in | 0.6 V common mode, 1.2 Vpp differential full scale, each driven through 50 ohm |
| VCM | analog in | 0.6 V |
| CLK | in | 20 MHz, 50 % duty, high for track |
| PD | in | static power-down, active high, asynchronous |
| TOPP, TOPN | analog out | top plates, holding minus the sampled differential times Cs/(Cs+Cp) about VCM |
| READY | out | high from the third held sample after PD falls |

## Wake

In a long power-down both plates of each sampling capacitor float, and leakage can leave each anywhere between VSS and VDD. A hold phase alone would pull the bottom plates to VCM while the top plates float, and a top plate that starts low would be pushed below ground. After PD falls, th_ctrl therefore runs a wake phase of three CLK periods while pd_force holds every phase low:

| CLK periods after the synchroniser releases | wake_short | wake_tie | pd_force |
|---|---|---|---|
| first | high | low | high |
| second | high | high | high |
| third | low | low | high |
| after | low | low | low from the falling edge of CLK that ends the third |

wake_short closes a switch across each capacitor (BP to TOPP, BN to TOPN), much stronger than the tie, so the plates of each capacitor meet inside the rails. wake_tie then ties the bottom plates to VCM, and the closed short takes the top plates along, so no tie loads a top plate. The first phase after wake is a hold phase, and READY rises at the third sampling edge after pd_force falls, 363 ns after PD falls with the 212.5 ns PD release of the benches. PD high forces pd_force, the wake controls and READY low at once through gates. The wake switch's gates follow through their 2 ns filters.

th_ctrl's flops have no reset, so no RESET_B switches inside the kit's flops. The synchroniser is cleared by CLK in power-down. PD holds the clock of the wake and ready count high, and the count is cleared by the edges that come after PD falls and before the synchroniser releases. A PD pulse that ends before the next falling edge of CLK clears nothing and is followed by no wake. PD reaches the count's clock gate through a latch that is shut while CLK is low, so such a pulse also leaves a running wake or ready count where it was.

PD must be high while VDD ramps up and until a falling edge of CLK has passed with VDD up. With PD low from power-up, the synchroniser and the count start in any state, and READY can rise without a wake before it.

| device (cells/wake_switch.sp) | size | figure (block run wake_ron) |
|---|---|---|
| short, nmos and pmos on each side | 3 um / 0.26 um each, two fingers, top plate on the shared drain | 10.2 kohm at worst (cold, mid-rail), 1.6 kohm at fast, so 22 ns into 2.2 pF over two periods |
| tie, one nmos on each bottom plate | 0.5 um / 0.5 um | 13.8 kohm at tt, 99 kohm at cold, against about 0.1 pF of plate parasitics |
| gate filters | rhigh 0.5 um x 8 um into a 97 fF cap_cmim | 2 ns ramps |

## Results

Every figure below comes from the last CI run on 8 cores (`.ci/run` on a clean clone of 7875193 with an empty HOME, 2026-12-26), whose `make test` ran `signoff run signoff/th_core.toml` (the drawn core alone), `signoff run signoff/sample_caps.toml` (the drawn capacitors alone) and `signoff run signoff/sulfur_hold.toml` (the macro) at once, except where a row names another run. The function, wake, power, pd and stress rows run the whole macro. The sfdr, step and pedestal rows run the sampling network (benches/sampling_network.sp): clock_gen, th_core, the sampling capacitors, the comparator and the wake switch held open, clocked through th_ctrl's own clock gate cells (sg13g2_nand2_1 and sg13g2_inv_1) with the enable high. The rest of th_ctrl runs the wake and acts on no sample, and its 342 transistors took two thirds of every time step of the whole macro. th_core and sample_caps are their extracted layouts (capacitance only), th_ctrl is its routed netlist with the wire loads of the flow's extraction, and clock_gen, the wake switch and cmp_input are schematic, with estimated loads for the wiring between the blocks (cells/sulfur_hold.sp). signoff labels the macro's rows "on the schematic", because sulfur_hold is a configuration of kind models. A row that spans corners gives its range and the corner of its worst figure. The datasheet (doc/datasheet.md) holds the same figures with the curves.

| row | limit | figure | worst at | source | status |
|---|---|---|---|---|---|
| core_function, held gain, th_core configuration | 0.9 to 1.0 | 0.9801 to 0.9835 | cold | extracted core, other blocks schematic | met |
| caps_function, held gain, sample_caps configuration | 0.9 to 1.0 | 0.9682 to 0.9736 | cold | extracted capacitors, other blocks schematic | met |
| function_typical, held gain (held over minus input differential) | 0.9 to 1.0 at tt | 0.9689 | tt | extracted core and capacitors | met |
| function, held gain | 0.9 to 1.0 | 0.9657 to 0.9715 | cold (nearest its limit of 1.0) | extracted core and capacitors | met |
| sfdr, 1.1 Vpp at 31/64 of fs, 64 held samples | 70 dBc or more | 83.7 to 105.4 dBc (HD3 -83.7 dBc at cold; SNDR 73.0 to 105.4 dB, the record's own error) | cold | extracted core and capacitors, sampling network | met |
| sfdr_mismatch, 8 fixed-seed samples at tt | 70 dBc or more | 96.1 to 107.7 dBc | sample 4 | extracted core and capacitors, sampling network | met |
| noise, across both sampling capacitors at 125 C | 85 uV rms or less | 71.2 to 78.1 uV rms | fast | .noise estimate, extracted core and capacitors | met |
| step, full-scale differential step | 146 uV or less | 2.1 to 3.9 uV | fast | extracted core and capacitors, sampling network | met |
| wake, third sample after PD falls | 146 uV or less | 1.35 to 7.69 uV | fast | extracted core and capacitors | met |
| stress, Vgs, Vgd, Vds and off gate to bulk at 1.32 V | 1.35 V or less | 1.570 to 1.647 V | cold | extracted core and capacitors, transistors | not met, recorded as out of reach with three attempts (doc/stress_attempts/) |
| power at 20 MS/s | 150 uW or less at tt | 65.1 uW | tt | extracted core and capacitors, transistors | met |
| pd_current, fast at 125 C | 5 uA or less | 3.84 uA | fast, 125 C | transistors, routed th_ctrl | met |
| model_agreement, model SFDR against the transistors on the same record | 3 dB or less at tt | 2.19 dB (model 110.7 dBc, transistors 108.5 dBc at trtol = 0.1) | tt | model, extracted core and capacitors | met |
| logic_bench, failures of the self-checking bench | 0 | 0 in 417540 checks | | Icarus, RTL and routed netlist | met |
| logic_reset, unknown outputs after the reset window | 0 | 0 | | Icarus, RTL and routed netlist | met |
| flow_setup, worst setup slack at slow and fast with a 5 % derate | 0 ns or more | 4.49 ns | slow | routed th_ctrl | met |
| flow_hold, worst hold slack at slow and fast with a 5 % derate | 0 ns or more | 0.113 ns | fast | routed th_ctrl | met |
| flow_violations, router, antenna, electrical and KLayout violations | 0 | 0 | | routed th_ctrl | met |
| pedestal, untrimmed, 8 fixed-seed samples at tt | reported only | mean minus and plus three sigma -99.0 and 72.8 uV (mean -13.1 uV, sigma 28.6 uV) | tt | extracted core and capacitors, sampling network | reported |
| sfdr_stretch | 76 dBc or more at tt | 100.1 dBc | tt | extracted core and capacitors, sampling network | met |
| model_sndr_stretch, model SNDR with 200 fs rms jitter | 72 dB or more at tt | 75.7 dB (4096 points, 1983 cycles) | tt | model | met |

signoff prints the pedestal row as mean minus and mean plus three sigma. The specification reports mean plus three sigma, 72.8 uV, and with the mean below zero the larger magnitude is the lower end, 99.0 uV. The hold common mode of the top plates (function.hold_cm_v) is 0.590 V at tt, 0.592 V at slow, 0.589 V at cold and 0.588 V at fast, and READY rises 363 ns after PD falls at every corner.

Without mismatch, the held differential stays still through the hold. The sfdr bench prints its largest motion over a hold, from 3 ns after phi2 rises to the instant the sample is read (sfdr.hold_drift_uv), and `make budgets` bounds it at 73 uV at every corner. It reads 3.4, 6.4, 16.2 and 0.9 uV at tt, slow, cold and fast, against 174, 289, 465 and 92 uV before each bootstrap switch carried its feedthrough dummy, and 8.3 to 122.6 uV over the eight mismatch samples at tt, where the dummies' mismatch sets what remains. One mismatch sample (122.6 uV, sample 4) lies beyond the 73 uV that the corners are held to, and stands on the pending list (hold_drift_mismatch). The mismatch draws follow the devices of the extracted netlist, so they are not the same draws as in the runs of the channel-wired core.

With the top switch opening at phi1e, HD3 fell from -91.0 to -107.6 dBc at fast (CI run of 69ba38e, reltol 1e-4), near the numerical floor of the transient run. The sfdr deck runs at reltol 1e-3, where the rest of the benches keep the configuration's 1e-4, at about half the CPU time. Its own error, which the SNDR that it reads bounds in a run with no noise, lay 11.8 dB or more under the row's 70 dBc with the channel-wired core. With the hand-drawn core it lies 3.0 dB under the row at cold (SNDR 73.0 dB, with single held samples off by up to 505 uV while their holds stay flat) and 15.7 dB or more at the other corners (SNDR 91.6 at tt, 105.4 at slow and 88.9 dB at fast), so the row is met at every corner but the cold figure shows the record, not the circuit. The same cold record at reltol 1e-4 reads SFDR 102.4 dBc with SNDR 92.4 dB, and at reltol 1e-3 with trtol 0.3 the four corner records read SFDR 107.6, 103.0, 102.3 and 107.6 dBc at tt, slow, cold and fast, with SNDR 95.6 to 102.9 dB (ngspice on copies of the CI run's decks, five at once). Those settings cost about twice the CPU time of the twelve records, which the CI budget of 180 CPU minutes does not hold beside the 171 used, so the row's record stays at reltol 1e-3 and the item stands on the pending list (sfdr_record_error). `make tolerance` runs the tt sfdr record as signed off and again at tighter tolerances (benches/blocks/tolerance.toml: reltol 1e-5, abstol 1e-13, vntol 1e-7, chgtol 1e-15, trtol 0.7, written after the deck's own reltol by sulfurhold/tight_record.py), and reads the spectrum of the difference of the two sets of held samples with sulfurhold/tolerance.py. Its run of 2026-12-25 on the earlier design gave the largest spur of the difference at -108.6 dBc (the HD3 bin). It was not rerun on this design. The model bench runs its own transistor record at reltol 1e-4 and trtol 0.1.

The stress bench reads four runs, each written to its own raw file: the main record (wake, the input moved by full scale in power-down, full-scale steps of both signs in track, a full-scale sine), a wake from bottom plates at VDD with top plates at VSS and the opposite, and one run of PD timing against CLK with a DC input, its eight cases one after another. These are PD pulses of 0.6 ns across a rising and a falling CLK edge and pulses inside track and inside hold, PD rising 0.3 ns before and falling 0.3 ns after each edge, and PD rising 0.3 ns after and falling 0.3 ns before each edge. The PD run holds one input polarity, since the halves are mirrored. It prints the worst of the hand-written devices and of the kit's standard cells apart, and for each PD case whether READY rose again and the held value came back to the one before the case (sulfurhold/recovery.py).

| figure | tt | slow | cold | fast |
|---|---|---|---|---|
| stress.kit_max_v | 1.601 V | 1.570 V | 1.647 V | 1.594 V |
| worst kit device | th_ctrl sg13g2_nand2_1 (driving wake_short_b), wake after a PD case | th_ctrl sg13g2_dfrbpq_1 (state_0), PD run | th_ctrl sg13g2_dfrbpq_1 (state_1), main record | th_ctrl sg13g2_dlhq_1 (pd_gate), PD pulse inside hold |
| stress.hand_max_v | 1.381 V | 1.372 V | 1.398 V | 1.384 V |
| worst hand-written device | clock_gen xp_track_b, gate to source, 0.6 ns PD pulse across a rising CLK edge | the same, PD rising 0.3 ns after a rising CLK edge | the same, PD rising 0.3 ns before a rising CLK edge | the same, 0.6 ns PD pulse across a rising CLK edge |
| worst th_core device | top switch Xdelay_n 1.358 V | 1.356 V | 1.360 V | 1.361 V |
| PD cases recovered | 8 of 8 | 8 of 8 | 8 of 8 | 8 of 8 |
| largest held error after recovery | 6.6 uV | 3.0 uV | 3.3 uV | 6.4 uV |

The worst hand-written device is clock_gen's track_b inverter, whose input is pulled below ground when PD rises or falls within 0.35 ns of a rising CLK edge, since the loads that held it moved phi1e 1.8 ns behind CLK at cold. th_core's own worst device is the top switch's delay inverter (Xdelay_n, 0.3 um, drain to source) at 1.356 to 1.361 V, in a PD pulse across a falling CLK edge. With th_core and sample_caps as schematic, the same runs read 1.360 to 1.381 V in the top switch's late inverter (Xlate_n), and the channel-wired drawing before read 1.412 to 1.438 V there. The macro's figure with both blocks as schematic is 1.3814, 1.3722, 1.3974 and 1.3835 V at tt, slow, cold and fast, against 1.3812, 1.3719, 1.3983 and 1.3836 V drawn, so the drawn core's phase wiring moves clock_gen's worst device by -0.3 to +0.9 mV (`signoff sim` stress at the four corners on 7875193, drawn and `--schematic`). The bootstrap switch keeps its edge loads after three recorded attempts at a ramp without them (design failures). `make budgets` applies the 1.35 V bound to the four stress runs, and the miss stands on the pending list (stress_hand_max) with these figures.

Planted faults, each a patch applied to a copy by signoff's faults check, whose first lines say that it is a deliberate test bug:

| fault | slip | caught by | figure with the fault |
|---|---|---|---|
| cmp_out_of_reset | the comparator input stage's clock tied to VDD in sulfur_hold.sp | not caught, a listed miss: the dynamic stage has no static load, so it draws no current out of reset and no row moves | 65.08 uW at tt with the fault, as without (faults check of the last CI run) |
| wake_short_gates_swapped | the NMOS and PMOS gates of the short across each capacitor swapped in wake_switch, so the short stays closed outside the wake phase | function_typical | held gain 0.00012 at tt (faults check of the last CI run) |
| sample_caps_half | both sampling capacitors at half their area (12.87 um units in place of 18.2 um), in the drawing and the schematic | noise | 99.5 to 109.0 uV, 103.9 uV at tt (faults check of the last CI run) |
| sync_one_stage | one stage of th_ctrl's PD synchroniser left out | logic_bench | 15272 failures (`make logic` on a patched copy) |
| tie_strip | the substrate tie strip under the N bootstrap switch's logic NMOS left out of th_core, its metal kept | the kit's DRC (LU.b) and layout/rules.py | LU.b on 8 N+ areas, 28.6 um from a tie (th_core configuration of the last CI run) |

In the faults check of the run above, the macro's configuration caught 3 of its 4 faults, cmp_out_of_reset being the listed miss, and th_core's caught its layout fault, counted once for the kit's DRC and once for layout/rules.py. wake_short_gates_swapped is judged on function_typical, the function bench at tt alone. sample_caps_half is rebuilt by `make layout_caps` in signoff's copy, so the macro's benches simulate the halved units extracted. The th_core and sample_caps configurations ended in SIGNOFF PASS. The macro's ended in SIGNOFF OPEN with 15 of its 16 rows met, the stress row recorded as out of reach.

## Drawn core

th_core is drawn by layout/th_core.py from the four switch schematics. Every device is a kit PCell placed at a coordinate written in the script, in rows in the order the signal passes, and every net is a short Metal1 link of its own, reached from the device terminals by Metal2 stubs, with its height written in the script too. Tracks run only for the supplies, the phases, VCM, the inputs and the bottom plates. The P half is drawn left of the axis and mirrored into the N half.

Each bootstrap switch has its boost capacitor at the outer edge. Beside it, from the bottom up, are the main device and its feedthrough dummy on the bottom-plate strap, the boosted devices, the logic NMOS and PMOS rows facing each other across their links, and the logic loads, each above the drain it loads. The boosted devices face the links below them with their boosted terminals and the links above with their logic terminals, so logic and boosted nets share no link channel. The main device has its input fingers joined by Metal1 below it and its bottom-plate fingers by Metal2 above, and the dummy is drawn the same way beside it. The hold switch sits on the axis between the two bottom-plate straps, with its ties to VCM either side, and the inputs cross under it, INP on Metal3 with a jog and INN on Metal2 beneath it. The top switch is drawn above the left half, its two plate switches interdigitated on the axis under their shared gate, and VCM reaches it from the hold switch on Metal4 along the axis.

A substrate-tie ring surrounds the core, and each device group has a tie strip of its own: one under the main switches and the hold switch, one under the logic NMOS of each bootstrap switch, and one between the rows of the top switch. The metal of each strip is drawn apart from its PCell, so that a strip left out removes the tie and nothing else.

| figure | value | run |
|---|---|---|
| size | 145.3 um x 79.3 um, 11539 um2, goal 12000 um2 or less | th_core configuration (th_core.area_um2) |
| DRC | 0 errors in the kit's KLayout deck | th_core configuration |
| LVS | match, 126 devices and 13 ports | th_core configuration |
| wiring capacitance | 383.0 fF, goal 400 fF or less | th_core configuration (th_core.wiring_fF) |
| largest coupling of a logic node to a boosted node or a plate | 0.45 fF (the top switch's discharge node to its gate) | extracted netlist |
| phase and boosted nets into TOPP against TOPN and into BP against BN, each with its mirror | 0.4 aF or less | extracted netlist |
| INP and INN into BP, BN, TOPP and TOPN against their mirrors | 4.3 aF or less | extracted netlist |
| BP against BN, TOPP against TOPN | 0.008 % (13.35 fF), 0.051 % (5.66 fF) | `make match` |
| LU.b and wide-metal spacing of the project's own | 0 violations | `make rules` |
| planted layout fault (one tie strip left out) | caught by the kit's DRC (LU.b alone) and by layout/rules.py (28.6 um from a tie) | th_core configuration, faults |

![th_core layout](doc/th_core_layout.png)

## Sampling capacitors

layout/sample_caps.py draws the two 2 pF capacitors as four cap_cmim units of 18.2 um square (500 fF at typical) each, in one row in the order p n n p n p p n, so that both capacitors share the row's centre and a gradient along the row cancels. A ring of dummy units surrounds the row, one dummy at each end and a full row above and below, with both plates of each dummy tied to the substrate ring. Each unit's bottom plate (Metal5) reaches the strap of its own capacitor on its own side of the row, BP below and BN above, and each top plate rises on TopMetal2 to its bus beyond the other capacitor's strap, TOPP above and TOPN below, so no wire of one capacitor crosses a unit of the other. The N capacitor is the P capacitor turned by 180 degrees about the array's centre, and the script refuses a schematic whose units differ from the drawing.

| figure | value | run |
|---|---|---|
| size | 226.0 um x 87.2 um, 19726 um2 | sample_caps configuration (sample_caps.area_um2) |
| DRC | 0 errors in the kit's KLayout deck | sample_caps configuration |
| LVS | match, 8 devices and 5 ports, the dummies shorted | sample_caps configuration |
| each capacitor, units and the wiring between its plates | 2004.44 fF, P against N 0.0000 % | `make match` |
| top-plate parasitic, each side | 23.73 fF (19.87 fF to VSS, 2.84 fF to the other top plate, 1.03 fF to the other bottom plate) | `make match` and the extracted netlist |
| bottom-plate parasitic, each side | 25.63 fF | `make match` |
| LU.b and wide-metal spacing of the project's own | 0 violations | `make rules` |

![sample_caps layout](doc/sample_caps_layout.png)

## Block runs

The block runs behind the design review are outside signoff's rows. `make blocks` runs each at the four corners and `make crossings` at the crossings of the specification's ranges (ss at -40 C with best-case passives, and ff at 125 C and 1.08 V), with the simulator options of the signoff configuration. core_ron drives the extracted th_core (benches/blocks/core.toml), and every other block run is schematic. The figures are from the runs of `make blocks` and `make crossings` on 7875193, the commit of the last CI run, each bench and corner run on its own (`signoff sim ... -j 1`, eight at once).

| block run | budget | tt | slow | cold | fast |
|---|---|---|---|---|---|
| bootstrap Ron, largest from 0.3 to 0.9 V (core_ron, extracted) | 40 ohm or less | 21.5 ohm | 33.2 ohm | 29.3 ohm | 16.4 ohm |
| bootstrap Ron spread about its mean (core_ron, extracted) | 15 % or less | 8.6 % | 9.8 % | 13.6 % | 7.1 % |
| bootstrap boost efficiency at 0.6 V (core_ron, extracted) | 0.90 to 0.94 | 0.933 | 0.939 | 0.940 | 0.924 |
| bootstrap boost efficiency at 0.6 V (ron, schematic) | | 0.936 | 0.943 | 0.945 | 0.925 |
| cascode Vds during turn-off, input at 0.9 V (turnoff) | 1.35 V or less | 0.83 V | 0.81 V | 0.82 V | 0.81 V |
| gate to input or output during a 0.6 V input step in track (turnoff) | 1.35 V or less | 1.21 V | 1.14 V | 1.13 V | 1.29 V |
| top_switch Ron at 0.6 V (top_ron) | 150 ohm or less at cold | 58.2 ohm | 91.0 ohm | 100.7 ohm | 43.0 ohm |
| top_switch gate minus VCM 0.3 ns after phi1e begins to fall (top_turnoff) | 0.1 V or less | -0.598 V | -0.206 V | -0.223 V | -0.599 V |
| top_switch boost over VDD (top_turnoff) | about 0.7, 0.75 or less | 0.721 | 0.742 | 0.737 | 0.694 |
| top_switch pass, charge and cascode voltage during the turn-off (top_turnoff) | 1.35 V or less | 1.20 V | 1.08 V | 1.08 V | 1.32 V |
| hold_switch short, largest from 0.3 to 0.9 V (hold_ron) | | 1.35 kohm | 2.31 kohm | 3.51 kohm | 0.81 kohm |
| short and ties, RC/2 of the plate difference with 120 fF a side (hold_ron) | 0.28 ns or less at cold | 0.079 ns | 0.146 ns | 0.225 ns | 0.039 ns |
| cmp_input gate capacitance change from 0.3 to 0.9 V in reset (cmp_cv) | 1 fF or less | 0.54 fF | 0.41 fF | 0.54 fF | 0.65 fF |
| phi1e fall after CLK falls (clock_phases) | 0.2 to 1.0 ns | 0.57 ns | 0.94 ns | 0.95 ns | 0.37 ns |
| phi1 fall after phi1e (clock_phases) | 0.3 to 1.5 ns | 0.67 ns | 1.18 ns | 1.19 ns | 0.40 ns |
| phi2 rise after phi1 falls (clock_phases) | 2.0 to 4.0 ns | 2.95 ns | 3.94 ns | 4.34 ns, not met | 2.25 ns |
| phi2 fall ahead of phi1e and phi1 rise (clock_phases) | 0.3 ns or more | 0.71 ns | 1.22 ns | 1.25 ns | 0.44 ns |
| track window (clock_phases) | 23 ns or more | 24.35 ns | 23.89 ns | 23.85 ns | 24.60 ns |
| wake short, largest over the rail-to-rail range (wake_ron) | | 2.72 kohm | 4.43 kohm | 10.2 kohm | 1.63 kohm |
| wake tie at VCM (wake_ron) | | 13.8 kohm | 44.1 kohm | 99.3 kohm | 5.79 kohm |
| wake switch top-plate change from 0.3 to 0.9 V, a side (wake_ron) | | 0.033 fF | 0.051 fF | 0.042 fF | 0.024 fF |
| dfrbpq_1, largest Vds in its stacks (kit_cells) | 1.35 V | 1.550 V | 1.524 V | 1.585 V | 1.565 V |
| dlhq_1, largest Vds in its stacks (kit_cells) | 1.35 V | 1.545 V | 1.525 V | 1.627 V | 1.552 V |
| nand2_1 output peak (kit_cells) | 1.35 V | 1.357 V | 1.364 V | 1.398 V | 1.350 V |
| and2_1 output peak (kit_cells) | 1.35 V | 1.386 V | 1.384 V | 1.434 V | 1.379 V |

The efficiency budget is held on the drawn core, which is what every whole-macro bench simulates. The schematic reads 0.001 to 0.005 higher, without the wiring of the boosted nodes, and passes 0.94 at slow and cold. The hand-drawn core carries less wiring on its boosted nodes than the channel-wired one, so the extracted efficiency rose by 0.005 to 0.013 and stands at 0.9398 at cold, just inside the budget. At the start of track the discharge path of the bootstrap switch stays on for a moment while the pass device charges the gate, and the charge it takes is part of the efficiency, so the boost capacitor (33.5 um a side) and the discharge stage are sized together on the extracted core.

kit_cells holds sg13g2_dfrbpq_1 and sg13g2_dlhq_1 alone with RESET_B high, clean 100 ps edges on CLK and D through 50 ohm, and unloaded sg13g2_nand2_1 and sg13g2_and2_1. Its supply is fixed at the stress row's 1.32 V whatever the corner's vdd, and the corner sets process, passives and temperature. clock_phases starts from zero (uic) with PD high, because th_ctrl's flops without reset give no unique operating point.

At both crossings every block run met its budget. At ss, 1.08 V and -40 C with best-case passives the extracted bootstrap Ron spread is 14.63 % with an efficiency of 0.928, the top switch measures 132.7 ohm and its gate lies 0.28 V below VCM 0.3 ns after phi1e, and the short and ties settle with RC/2 of 0.225 ns. At ff, 1.08 V and 125 C the extracted spread is 7.9 % with an efficiency of 0.919, the top switch measures 78.5 ohm and its gate lies 0.59 V below VCM, and the phi2 gap is 2.53 ns. Every phase window of clock_phases was met at both crossings, and phi2 rises 3.28 ns after phi1 at the slow-and-cold crossing.

## Model

sulfurhold/model.py computes the held samples from the equations of the sampling network, one function a mechanism: the boosted gate drive against the input (boost loss through the efficiency), Ron(Vin) of the main device with its body effect, the track-mode RC of the source, Ron and the top switch into Cs and the bottom-plate parasitic, the charge redistribution on the nonlinear top-plate load (cmp_input and the switch junctions), the charge left by the top switch against the sampled voltage, the charge that still reaches the top plates after the sampling edge against the input's level and slope, the hold short's residue and the feedthrough of the open switches, kT/C noise (2kT/Cs) and aperture jitter from a fixed seed. Its parameters come from block runs at the same corner, written as `name = value` lines to a parameter file, and a missing, garbled or incomplete file is refused.

The model bench (`model`, a command bench of the macro configuration) writes its block decks (benches/model/) behind signoff's header and netlist, so th_core is its extraction, and runs its own transistor record beside them. That record is the sfdr bench's own deck (benches/sfdr.sp, on the sampling network) run again at trtol = 0.1. The bench then compares the model with that record on the same 64 samples at 31/64 of fs, noise and jitter off (model.sfdr_error_db), and computes a 4096-point record with 200 fs rms of jitter and kT/C noise, the track-and-hold alone with no quantization (model.sndr_jitter_db).

With the top switch opening at phi1e, the top plates no longer follow the bottom plates after the sampling edge, and the charge after the sampling edge that the pedestal deck's 15 ramp holds measure fell from an HD3 of -102.9 dBc to -114.6 dBc. The ramp holds (levels of 0 and ±0.275 V a side, slopes of 0, ±8.37 and ±16.74 mV/ns a side, the last being the full-scale sine's largest) still feed a fit of the charge that each hold leaves beyond the model's own equations, taken against the hold of the same level without slope. The fit holds the slope, its square, its cube and its magnitude, each times one, the level and the level squared. Every measure of the pedestal deck now has its own name, since a failed measure keeps the value of an earlier one of the same name.

| figure of the model bench at tt | value |
|---|---|
| model.sfdr_error_db | 2.19 dB |
| transistor record at trtol = 0.1: SFDR, HD3, SNDR | 108.5 dBc, -108.5 dBc, 108.4 dB |
| model: SFDR, HD3 | 110.7 dBc, -110.7 dBc |
| model HD3 of each mechanism alone: top-plate load, charge after the sampling edge, switch, injected charge, feedthrough | -111.7, -116.8, -116.2, -174.8, -225.9 dBc |
| model.sndr_jitter_db, 4096 points, 1983 cycles, 200 fs rms | 75.7 dB |
| model noise (2kT/Cs at 27 C) | 63.5 uV rms |
| held gain, boost efficiency | 0.971, 0.932 |
| composed Ron against the Ron measured in th_core | within 0.55 % |

These figures are from the model bench of the last CI run, which took 20 minutes of wall time, most of it the transistor record. The model lies 2.19 dB above the transistors' SFDR, within the 3 dB of the row. The record's own error is not yet shown at this HD3. A rerun of the same record at ten times tighter tolerances (reltol 1e-5, abstol 1e-13, vntol 1e-7, chgtol 1e-15, trtol 0.01, ngspice on the deck that the model bench wrote in a `signoff run` before the last CI run) stopped on "timestep too small" at 3075 ns, after 58 of the 64 samples and 61 CPU minutes, so it gave no spectrum of the difference. The item stands on the pending list (model_record_tolerance). The model's SFDR against input frequency (doc/sweep_tt.csv) was written by `make sweep` from the parameters of this model bench run, copied from the CI run into build/signoff; it falls from 111.7 dBc at 0.49 MHz to 110.7 dBc at 9.68 MHz, with an SNDR of 75.7 dB throughout.

`make sweep` runs SNDR and SFDR against input frequency on the model at tt from the parameters of the model bench's run, outside CI, and writes doc/sweep_tt.csv, whose first line names its command. `make model` runs the model bench alone at tt with its CPU time.

## Logic and flow

th_ctrl (rtl/th_ctrl.sv) is checked by a self-checking testbench in Icarus (tests/logic/th_ctrl_tb.sv) against a reference model written apart from the RTL (tests/logic/th_ctrl_model.sv). It runs 179 directed cases and 400 random PD episodes at seed 1 (PD rising and falling at eight places in the CLK period and on both edges, pulses from five periods down to 0.5 ns, PD again during the wake or ready count, a PD of 200 periods) and compares every output 10 ps after every CLK and PD edge. It counts a clk_run pulse shorter than half a period. The reset test (tests/logic/th_ctrl_reset_tb.sv) starts eight instances with unknown flops, asserts PD at different CLK phases, and counts every unknown or floating output from one CLK period after PD rises. Both run on the RTL and on the routed netlist, which sulfurhold/logic.py writes back into Verilog from cells/th_ctrl.sp over the kit's Verilog models (`make logic`, and the command bench `logic`). `make build` checks that cells/th_ctrl.sp is the flow's routed netlist. A log with no check made fails the bench.

scripts/flow_th_ctrl.sh runs the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2) on th_ctrl in build/flow with the settings in flow/: slow and fast corners, a 5 % derate (set_timing_derate), a 140 um die with a 100 um core for the power ring, OR_SEED 42, the smallest cells and two-input gates only, and no clock tree, since a tree of buffers raised the power-down current to 5.12 uA. It then times the routed block at each corner in its own OpenROAD session and prints setup and hold slack and the violations of the router, antenna, electrical and KLayout checks. The platform's KLayout deck also reports 14 density and coverage violations on the 140 um die (density_drc). They are printed apart and left to the chip-level fill, as for th_core, whose DRC leaves density to the chip level too. cells/th_ctrl.sp is written from the routed netlist (6_final.v) and the flow's extraction (6_final.spef), with every cell that holds devices and a lumped capacitor a net. Three flow runs at one and two threads gave the same netlist, so `make build` rewrites cells/th_ctrl.sp from a fresh flow run and fails when it differs from the committed copy.

## Layout rules and matching of the project's own

`make rules` runs layout/rules.py on both drawn blocks, build/layout/th_core.gds and build/layout/sample_caps.gds, each with its top cell flattened (`python3 layout/rules.py GDS --cell TOP`). It measures two of the kit's rules again, each a little stricter than the kit's deck.

| rule | measured | limit |
|---|---|---|
| LU.b | distance from any point of N+ Activ outside NWell to the nearest substrate tie | 20 um |
| M1.wide | space beside Metal1 wider than 0.3 um, parallel run above 1 um | 0.22 um |
| M2.wide to M5.wide | space beside Metal2 to Metal5 wider than 0.39 um, parallel run above 1 um | 0.24 um |
| M1.wide to M5.wide | space beside a line wider than 10 um, parallel run above 10 um | 0.6 um |
| TM2.wide | space beside TopMetal2 wider than 5 um, parallel run above 50 um | 5 um |

N+ area and substrate tie are derived as in the kit's deck (nact_fet and ptap). The kit's LU.b passes an N+ shape of which any part lies within 20 um of a tie, whereas this script fails every part beyond. A notch inside one polygon counts as a space, which the kit's wide-metal checks leave out. The parallel run is the length of the wide line's edge that lies within the space of other metal, summed along the edge across jogs of the wide line shorter than the space, so neither via pads on the other line nor jogs of the wide line split it into short pieces. Metal1 beside lines wider than 10 um is held to 0.6 um as in the kit's M1.f.

The script prints one line a rule with its count and, where there are violations, the worst with its location in um, then `rules: N violations`. It exits with 0 when clean, 1 on any violation and 2 when it cannot measure (a missing or unreadable GDS, a missing cell, no Activ or no metal in the cell).

`make match` runs `python3 -m sulfurhold.extracted NETLIST ...` on Magic's flat extraction of th_core (build/extracted/th_core.spice, written by `signoff extract signoff/th_core.toml th_core`). It sums the capacitors between each pair of nets inside the subcircuit th_core, with instance nets named as xbsp_gate, and holds the two halves to these bounds:

| aggressor | coupling compared | bound |
|---|---|---|
| phi1, phi1e, phi2, phi2b, and boost, gate, pass_gate, link_gate and bottom of xtop | into BP against into BN, into TOPP against into TOPN | 20 aF |
| boost, gate, pass_gate, link_gate and bottom of xbsp | into each plate against its xbsn mirror into the mirrored plate (xbsp_gate into BP against xbsn_gate into BN, into BN against into BP) | 20 aF |
| INP | into each plate against INN into the mirrored plate | 50 aF |
| every capacitor | total of BP against BN, of TOPP against TOPN, in percent of the pair's mean | 1 % |
| phase_b, delay, delay1 to delay3, late, late_b, nor_mid, nand_mid, ground, drain, discharge and link_release of each switch that has them | into any boosted net of the three switches or any plate | 1 fF |

Every bound is printed on its own line with both values and their difference, the worst first in proportion to its bound, and a last line gives the verdict. The exit status is 0 when every bound is met and 1 on a miss. As in `make budgets`, a miss passes as open while signoff/pending holds the key th_core_match, and the key left there once every bound is met fails the check. A net that a device or capacitor touches is present even with no coupling, while a missing or garbled netlist, a missing th_core or a net absent from the netlist is refused with exit 2.

`make match` then reads the extraction of sample_caps (`--subckt sample_caps`). Each capacitor is the sum of its cap_cmim units between its plates, each unit 1.5 fF/um2 of area and 40 aF/um of edge at typical, as in the kit's model, and of the extracted wiring between the same two plates. The two must agree within 0.1 % of their mean. The parasitic of each plate, every other capacitor that touches it, is printed beside them. A capacitor with no unit or a unit without its size is refused with exit 2.

## Files

| path | contents |
|---|---|
| cells/ | one subcircuit a block, hand-written SPICE, with the reason for each size beside the device; cells/th_ctrl.sp is generated from the routed netlist |
| rtl/th_ctrl.sv | PD synchroniser, wake and ready count, glitch-free clock gate |
| flow/ | OpenROAD-flow-scripts configuration, SDC and the timing of th_ctrl at the slow and fast corners |
| scripts/ | the flow script of th_ctrl (flow_th_ctrl.sh), its report reader, the writer of cells/th_ctrl.sp from the routed netlist, and the datasheet plots (plots.py) |
| benches/ | ngspice decks of the signoff rows, benches/blocks/ for the block runs and benches/model/ for the model's block runs (its transistor record is the sfdr deck); benches/sampling_network.sp is the sampling network of the sfdr, step and pedestal decks |
| sulfurhold/ | measurement scripts (held samples and the hold drift, FFT and SFDR, overstress with hand-written and kit devices apart, recovery from PD cases, extracted capacitance, bounds on printed figures), the model (model.py), its bench (model_bench.py) and sweep (sweep.py), the comparison of a record with its rerun at tighter tolerances (tolerance.py), the logic bench runner (logic.py) and the sizing-table sweep |
| tables/ | gm/ID, Ron and inverter-delay tables at the four signoff corners, generated by `make tables` |
| signoff/ | the three signoff configurations (th_core alone, sample_caps alone, and the macro), the locked limits and the pending list |
| tests/ | pytest tests of the measurement scripts and the model; tests/cases/ holds their inputs, written by the scripts there (make_cases.py, make_netlist_cases.py, make_model_cases.py, and make_gds_cases.py, which writes the GDS cases into each test's own folder); tests/faults/ holds the planted faults |
| tests/logic/ | th_ctrl's self-checking testbench, its reference model and the reset test, run by sulfurhold/logic.py (`make logic`) |
| layout/ | the drawn blocks: the kit's layers, schematic reader and PCells generated in KLayout (kit.py, pcells.py), th_core and sample_caps placed and wired by gdstk (th_core.py, sample_caps.py), the picture writer (png.py), and the project's own LU.b and wide-metal spacing measurement (rules.py) |
| doc/ | the datasheet with its curves, the design review, the design failures, the three records of attempts on the stress row (stress_attempts/), and the model sweep (sweep_tt.csv, written by `make sweep`) |

## Running

The project needs `signoff`, the sign-off command installed on the machine, with ngspice, Yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts (FLOW_HOME, default /opt/orfs/flow), KLayout, Magic, Netgen, Python 3 and the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

On a fresh machine:

```
make          # main job: routed logic netlist, drawn blocks, block runs, the three signoff runs and the budgets (hand-written stress, hold drift)
make test     # what CI runs: netlist check, pytest, layout rules, matching, the three signoff runs, whole, and the budgets
```

Other targets, outside CI:

```
make layout       # build/layout/th_core.gds and build/layout/sample_caps.gds from nothing, about 10 s
make layout_caps  # the capacitors alone
make layout_png   # doc/th_core_layout.png and doc/sample_caps_layout.png from those GDS
make layout_drc   # the kit's KLayout deck on one thread, density left out
make flow         # th_ctrl through the stock OpenROAD flow, about 70 s
make logic        # th_ctrl's testbench and reset test in Icarus, about 5 s
make model        # the model bench alone at tt, with its CPU time
make tolerance    # the tt sfdr record again at tighter tolerances, and the error of the first
make sweep        # model SNDR and SFDR against input frequency, doc/sweep_tt.csv
make blocks       # block runs at the four corners, about 10 min
make crossings    # the same at the crossings of the specification's ranges
make plots        # the datasheet's curves from the last signoff run, the block runs and the sweep
```

The GDS is never committed. DRC, LVS and extraction are judged by `signoff run signoff/th_core.toml` and `signoff run signoff/sample_caps.toml`.

`.ci/run` installs what it uses, sets up the Python environment from PyPI and calls `make test`, then prints the wall and CPU time of the test command and signoff/pending. The last CI run on 8 cores (clean clone of 7875193, empty HOME, nothing else running) exited with 0 after 1610 s of wall time (27 minutes) and 10202 s of user and 85 s of system CPU time (171 CPU minutes), within the aim of 30 minutes and 180 CPU minutes. The macro's spec check took 1288 s of it and its faults check 141 s, and the th_core and sample_caps configurations ran beside them (SIGNOFF PASS each). Each of the twelve sfdr records took about 4 to 6 minutes with up to eight runs at once, each of the four stress runs 8 to 11 minutes, and the model bench 20 minutes, which with the stress runs sets the wall time. The sample_caps configuration added its four function records to the CPU time. The runs before took 25 minutes and 158 CPU minutes (e5214ad, channel-wired core, capacitors schematic), 50 minutes and 271 CPU minutes (69ba38e) and 75 minutes and 438 CPU minutes (84074c1).

A CI run of 667ef0a, which differs from e5214ad only in the README, datasheet, design review, design failures, curves, pending list and one comment of the sfdr deck, on two of the machine's cores (`taskset -c 0,1 .ci/run` on a clean clone, empty HOME, so each signoff configuration ran two jobs at once) exited with 0 after 3925 s of wall time (65 minutes) and 7569 s of user and 59 s of system CPU time (127 CPU minutes), inside CI's limit of 120 minutes by 55 minutes, with every figure equal to those of the 8-core run. Its macro spec check took 3553 s. The other six cores were idle, so their share of the cache was free, and a machine of two cores alone may be slower. The same run of a4afa11, at reltol 1e-4 and with the configurations one after the other, had taken 107 minutes and 208 CPU minutes.

Most of the time went to device evaluation. Profile runs of the tt sfdr deck (`rusage all`) took 4.4 ms an iteration with th_ctrl and 1.5 ms without it, since th_ctrl's 43 kit cells hold 342 of the macro's 504 transistors. The sfdr, step and pedestal rows therefore run on the sampling network, which cut an sfdr record from 1316 s to about 430 s under the same load. The stress bench's three PD timing runs, each with its own power-down and wake, became one run with the same eight cases, and the wake_short_gates_swapped fault is judged on function_typical, one run in place of four. The stress, function, wake, power and sfdr decks then set reltol = 1e-3 in place of the configuration's 1e-4, which cut their time points by 40 to 50 % and their CPU time by about half, and moved each figure by far less than its margin to its row (design failures, CI: the comparison of each at tt, and of the sfdr records at every corner). The step and pedestal benches, short runs that read microvolts, keep 1e-4, and so does the model bench's record. The 0.2 ns step cap stays: a 0.5 ns or 1 ns cap saved 12 % of a record, and no cap cost more time at reltol 1e-3. The cores of this machine slow each other, so the CPU time depends on how many runs share the machine: an sfdr record took 259 s with two other runs at once and 370 to 430 s with eight.

## Open items

signoff/pending lists every row that is not met and every part that is not built yet, each with its reason. It is printed at the end of every CI run.
