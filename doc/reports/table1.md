<!-- Written by Ammos (loop-filter checks); `make table1-doc` rebuilds it -->
# Table I comparison

The table sets the component values of this build (K = 2) beside Table I of "A 106-dB A-Weighted DR Low-Power Continuous-Time Sigma-Delta Modulator for MEMS Microphones" (Section III-B), where K = 2. The build values are the mapped values before rounding to drawable units, and the ratio is the build value over the paper's value.

| part | this build | Table I | ratio |
| --- | --- | --- | --- |
| Ri | 47.3 kOhm | 47 kOhm | 1.01 |
| R1 | 9.31 MOhm | 5.7 MOhm | 1.63 |
| R3 | 84.4 kOhm | 57 kOhm | 1.48 |
| R4 | 0.974 MOhm | 1 MOhm | 0.97 |
| C1 | 11.5 pF | 18.5 pF | 0.62 |
| C2 | 11.6 pF | 18.7 pF | 0.62 |
| Cf | 2.15 pF | 2.1 pF | 1.02 |
| C4 | 1.07 pF | 1 pF | 1.07 |

The comparison gates nothing. The coefficients of this chip come from its own noise transfer function and were not tuned to Table I, so you should read a ratio away from 1 as a difference between the two designs, not as an error. Ri is set by the same noise budget in both designs.
