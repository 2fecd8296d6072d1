Design review
=============

Ammos keeps here every fault that a review of its plan found, with the case that shows it, how severe it is, what was changed, and the test or sign-off run that covers it. Where that test is not built yet, the table says so and names the row of signoff/pending that keeps it open.

First review of the plan
------------------------

The plan was reviewed once before any design work. Each finding changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The component mapping took the numerator of equation (1) (n2, n1, n0) where the two stages' r1, r0 and b belong. With n1 = 0.367 in place of r0, R1 comes out 8.7 MOhm instead of 5.7 MOhm and fz 229 kHz instead of 149 kHz, and an ideal .ac test predicting from the same numbers cannot see it.
     - high
     - r0 is the larger root of r0^2 - n1 r0 + n2 n0 = 0, b = n0 / r0, r1 = n2; no real root stops the run.
     - tests/loopfilter.test (the stages multiplied back into equation (1), the larger root in both orders, ratios of 0.999 and 1.001); the pulse check of ``make loopfilter-report`` (pulse_max_error 8.7e-7 against 1e-3, in the CI run of commit d7fd946); the swap_a1c_a2c fault, which that check catches with an error of 197. The ideal .ac check also catches the swap through fz (768 %), because Ammos predicts fz from the coefficients and not from the mapping.
   * - 2
     - The rhigh unit value was taken from the square count. A 0.5 x 50 um unit measures 162.2 kOhm in ngspice, not 136 kOhm, so R1 and R3 come out 19 % high and the pole frequency 16 % low at every corner.
     - high
     - Unit values come from a per-corner table of one-device ngspice runs, and resistor lengths are continuous.
     - kit/sg13g2/units.tcl, made by ``make units``; tests/units.test holds a sample of it to fresh ngspice runs within 0.5 % (they agree within 0.0001 %). Since the resonator is drawn, the pole row is met on the extracted resonator at every corner (f0_error_pct -2.4 to -3.2 %, doc/resonator.md, section Resonator cell).
   * - 3
     - Whole MIM units cannot hold C2 - C1 = C2 R3 / R1, about 0.19 pF. Equal counts give a passive Q near 10; counts one unit apart put the poles in the right half-plane.
     - high
     - C1 is whole units plus one computed trim capacitor, and the drawn passive Q must exceed 100 and be positive.
     - ``::ammos::passives::draw`` and tests/passives.test (Q of 99 refused, 101 accepted, C1 0.1 % low refused as negative). The first chip's drawn set has a passive Q of 999, and ``make loopfilter-report`` prints pulse_max_error_drawn (0.073). Since the resonator is drawn, the pole row is met on the extracted resonator at every corner (f0_error_pct -2.4 to -3.2 %, doc/resonator.md, section Resonator cell).
   * - 4
     - Tcl's ``file rename new build/CHIP`` with build/CHIP present moves the new folder inside the old one without an error, so a fault copy would sign off the old, clean GDS.
     - high
     - The old folder is moved aside, the new one renamed into place, and the old one deleted (``::ammos::build::replace``).
     - tests/build.test, case build-twice: two builds with a changed noise budget, a larger input pair in the second GDS, and no nested or leftover folder.
   * - 5
     - The differential loop gain crosses 0 dB near 14.7 kHz, near 16.4 kHz and at crossover. A first-crossing measure reads 92 degrees at 14.7 kHz, where Rz has no effect, so a shorted Rz would pass.
     - medium
     - The margin is read at the last unity crossing above 10 f0, and that frequency is printed.
     - Not built yet; open as ``resonator:spec:phase_margin`` and ``ammos:fault:short_rz``.
   * - 6
     - The per-corner pole prediction left out OA1's finite gain. At ff_hot f0 rises to about 1.7 times typical while the unity-gain frequency falls, and the peak sits 16 % below a prediction from passives alone.
     - high
     - The prediction at each corner includes OA1's gain and unity-gain frequency at that corner from the gm/ID tables, never the drawn components.
     - The predict step adds OA1's gain and unity-gain frequency at each corner from the gm/ID sizing (doc/resonator.md: -2.2 % at typical, -4.4 % at ff_hot); tests/resonator.test holds a hand check at ff_hot. Since the resonator is drawn, the pole row is met on the extracted resonator at every corner (f0_error_pct -2.4 to -3.2 %, doc/resonator.md, section Resonator cell).
   * - 7
     - With C2 halved, Q falls to about 0.14 and the poles become real, so a peak-finding bench fails its measure and the run is voided rather than caught.
     - medium
     - The pole frequency is the first -90 degree phase crossing, defined for any Q, in the bench and in the prediction.
     - Built in resnet's writers; caught by pole_frequency in every sign-off run (+93.0 to +96.9 %).
   * - 8
     - A 0.5 dB SQNR-loss rule asked for a unity-gain frequency near 17.5 MHz, which needs about 115 uA against the 60 uA row.
     - medium
     - The rule became a quantization margin below the thermal floor. The unity-gain frequency (5 to 8 MHz) is set by phase margin and pole accuracy, and Rz is drawn in rppd so the zero follows the second pole over corners.
     - OA1 is drawn with Rz in rppd, and the sizing prints the three-pole loop margin at every corner (86 to 94 degrees). The quantization margin per corner is computed by the predict step and held by tests/test_predict.py; it is unmet at every corner (2.8 to 4.8 dB), listed as ``ammos:miss:quantization_margin_*`` (doc/resonator.md). The sign-off loop row is open as ``resonator:spec:phase_margin``.
   * - 9
     - CI would take about 99 minutes on a 2-core machine, past the 60-minute limit.
     - high
     - The budget is 45 minutes on 2 cores, measured under ``taskset -c 0,1``, with short benches and capacitance-only extraction for the passive cells.
     - doc/ci_timing.md, measured by every issue that adds runs.
   * - 10
     - With g1 = 0 the R1 formula, the f0 prediction and the closed-form matrix exponential divide by zero.
     - medium
     - The spec check requires g1 above 0. The ELD solver treats g1 = 0 as a limit case.
     - tests/cases/spec/g1_zero.spec (test spec-reject-g1_zero), and the limit cases at g1 = 0 and g1 = 1e-12 in tests/loopfilter.test, which hold the solver to the Taylor form.
   * - 11
     - The loop factor is about 0.86, not 1, because R3 feeds the opposite output back and the input capacitance loads the virtual ground.
     - low
     - The plan states 0.86 with a 5 pF output load.
     - Not built yet; the loop bench is open as ``resonator:spec:phase_margin``.

Second review of the plan
-------------------------

A second review read the plan and the specification without simulating. Each case below was checked with the shortest run that shows it, and each held.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Without RC trim the modulator loop leaves the unit circle at ff_hot, where 1/(RC) is 1.7 times typical while the capacitor ratio a0c stays fixed. With the first chip's coefficients the largest closed-loop pole is 0.87 at typical, 0.91 at ss_cold and 1.12 at ff_hot (1.11 with the unit table's ff_hot spread of 1.695). The pole row compares f0 with a prediction for the same corner, and in-band noise shrinks, so neither sees it.
     - high
     - Not built yet. The resonator and the integrator need a switched RC trim that covers the corner spread, and the Q step must require every closed-loop pole inside the unit circle at every corner, with OA1's lag.
     - The network is now drawn in rppd, whose time constants span 0.802 to 1.224 of typical, and the NTF is placed for stability at every corner and at factors of 0.7 and 1.3. tests/test_ntf.py (every corner, largest pole within 0.97) and tests/test_predict.py (every corner, with OA1's lag) pass; the largest pole is 0.914 at ss_hot (doc/resonator.md). The trim is not built.
   * - 2
     - A bias current set by rhigh, like the DAC reference, is 1.53 times typical at ff_hot and 0.69 at ss_cold. OA1 then draws 72.0 uA at ff_hot against the 60 uA row, while a bench with a constant IBIAS passes.
     - high
     - The benches drive IBIAS from an rppd-set reference at each corner (52.2 uA at ff_hot). The bandgap must give OA1 its own output set by rppd.
     - The ota_ac bench in every sign-off run. The bandgap output is not built yet; the rule stands in the reason of ``ammos:bandgap:schematic``. The figures are in doc/ota1.md, section Bias current over corners.
   * - 3
     - With the CMFB detector wired to the outputs inside ota1, a common-mode probe between ota1 and the network opens only the outer path through the network and the input pair, and the CMFB loop stays closed. A CMFB loop with little margin would pass the 55 degree row. This follows from the netlist and was not simulated.
     - medium
     - The detector's inputs are ports of ota1 (SENSEP, SENSEN), joined to OUTP and OUTN one level up, so the probe can sit in those connections with the network attached.
     - ota1's port list and its LVS in every sign-off run. The cmloop bench is not built yet; open as ``resonator:spec:cm_phase_margin``.
   * - 4
     - A maximally flat NTF cannot be split into a resonator and an integrator. After compensation for 0.5 Ts, n1^2 / (4 n2 n0) is 0.500 at an out-of-band gain of 1.5 and 0.515 at 2.8, below the 1 that a real r0 needs.
     - high
     - specs/ntf/mems_mic_20k.py places the NTF poles in a one-parameter family and solves it for a ratio of 1.15, above a stated floor of 1.1. The first chip's coefficients come from it.
     - tests/test_ntf.py (the margin cases on both sides, and the maximally flat cases refused).
   * - 5
     - A Banba core can rest with both junctions off, where the equal mirror currents flow only in the equal resistors and the amplifier sees no difference. The current is not zero, so a start-up circuit that only prevents zero current has released. The DC rows converge to the wanted state and pass.
     - high
     - Not built yet. The start-up circuit must inject current until the junctions conduct, and a bench must ramp the supply from 0 V at every corner with amplifier offset of both signs and check the settled Vref.
     - The rule stands in the reasons of ``ammos:bandgap:schematic`` and ``ammos:bandgap:benches``.

Review of the changes from the second review
---------------------------------------------

Three changes went to a reviewer who had no part in them, with only the requirements and the plan: the CMFB sense ports of ota1, OA1's bias from an rppd-set current, and the new pole placement of the NTF. The reviewer reproduced the figures of each change with separate scipy and ngspice models and a time-domain run with a 15-level quantizer, and reported the cases below. Full scale was taken as 1 V rms differential, as in the paper (Section IV).

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ff_hot the RC time constants are 0.591 of typical and the largest closed-loop pole is 1.112 (the limit is at 0.642). With the quantizer in the loop the quantizer input grows without bound even at -40 dBFS. No resonator row sees it.
     - high
     - Not built yet. The loop needs RC trim over the kit's spread of 0.59 to 1.60, or a lower peak NTF gain (1.7 keeps the pole at 0.93 but costs 7 to 8 dB in band).
     - As the second review's case 1: the rppd network and the NTF placed at every corner; tests/test_ntf.py and tests/test_predict.py pass at ff_hot (largest pole 0.874).
   * - 2
     - With an ideal resonator at typical the in-band quantization noise is 1.11 uV against 6.61 uV of thermal noise, a margin of 15.5 dB, where the plan expected more than 30 dB. With a resonator Q of 2 to 3 it is 11 to 13 dB, at ss_hot 9.2 dB and at ss_cold -0.9 dB, against the 15 dB of quantization_margin.
     - high
     - Not built yet. The spec needs a full-scale key before the margin can be computed, and the Q step must show the margin at every corner, which needs RC trim or another NTF.
     - The spec has a full_scale key, and the predict step computes the margin at every corner. tests/test_predict.py holds it; with the rppd network and the optimised NTF every corner is stable but short of 15 dB (2.8 to 4.8 dB), listed as ``ammos:miss:quantization_margin_*``, with three recorded attempts in doc/resonator.md. tests/test_resonator_scipy.py recomputes the margin, the largest pole and the pole frequency at every corner with a separate scipy model, and the quantization noise once with a time-domain run of a 15-level modulator.
   * - 3
     - The larger root gives G_DC = 197 instead of 121, so for a given OA1 the resonator Q falls by 1.63 times (1.76 at a 5 MHz unity-gain frequency with 3 pF on each virtual ground).
     - medium
     - None yet. The smaller root (r0 = 0.1945, b = 0.3395, G_DC = 92) would raise Q to 3.6, but it changes the plan's root rule and OA2's swing, so it is left to the sizing step, which closes the loop through Q.
     - The root is now the spec's ``split`` key, and the first chip takes the smaller one (G_DC 39.9, Q 6.3 to 9.6 over the corners). doc/resonator.md records the Q and margin per corner and the larger root as an attempt; the margin rows are listed as ``ammos:miss:quantization_margin_*``.
   * - 4
     - With the bias set by rppd, OA1's gain at the resonator pole no longer follows the RC time constant and spans 0.60 (ff_hot) to 1.72 (ss_cold) of typical, against 0.84 to 1.29 with a bias set by rhigh.
     - medium
     - The Q and margin predictions at each corner must take the bias from the rppd factor of that corner, and OA1's unity-gain frequency must be sized at ff_hot.
     - The gm/ID sizing scales IBIAS by the rppd factor at every corner, and the predict step takes each corner's OA1 model; doc/resonator.md lists the resulting Q. Since the resonator is drawn, the pole row is met on the extracted resonator at every corner (f0_error_pct -2.4 to -3.2 %, doc/resonator.md, section Resonator cell).
   * - 5
     - The rppd-set current spans 0.90 (ss_hot) to 1.12 (ff_cold) of typical, not 0.92 to 1.10, because rppd has a positive temperature coefficient.
     - low
     - doc/ota1.md quotes the full range. The ota_ac bench takes the factor from an rppd instance at each corner, so it already sees the extremes.
     - The ota_ac bench at every corner.
   * - 6
     - No row checks the new bandgap output: a Vref/rppd output needs its own voltage-to-current loop, whose offset and headroom at 1.08 V are in no budget.
     - medium
     - Not built yet. The bandgap benches must compare that output with 2 uA times the rppd factor at each corner.
     - Open as ``ammos:bandgap:benches``, whose reason names the case.
   * - 7
     - C2 is 19.4 units of 0.603 pF, so whole 20 x 20 um units move C2 by -2.2 % or +2.9 % and f0 by about as much, half of the 5 % pole window.
     - low
     - The C2 unit is sized so that C2 is a whole count (19 units of 19.74 x 20.58 um), and C1 is trimmed to it.
     - tests/passives.test (every part within 0.01 %, C1 within 0.1 %).
   * - 8
     - Several figures of the plan no longer hold for the new coefficients: C2 - C1 is 0.106 pF, there are about 78 active MIM units, the loop factor is 0.74 to 0.85, and halving C2 moves the -90 degree crossing by 2.0 times, not 35 %.
     - low
     - The project's documents quote the new figures. The halve_c2 fault is still caught by a crossing that moves this far.
     - halve_c2 in every sign-off run (+93.0 to +96.9 % at every corner, doc/resonator.md).
   * - 9
     - The break at SENSEP and SENSEN leaves the outer common-mode path closed, a positive loop through C1, C2, the virtual grounds and the tail capacitance. With a loop gain of about 0.22 it turns a CMFB margin of 60 degrees into a reading of 55.0.
     - low
     - The cmloop bench must also print the gain of that outer path, which must stay well below 1.
     - Open as ``resonator:spec:cm_phase_margin``, whose reason names the case.


Review of the time-constant spread change
-----------------------------------------

The plan's review of the change that draws the network in rppd and places the NTF by optimisation found the cases below. Each is given here with what the project did about it.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - An NTF optimiser that scores its candidates with an ideal OA1 ranks them wrongly: the placement sets r0 and G_DC, and the resonator's Q with a real OA1 falls roughly as the opamp's gain at f0 over G_DC, so a placement that raises r0 by 30 % looks free but costs Q.
     - high
     - specs/ntf/mems_mic_20k.py scores and checks every candidate on the lossy loop, with OA1's gain, unity-gain frequency and poles per corner from a sizing round, and iterates with the sizing.
     - tests/test_ntf_build.py holds the script's margin to predict.tcl's at the worst corner within 0.5 dB; tests/test_ntf.py checks each bound with a case just past it.
   * - 13
     - The CMFB detector pairs run in weak inversion and are linear over about 60 mV, while the loop drives the resonator's differential output to about 0.26 to 0.30 V at -1 dBFS. Under that swing the output common mode moves by tens of mV (-42 mV in a 20 kHz transient at ss_cold), while the row measured at rest reads 1.5 mV.
     - high
     - The predict step writes the design swing (0.226 V for the first chip), the detector pairs are degenerated so that they stay linear over 1.25 times it, and the sizing checks saturation at both output extremes (section Review of OA1 under the chip's load and swing, case 0a).
     - tests/test_swing_build.py and tests/test_swing_sweep_build.py at every corner. The signed-off rows are still open under ``resonator:spec:output_cm``, ``resonator:spec:output_cm_mismatch`` and ``resonator:spec:cm_phase_margin``, whose reasons require a measurement under the design swing as well as at rest.
   * - 14
     - The dc_gain row leaves out the integrator's load: the chip loads each OA1 output with R1 and R4 in parallel and with Cf, while the ota_ac bench loads R1 alone, so the in-place gain is several dB below the figure signed off.
     - high
     - Fixed. The sizing, OA1's model and the ota_ac bench load each output with R1 and R4 to the common mode, Cf and the wiring estimate, and the predict step takes the model's gain as it stands. tests/second_simulation.py draws R4 and Cf beside the ota1 netlist.
     - The ota_ac bench at every corner under the chip's load (doc/ota1.md), tests/benches.test (R4 and Cf in the bench), tests/ota.test (ota-chip-load).
   * - 15
     - A full-scale sine into the stage with no DAC only clips it: about 15 uA peak flows into each virtual ground, which only the DAC can return, so every figure of such a bench describes a state the chip never reaches.
     - high
     - The swing bench (``make swing-check``) replays the loop model's input and DAC sequence into the summing nodes, scaled to 1.25 times the design swing. The signed-off cm bench is not built yet and must do the same.
     - tests/test_swing_build.py at every corner; the row stays open under ``resonator:spec:output_cm``, whose reason requires the design swing of the loop.
   * - 16
     - The supply row fed with the ideal bias current never sees a bias 5 % high, which the bandgap's bench would accept and which adds about 2.5 uA at ff_cold.
     - medium
     - The supply bench must run IBIAS at the corner's rppd factor plus 5 %. The faster-OA1 attempt of the margin study was bounded by this headroom (56.5 uA at ff_cold against 60 uA).
     - The supply bench runs IBIAS at the corner's rppd factor plus 5 %, and the row is met on the extracted resonator at every corner (45.5 to 58.0 uA against 60 uA, worst at ff_hot; doc/resonator.md). The attempt is in doc/resonator.md.
   * - 17
     - The C2 and Ri faults, planted in the mapping, stop the copy's build: a halved C2 gives a passive Q that Ammos' own check refuses, and a doubled Ri makes the sizing build another OA1, so neither is a catch of the pole row.
     - medium
     - Both patches must act in the schematic and layout writers only, after every check and the sizing have run on the true values. halve_c2 is built so: it hands resnet's writers 12 of C2's 25 units (0.48 of C2). double_ri is not built yet.
     - halve_c2 in every sign-off run, caught by pole_frequency at every corner with f0_error_pct of +93.0 to +96.9 % (doc/resonator.md). The halved stage's crossing lies near 38.8 kHz at tt rather than 33 to 35 kHz, because the first chip's R1/R3 ratio is about 10.6, not that of the plan's values. double_ri stays open as ``ammos:fault:double_ri``.

Review of the root and NTF change
---------------------------------

The change to the smaller root, the optimised NTF, R4 held at 2 MOhm and the rppd network went to a reviewer who had no part in it, given only the requirements and the plan. The reviewer worked concrete cases through the change and reported the faults below.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A bound on the peak |NTF| at typical alone lets the fast corners and a time-constant factor of 0.7 raise the peak far past it: the earlier coefficients, at 2.13 at tt, reach 11.8 at 0.7 with rppd.
     - high
     - The script bounds the peak at every corner and at the factors 0.7 and 1.3, and runs the loop in the time domain at -1 dBFS at 1 kHz and 20 kHz at each of them, with the quantizer input within 8 LSB.
     - tests/test_ntf.py (peak and time-domain cases just past each bound).
   * - 2
     - With R4 free, the optimiser could lower R4 until it loaded OA1's output well below R1, which the gain row would not see.
     - medium
     - R4 is held at 2 MOhm, and C4 and Cf follow from b.
     - tests/loopfilter.test and tests/resonator.test (R4 held, C4 = Ts/(K b R4)).
   * - 3
     - Candidates held to different stability radii do not compare on equal terms.
     - low
     - Every candidate is held to the same radius of 0.97.
     - tests/test_ntf.py.
   * - 4
     - The width variation of a 0.5 um rppd strip adds to the spread of its sheet resistance, so the corner factors alone understate the spread.
     - low
     - The factors 0.7 and 1.3 cover the strip's spread with width (0.76 to 1.30), and the script states it.
     - tests/test_ntf.py (stability and peak at both factors).
   * - 5
     - The body capacitance of R1's segmented line takes part of C1 and lowers the line's conductance at f0, which moves the drawn pole and can make the passive Q negative.
     - high
     - The unit table gives the body capacitance of each resistor, C1 absorbs R1's line share, and R1 is aimed so that its line conducts 1/R1 at f0.
     - tests/passives.test, tests/test_body_line.py; the corners' passive Q stays a listed miss, ``ammos:miss:passive_q_corners``.
   * - 6
     - A faster OA1 as a margin attempt could exceed the supply row at ff_cold with its bias 5 % high.
     - medium
     - The attempt was bounded at 8 MHz, 56.5 uA at ff_cold with +5 %, and was not adopted because it gained 0.5 dB.
     - doc/resonator.md, section Margin out of reach.
   * - 7
     - The root of the stage split was a fixed rule, so a spec could not state which one its coefficients were placed for.
     - medium
     - ``split`` (larger or smaller) is a required spec key, and the script writes it with the coefficients.
     - tests/spec.test and tests/test_ntf.py.
   * - 8
     - The halve_c2 figures of the plan no longer hold for the new network.
     - low
     - The fault is planted in resnet's writers, and doc/resonator.md gives what the run shows.
     - halve_c2 in every sign-off run (+93.0 to +96.9 % at every corner).
   * - 9
     - With g1 optimised, f0 is no longer at a fixed fraction of the band edge, and a printout against a fixed optimum misleads.
     - low
     - The spec check and ``ammos size`` print the pole against the band edge (0.970 for the first chip).
     - tests/spec.test (spec-check-command).
   * - 10
     - OA2 must carry the larger integrator swing that the smaller root gives: the quantizer input reaches about 6.9 to 7.3 LSB, about 0.7 V on each side.
     - medium
     - None in this release, which has no OA2.
     - Open as ``ammos:ota2``, whose reason names the swing.
   * - 11
     - An optimiser free to lower the noise floor's share or to move fz into the band could buy margin with noise or with OA2's errors.
     - medium
     - The input noise must stay within the spec's total and fz at least 3 times the band edge.
     - tests/test_ntf.py (noise and fz bounds, each with a case just past it).

Review of OA1 under the chip's load and swing
---------------------------------------------

The change that loads OA1 as the chip does, writes the design swing into the predict step, degenerates the CMFB detector and adds a transient swing bench went to a reviewer who had no part in it, given the plan, the specification rows, the spec file and a description of the change. The reviewer worked each case with a scipy replica of the loop and small ngspice decks on the kit, with detector sizes assumed, because the change did not give them. The failing cases of the change itself come first.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 0a
     - The CMFB detector pairs ran in weak inversion and were linear over about 50 to 70 mV per side. Under 0.284 V of differential swing (1.25 times the design swing) a DC sweep of the schematic gave output CM errors of -8 to -45 mV and left M7 or M8 with -48 to +20 mV of saturation margin, while the output_cm row measured at rest read +0.1 to +0.7 mV.
     - high
     - Each detector pair is degenerated by an rppd line between two half tails, sized so that each pair keeps 0.8 of its incremental gm at 1.1 times 1.25 times the design swing. The cascode gate comes from an rppd-set leg, which holds the cascode source near 0.24 V over corners. The sizing checks saturation at both output extremes.
     - tests/test_swing_sweep_build.py (DC sweep, at most 5.5 mV, at least 56 mV) and tests/test_swing_build.py (transient swing bench, at most 8.6 mV, at least 53 mV at ff_hot) at every corner (doc/ota1.md, sections Under the design swing and Swing bench); the predict step refuses a detector range below 1.25 times the design swing.
   * - 0b
     - The ota_ac bench loaded each output with R1 alone, while the chip adds R4 and Cf.
     - high
     - The ota_ac bench and the sizing load each output with R1 and R4 to the common mode, Cf, and 5 pF for the wiring and the network's own capacitance. The resonator model no longer adds R4 and Cf on top.
     - The dc_gain row at every corner in every sign-off run (69.9 dB at ss_hot, doc/ota1.md).
   * - 1
     - A swing read at the clock instants understates the continuous peak, because the output changes slope at the DAC edge, halfway between samples. The reviewer's replica read 1.03 to 1.23 times more between the instants, and tones of 17 to 19 kHz up to 10 % more than 20 kHz.
     - medium
     - The predict step reads the output at 8 points in every period and at the DAC edge, and each input makes an odd number of cycles over the record, so that it meets the clock at a new phase on every sample.
     - tests/swing.test and tests/test_swing_scipy.py. One-off Tcl runs of ``::ammos::resonator::swing`` on the first chip (2026-12-20, not kept) with tones of 15 to 20 kHz and records of 16384 and 49152 samples put the largest peak at the 20 kHz tone at tt (0.2187 V) and ff_hot (0.2269 V), and at 18 kHz at ff_cold (0.2208 V against 0.2206 V at 20 kHz). The longer record did not raise the 20 kHz peak. The tone sweep itself is not built.
   * - 2
     - The spec's full scale of 0 dBFS overloads the loop at the fast time-constant factor in the reviewer's replica (11.2 LSB at the quantizer).
     - medium
     - None in this release. The design swing stays at -1 dBFS, as the issue defines it. The largest stable input and the overload recovery belong to the modulator's own benches, with OA2 and the quantizer.
     - Not covered; open with ``ammos:ota2``.
   * - 3
     - A loop enabled while a tone is present sees the input as a step, and the resonator peaks at 0.6 to 1.6 V differential within 20 samples.
     - medium
     - None in this release. The design swing leaves out the first 2048 samples, and the swing bench the first 100.
     - Not covered; a start-up bench belongs with the modulator's benches (``ammos:ota2``).
   * - 4
     - Degenerated half tails lose their drain voltage as each source follows its own gate. The reviewer's ss_cold case left a half tail with 34 mV.
     - medium
     - The sizing computes the steered source voltages at both output extremes and checks the half tails there.
     - The first chip keeps 76.7 mV at M16 at ss_cold in the swing bench. A spec with a larger swing is refused: band16k_osr96 (0.327 V) leaves a half tail with 20 mV, listed as ``ammos:miss:ota_progress_corners`` and ``ammos:miss:ota_progress_stdout``.
   * - 5
     - A lower gm/ID in place of degeneration leaves the tail in triode at ss_cold.
     - low
     - Not taken; the detector is degenerated.
     - Nothing to cover.
   * - 6
     - Mismatch and swing are never simulated together, and degeneration raises the detector's offset (about 3.8 mV sigma in the reviewer's estimate).
     - medium
     - Not built yet. The mismatch runs must hold the output common mode under the design swing as well as at rest.
     - Open as ``resonator:spec:output_cm_mismatch``, whose reason says so. The CM error under swing is at most 8.6 mV in the swing bench, so about 20 mV of the row is left.
   * - 7
     - Degeneration lowers the detector's gm by about 11 to 13 dB, and the line's body capacitance bypasses it near 20 MHz, which can leave a second unity crossing of the common-mode loop.
     - medium
     - Partly. The CMFB diodes take two units, and the rest error is about +4 mV. The cmloop bench must print every unity crossing and the gain margin.
     - Open as ``resonator:spec:cm_phase_margin``, whose reason names both.
   * - 8
     - The swing bench replays the loop open, so a difference between the circuit and the model is not corrected, and a 1 % shift of f0 raised the replica's peak by 50 %.
     - high
     - The bench measures the circuit's own differential peak and scales the replay again until that peak lies within 0 to 5 % above 1.25 times the design swing (at most three runs), and a build test holds the replay within 15 % of the model's peak and 10 % rms of its waveform. A loop closed in ngspice with a behavioural OA2 and quantizer is not built.
     - ammos/swing_check.py and tests/test_swing_build.py; at ff_hot the first run peaked 10.4 % high and the second 2.5 % high (doc/ota1.md).
   * - 9
     - The 5 pF load estimate already held the old Cf, and Cf is now added on top.
     - low
     - The 5 pF is now stated as the wiring and the network's own capacitance at the output, and Cf is added once. The estimate is left pessimistic; it only moves the second pole and Rz.
     - doc/ota1.md, Sizing rules, step 4.
   * - 10
     - "Linear over 1.25 times the swing" does not say per side or differential, nor how linearity is measured.
     - low
     - Each pair sees one output against VCM, so half the differential swing. The criterion is the pair's incremental gm at the extremes, at least 0.8 of its value at rest, and the sizing writes the range per corner into sizing.tcl.
     - tests/ota.test (detector range cases) and the predict step's refusal.

