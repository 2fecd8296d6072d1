<!-- Written by Ammos (loop-filter checks); `make table1-doc` rebuilds it -->
# Table I comparison

The table sets the component values of this build (K = 2) beside Table I of "A 106-dB A-Weighted DR Low-Power Continuous-Time Sigma-Delta Modulator for MEMS Microphones" (Section III-B), where K = 2. The build values are the mapped values before rounding to drawable units, and the ratio is the build value over the paper's value.

| part | this build | Table I | ratio |
| --- | --- | --- | --- |
| Ri | 47.3 kOhm | 47 kOhm | 1.01 |
| R1 | 1.89 MOhm | 5.7 MOhm | 0.33 |
| R3 | 178 kOhm | 57 kOhm | 3.13 |
| R4 | 2 MOhm | 1 MOhm | 2.00 |
| C1 | 13.5 pF | 18.5 pF | 0.73 |
| C2 | 14.9 pF | 18.7 pF | 0.80 |
| Cf | 0.709 pF | 2.1 pF | 0.34 |
| C4 | 0.354 pF | 1 pF | 0.35 |

The comparison gates nothing. The coefficients of this chip come from its own noise transfer function and were not tuned to Table I, so you should read a ratio away from 1 as a difference between the two designs, not as an error. Ri is set by the same noise budget in both designs.
