# Ammos

Ammos is a Tcl sizing tool for IHP SG13G2 1.2 V CMOS. You give it one spec file per chip, and it returns a sized, drawn and signed-off block. The first release sizes the single-opamp resonator that forms the input stage of a third-order feed-forward continuous-time sigma-delta modulator for MEMS microphones. The bandgap that sits beside it belongs to the same release and is not built yet. The reference design is the paper "A 106-dB A-Weighted DR Low-Power Continuous-Time Sigma-Delta Modulator for MEMS Microphones".

This release sizes OA1, the resonator's opamp (cell `ota1`), by gm/ID from the spec's noise budget and takes it to a schematic, a layout and its sign-off. It derives every component value of the loop filter from the spec, and predicts the resonator's pole frequency, Q, quantization margin and signal swing at every corner. It draws the passive network (cell `resnet`) and the whole stage (cell `resonator`), and the bandgap follows. What is not built yet is listed in signoff/pending.

## Getting started

Ammos runs on Debian with the EDA tools and the kit listed under Tools, and with the Debian packages tcl, make, patch, rsync, util-linux and python3-venv. CI runs `.ci/run`, which installs these packages with apt-get (as root), checks that every tool answers and then runs `make test`. On a machine that has them, two commands build and test everything:

    make        # sizes and draws specs/mems_mic_20k.spec into build/mems_mic_20k/
    make test   # builds, runs every test and the sign-off, prints the open items

The first target that runs Python makes a virtual environment in .venv and installs requirements.txt into it, which needs no root but does need access to the Python package index. `make venv` does this step alone, and `PYTHON=python3` uses a Python that already has pytest, numpy and scipy. xschem needs a folder `~/.xschem`, so create it once in a new HOME.

`make check` runs the unit tests alone. `make loopfilter-report` runs the independent checks of the loop filter on the build (the pulse response against a scipy model, an ideal .ac of the resonator and the input-resistor noise, each in ngspice) and writes the Table I comparison into the build as table1.md. `make swing-check` runs OA1's schematic inside the resonator network under the loop's own input and DAC sequence at every corner and prints the output common-mode error and the least saturation margin (doc/ota1.md, section Swing bench). `make floorplan` checks that the drawn ota1 mirrors its halves about the input pair's axis and has every port on its top edge (doc/ota1.md, section Layout). `make table1-doc` writes the first chip's comparison into doc/reports/table1.md, the only copy that is committed. `make units` remakes the kit's unit table and `make gmid` the gm/ID tables, both from one-device ngspice runs.

The sign-off compares the schematic, symbol and benches in views/CHIP/ with the build. After you change a spec file or the code that writes these files, run `make views` (with `SPEC=` for another chip) and commit views/CHIP/ with the change.

## Command line

    bin/ammos check SPEC               read and check a spec file
    bin/ammos size SPEC                print OA1's sizing: noise terms, currents, and gain,
                                       unity-gain frequency and phase margin at every corner
    bin/ammos build SPEC               run every step into build/CHIP/
    bin/ammos build SPEC benches       rerun a step and every step after it on an existing build

The steps are `read`, `loopfilter`, `size`, `predict`, `schematic`, `benches` and `layout`. A later step reads only what earlier steps wrote, so a rerun starts at the earliest step named and runs every step after it. A rerun that starts after `read` is refused when the spec file differs from the one the build was made from, and a rerun from `read` builds into an empty folder as a full build does. Each run writes into a fresh folder beside build/CHIP (build/.CHIP.new.PID), which replaces the old build only when every step has succeeded. A run deletes the fresh folders that earlier runs left behind when they were stopped. A spec file that fails its checks stops the run before anything is written, with a message that names the file, the line and the key and says what is allowed. Two builds of one spec file give the same files, GDS and .mag included.

| output | written by |
| --- | --- |
| spec.tcl | read (the normalised spec) |
| loopfilter.tcl | loopfilter (compensated coefficients, stages, component values and predictions) |
| sizing.tcl | size (OA1 sized by gm/ID, and its device list) |
| predict.tcl | predict (pole frequency, Q, quantization margin and loop stability at every corner, the noise terms, the resonator's swing at every corner and the design swing) |
| ota1.sch, ota1.sym, ota1.spice | schematic (xschem netlists the schematic) |
| resnet.sch, resnet.sym, resnet.spice | schematic (the passive network, doc/resonator.md) |
| resonator.sch, resonator.sym, resonator.spice | schematic (the whole stage, with ota1 and resnet as subcircuits) |
| benches/ota_ac.sp, benches/pole.sp, benches/supply.sp | benches (doc/resonator.md for pole and supply) |
| ota1.mag, ota1.gds | layout (Magic, then the marker step) |
| resnet.mag, resnet.gds | layout (Magic, the marker step, then a check against the drawn set) |
| resonator.mag, resonator.gds | layout (Magic places the built ota1 and resnet and wires them, then the marker step) |
| table1.md | `make loopfilter-report`, after the steps (the Table I comparison) |

## Spec file

A spec file holds one key and one value per line, with `#` comments. It must be UTF-8 text. A value with more than one word goes in braces, as in `band {20 20e3}`, because square brackets do not group words. Ammos parses the file as data and never runs it as code.

| key | unit | example | allowed |
| --- | --- | --- | --- |
| chip | name | mems_mic_20k | letters, digits and underscore |
| kit | name | ihp-sg13g2 | a supported kit under PDK_ROOT |
| vdd | V | 1.2 | 0.9 to 1.5 |
| band | Hz | {20 20e3} | low below high |
| osr | | 75 | whole number, 8 to 1024 |
| loopfilter | | {a1 ... a2 ... a3 ... g1 ...} | all four, g1 above 0, and a filter that splits into a resonator and an integrator |
| split | | larger | larger or smaller, the root of r0^2 - n1 r0 + n2 n0 = 0 that becomes the resonator's r0 |
| delay | Ts | 0.5 | 0 to 1 |
| scale | | 2 | above 0 |
| noise | V rms | {resistor 5.6e-6 total 8e-6} | resistor below total, and Ri, R1 and R3 together below 0.83 of total |
| input_cm | V | 0.6 | the input pair's range at the low supply corner |
| output_cm | V | 0.6 | OA1's output range at the low supply corner |
| quantization_margin | dB | 15 | 0 to 60 |
| full_scale | V rms | 1.0 | differential full-scale input, 0.1 to 2.0 |
| bandgap | | {vref 0.6} | optional; vref 0.3 to 0.9 V |

The common-mode ranges come from OA1's headroom at ss, 0.9 vdd and -40 C, using the kit facts in kit/sg13g2/facts.tcl. At 1.2 V the input range is 0.5 to 0.93 V and the output range 0.45 to 0.78 V. These are the values that a spec file may give. A built stage is sized for its own input_cm and must be driven at that common mode, 0.6 V for the first chip. Driven at 0.93 V, the first chip's stage fails the 66 dB DC gain row (OA1's gain in the stage is 65.5 dB at tt and 28.0 dB at ss_hot, from a one-off run, not kept, of the pole bench on the extracted resonator of commit ff51116 with INP and INN at 0.93 V).

The resistor entry sets Ri, whose noise equals it. R1 and R3 add their own noise, and the three together must stay below 0.83 of total, because the sizing holds 17 % of the total in reserve and OA1 needs a share of the rest. The reader maps the loop filter to find R1 and R3, so coefficients that the loop filter step cannot build are refused here too. For the first chip's coefficients, band and OSR the three come to 5.622 uV rms (`bin/ammos check tests/cases/spec/noise_budget.spec`), so total must be above 5.622 / 0.83 = 6.774 uV.

A file that is not UTF-8 text is refused at the line of its first bad byte, which the message gives in hex. A missing key is reported at the line of the key that comes before it in the table above, or at the first key of the file when none does.

`bin/ammos check` and `bin/ammos size` also print where the resonator's pole sits against the band edge, as f0 over the band's high edge, and say so when it lies above the band. The NTF script places the pole for the band and OSR of its spec, and the same coefficients put it elsewhere at another band or OSR (the earlier first-chip coefficients, made for 0.775 at 20 kHz and OSR 75, give 0.992 at 16 kHz and OSR 96, `bin/ammos check tests/cases/spec/band16k_osr96.spec`), so you should derive new coefficients whenever you change band or osr.

## Tools

Ammos needs tclsh 8.6 with tcltest, xschem, Magic, ngspice, KLayout with its Python module (found through PYTHON_EXE), netgen, and the IHP SG13G2 kit under PDK_ROOT. The Python tests need pytest, numpy and scipy.

The project's sign-off is the machine's `signoff` command, which the project needs and does not change. `make test` runs `signoff run signoff/resonator.toml`. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Documents

| document | contents |
| --- | --- |
| doc/ota1.md | OA1's design and its figures |
| doc/design_review.rst | the review findings, their fixes and the tests that cover them |
| doc/loopfilter.md | the loop filter from coefficients to drawn values |
| doc/resonator.md | the resonator's Q, pole frequency, quantization margin and signal swing over corners, its pole and supply benches, and the floorplan of resnet and of the whole stage |
| doc/reports/table1.md | the component values beside the paper's Table I |
| doc/ci_timing.md | measured CI times |
