# SULFUR-HOLD

SULFUR-HOLD is a differential bottom-plate track-and-hold for the input of a 12-bit, 20 MS/s SAR ADC, built in IHP SG13G2 with sg13_lv devices at 1.2 V. Each input drives the bottom plate of a 2 pF cap_cmim sampling capacitor through a constant-VGS bootstrapped NMOS switch. The top plates are held at VCM by a pair of switches on one boosted gate, which open first on an early phase (phi1e), so the sampling instant is set at a fixed voltage and its charge injection does not depend on the signal. The bootstrapped switches then open, a transmission gate shorts the bottom plates and ties them to VCM, and the held differential appears on the top plates, which feed the input pair of the SAR comparator. A non-overlapping clock generator makes the phases from the bench clock, and a small control block gates that clock with PD. After a power-down, a switch across each capacitor brings both of its plates to VCM before the first hold phase.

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

th_ctrl's flops have no reset, so no RESET_B switches inside the kit's flops. The synchroniser is cleared by CLK in power-down. PD holds the clock of the wake and ready count high, and the count is cleared by the edges that come after PD falls and before the synchroniser releases. A PD pulse that ends before the next falling edge of CLK clears nothing and is followed by no wake.

| device (cells/wake_switch.sp) | size | figure (block run wake_ron) |
|---|---|---|
| short, nmos and pmos on each side | 3 um / 0.26 um each, two fingers, top plate on the shared drain | 10.2 kohm at worst (cold, mid-rail), 1.6 kohm at fast, so 22 ns into 2.2 pF over two periods |
| tie, one nmos on each bottom plate | 0.5 um / 0.5 um | 13.8 kohm at tt, 99 kohm at cold, against about 0.1 pF of plate parasitics |
| gate filters | rhigh 0.5 um x 8 um into a 97 fF cap_cmim | 2 ns ramps |

## Results

Every figure below comes from the schematic (no layout is drawn yet) and from one run of `signoff run signoff/sulfur_hold.toml` (`make signoff`) on 2026-12-24, the third of that day. The CI run on a clean clone of the committed configuration gave the same figures. A row that spans corners gives its range and the corner of its worst figure.

| row | limit | figure | worst at | status |
|---|---|---|---|---|
| function_typical, held gain (held over minus input differential) | 0.9 to 1.0 at tt | 0.9855 | tt | met |
| function, held gain | 0.9 to 1.0 | 0.9841 to 0.9868 | fast | met |
| sfdr, 1.1 Vpp at 31/64 of fs, 64 held samples | 70 dBc or more | 93.6 dBc (HD3 -99.5 dBc, HD2 -101.4 dBc) | cold | met on the schematic, extraction not run |
| sfdr_mismatch, 8 fixed-seed samples at tt | 70 dBc or more | 98.7 to 103.4 dBc | tt, sample 3 | met on the schematic |
| noise, across both sampling capacitors at 125 C, .noise estimate | 85 uV rms or less | 71.1 to 78.3 uV rms | fast | met, an estimate |
| step, full-scale differential step | 146 uV or less | 4.8 to 8.5 uV | tt | met on the schematic, extraction not run |
| wake, third sample after PD falls | 146 uV or less | 0.20 to 0.50 uV | fast | met on the schematic, extraction not run |
| stress, Vgs, Vgd, Vds and off gate to bulk at 1.32 V | 1.35 V or less | 1.70 to 1.80 V | cold | not met, see signoff/pending |
| power at 20 MS/s | 150 uW or less at tt | 42.4 uW | tt | met |
| pd_current, fast at 125 C | 5 uA or less | 3.03 uA | fast, 125 C | met |
| pedestal, mean and three sigma of 8 samples | reported only | -172.6 uV (samples from -55.0 to 120.6 uV) | tt | reported |
| sfdr_stretch | 76 dBc or more at tt | 100.0 dBc | tt | met on the schematic |
| model_agreement, model_sndr_stretch | 3 dB or less, 72 dB or more | no model yet | | open |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_violations | 0 failures, 0 unknowns, no negative slack, 0 violations | not built yet | | open |

The run ended in SIGNOFF OPEN, with stress and the rows of the parts not yet built on the pending list. The held gain is close to Cs/(Cs+Cp), where Cp is the load of the comparator pair and the wires on each top plate.

The wake phase and th_ctrl without reset came after that run. `signoff sim signoff/sulfur_hold.toml BENCH` on the schematic now gives the figures below (stress with `--at vdd=1.32`, pd_current at fast with `--at temp=125`). The stress bench reads three runs: the existing record, and a wake from bottom plates at VDD with top plates at VSS and the opposite, each written to its own raw file. It prints the worst of the hand-written devices (stress.hand_max_v) and of the kit's standard cells (stress.kit_max_v) apart.

| figure | tt | slow | cold | fast |
|---|---|---|---|---|
| stress.max_stress_v | 1.597 V | 1.566 V | 1.670 V | 1.609 V |
| stress.kit_max_v, every worst in th_ctrl's sg13g2_nand2_1 (x14.xn0, drain to source) | 1.597 V | 1.566 V | 1.670 V | 1.609 V |
| stress.hand_max_v, every worst in clock_gen (xn_hold_1, drain to source) | 1.514 V | 1.493 V | 1.543 V | 1.526 V |
| wake.settle_error_uv | 0.42 uV | 0.027 uV | 0.55 uV | 0.47 uV |
| function.held_gain | 0.9833 | 0.9846 | 0.9847 | 0.9817 |
| pd.supply_ua (fast, 125 C) | | | | 3.21 uA |

The wake switch stays within 1.35 V at every corner (1.345 V at slow, where leakage at 125 C lifts a top plate preset at VDD before the wake), and so do the comparator pair (1.3465 V) and the top switch's main devices. Among the hand-written cells, clock_gen and the turn-off paths of top_switch and bootstrap_switch (1.41 to 1.44 V in top_switch's discharge device) keep stress.hand_max_v above 1.35 V.

## Block runs

The block runs behind the design review are outside signoff's rows. `make blocks` runs each at the four corners, `make crossings` at the crossings of the specification's ranges (ss at -40 C with best-case passives, and ff at 125 C and 1.08 V), and `make sfdr_cpu` times one sfdr run at tt. Figures are from the schematic, from `make blocks` (2026-12-24) and `make crossings` (2026-12-25), run with the simulator options of the signoff configuration.

| block run | budget | tt | slow | cold | fast |
|---|---|---|---|---|---|
| bootstrap_switch Ron, largest from 0.3 to 0.9 V (ron) | 40 ohm or less | 22.0 ohm | 34.1 ohm | 30.2 ohm | 16.9 ohm |
| bootstrap_switch Ron spread about its mean (ron) | 15 % or less | 8.9 % | 10.0 % | 14.0 % | 7.4 % |
| bootstrap_switch boost efficiency (ron) | 0.90 to 0.94 | 0.921 | 0.929 | 0.931 | 0.909 |
| cascode Vds during turn-off, input at 0.9 V (turnoff) | 1.35 V or less | 0.81 V | 0.79 V | 0.80 V | 0.79 V |
| gate to input or output during a 0.6 V input step in track (turnoff) | 1.35 V or less | 1.19 V | 1.12 V | 1.11 V | 1.26 V |
| top_switch Ron at 0.6 V (top_ron) | 150 ohm or less at cold | 57.4 ohm | 89.4 ohm | 93.5 ohm | 42.8 ohm |
| top_switch boost above VCM (top_ron) | about 0.7 VDD | 0.87 V | 0.81 V | 0.81 V | 0.92 V |
| hold_switch short, largest from 0.3 to 0.9 V (hold_ron) | 20 kohm or less at cold | 2.77 kohm | 4.79 kohm | 7.89 kohm | 1.63 kohm |
| cmp_input gate capacitance change from 0.3 to 0.9 V in reset (cmp_cv) | 1 fF or less | 0.54 fF | 0.41 fF | 0.54 fF | 0.65 fF |
| phi1e fall after CLK falls (clock_phases) | 0.2 to 1.0 ns | 0.36 ns | 0.55 ns | 0.55 ns | 0.24 ns |
| phi1 fall after phi1e (clock_phases) | 0.3 to 1.5 ns | 0.67 ns | 1.18 ns | 1.19 ns | 0.40 ns |
| phi2 rise after phi1 falls (clock_phases) | 2.0 to 4.0 ns | 2.72 ns | 3.58 ns | 3.86 ns | 2.10 ns |
| phi2 fall ahead of phi1e and phi1 rise (clock_phases) | 0.3 ns or more | 0.78 ns | 1.36 ns | 1.38 ns | 0.47 ns |
| track window (clock_phases) | 23 ns or more | 24.27 ns | 23.72 ns | 23.70 ns | 24.57 ns |

The corners are those of the signoff configuration: tt at 1.2 V and 27 C, slow (ss, 1.08 V, 125 C), cold (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, -40 C), with worst-case passives at slow and cold and best-case at fast. The function bench prints the hold common mode of the top plates at every corner (function.hold_cm_v): 0.588 V at tt, 0.591 V at slow and cold, 0.586 V at fast in the same signoff run.

At the crossings, every block run met its budget except the bootstrap Ron spread at ss, 1.08 V and -40 C with best-case passives, which reached 15.13 % (Ron from 23.9 to 32.0 ohm, boost efficiency 0.917). It is listed in signoff/pending. At that crossing the top switch measured 121.9 ohm and the hold short 7.89 kohm. At ff, 1.08 V and 125 C the largest Ron was 29.5 ohm with a spread of 8.2 % and an efficiency of 0.907, the top switch measured 77.8 ohm and the phi2 gap 2.34 ns. Every phase window of clock_phases was met at both crossings.

One sfdr run at tt (3.8 us of the whole macro, 64 held samples) took 286 CPU seconds, 4.8 minutes, on one core (`make sfdr_cpu`, 2026-12-25).

The wake switch and the kit's cells have block runs of their own, run with `signoff sim benches/blocks/blocks.toml BENCH --corner X` on this design. kit_cells holds sg13g2_dfrbpq_1 and sg13g2_dlhq_1 alone with RESET_B high, clean 100 ps edges on CLK and D through 50 ohm, and unloaded sg13g2_nand2_1 and sg13g2_and2_1. Its supply is fixed at the stress row's 1.32 V whatever the corner's vdd, and the corner sets process, passives and temperature. The last column is tt at -40 C (`--at temp=-40`).

| block run | budget | tt | slow | cold | fast | tt at -40 C |
|---|---|---|---|---|---|---|
| wake short, largest from 0.1 V to 0.1 V below VDD (wake_ron) | | 2.72 kohm | 4.43 kohm | 10.2 kohm | 1.63 kohm | |
| wake tie at VCM (wake_ron) | | 13.8 kohm | 44.1 kohm | 99.3 kohm | 5.79 kohm | |
| wake switch top-plate change from 0.3 to 0.9 V, a side (wake_ron) | | 0.033 fF | 0.051 fF | 0.042 fF | 0.024 fF | |
| wake phase, short on to pd_force falling (clock_phases) | 3 periods | 150.2 ns | 150.3 ns | 150.3 ns | 150.1 ns | |
| dfrbpq_1, largest vds in its stacks (kit_cells) | 1.35 V | 1.550 V | 1.524 V | 1.585 V | 1.565 V | 1.569 V |
| dlhq_1, largest vds in its stacks (kit_cells) | 1.35 V | 1.545 V | 1.525 V | 1.627 V | 1.552 V | 1.586 V |
| nand2_1 output peak (kit_cells) | 1.35 V | 1.357 V | 1.364 V | 1.398 V | 1.350 V | 1.378 V |
| and2_1 output peak (kit_cells) | 1.35 V | 1.386 V | 1.384 V | 1.434 V | 1.379 V | 1.401 V |

clock_phases starts from zero (uic) with PD high, because th_ctrl's flops without reset give no unique operating point, and at ss and -40 C none converged.

## Layout rules and matching of the project's own

`make rules` runs layout/rules.py on build/layout/th_core.gds with the top cell th_core flattened (`python3 layout/rules.py GDS --cell TOP`). It measures two of the kit's rules again, each a little stricter than the kit's deck.

| rule | measured | limit |
|---|---|---|
| LU.b | distance from any point of N+ Activ outside NWell to the nearest substrate tie | 20 um |
| M1.wide | space beside Metal1 wider than 0.3 um, parallel run above 1 um | 0.22 um |
| M2.wide to M5.wide | space beside Metal2 to Metal5 wider than 0.39 um, parallel run above 1 um | 0.24 um |
| M1.wide to M5.wide | space beside a line wider than 10 um, parallel run above 10 um | 0.6 um |
| TM2.wide | space beside TopMetal2 wider than 5 um, parallel run above 50 um | 5 um |

N+ area and substrate tie are derived as in the kit's deck (nact_fet and ptap). The kit's LU.b passes an N+ shape of which any part lies within 20 um of a tie, whereas this script fails every part beyond. A notch inside one polygon counts as a space, which the kit's wide-metal checks leave out. Metal1 beside lines wider than 10 um is held to 0.6 um as in the kit's M1.f.

The script prints one line a rule with its count and, where there are violations, the worst with its location in um, then `rules: N violations`. It exits with 0 when clean, 1 on any violation and 2 when it cannot measure (a missing or unreadable GDS, a missing cell, no Activ or no metal in the cell).

`python3 -m sulfurhold.extracted NETLIST ... --pair bp bn --pair topp topn` reads Magic's flat extraction, sums every capacitor that touches each named net inside the subcircuit th_core, and prints `bp_ff`, `bn_ff` and `bp_bn_mismatch_pct`, the difference in percent of the pair's mean, for each pair. A missing or garbled netlist, a missing th_core or a net without any capacitor is refused with exit 2.

## Files

| path | contents |
|---|---|
| cells/ | one subcircuit a block, hand-written SPICE, with the reason for each size beside the device; cells/th_ctrl.sp is generated |
| rtl/th_ctrl.sv | PD synchroniser, wake and ready count, glitch-free clock gate |
| scripts/ | Yosys synthesis of th_ctrl onto the kit's standard cells, and the writer of cells/th_ctrl.sp |
| benches/ | ngspice decks of the signoff rows, and benches/blocks/ for the block runs |
| sulfurhold/ | measurement scripts (held samples, FFT and SFDR, overstress, extracted capacitance) and the sizing-table sweep |
| layout/rules.py | the project's own LU.b and wide-metal spacing measurement |
| tables/ | gm/ID, Ron and inverter-delay tables at the four signoff corners, generated by `make tables` |
| signoff/ | signoff configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurement scripts; tests/cases/ holds their inputs, written by tests/cases/make_cases.py and make_netlist_cases.py, and make_gds_cases.py, which writes the GDS cases into each test's own folder |
| layout/ | the drawn th_core: the kit's PCells generated in KLayout (pcells.py), placed and wired by gdstk (th_core.py), the picture writer (png.py), and the project's own LU.b and wide-metal spacing measurement (rules.py) |
| doc/ | design review, design failures, and doc/th_core_layout.png written by `make layout_png` |

## Running

The project needs `signoff`, the sign-off command installed on the machine, with ngspice, Yosys, Python 3 and the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

On a fresh machine:

```
make          # main job: builds the logic netlist, runs the block runs and the whole signoff
make test     # the tests that CI runs: netlist check, pytest, then signoff run, whole
```

The drawn core is built from the four switch schematics, so a size change redraws it:

```
make layout       # build/layout/th_core.gds from nothing, about 5 s
make layout_png   # doc/th_core_layout.png from that GDS
make layout_drc   # the kit's KLayout deck on one thread, density left out
```

The GDS is never committed. DRC, LVS and extraction of it are judged by `signoff run signoff/th_core.toml`.

`.ci/run` installs what it uses, sets up the Python environment from PyPI and calls `make test`, then prints signoff/pending. On a clean clone with an empty HOME it took 746 s of wall time on 8 cores on 2026-12-25, of which `make test` took 743 s, against an aim of 30 minutes. It ended in SIGNOFF OPEN and exit 0.

## Open items

signoff/pending lists every row that is not met and every part that is not built yet, each with its reason. It is printed at the end of every CI run.
