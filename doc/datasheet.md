# SULFUR-HOLD track-and-hold

SULFUR-HOLD is a differential bottom-plate track-and-hold for the input of a 12-bit, 20 MS/s SAR ADC in IHP SG13G2, built from sg13_lv devices at 1.2 V. Each input drives the bottom plate of a 2 pF cap_cmim sampling capacitor through a constant-VGS bootstrapped NMOS switch. The top plates are held at VCM by two switches on one boosted gate, which open first, so the sampling instant is set by switches at a fixed voltage and their charge injection does not depend on the signal. The bootstrapped switches then open, a transmission gate shorts the bottom plates and ties them to VCM, and the held differential appears on the top plates, which feed the input pair of the SAR comparator. There is no trim.

## Ports

| port | direction | range | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, -40 to 125 C | |
| INP, INN | analog in | 0.6 V common mode, 1.2 Vpp differential full scale | driven through 50 ohm each |
| VCM | analog in | 0.6 V | common mode of the top plates in track and of the bottom plates in hold |
| CLK | digital in | 20 MHz, 50 % duty | high for track, the falling edge samples |
| PD | digital in | static, active high, asynchronous | power-down. PD must be high while VDD ramps up and until a falling edge of CLK has passed with VDD up, because th_ctrl's flops have no reset. With PD low from power-up, READY can rise without a wake. |
| TOPP, TOPN | analog out | VCM plus or minus half the held differential | top plates, holding minus the sampled differential times Cs/(Cs+Cp) |
| READY | digital out | | high from the third held sample after PD falls |

## Modes

**Track (CLK high).** The bootstrapped switches join INP and INN to the bottom plates BP and BN, and the top switches hold TOPP and TOPN at VCM. The boosted gates sit about VDD above the input, so the on-resistance hardly changes with the signal.

**Hold (CLK low).** phi1e falls 0.2 to 1.0 ns after CLK and opens the top switches, which is the sampling instant. Their shared gate is discharged to VSS at once, and lies at least 0.2 V below VCM 0.3 ns after phi1e begins to fall. phi1 follows 0.3 to 1.5 ns later and opens the bootstrapped switches. phi2 rises once both boosted gates are below 0.3 V and closes the bottom-plate short and its ties to VCM. The held differential is then available on TOPP and TOPN until CLK rises, and phi2 falls at least 0.3 ns before the next track phase begins. An off copy of each main switch from the other input cancels the feedthrough of the open switches, so in the records without mismatch the held differential stays still through the hold while the input moves. The dummies' mismatch leaves a motion of its own, given in the Specification table.

**Power-down (PD high).** PD forces every phase low at once and gates the clock, so every switch is open and the boost capacitors stay charged. CLK may keep running.

**Wake.** After PD falls, the synchroniser releases on the second falling edge of CLK. A wake phase of three CLK periods follows with every phase still held low: a switch across each capacitor joins its plates for two periods, the bottom plates are tied to VCM in the second, and all wake switches are open in the third. The first hold phase follows, and READY rises at the third sampling edge. A PD pulse that no falling edge of CLK sees forces the phases low while it lasts and changes nothing else.

The wake timing below is that of every bench, with PD released at 212.5 ns, a quarter period before a falling edge of CLK. One character is 5 ns, and the gaps of a few nanoseconds between the phases are not drawn.

```
CLK        ‾‾‾‾‾_____‾‾‾‾‾_____‾‾‾‾‾_____‾‾‾‾‾_____‾‾‾‾‾_____‾‾‾‾‾_____‾‾‾‾‾_____‾‾‾‾‾_____
PD         ‾‾‾_____________________________________________________________________________
wake_short _______________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾_____________________________________________
wake_tie   _________________________‾‾‾‾‾‾‾‾‾‾_____________________________________________
pd_force   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾___________________________________
phi1e      __________________________________________________‾‾‾‾‾_____‾‾‾‾‾_____‾‾‾‾‾_____
phi2       _____________________________________________‾‾‾‾‾_____‾‾‾‾‾_____‾‾‾‾‾_____‾‾‾‾‾
READY      ___________________________________________________________________________‾‾‾‾‾
           |200 ns             |300 ns             |400 ns             |500 ns
```

## Specification

Every figure below comes from the last CI run on 8 cores (`.ci/run` on a clean clone of 7875193, th_core, sample_caps and macro configurations at once), except where the table names another run. SFDR, step settling and pedestal are read on the sampling network (clock_gen, th_core, the sampling capacitors, the comparator and the open wake switch, clocked through th_ctrl's clock gate cells), the other rows on the whole macro. In that run th_core and sample_caps are their extracted layouts (capacitance only), th_ctrl is written from its routed netlist with the wire loads of its extraction, and clock_gen, the wake switch and cmp_input are schematic, with estimated loads for the wiring between the blocks. A range covers the corners of the row: tt (1.2 V, 27 C), slow (ss, 1.08 V, 125 C, worst-case passives), cold (ss, 1.08 V, -40 C, worst-case passives) and fast (ff, 1.32 V, -40 C, best-case passives).

| parameter | condition | limit | figure | source |
|---|---|---|---|---|
| held gain (held over minus input differential) | low-frequency staircase, every corner | 0.9 to 1.0 | 0.9657 to 0.9715 | extracted core and capacitors |
| SFDR | 1.1 Vpp at 9.6875 MHz (31/64 of fs), 64 held samples, every corner | 70 dBc or more | 83.7 dBc at cold, 97.2 at fast, 100.1 at tt, 105.4 at slow; the record's own error lies under its SNDR of 73.0 to 105.4 dB, and the same records at trtol 0.3 read 102.3 to 107.6 dBc | extracted core and capacitors |
| SFDR with mismatch | the same, 8 fixed-seed mismatch samples at tt | 70 dBc or more | 96.1 to 107.7 dBc | extracted core and capacitors |
| SFDR, stretch | the same at tt | 76 dBc or more | 100.1 dBc | extracted core and capacitors |
| motion of the held differential over a hold | from 3 ns after phi2 rises to the end of hold, the same record, every corner | 73 uV or less | 0.9 to 16.2 uV (8.3 to 122.6 uV over the mismatch samples at tt, one of them beyond 73 uV). At the cold corner the mismatch samples also fail 73 uV, by more than at tt. | extracted core and capacitors |
| track-mode noise, differential | across both sampling capacitors, 125 C, every corner | 85 uV rms or less | 71.2 to 78.1 uV rms | .noise estimate, extracted core and capacitors |
| step settling | held value after a full-scale differential step against its long-track value | 146 uV or less | 2.1 to 3.9 uV | extracted core and capacitors |
| wake | third sample after PD falls, 0.5 V differential DC input | 146 uV or less | 1.35 to 7.69 uV | extracted core and capacitors |
| overstress | Vgs, Vgd, Vds and off gate to bulk of every device, 1.32 V, every corner | 1.35 V or less | 1.570 to 1.647 V (kit cells of th_ctrl), 1.372 to 1.398 V (hand-written devices, clock_gen), 1.356 to 1.361 V (th_core) | extracted core and capacitors, transistors; not met |
| supply power | 20 MS/s, tt | 150 uW or less | 65.1 uW | extracted core and capacitors, transistors |
| power-down current | PD high, CLK running, fast corner at 125 C | 5 uA or less | 3.84 uA | transistors, routed th_ctrl |
| pedestal, differential, untrimmed | DC input, 8 fixed-seed mismatch samples at tt | reported | mean plus three sigma 72.8 uV, mean minus three sigma -99.0 uV (mean -13.1 uV, sigma 28.6 uV) | extracted core and capacitors |
| model against transistors | SFDR of the same 64-sample record at tt | 3 dB or less | 2.19 dB (model 110.7 dBc, transistors 108.5 dBc at trtol = 0.1) | model and extracted core and capacitors |
| SNDR with 200 fs rms jitter, stretch | 4096 points near 31/64 of fs, tt, no quantization | 72 dB or more | 75.7 dB | model |
| READY | after PD falls, benches' PD release | | 363 ns | extracted core and capacitors |
| hold common mode of the top plates | | | 0.588 to 0.592 V | extracted core and capacitors |

The overstress row is not met. The kit's standard cells of th_ctrl overshoot inside their stacks by themselves, which is recorded as out of reach, and the hand-written devices reach 1.372 to 1.398 V in the stress deck's PD timing cases, the worst in clock_gen's track_b inverter when PD rises or falls near a rising CLK edge, while th_core's own devices stay at 1.361 V or less. Both stand on the project's pending list with their analysis. The SFDR record at the cold corner carries a numerical error of its own, 3 dB under the row, which is also on that list. The macro recovers from every PD case of the stress deck at every corner.

## Curves

The curves are written by `make plots` (scripts/plots.py) from the logs of the signoff run above, the block runs of `make blocks` and the model sweep of `make sweep`.

![Spectrum of the held samples](spectrum_tt.png)

The spectrum of the 64 held samples of the sfdr row at tt, 1.1 Vpp at 9.6875 MHz, th_core and sample_caps extracted.

![SFDR and SNDR against input frequency](sweep_tt.png)

SFDR and SNDR of the model at tt against input frequency (`make sweep`), with the transistors' SFDR at 31/64 of fs at the four corners from the sfdr records of the run above, whose own error lies under their SNDR of 73.0 to 105.4 dB, so that the spread of the corner points is mostly the records' scatter. The cold point (83.7 dBc) is the record's own error, and the same record at trtol 0.3 reads 102.3 dBc. The model's parameters are those of the model bench of the same run (`make sweep`). The model's SNDR includes kT/C noise and 200 fs rms of aperture jitter, with no quantization.

![Ron of the bootstrap switch against input](ron_corners.png)

On-resistance of one bootstrap switch of the extracted core against its input at the four corners (block run core_ron).

![Settling after a full-scale step](step_settling.png)

Error of the bottom-plate differential after a full-scale differential step at the start of track, against its long-track value, from the step row's runs. The dotted line is half an LSB (146 uV).

![th_core layout](th_core_layout.png)

th_core, the switches, drawn by hand placement (layout/th_core.py).

![sample_caps layout](sample_caps_layout.png)

sample_caps, the two sampling capacitors as four units a side in one common-centroid row inside a ring of dummy units (layout/sample_caps.py).

## Area

| block | size | wiring | run |
|---|---|---|---|
| th_core, the switches | 145.3 um x 79.3 um, 11539 um2 | 383.0 fF | th_core configuration of the CI run of 7875193 |
| sample_caps, the sampling capacitors | 226.0 um x 87.2 um, 19726 um2 | 100.8 fF | sample_caps configuration of the CI run of 7875193 |
| th_ctrl, routed by the stock OpenROAD flow | 140 um x 140 um die, 100 um core, set by the power ring | | flow run |

Both drawn blocks pass the kit's KLayout DRC with no error and netgen LVS with a match, and the project's own LU.b and wide-metal spacing script with no violation. clock_gen, the wake switch and cmp_input are not drawn yet.
