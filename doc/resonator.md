# Resonator Q and quantization margin

The resonator's Q is set by OA1's gain at the pole frequency, by the resonator gain G_DC/K and by the drawn C1/C2 ratio. Ammos closes this loop in the `predict` step, which writes build/CHIP/predict.tcl. It models OA1 at each corner by the small-signal model of its sizing (`::ammos::ota::model`: DC gain with R1, gain-bandwidth, second pole, the Rz zero and the input capacitance), solves the stage's nodal equations with the passive values scaled to the corner, and finds the stage's poles. It then maps the lossy loop filter to discrete time with closed-form matrix exponentials of the damped sections, the integrator/adder, the direct path a0c and the NRZ DAC delayed by the allocated loop delay, and forms the NTF. OA1's fast closed-loop poles are kept as sections of their own, because they add about 0.1 Ts of lag, which decides stability at ff_hot.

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

The figures come from predict.tcl of `tclsh bin/ammos build specs/mems_mic_20k.spec` at commit 21bcbea, with OA1 as sized by gm/ID (6.5 MHz into 5 pF at typical). The passive part of the pole frequency is the unit table's alone, and the shift is OA1's.

| corner | pole frequency | passive part | shift | Q | margin | largest pole |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 15166 Hz | 15500 Hz | -2.16 % | 2.01 | 11.2 dB | 0.867 |
| ss_cold | 9624 Hz | 9691 Hz | -0.69 % | 3.32 | -1.8 dB | 0.915 |
| ss_hot | 12617 Hz | 12900 Hz | -2.20 % | 1.67 | 5.2 dB | 0.889 |
| ff_cold | 19350 Hz | 19741 Hz | -1.98 % | 2.47 | 15.4 dB | 0.834 |
| ff_hot | 25123 Hz | 26278 Hz | -4.40 % | 1.25 | unstable | 1.109 |
| sf | 15162 Hz | 15500 Hz | -2.18 % | 2.00 | 11.2 dB | 0.867 |
| fs | 15169 Hz | 15500 Hz | -2.14 % | 2.01 | 11.2 dB | 0.867 |

The finite-gain shift at ff_hot is twice that at typical, because f0 rises to 1.7 times typical there while OA1's unity-gain frequency falls. The thermal floor is 6.66 uV (Ri 5.60 uV, OA1 3.57 uV, R1 0.40 uV, R3 0.30 uV). OA1's term here is its own input noise of 3.54 uV, as the sizing gives it, raised by the stage's noise gain 1 + Ri (1/R1 + s C1 + s C2/(1 + s R3 C2)), which grows with frequency.

## Margin out of reach

The quantization margin holds only at ff_cold, and the loop is unstable at ff_hot. The table shows three OA1 models run through the same step (`::ammos::resonator::quantization`) for the first chip's loop filter: the sized OA1, the same OA1 with its gain-bandwidth, second pole and zero twice as high, and an ideal OA1.

| OA1 | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| sized, 6.5 MHz | 11.2 dB, Q 2.0 | -1.8 dB | 5.2 dB | 15.4 dB | unstable (1.109) |
| twice as fast | 13.8 dB, Q 3.9 | -1.2 dB | 7.6 dB | 16.5 dB | unstable (1.115) |
| ideal | 15.6 dB | -0.8 dB | 9.3 dB | 16.9 dB | unstable (1.115) |

Even an ideal OA1 leaves ss_cold and ss_hot below 15 dB and ff_hot unstable, because the RC time constants spread from 0.59 to 1.60 of typical and move the NTF away from its design. At typical the NTF itself leaves only 15.6 dB, so any real OA1 falls short, and an OA1 twice as fast would need about twice the second-stage current against the 60 uA row. The margin therefore needs RC trim of the resonator and the integrator, or an NTF with more in-band suppression, and Ammos has neither yet. The smaller root of the stage split (G_DC 92 instead of 197) would roughly double Q for the same OA1, but it would change the stage split's rule and OA2's swing.
