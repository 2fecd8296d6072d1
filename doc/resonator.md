# Resonator Q and quantization margin

The resonator's Q is set by OA1's gain at the pole frequency, by the resonator gain G_DC/K and by the drawn C1/C2 ratio. Ammos closes this loop in the `predict` step, which writes build/CHIP/predict.tcl. It models OA1 at each corner by the small-signal model of its sizing (`::ammos::ota::model`: DC gain with the chip's load of R1, R4 and Cf on each output, gain-bandwidth, second pole, the Rz zero and the input capacitance), solves the stage's nodal equations with the passive values scaled to the corner, and finds the stage's poles. It then maps the lossy loop filter to discrete time with closed-form matrix exponentials of the damped sections, the integrator/adder, the direct path a0c and the NRZ DAC delayed by the allocated loop delay, and forms the NTF. OA1's fast closed-loop poles are kept as sections of their own, because they add about 0.1 Ts of lag, which decides stability at ff_hot.

## Rules

| figure | rule |
| --- | --- |
| pole frequency | first frequency at which the phase of the stage's differential transfer, relative to its DC phase, reaches -90 degrees |
| quantization noise | 15-level quantizer over the spec's full scale (step 2 sqrt(2) full_scale / 14), white over 0 to fs/2, integrated over the band through the NTF and referred to the input |
| margin | the total thermal noise at typical over the quantization noise, at least the spec's quantization_margin at every corner |
| stability | every closed-loop pole of the modulator inside the unit circle at every corner |

tests/test_predict.py holds every corner of the first chip to the last two rules. A case that fails is listed in signoff/pending as `ammos:miss:` with its figure.

## Time constants over corners

Every time constant of the loop filter moves with the product R C of the network, so the NTF that the chip realises at a corner is the designed one with its time constants scaled by the factor R C / (R C at tt). The factor comes from the unit table alone, as the corner's rate of the network resistor (at the widths of R1 and R3) times its cap_cmim area, each over typical. The table gives it for both devices that Ammos can draw. The figures are printed by the test passives-corners-factors (`tclsh tests/all.tcl -file passives.test`) at commit ce58374.

| corner | rhigh | rppd |
| --- | --- | --- |
| tt, sf, fs | 1.000 | 1.000 |
| ss_cold | 1.599 | 1.198 |
| ss_hot | 1.202 | 1.224 |
| ff_cold | 0.785 | 0.802 |
| ff_hot | 0.590 | 0.819 |

With rhigh the factor spans 0.590 to 1.599, well beyond the ±30 % of time constant that the reference loop filter was made robust to ("A 106-dB A-Weighted DR Low-Power Continuous-Time Sigma-Delta Modulator for MEMS Microphones", Section II-C). With rppd it spans 0.802 to 1.224, so the first chip draws its network in rppd (`network_resistor` in kit/sg13g2/facts.tcl). The rppd resistor ratio alone is 1.089 at ss_cold and 0.891 at ff_cold, against 1.454 and 0.873 for rhigh.

## First chip

The figures come from predict.tcl of `make` on specs/mems_mic_20k.spec with its loopfilter line {a1 0.86083 a2 0.36285 a3 0.029519 g1 0.0016502} and split smaller (the tree of commit 383e118, run of 2026-12-20), with the network in rppd, R4 held at 2 MOhm and OA1 as sized by gm/ID (6.5 MHz into 5 pF of wiring and Cf at typical, each output loaded by R1 and R4). The coefficients come from specs/ntf/mems_mic_20k.py (doc/loopfilter.md). The passive part of the pole frequency is the unit table's alone, and the shift is OA1's.

| corner | pole frequency | passive part | shift | Q | margin | largest pole |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 19226 Hz | 19396 Hz | -0.88 % | 7.52 | 4.8 dB | 0.896 |
| ss_cold | 16096 Hz | 16189 Hz | -0.57 % | 9.43 | 3.8 dB | 0.912 |
| ss_hot | 15710 Hz | 15849 Hz | -0.88 % | 6.27 | 2.8 dB | 0.914 |
| ff_cold | 23994 Hz | 24183 Hz | -0.78 % | 9.57 | 4.2 dB | 0.872 |
| ff_hot | 23393 Hz | 23675 Hz | -1.19 % | 6.34 | 4.2 dB | 0.874 |
| sf | 19224 Hz | 19396 Hz | -0.89 % | 7.52 | 4.8 dB | 0.896 |
| fs | 19228 Hz | 19396 Hz | -0.87 % | 7.52 | 4.8 dB | 0.896 |

These Q figures are the prediction's, for the drawn values without layout parasitics. The layout's capacitance lowers the Q of the extracted stage, and no bench of the project measures it.

The loop is stable at every corner, and the largest closed-loop pole is 0.914 (ss_hot). The thermal floor is 6.70 uV (Ri 5.60 uV, OA1 3.53 uV, R1 0.89 uV, R3 0.54 uV). OA1's term is its own input noise as the sizing gives it, raised by the stage's noise gain 1 + Ri (1/R1 + s C1 + s C2/(1 + s R3 C2)), which grows with frequency. R1 is 1.887 MOhm, a fifth of the 9.31 MOhm of the earlier coefficients, because the smaller root puts G_DC at 39.9 instead of 196.6, so R1's noise term has grown from 0.40 to 0.89 uV.

The earlier coefficients {a1 0.92446 a2 0.57654 a3 0.065067 g1 0.0010539}, larger root and rhigh network, gave 11.2 dB at tt, -1.8 dB at ss_cold and an unstable loop at ff_hot (largest pole 1.109). With an all-rppd network the same coefficients are stable at every corner, but they fail the robustness rules that specs/ntf/mems_mic_20k.py now holds every candidate to: with every time constant at 0.7 of its value the peak |NTF| reaches 11.8 against 4.0, and the -1 dBFS time-domain run needs 10.6 LSB at the quantizer against 8 or runs away. The present coefficients give up margin at tt (11.2 dB to 4.8 dB) to hold every corner and factor.

## Pole and supply benches

Two sign-off benches hold the drawn resonator to the prediction and to the supply row. Ammos writes both in the `benches` step (`::ammos::benches::pole` and `::ammos::benches::supply`, into build/CHIP/benches/), and `make views` copies them into views/CHIP/benches/. Each instantiates the cell `resonator` by its ports (INP, INN, SUMP, SUMN, OUTP, OUTN, VCM, IBIAS, VDD, VSS) and loads each output as the chip does, with the integrator's R4 and Cf to a virtual ground at output_cm. R4 follows one of its drawn rppd segments at the corner, as R1 and R4 do in the ota_ac bench, and Cf is one cap_cmim of its drawn size, so that it follows the corner as the prediction's Cf does. IBIAS is drawn from VDD and follows the rppd-set reference of the ota_ac bench.

| bench | analysis | figure |
| --- | --- | --- |
| pole | .ac from 1 Hz to 1 MHz, 100 points per decade, differential drive at INP and INN | `f0_hz`, the first frequency at which the phase of OUTP - OUTN, relative to the 1 Hz point, reaches -90 degrees |
| supply | .op with INP and INN at input_cm and IBIAS 5 % above its rppd-set value | `idd_ua`, the current from VDD, IBIAS included |

The post script ammos/pole_check.py reads `f0_hz` from the run's log and the pole frequency of the corner named by SIGNOFF_CORNER from predict.tcl, and prints `f0_error_pct`, 100 (f0_hz / predicted - 1). It prints no figure and exits with 1 when the corner, the prediction or the log is missing, or when the log holds no `f0_hz` line, more than one, or one that is not a plain positive number. ngspice's measure interpolates the phase linearly between points, so the sweep needs its 100 points per decade. At 40 points per decade the crossing at tt read 0.4 % high against a 2000-point sweep, and at 100 it reads 0.06 % high.

Newton starts from nodesets at the common modes, and gmin stepping is switched off. On the closed stage at ff_cold, gmin stepping failed with a warning where source stepping converges, and a longer Newton run let the rppd lines inside OA1 pass the model's vmax, which the kit also reports as a warning.

### Stand-in runs

Until the resonator cell is drawn, tests/test_resonator_benches_build.py runs both decks in ngspice on a stand-in (tests/cases/pole/resonator_standin.spice). The stand-in wraps the built ota1 netlist in the first chip's drawn network as ideal parts, scaled by the corner's resistor and capacitor ratios, with C1 less its 0.0584 pF line share because R1 is lumped there. The test runs tt and ff_cold. It holds the pole error to the row, the crossing to within 0.5 % of tests/second_simulation.py at the same corner, and the supply current to the row and to within 2 % of the sizing's supply current at the corner raised by 5 %. After `make`, you run it with `.venv/bin/python -m pytest -q -p no:cacheprovider tests/test_resonator_benches_build.py`, and `make test` runs it with the other build tests. The figures below are from that test on commit 56d3a0c (run of 2026-12-20).

| corner | pole bench | prediction | f0_error_pct | second simulation | supply bench | sizing, raised by 5 % |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 19241.05 Hz | 19226.15 Hz | +0.077 | 19227.72 Hz | 51.43 uA | 51.10 uA |
| ff_cold | 23995.37 Hz | 23993.78 Hz | +0.007 | 23992.60 Hz | 57.32 uA | 57.33 uA |

A one-off run, not kept in the repository, put both decks on the schematic netlists of ota1 and resnet joined into a resonator, with the kit's rppd segments and cap_cmim units, on the tree of commit c3c9347 merged with branch i11-resnet at commit f0a6fed. It gave these figures at every corner.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf | fs |
| --- | --- | --- | --- | --- | --- | --- | --- |
| f0_error_pct | +0.003 | +0.027 | +0.111 | -0.178 | -0.078 | -0.012 | +0.017 |
| idd_ua | 51.43 | 45.46 | 46.46 | 57.32 | 57.95 | 51.03 | 51.82 |

The supply current is highest at ff_hot, 2.05 uA under the 60 uA row.

### Halved C2

The fault halve_c2 (tests/faults/halve_c2.patch) hands resnet's schematic and layout writers a C2 of half its whole units, 12 of the first chip's 25 (0.48 of its value), after the loop filter, the drawn-set check, the sizing and the prediction have run on the true values. With the first chip's values and C2 halved, the ideal-opamp stage has real poles at 17.8 kHz and 42.3 kHz and a zero at 120 kHz, and its phase reaches -90 degrees at 38.79 kHz. The stand-in with C2 at exactly half reads 37393.92 Hz at tt, +94.5 % against the prediction, in the same test run. In the one-off run above, the faulted resnet (12 units) read 38758.73 Hz at tt and put f0_error_pct between +100.2 % (ff_hot) and +102.9 % (ss_cold) at every corner.

## Margin out of reach

The quantization margin is below the spec's 15 dB at every corner, and the rows are listed in signoff/pending as `ammos:miss:quantization_margin_CORNER` with the figures above. Three attempts were run through the same model on the worst corner, ss_hot, before the row was left open. Each was run with specs/ntf/mems_mic_20k.py, which optimises the NTF poles and g1 on the lossy loop, sizes OA1 for each candidate and checks stability, peak |NTF| and the time-domain quantizer input at every corner and at time-constant factors of 0.7 and 1.3 (doc/loopfilter.md).

| attempt | run | worst margin (ss_hot) | why it was not taken |
| --- | --- | --- | --- |
| baseline | `--peak 4.0 --root smaller` | 2.83 dB | the first chip's coefficients |
| 1: larger out-of-band gain | `--peak 5.0`, both roots | 4.72 dB (smaller root), 4.13 dB (larger root) | at a factor of 0.7 the quantizer input reaches 7.97 LSB against 8, with no room for OA2's offset or the next stage's swing |
| 2: faster OA1 | OA1's unity-gain target raised from 6.5 to 8 MHz in ammos/ota.tcl, in a one-off run not kept | 3.33 dB (tt 5.23 dB) | OA1 draws 56.5 uA at ff_cold with its bias at +5 %, against the 60 uA row, and gains 0.5 dB |
| 3: the other root | `--peak 4.0 --root larger` | 2.53 dB | below the smaller root's 2.81 dB in the same run of both roots |

A peak of 3.0 gave -0.33 dB with the larger root, and no smaller-root candidate met the rules. The best rhigh network at a peak of 4.0 gave -8.80 dB (ss_cold), because its time constants spread from 0.590 to 1.599 of typical. The margin is therefore out of reach for this loop order, this quantizer and this noise floor without RC trim of the resonator and integrator or a fourth-order loop, and Ammos has neither. The runs behind this table took about 1000 s each; their figures are recorded here and their logs are not kept.

The network's area changes with the device as well. R1 in rppd at 0.5 um is 38 segments of 97.5 um (3.7 mm per side) at 1.887 MOhm, while the earlier 9.31 MOhm took 183 segments (18.3 mm per side).

## Signal swing

OA1 must stay linear over the differential swing that the loop puts on the resonator's output, and its CMFB detector and output stage must hold over 1.25 times the largest swing of any corner, the design swing. The predict step runs the modulator in the time domain at every corner, with OA1 as sized there, and writes the results into predict.tcl. `::ammos::resonator::swing` gives one corner, and `::ammos::resonator::design_swing` gives a set of corners and their largest peak. An empty OA1 model stands for an ideal OA1 with the passives at the corner, so that the size step can ask for the swing before OA1 is sized.

| predict.tcl key | contents |
| --- | --- |
| swing | per corner: `band_edge` and `one_khz`, the peak differential output in V for each input, `peak`, the larger of the two, and `quantizer`, the largest quantizer input in LSB over both runs |
| design_swing | the largest `peak` over the corners, in V |

The swing is the stage's own differential output (OUTP - OUTN), not K times it. The run uses the same closed-form state space as the quantization margin, so OA1's fast poles and the integrator/adder are in it. Its settings are these:

| setting | value |
| --- | --- |
| quantizer | 15-level mid-tread, step 2 sqrt(2) full_scale / 14 |
| input | 7 x 10^(-1/20) = 6.24 LSB peak (-1 dBFS), held over each period, fed to the stage and through a0c to the quantizer |
| DAC | NRZ, after the spec's delay |
| input frequencies | the largest odd number of cycles over the record at or below the band edge and 1 kHz (109 and 5 cycles, 19958.5 Hz and 915.5 Hz, for the first chip) |
| settling | 2048 samples, not recorded |
| record | 16384 samples |
| output reads | 8 even steps in every period, and the DAC edge (Ts/8 and 0.5 Ts, 42 ns steps at 3 MHz) |
| runaway | a quantizer input above 8 LSB, half a step past the outer level, stops the run, which is then refused |

An unstable loop is refused before it runs. `swing` and `design_swing` stop with an error on either refusal, while the predict step writes the corner as `refused` with the message and leaves design_swing empty, so that the build still reports the loop's other figures. tests/test_swing_scipy.py fails on such a build. The odd cycle count makes the input meet the clock at a new phase on every sample of the record. A tone locked to the clock, such as 20 kHz at 3 MHz, repeats the same 150 phases, and a one-off run of that kind (tt, ideal OA1, 1500 samples of settling and 3000 recorded, not kept) read 0.182 V against the 0.210 V below. In one-off scipy runs of the band-edge input with the settings above (not kept), reading the output at the sampling instants alone gave a peak 4.8 % low at tt and 7.0 % low at ff_hot, and 64 reads a period gave 0.4 % and 0.3 % more than 8. The peak is a statistic of the code sequence, so loops that differ as little as those of tt, sf and fs spread by 3 %.

### First chip

The figures come from predict.tcl of `make` on specs/mems_mic_20k.spec on the tree of commit 383e118 (run of 2026-12-20), with OA1 as sized by gm/ID under the chip's load and with the degenerated detector. The run of commit 90bbd6f, before OA1's model took R4 and Cf in place of the resonator model, gave a design swing of 0.227 V.

| corner | band edge | 1 kHz | peak | quantizer input |
| --- | --- | --- | --- | --- |
| tt | 0.217 V | 0.108 V | 0.217 V | 6.94 LSB |
| ss_cold | 0.213 V | 0.087 V | 0.213 V | 6.85 LSB |
| ss_hot | 0.207 V | 0.091 V | 0.207 V | 6.84 LSB |
| ff_cold | 0.218 V | 0.140 V | 0.218 V | 7.34 LSB |
| ff_hot | 0.226 V | 0.140 V | 0.226 V | 7.31 LSB |
| sf | 0.218 V | 0.108 V | 0.218 V | 6.96 LSB |
| fs | 0.220 V | 0.110 V | 0.220 V | 6.91 LSB |

The design swing is 0.226 V (ff_hot), so 1.25 times it is 0.283 V. With an ideal OA1 the same run gives 0.210 V at tt, 0.209 V at ss_cold and 0.227 V at ff_hot. The band-edge input sets the peak at every corner. The seven corners added 5.4 to 5.6 s to the predict step on one core, in timed calls of `::ammos::resonator::design_swing` on this build.

tests/test_swing_scipy.py runs the Loop model of tests/test_resonator_scipy.py at tt with the same settings and holds both peaks to within 2 % of predict.tcl and the quantizer input to within 0.05 LSB. On this build the two agree to the last printed digit, because they make the same codes, and the same run with K left in the output reads 0.437 V. tests/swing.test checks the volt scaling by hand on a stage that settles within 0.05 Ts, where the output is 0.25 step (u - v).

## Passive network cell

The cell `resnet` holds Ri, R1, R3, C1 and C2 of both sides, drawn from the `drawn` entry of loopfilter.tcl. Ammos writes its schematic, symbol and netlist in the `schematic` step and its layout in the `layout` step (ammos/resnet.tcl), and the layout step refuses a drawn cell whose units, segments or centroids differ from the drawn set. The two R3-C2 midpoints (mp, mn) stay inside the cell.

| port | connects |
| --- | --- |
| INP, INN | the input ends of the Ri chains |
| SUMP, SUMN | OA1's virtual grounds, where Ri, R1, C1 and the far plate of C2 meet |
| OUTP, OUTN | OA1's outputs, the near ends of R1 and R3 and the bottom plates of C1 |
| VSS | the substrate ring and every dummy |

Each side is wired as in the benches: R1 and C1 from OUTP to SUMP, R3 from OUTP to mp, and C2 from mp to SUMN, mirrored for the other side. Every MIM bottom plate faces OUTP, OUTN, mp or mn, and every top plate faces SUMP or SUMN.

### Floorplan

The capacitors form one array of cap_cmim units (19.57 x 20.15 um for the first chip) at a pitch of 1 um between bottom plates. C1 and C2 of both sides fill the inner slots, which come in pairs mirrored about the array centre. A pair holds two units of one capacitor, or a P unit and its N twin where a count is odd, and the two C1 trims take the innermost pair. A ring of dummy units surrounds the array, and slots left over inside are dummies too. Under each column, Metal4 buses carry the bottom-plate nets down to Metal3 collectors below the array. Over each column, TopMetal2 buses carry the top-plate nets down to TopMetal1 collectors, which join their Metal3 twins at the left end, where the ports are labelled.

The rppd segments lie in one row under the array, inside a substrate-tap ring tied to VSS. The row holds three groups (Ri, R1, R3), and in each group the segments of the two sides alternate (P1, N1, P2, N2 and so on) between a dummy at each end. Consecutive segments of one chain are joined on their own side's Metal3 track above or below the row, and the chain ends drop on Metal2 to the collectors. A chain with an odd count ends at the top, so its group gets two exit wires at its right end. The two dummies of a group are joined at their upper heads by a Metal3 track of their own above the P and N tracks, and their lower heads drop to VSS. Each dummy then has two distinct terminals, and LVS merges the pair into one resistor from VSS to VSS, which it drops as a shorted dummy. Every dummy capacitor has both plates on VSS.

For the first chip the inner array is 8 x 12 slots (96 units: 22 + 25 of each side and two trims) inside 44 dummies, and the resistor ring covers 209 x 106 um of the 304 x 223 um array. The whole cell, including the collectors, covers 77,633 um2 (0.078 mm2). The centroid of C1 (trim included, by area) lies 0.51 um from the array centre on each side and that of C2 0.62 um, against the 1 um that the layout step and tests/resnet.test allow.

### Sign-off

resnet is extracted for capacitance only, because its resistors are tens of kOhm to MOhm and their wire resistance is negligible. `signoff run signoff/resonator.toml` on commit f190762 (run of 2026-12-20, 1 min 50 s of wall time on this machine, faults included) gave the following for resnet, with ota1 passing alongside it.

| check | result |
| --- | --- |
| drc | pass |
| lvs | pass (after series chains and parallel units are merged, 17 devices and 9 nets on both sides) |
| pex | pass, resnet.wiring_fF = 4492 |
| area | resnet.area_um2 = 77633 |

A variant of the first spec with `noise {resistor 5e-6 total 8e-6}`, whose Ri and R3 have three segments and so use the exit wires, passed drc, lvs and pex (resnet.area_um2 = 91825) in a run with `--only drc,lvs,pex` on the same commit.

After the audit, the layout step extracts resnet flat in Magic, as LVS does, and writes the notes into resnet.extract.log in the build folder. The build stops if the log holds any note, or if it is missing or unfinished. For the first chip the log holds none. The cell's response has not been simulated on its own, since the pole bench runs on the whole resonator.

## Resonator cell

The cell `resonator` is the whole stage, ota1 and resnet placed and wired. Ammos writes its schematic, symbol and netlist in the `schematic` step and its layout in the `layout` step (ammos/stage.tcl). The schematic instantiates the built ota1 and resnet symbols, and xschem netlists both from their own sheets, so resonator.spice holds the stage and the two subcircuits. ota1's INP is the virtual ground of the N side, as in the benches.

| port | connects |
| --- | --- |
| INP, INN | resnet's INP and INN |
| SUMP | resnet's SUMP and ota1's INN |
| SUMN | resnet's SUMN and ota1's INP |
| OUTP | ota1's OUTP and SENSEP, and resnet's OUTP |
| OUTN | ota1's OUTN and SENSEN, and resnet's OUTN |
| VCM, IBIAS, VDD | ota1 |
| VSS | ota1 and resnet |

### Floorplan

ota1 keeps its own coordinates, with the input pair's axis at x = 0 and its pin edge on top. resnet is placed 4 um above that edge, with its collectors facing ota1's pins and their outline centred on the axis. Every collector runs over the full width of resnet, so each half of ota1 reaches its own end of them. The left half (INP, OUTP, SENSEP) takes the left ends of SUMN and OUTP, and the right half the right ends of SUMP and OUTN.

Each signal route rises from its pin on Metal3, jogs outwards on Metal4 in the gap, climbs a Metal3 column outside both cells and enters the end of its collector on Metal4. SENSEP and SENSEN join the jogs of their outputs directly above ota1's pins. In resnet the SUMP collector lies 5 um above SUMN and OUTP 2 um above OUTN, so a mirrored route would be shorter on one side. The column of the shorter route is therefore moved outwards by half the difference, and both routes of each pair have the same length. VSS runs from both of ota1's VSS pins on Metal2, under the other collectors, to resnet's VSS collector. The ports are labelled on metal in the top cell. VCM, IBIAS, VDD and VSS are labelled on both of ota1's pins, SUMP, SUMN, OUTP and OUTN at the collector ends, INP at the left end of its collector and INN at the right end.

| route | length on each side | column centre, left | column centre, right |
| --- | --- | --- | --- |
| OUTP, OUTN | 22.57 um | -161.36 um | 162.36 um |
| SUMN, SUMP | 38.42 um | -165.86 um | 163.36 um |

A length runs from the centre of ota1's pin at its top edge to the via on the collector, and `make` prints both lengths of each pair. tests/stage.test checks the equal lengths with the collector heights in both orders and one route by hand.

| cell | width | height | area |
| --- | --- | --- | --- |
| ota1 | 320.72 um | 367.86 um | 117,980 um2 |
| resnet | 311.78 um | 249.00 um | 77,633 um2 |
| resonator | 329.62 um | 620.86 um | 204,648 um2 (0.205 mm2) |

The areas are those of the sign-off run below. The stage is 9,035 um2 larger than its two cells. The columns add 8.9 um of width over the full height, and the gap and the 8.9 um by which resnet is narrower than ota1 account for the rest.

### Sign-off

`signoff run signoff/resonator.toml` signs off ota1, resnet and resonator. The resonator takes the default capacitance-only extraction, and its lvs flattens ota1 and resnet, so no own cell is a black box.
The run on the merge commit 3a5fe70 (2026-12-20, 2 min 16 s of wall time on this machine, faults included) gave the following. The verdict was SIGNOFF OPEN, because the rows phase_margin, cm_phase_margin, input_noise, output_cm and output_cm_mismatch have no bench yet and stay in signoff/pending.

| check | result |
| --- | --- |
| drc | pass for ota1, resnet and resonator |
| lvs | pass, resonator 142 devices and 10 ports (ota1 44, resnet 98) |
| pex | pass, resonator.wiring_fF = 9517 (ota1 5046, resnet 4492) |
| area | resonator.area_um2 = 204,648 |
| faults | pass, halve_c2 caught by pole_frequency at every corner, and the three earlier faults caught |

The pole and supply benches ran on the extracted resonator at every corner.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf | fs |
| --- | --- | --- | --- | --- | --- | --- | --- |
| f0_error_pct | -2.82 | -2.51 | -2.44 | -3.20 | -3.14 | -2.84 | -2.80 |
| idd_ua | 51.43 | 45.46 | 46.46 | 57.32 | 57.95 | 51.03 | 51.82 |
| f0_error_pct, halve_c2 | between +93.00 and +96.88 at every corner, worst at ss_cold | | | | | | |

At tt the extracted stage crosses -90 degrees at 18684 Hz against the predicted 19226 Hz. The supply currents equal those of the one-off schematic run above to the last digit shown, while the pole error has moved from within 0.2 % to between -2.4 % and -3.2 %, so 1.8 % of the row's 5 % is left at ff_cold. The extracted netlist puts about 0.95 pF from each virtual ground to other nets, 0.33 pF of it between SUMP and SUMN, and about 0.76 pF on each R3-C2 midpoint (mp, mn). Which of these lowers the pole has not been isolated, and the prediction does not include them.

The variant of the first spec with three-segment Ri and R3 builds a narrower resnet, and its VSS connection then reaches the ends of the VSS collector on Metal2. That variant's resonator is built by tests/build.test but has not been signed off.
