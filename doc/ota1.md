# OA1, the resonator opamp

OA1 is a fully differential two-stage Miller opamp with a continuous-time common-mode feedback (CMFB) loop, built from sg13_lv_nmos and sg13_lv_pmos only. It follows the two-stage Miller topology of the reference paper (Section III-C), with the input pair turned to NMOS so that it fits under 1.08 V at a 0.6 V input common mode. `::ammos::ota::sizes` in ammos/ota.tcl sizes every device by gm/ID from the kit's tables in kit/sg13g2/gmid, from the noise budget and from the resonator's components in build/CHIP/loopfilter.tcl. You can print the sizing of a spec file without a simulator:

    tclsh bin/ammos size specs/mems_mic_20k.spec

The printout gives the resonator's pole against the band edge, every noise term, the current of each branch, the devices, and the DC gain, unity-gain frequency and phase margin at every corner. Progress lines, one per corner, go to stderr while it runs.

## Ports

| port | direction | meaning |
| --- | --- | --- |
| INP, INN | input | differential input |
| OUTP, OUTN | output | differential output |
| SENSEP, SENSEN | input | CMFB sense inputs, joined to OUTP and OUTN one level up |
| VCM | input | output common-mode reference (output_cm) |
| IBIAS | input | 2 uA bias current, sunk into the block |
| VDD, VSS | supply | |

SENSEP and SENSEN are separate ports so that a common-mode loop probe can open the CMFB loop between the outputs and the detector. Every testbench must join them to OUTP and OUTN.

## Topology

The input pair M1, M2 is a large long-channel NMOS pair biased by the tail MT. Its loads are split in two. M3 and M4 carry the pair current less one mirror unit from the bias node vbp, and M19 and M20 carry that one unit, which the CMFB adjusts. The split keeps the large, low-noise gates of M3 and M4 off the CMFB node, so that the CMFB loop keeps its phase margin. The second stage is a class-A PMOS common source (M5, M6) with a cascoded NMOS sink (M7 on M9, M8 on M10). Each side is compensated by a Miller capacitor CC (cap_cmim) in series with RZ (rppd), which adds a left-half-plane zero.

The CMFB detector is two NMOS pairs, M11 against M12 on SENSEP and M13 against M14 on SENSEN, both referenced to VCM and fed by the tails M15 and M16. The sense halves feed the diode M17, which drives M19 and M20. The VCM halves feed the matching diode M18, which keeps both halves of each pair at one drain voltage. The pairs run in weak inversion at gm/ID 26.8, so each is linear over only about 50 to 70 mV. A purely differential output swing larger than that steers both pairs fully, the detector's common-mode gain collapses twice per signal cycle and the output common mode drifts (section Under the design swing).

All bias comes from IBIAS. The stacked diodes MB1 and MB2 give vbn and, at the IBIAS pin, the cascode gate of M7 and M8. MB1 runs at twice the current density of M7, so M9 and M10 sit a few tens of mV above the drain voltage of MB2. MB3 pulls IBIAS through MB4 from the PMOS diode MB5 to make vbp.

MB4, the CMFB pairs and the input pair run at one current density with their gates at the common mode. MB3, M15, M16 and MT therefore see nearly the same drain voltage at every corner, and the ratio of the load current to the tail current holds despite the low output resistance of the NMOS devices. Note that this matching needs input_cm equal to output_cm, as in the first chip.

## Sizing rules

The sizing runs in the steps below. A mirror unit is one finger of the NMOS bias device and carries half of IBIAS (1 uA at tt). The tables hold every figure at Vsb = 0, so the sizing predicts a slightly low |Vgs| for a device whose source sits above ground.

1. The total input noise is held at 0.83 of its limit. Ri, R1 and R3 take their thermal terms at 27 C, and OA1 gets the rest of the power.
2. The tail current is the least even number of mirror units for which an input pair sized for the noise keeps its gate capacitance below C1 (1/0.76 - 1), so that the loop factor is at least 0.76 at tt. The rule is applied at tt only. At the other corners the gate capacitance and the network move, and `ammos size` on commit 21bcbea gives a loop factor at crossover from 0.726 (ff_hot) to 0.778 (ss_cold and ss_hot), against 0.761 at tt. The pair has L = 6 um. Its width is the least that brings the thermal noise of the first stage and the flicker noise of the pair and the loads within OA1's share. A wider pair runs at a higher gm/ID, which lowers every other term, so the width is found by bisection. The pair never runs below gm/ID 20.
3. The quiet loads M3 and M4 have L = 8 um and gm/ID 15. Their total noise changes by less than 5 % between gm/ID 12 and 26 at this length. The CMFB loads M17 to M20 have L = 4 um and gm/ID 18.5 and carry one unit each. When a device is left short of headroom, the quiet loads move to gm/ID 18, 21 and then 24, which raises vbp, and the sizing starts again.
4. Each output is loaded by R1 and R4 to the two virtual grounds, by Cf into OA2's and by 5 pF for the wiring and the network's own capacitance at the output (C1 in series with the virtual ground, the R1 and R4 lines' body capacitance and the plates of C1, C2 and Cf). R1, R4 and Cf are scaled to each corner. The second stage starts with enough units that gm of the driver over the 5.71 pF of load capacitance reaches the unity-gain target of 6.5 MHz. The driver has L = 1.5 um and gm/ID 17, and the cascode L = 2 um and gm/ID 18. CC sets the unity-gain frequency at tt from gm of the pair. RZ puts the zero, 1/(2 pi CC (RZ - 1/gm2)), on the textbook Miller estimate of the second pole at tt, gm2 CC / (2 pi (C1 CL + CC (C1 + CL))), in which C1 is the driver's gate with the drains at the first-stage output and CL is the load capacitance. The phase margin of the resonator loop is then computed at every corner from a three-pole model with RZ at its corner value and the loop factor of the network. The second stage grows by one unit until the margin is at least 60 degrees at tt and 57 degrees at every corner.
5. MB2, MB3, MT, M9, M10, M15 and M16 are fingers of the mirror unit (L = 8 um, gm/ID 15 at tt). IBIAS is 2 uA at tt and follows an rppd-set reference, so every current is scaled at each corner by the rppd factor (0.90 at ss_hot to 1.12 at ff_cold). This step is done before step 4 in the code, because the margin search solves the whole operating point.
6. No finger is wider than 10 um. A finger that the steps above make wider is split into the fewest equal fingers within 10 um, so the device keeps its width to the 10 nm grid and the sizing is unchanged. For the first chip this gives the pair, MB4 and M11 to M14 one finger width of 8.23 um.
7. Every device must keep at least 50 mV between |Vds| and the tables' vdsat at every corner, with the node voltages that the sizing predicts. The predicted DC gain must be at least 69 dB and the supply current at most 57 uA at every corner, and the total noise must meet its limit. Otherwise `sizes` stops with an error (errorcode AMMOS SIZE saturation, gain, supply or noise) that names the device or the figure and the corner.

The 10 um limit is that of the kit's xschem device check, which warns "finger width is too big" above it. The kit's process specification measures every MOS parameter on transistors at most 10 um wide (SG13G2 Process Specification, Sections 2.1 and 2.2, and Attachment A, A.h1), and the layout rules set no maximum gate width. A batch run of xschem skips these checks, so tests/schematic.test netlists the sized OA1 and the committed schematic with the kit's xschemrc, runs the checks through `xschem drc_check` and fails on any kit warning. The kit's length, resistor and MIM checks pass on OA1 as well.

The Miller estimate leaves RZ out, so the zero does not land on the exact second pole. The poles of the same small-signal circuit with RZ in it put the second pole at 7.60 MHz at tt, against the estimate of 5.39 MHz, and at 11.7 MHz against 6.05 MHz at ss_cold. The zero therefore sits below the second pole. The phase margin is computed from the full transfer function with RZ in it, so it holds for the RZ that is drawn. The model reports the estimate as p2, and the predict step reads it. With the exact poles in its place, the pole frequency, Q and quantization margin of every corner move by less than 0.1 %, and the largest closed-loop pole at ff_hot falls from 1.109 to 1.1025, which is still unstable. These figures come from a one-off Tcl script that is not kept in the repository. It factors the circuit's cubic denominator at every corner for the first chip and runs `::ammos::resonator::predict` on both sets of poles.

`::ammos::ota::model SIZES LOOPFILTER TABLES CORNER` returns the small-signal model at one corner (DC gain with the outputs loaded by R1 and R4, unity-gain frequency into the wiring estimate and Cf, poles, zero, phase margin, supply current, input noise and input capacitance), which the resonator model reads.

## Devices

Widths and lengths are in um. `w` is the width of one instance with `ng` fingers, and an instance with `m` > 1 is drawn as m parallel units. The current is from the .op of the ota_ac configuration on the schematic netlist at tt, and gm/ID is the sizing's prediction at tt. The sizes are those for specs/mems_mic_20k.spec. The currents here and the headroom figures below come from one-off ngspice runs, not kept in the repository, of the ota_ac bench on the schematic netlist that `make` writes on commit b9c3f1a, with the models of each corner.

| device | role | model | w | l | ng | m | current at tt | gm/ID at tt |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| MB1 | bias | nmos | 1.92 | 2 | 1 | 1 | 2.00 uA | 14.4 |
| MB2 | bias | nmos | 8.38 | 8 | 2 | 1 | 2.00 uA | 15.0 |
| MB3 | bias | nmos | 8.38 | 8 | 2 | 1 | 2.07 uA | 15.0 |
| MB4 | bias | nmos | 65.84 | 6 | 8 | 1 | 2.07 uA | 26.8 |
| MB5 | pbias | pmos | 33.6 | 8 | 6 | 1 | 2.07 uA | 15.0 |
| MT | tail | nmos | 50.28 | 8 | 12 | 1 | 12.45 uA | 15.0 |
| M1, M2 | pair | nmos | 49.38 | 6 | 6 | 4 | 6.22 uA | 26.8 |
| M3, M4 | load | pmos | 84 | 8 | 15 | 1 | 5.18 uA | 15.0 |
| M5, M6 | driver | pmos | 57.72 | 1.5 | 12 | 1 | 13.16 uA | 17.0 |
| M7, M8 | casc | nmos | 24.96 | 2 | 13 | 1 | 13.16 uA | 18.0 |
| M9, M10 | sink | nmos | 54.47 | 8 | 13 | 1 | 13.16 uA | 15.0 |
| M11 to M14 | cmfb | nmos | 16.46 | 6 | 2 | 1 | 0.52 uA | 26.8 |
| M15, M16 | cmtail | nmos | 4.19 | 8 | 1 | 1 | 1.04 uA | 15.0 |
| M17 to M20 | cmload | pmos | 15.8 | 4 | 4 | 1 | 1.03 to 1.04 uA | 18.5 |
| CC1, CC2 | comp | cap_cmim | 26.58 | 26.58 | | 4 | 4.26 pF | |
| RZ1, RZ2 | comp | rppd | 0.5 | 22.3 | | 1 | 11.46 kOhm | |

For the first chip OA1 is allotted 3.53 uV rms. The pair width is set against this share at a nominal drain voltage, so at the solved operating point the model gives 3.54 uV, and the sizing holds the total (6.64 uV) to the 8 uV limit rather than OA1 to its share. The tail takes 12 uA, the least current whose pair keeps the loop factor (3.56 pF of gate capacitance against 3.64 pF allowed), and the pair is 197.5 um wide per side, in four units of six fingers.

## Headroom at the worst corners

The table lists Vds, the model's saturation voltage (vdss) and their difference for every device, from the .op of the ota_ac configuration on the schematic netlist, with R1 = 9.31 MOhm of the earlier coefficients and 5 pF per output and IBIAS scaled by the rppd factor. At ss_cold the supply is 1.08 V at -40 C, and at ff_hot it is 1.32 V at 85 C.

| device | Vds ss_cold | Vdsat ss_cold | margin ss_cold | Vds ff_hot | Vdsat ff_hot | margin ff_hot |
| --- | --- | --- | --- | --- | --- | --- |
| MB1 | 0.431 | 0.116 | 0.314 | 0.297 | 0.177 | 0.120 |
| MB2 | 0.338 | 0.115 | 0.223 | 0.231 | 0.174 | 0.057 |
| MB3 | 0.322 | 0.115 | 0.207 | 0.464 | 0.174 | 0.290 |
| MB4 | 0.261 | 0.088 | 0.173 | 0.495 | 0.132 | 0.362 |
| MB5 | 0.497 | 0.114 | 0.383 | 0.361 | 0.166 | 0.196 |
| MT | 0.322 | 0.115 | 0.207 | 0.465 | 0.174 | 0.290 |
| M1, M2 | 0.273 | 0.088 | 0.185 | 0.520 | 0.132 | 0.388 |
| M3, M4 | 0.484 | 0.114 | 0.370 | 0.336 | 0.166 | 0.170 |
| M5, M6 | 0.480 | 0.106 | 0.374 | 0.719 | 0.154 | 0.566 |
| M7, M8 | 0.237 | 0.105 | 0.133 | 0.323 | 0.155 | 0.168 |
| M9, M10 | 0.363 | 0.115 | 0.248 | 0.278 | 0.174 | 0.103 |
| M11, M13 | 0.292 | 0.088 | 0.203 | 0.538 | 0.132 | 0.406 |
| M12, M14 | 0.292 | 0.088 | 0.204 | 0.539 | 0.132 | 0.407 |
| M15, M16 | 0.323 | 0.115 | 0.208 | 0.465 | 0.174 | 0.291 |
| M17 | 0.466 | 0.100 | 0.365 | 0.317 | 0.148 | 0.169 |
| M18 | 0.466 | 0.100 | 0.365 | 0.316 | 0.148 | 0.168 |
| M19, M20 | 0.484 | 0.100 | 0.384 | 0.336 | 0.148 | 0.188 |

Every device keeps more than 50 mV. The smallest margin is that of the diode MB2 at ff_hot (57 mV), where the low threshold brings its Vgs close to the model's vdss. The sizing predicted 54 mV for it. Over all seven corners the smallest margin besides MB2 is that of MB4 at ss_hot (97 mV measured, 60 mV predicted), whose drain is vbp.

| node | ss_cold | ff_hot |
| --- | --- | --- |
| input common mode | 0.600 | 0.600 |
| tail (MT drain) | 0.322 | 0.465 |
| first-stage output o1 | 0.596 | 0.984 |
| output common mode | 0.600 | 0.601 |
| cascode source xp (M9 drain) | 0.363 | 0.278 |
| IBIAS pin (cascode gate) | 0.769 | 0.528 |

At these two corners the sizing predicts o1, vbp and the cascode source within 6 mV. It puts the tail and vbm 25 to 48 mV high and the IBIAS pin 43 to 59 mV low, because the pair, MB4 and MB1 have their sources above ground while the tables hold the source at the bulk. Before the fingers were split the tail came within 21 mV, because the kit's model gives a wide finger a lower |Vgs| at the same current, which hid part of this error. In a one-off ngspice run at tt of one 49.38 um NMOS at L = 6 um, diode-connected at 6.2 uA, |Vgs| rose by 27 mV from 2 to 6 fingers. The high tail makes the predicted margin of M1 smaller than the real one and that of MT larger, and MT keeps more than 200 mV at every corner.

## Results

DC gain comes from the ota_ac testbench (views/mems_mic_20k/benches/ota_ac.sp, written by `::ammos::benches::ota_ac`) in `signoff run signoff/resonator.toml`, on the netlist that signoff extracts from the layout (capacitance only), with the models of each corner in the limits file. The bench loads each output with the loop filter's R1 and R4 to the input common mode, which stands for the two virtual grounds, with Cf to the same node and with the 5 pF wiring estimate to ground. R1 and R4 are rppd resistor values that track the unit table at each corner (1.887 MOhm and 2 MOhm at tt for the first chip). IBIAS is 2 uA scaled by the current of an rppd resistor at the corner. The figures under the chip's load are from `signoff run signoff/resonator.toml` on branch i10-ota1 (run of 2026-12-20, second stage of 14 units), in which drc, lvs, pex, rebuilt and faults passed and the dc_gain row was met. The figures under R1 alone are from `make test` on commit 325e9a1 (run of 2026-12-20, second stage of 13 units), before R4 and Cf were added to the bench and the sizing.

| corner | DC gain, R1, R4 and Cf | DC gain, R1 alone | change | DC gain, sizing | unity-gain frequency | unity-gain frequency, sizing |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 73.9 dB | 76.2 dB | -2.3 dB | 74.5 dB | 6.35 MHz | 6.50 MHz |
| ss_cold | 74.0 dB | 75.7 dB | -1.7 dB | 74.4 dB | 8.58 MHz | 9.52 MHz |
| ss_hot | 70.0 dB | 72.2 dB | -2.2 dB | 70.7 dB | 4.24 MHz | 4.15 MHz |
| ff_cold | 78.2 dB | 80.5 dB | -2.3 dB | 78.8 dB | 10.21 MHz | 11.22 MHz |
| ff_hot | 74.0 dB | 76.6 dB | -2.6 dB | 74.9 dB | 5.50 MHz | 5.49 MHz |
| sf | 74.2 dB | 76.5 dB | -2.3 dB | 74.8 dB | 6.33 MHz | 6.53 MHz |
| fs | 73.6 dB | 75.9 dB | -2.3 dB | 74.3 dB | 6.39 MHz | 6.48 MHz |

The worst corner, ss_hot, keeps 4.0 dB above the 66 dB row. R4 adds about the conductance of R1 to the output node, which costs 1.7 to 2.6 dB, less than an estimate of 7 dB that took the second stage's output resistance as 1.4 MOhm, because the cascoded sink and the driver leave about 1 MOhm of output resistance against the 0.97 MOhm of R1 and R4 in parallel. The 0.71 pF of Cf added one unit to the second stage, so the supply current rose by about 2 uA.

The figures in the next table are not signed off, and they were taken with the earlier coefficients. They come from design testbenches that are not kept in the repository, run on the schematic netlist before layout: OA1 inside the resonator network drawn with ideal parts (Ri 47.34 kOhm, R1 9.31 MOhm, C1 11.53 pF, R3 84.36 kOhm, C2 11.64 pF), with 3 pF per output for the next stage and the wiring, and IBIAS scaled by the rppd factor. The loop gain is taken by double injection (voltage and current) at the break. For the differential loop the break is between the outputs and the network, and the phase margin is read at the last unity crossing above 10 f0. For the CMFB loop the break is between OUTP, OUTN and SENSEP, SENSEN. The loop and cmloop benches of signoff replace them when the resonator is built. They were run before the fingers were split and have not been repeated since.

| corner | differential crossover | phase margin | CMFB crossover | CMFB phase margin | output CM error | supply current |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 4.11 MHz | 86.0 deg | 0.48 MHz | 72.4 deg | 1.7 mV | 45.0 uA |
| ss_cold | 5.52 MHz | 88.9 deg | 0.50 MHz | 75.3 deg | 1.5 mV | 40.7 uA |
| ss_hot | 2.57 MHz | 92.8 deg | 0.33 MHz | 74.2 deg | 1.9 mV | 40.6 uA |
| ff_cold | 7.26 MHz | 75.0 deg | 0.76 MHz | 69.6 deg | 1.4 mV | 50.3 uA |
| ff_hot | 3.76 MHz | 78.7 deg | 0.50 MHz | 69.9 deg | 2.0 mV | 50.0 uA |
| sf | 4.10 MHz | 86.5 deg | 0.48 MHz | 72.4 deg | 1.8 mV | 44.9 uA |
| fs | 4.11 MHz | 85.6 deg | 0.49 MHz | 72.4 deg | 1.6 mV | 45.2 uA |

The supply current includes IBIAS, which the testbench draws from VDD. At tt it splits into 12.6 uA of tail, 2 x 13.2 uA in the second stage, 2.1 uA in the CMFB tails, 2.1 uA for vbp and 2 uA of IBIAS. The sizing's three-pole model puts the differential margin 1 to 11 degrees above these figures (91.3 deg at tt, 86.1 deg at ff_cold), partly because it loads each output with 5 pF rather than with the network and 3 pF.

The input-referred noise of OA1 from 20 Hz to 20 kHz at tt is 3.50 uV rms, from a one-off .noise run of the ota_ac configuration with noiseless R1 = 9.31 MOhm on the schematic netlist of commit b9c3f1a. The pair devices give 1.55 uV each, the loads M3 and M4 1.61 uV each and M19 and M20 1.06 uV each. The sizing predicted 3.54 uV. With the resistor terms (Ri 5.60 uV, R1 0.40 uV, R3 0.30 uV) the total comes to 6.6 uV against the 8 uV limit.

tests/ota.test compares the sizing at tt with ngspice on the schematic netlist that xschem writes, in the ota_ac configuration with the first chip's R1 (1.887 MOhm), R4 (2 MOhm), Cf and 5 pF. In the `make check` run of 2026-12-20 on branch i10-ota1 the DC gain was 74.54 dB against 73.89 dB, the unity-gain frequency 6.50 MHz against 6.99 MHz, the supply current 46.0 uA against 47.0 uA and the input noise 3.42 uV against 3.37 uV (sizing first). The test allows 3 dB, 30 %, 15 % and 30 %.

The mismatch and transient runs that were made on the hand-sized OA1 have not been repeated for these sizes.

## Under the design swing

tests/swing_sweep.py holds OA1's outputs by feedback at rest and at plus and minus 1.25 times the design swing (differential, from predict.tcl) in a DC sweep of the schematic netlist, with R1 and R4 at the corner and IBIAS scaled by the rppd factor. It prints the output common-mode error against VCM and the least margin between |Vds| and the model's vdss over every device. tests/test_swing_sweep_build.py requires an error within 20 mV, which leaves 10 mV of the 30 mV row for mismatch, and a margin of at least 50 mV at every corner. The design swing enters predict.tcl with the swing step, so the test fails where predict.tcl has none.

The table gives the present OA1 at 0.284 V differential (1.25 times 0.227 V) on branch i10-ota1, from one-off runs of `swing_sweep.measure` with the swing given by hand (run of 2026-12-20). No corner passes both limits.

| corner | CM error at rest | CM error at the extremes | least margin | device |
| --- | --- | --- | --- | --- |
| tt | +0.3 mV | -21.1 mV | -8 mV | M7, M8 |
| ss_cold | +0.1 mV | -44.6 mV | -48 mV | M8 |
| ss_hot | +0.3 mV | -12.9 mV | -24 mV | M8 |
| ff_cold | +0.3 mV | -39.3 mV | 1 mV | M7 |
| ff_hot | +0.7 mV | -8.1 mV | 20 mV | M8 |
| sf | +0.4 mV | -20.9 mV | -23 mV | M7 |
| fs | +0.3 mV | -21.3 mV | 7 mV | M7 |

The cascode of the output stage leaves saturation on the low side because its source x sits at vbn plus a few tens of mV, and vbn falls by about 0.1 V from ss_cold to ff_hot. At ss_cold x must drop for M7 and M8, and at ff_hot it must stay up for M9 and M10. A wider MB1 or a higher gm/ID in the bias devices trades one corner for the other in one-off runs, so the cascode gate needs a bias that holds x near 0.24 V at every corner. The detector is not degenerated yet.

## Swing bench

The swing bench runs OA1's schematic netlist inside the resonator network while the network carries the modulator's own signal. Ri, R1, C1, R3 and C2 are ideal parts at the mapped values, scaled by the corner's resistor and capacitor ratios. The SENSE ports are joined to the outputs, and the integrator's R4 and Cf load each output to a virtual ground at output_cm. IBIAS follows the rppd-set reference of the ota_ac bench, and the models, temperature and supply are those of the corner. You run it on the build of a spec file with

    make swing-check

The drive comes from Ammos' loop model (specs/ntf/modulator.py) with OA1's small-signal model at the corner. The loop runs from rest with a -1 dBFS sine at the band edge, and its input and DAC codes are replayed into the stage. The input is a voltage held over each sample and applied through Ri. The DAC is a pair of piecewise-linear currents into the summing nodes xp and xn, step/Ri per level (differential, with the step of 2 sqrt(2) full_scale / 14), switched after the spec's delay. Both are scaled so that the loop model's differential output over the measured stretch peaks at 1.25 times the design swing. The first 100 samples are not measured, because a sine that starts at rest drives some corners past their settled peak. The next 450 samples, three periods of a 20 kHz input at OSR 75, are measured.

The design swing is the largest settled peak of the resonator's differential output over all corners, for -1 dBFS at 1 kHz and at the band edge. The bench reads it from `design_swing` in predict.tcl. Until the predict step writes that key, the bench takes the peak from its own loop runs (8192 samples, 16 points per sample, the first 100 samples left out) and says so.

At each corner the bench prints the output common-mode error against output_cm (the highest and lowest value and the time average over the stretch) and the least saturation margin, |Vds| minus the model's vdss, with the device that sets it. A corner fails when either extreme of the common-mode error is beyond 30 mV, the output_cm row, or when a device keeps less than 50 mV of margin. tests/test_swing_build.py holds every corner to 20 mV, which leaves 10 mV of the row for mismatch, and to the 50 mV margin. Each ngspice run must end without a warning.

### Figures of the present OA1

The figures come from `make swing-check` on commit 066a772 (run of 2026-12-20), before the detector is changed. The design swing came from the bench's own loop runs, 0.2114 V at ff_cold and 20 kHz, so the replay aims at 0.2643 V.

| corner | CM error, highest | CM error, lowest | CM error, average | least margin | device | differential peak | rms off the loop model |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | +3.5 mV | -4.5 mV | -0.54 mV | 15.0 mV | M8 | 0.2728 V | 4.0 % |
| ss_cold | +2.1 mV | -11.6 mV | -3.34 mV | -7.6 mV | M8 | 0.2747 V | 3.0 % |
| ss_hot | +3.5 mV | -4.7 mV | -0.98 mV | -11.3 mV | M8 | 0.2760 V | 3.6 % |
| ff_cold | +2.9 mV | -5.1 mV | -0.49 mV | 41.0 mV | M7 | 0.2750 V | 2.5 % |
| ff_hot | +3.7 mV | -1.9 mV | +0.48 mV | 23.2 mV | M8 | 0.2922 V | 3.4 % |
| sf | +3.3 mV | -4.3 mV | -0.43 mV | 0.4 mV | M8 | 0.2714 V | 4.2 % |
| fs | +3.3 mV | -4.5 mV | -0.58 mV | 31.1 mV | M8 | 0.2710 V | 3.8 % |

The output common mode stays within 11.6 mV of output_cm at every corner, so the 20 mV rule holds at this swing. The present coefficients give a smaller swing than the 0.26 to 0.30 V of the earlier ones, at which the detector's error reached tens of mV (design review, finding 13). Every corner fails on saturation instead. The cascodes M7 and M8 lose their drain voltage nearly one for one as their output falls. In the tt waveform of this run, M8 keeps 151.4 mV of margin at rest and OUTN falls to 0.4610 V, 139.0 mV below output_cm, which leaves about 12 mV by hand against 15.0 mV measured. At ss_cold and ss_hot the margin is negative.

The replay's differential peak is 2.5 to 10.6 % above the aim, and its waveform is 2.5 to 4.2 % rms off the loop model. With the ideal OA1 of the tests the replay follows the model within 0.08 % (below), so this difference is that of OA1's netlist against its small-signal model. The replay has no loop around it to correct the difference. The bench runs on the schematic netlist, without layout parasitics or mismatch, and it replays only the band-edge input. In this run the bench took 46 s with two ngspice runs at once, 8 to 10 s each.

### Checks of the bench

tests/test_swing_check.py runs the bench on an ideal OA1 with a gain of 1e6 and its outputs held 12 mV above VCM. In a run of that file with `pytest -s` on commit 066a772 (2026-12-20) the bench read +12.0000 mV at both extremes and on average, and OUTP - OUTN stayed within 0.077 % rms of the loop model's ideal stage, with a peak of 0.24964 V against 0.25 V aimed. The loop model's output between samples agrees with scipy's zero-order hold to 1e-13. The same file covers the limits just inside and just past 30 mV and 50 mV, unequal extremes and devices in both orders, garbled and truncated waveform files, missing build files, a missing ngspice and an ngspice warning, each of which must fail.

## Bias current over corners

OA1's bias must not follow rhigh. A bandgap current set by rhigh, as the DAC reference is, rises to 1.53 times typical at ff_hot (res_bcs, 85 C) and falls to 0.69 at ss_cold, from one-device .op runs of a 0.5 x 50 um rhigh at 0.6 V. An .op of the sized OA1 at ff_hot with IBIAS scaled that way draws 69.0 uA, against the 60 uA row. Set by rppd, the same current moves only to 1.10 times typical at ff_hot, and OA1 draws 49.9 uA there (both on the schematic netlist of commit b9c3f1a). Over all corners the rppd-set current spans 0.90 (ss_hot) to 1.12 (ff_cold) of typical, because rppd has a positive temperature coefficient. The benches therefore drive IBIAS from an rppd-set reference at each corner, and the bandgap must give OA1 an output of its own set by rppd.
