# CI timing

CI runs `.ci/run` on a fresh clone. The budget is 45 minutes on two cores, which leaves margin under the 60-minute limit. Each issue that adds runs measures the whole run again on this machine (8 cores) and under `taskset -c 0,1` (two cores), and adds a row here.

| date | commit | what the run holds | 8 cores | 2 cores |
| --- | --- | --- | --- | --- |
| 2026-12-19 | 8e6ee8d | build, Tcl and Python tests, sign-off of ota1 (DRC, LVS, extraction, 7 corners of ota_ac, the no_guard_ring fault) | 60 s | 83 s |
| 2026-12-19 | fd6c529 | as above, with the loop-filter step, the unit-table and loop-filter tests, `make loopfilter-report` and the swap_a1c_a2c fault | 83 s | 105 s |
| 2026-12-19 | d141502 | as above, with gm/ID sizing and its tests against fresh ngspice runs, the predict step and its tests | 131 s | 143 s |
| 2026-12-19 | 602517a | as above, with the added sizing-limit, table-reader and spec cases after the code review | 180 s | 171 s |
| 2026-12-20 | 55d7eae | as above, with the spec reader's loop-filter and noise checks, the kit device checks in the netlist step, reproducible builds and their tests in build.test (five more builds) | 455 s | 490 s |
| 2026-12-20 | 325e9a1 | as above, with the optimised first-chip coefficients, the rppd network's body capacitance, the NTF tests, the second simulation of the pole and the swap fault on its own case spec | 251 s | 331 s |
| 2026-12-20 | adc746c | as above, with OA1 under the chip's load, the design swing in the predict step, the degenerated detector and the cascode leg, the swing bench (7 transient runs), the DC swing sweep, the detector-range simulation and their tests | 590 s | 609 s |
| 2026-12-20 | 958fc59 | as above, with ota1 redrawn, the resnet and resonator cells (drc, lvs and pex of three cells), the pole and supply benches at 7 corners, the halve_c2 fault and the cells' extraction checks in the build | 782 s | 716 s |

Every run started from a clean clone with an empty HOME and includes the package installs (apt-get update, the Python virtual environment). The 8-core run of 602517a shared the machine with other test runs, which is why it took longer than the 2-core run after it. The 8-core run of 55d7eae shared the machine with a design-review run in scipy. Both runs of 325e9a1 shared the machine with three helper sessions that were reading and building. Why the whole run is shorter than at 55d7eae was not traced. Both runs of adc746c shared the machine with three helper sessions that were building and signing off their own branches, so the two-core run is not much slower than the eight-core one. The Tcl unit tests took 2 min 58 s of the eight-core run and 3 min 0 s of the two-core run. In a `make test` run before only the gm/ID that a short device answers to was moved, the sizing climbed every step for the refused specs and the same tests took 8 min 44 s. The runs of 958fc59 had the machine to themselves, one after the other. Why the eight-core run took longer than the two-core one was not traced. Most of the run is serial (the build tests alone took 4 min 42 s of the eight-core run). Every run is far inside the 45-minute budget. A separate `signoff run signoff/resonator.toml` took 16 s on 8 cores before the second fault was added, and 20 s with it.
