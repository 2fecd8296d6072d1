# Loop filter

The resonator input stage realises the first two integrations of the third-order feed-forward loop filter, and the integrator/adder OA2 the third, as in the reference design ("A 106-dB A-Weighted DR Low-Power Continuous-Time Sigma-Delta Modulator for MEMS Microphones", Sections II-A and III-A). The `loopfilter` step of Ammos takes the prototype coefficients from the spec file to every component value of both stages, draws them from the kit's unit values, and predicts the resonator's figures at every corner. It writes build/CHIP/loopfilter.tcl.

## Prototype coefficients

In units of Ts, the prototype loop filter for an undelayed NRZ DAC pulse is

    H(s) = (a1 s^2 + a2 s + a1 g1 + a3) / (s (s^2 + g1))

specs/ntf/mems_mic_20k.py places the NTF's real pole, its complex pair and g1 (which puts the in-band zero pair at exp(+-j sqrt(g1))) for the largest quantization margin at the worst corner, scored on the lossy loop with OA1 as sized at every corner and the network's time constants scaled by each corner's factor (doc/resonator.md). Every candidate must keep n1^2 / (4 n2 n0) at least 1.1 after delay compensation, every closed-loop pole inside radius 0.97 and the peak |NTF| at most 4.0 at every corner and at time constants of 0.7 and 1.3 times typical, the quantizer input within 8 LSB in a -1 dBFS time-domain run at 1 kHz and 20 kHz at each of those points, the input noise within the spec's total, the resonator zero fz at least 3 times the band edge and the ELD capacitors drawable. The script states each bound and its reason in its opening comment, and tests/test_ntf.py checks them. It writes the loopfilter and split lines of the spec. The first chip's coefficients below come from its run with `--peak 4.0 --root smaller` (about 1025 s).

| a1 | a2 | a3 | g1 |
| --- | --- | --- | --- |
| 0.86083 | 0.36285 | 0.029519 | 0.0016502 |

The earlier coefficients {a1 0.92446 a2 0.57654 a3 0.065067 g1 0.0010539}, from a maximally flat NTF with its real pole moved inward, are kept in tests/cases/ntf/earlier.spec for the tests whose values were worked by hand on them.

## Delay compensation

The allocated loop delay t (0.5 Ts) is compensated exactly. The compensated filter has a direct path a0c and the numerator n2 s^2 + n1 s + n0 over s (s^2 + g1). Its sampled response to a unit NRZ pulse delayed by t must equal the prototype's response to an undelayed pulse at every sample. With w = sqrt(g1) and the closed forms S(t) = sin(w t)/w, V(t) = (1 - cos(w t))/g1 and P(t) = (t - S(t))/g1, which tend to t, t^2/2 and t^3/6 as g1 goes to 0, the condition gives

    n2  = a1 + a2 S(t) + a3 V(t)
    n1  = a2 cos(w t) + a3 S(t)
    n0  = a1 g1 + a3
    a0c = a1 t + a2 V(t) + a3 P(t)

`::ammos::loopfilter::compensate` solves the same condition as a 4 by 4 linear system from the state-space model's matrix exponential, and its tests compare the two, the Taylor form at g1 = 0 and the Python script. P(t) loses its digits to cancellation for small g1, so it is computed at a tiny time step, where t^3/6 is exact in double precision, and carried back up by the identity P(2t) = 2 P(t) + 2 S(t) V(t). Note that equation (5) of the paper prints a1 t + a2 t^2/2 + a2 t^6/6 for a0c and a2 t^2/2 in the second line, and that the forms above replace it.

## Resonator and integrator

The compensated numerator is split into the resonator (r1 s + r0)/(s^2 + g1) and the integrator/adder (s + b)/s. Multiplying out gives r1 = n2, r1 b + r0 = n1 and r0 b = n0, so r0 is a root of r0^2 - n1 r0 + n2 n0 = 0. The spec's required key `split` names the root (larger or smaller), and b = n0 / r0. Ammos stops with a message when n1^2 is below 4 n2 n0. The smaller root gives the resonator a lower DC gain G_DC and so a larger R1 current for the same Ri, which raises OA1's loop gain at f0 and the resonator's Q; the larger one gives OA2 the smaller share of the loop gain. The first chip takes the smaller root, because it gave the larger worst-corner margin at the same peak (doc/resonator.md).

| a0c | n2 | n1 | n0 | r1 | r0 | b | n1^2 / (4 n2 n0) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0.47638 | 1.04593 | 0.37753 | 0.030940 | 1.04593 | 0.13156 | 0.23517 | 1.101 |

With the scaling factor K (paper, Section III-B) the resonator of the paper's Fig. 7 has H(s) = (R1/Ri)(1 + s R3 C2)/(1 + s^2 R1 R3 C1 C2) with C1 = C2 (R1 - R3)/R1, which is matched to (r1 s Ts + r0)/(K (s^2 Ts^2 + g1)).

| component | rule | first chip |
| --- | --- | --- |
| Ri | v^2 / (8 k T B) from the resistor noise budget at 27 C | 47.34 kOhm |
| R1 | Ri r0 / (g1 K) | 1.8873 MOhm |
| R3 | R1 / (r0^2 / (r1^2 g1) + 1) | 178.25 kOhm |
| C2 | Ts r1 / (r0 R3) | 14.867 pF |
| C1 | C2 (R1 - R3) / R1 | 13.463 pF |
| R4 | held at 2 MOhm, because it loads OA1's outputs beside R1 | 2 MOhm |
| C4 | Ts / (K b R4) | 0.3544 pF |
| Cf | K C4 | 0.7087 pF |
| Ca1, Ca2 | a0c C4, the input and the DAC path of a0c | 0.1688 pF each |

The predictions are f0 = sqrt(g1)/(2 pi Ts) = 19.396 kHz (0.970 of the band edge), fz = r0/(2 pi r1 Ts) = 60.06 kHz (3.00 times the band edge) and G_DC = r0/(g1 K) = 39.86. These figures are from build/mems_mic_20k/loopfilter.tcl of `make` on the first chip's spec (run of 2026-12-20).

R4 is held at 2 MOhm, because in the chip it loads each OA1 output beside R1, and OA1's second stage has an output resistance near 1 MOhm. C4 then follows from 1 / (R4 C4) = K b / Ts, and Cf from Cf = K C4. OA1's sizing and its model load each output with R1 and R4 and with Cf at every corner ("OA1, the resonator opamp", section Sizing rules), so the predict step adds no load of its own.

## Network resistor

Every resistor of the network (Ri, R1, R3 and R4) is drawn in one device, which kit/sg13g2/facts.tcl names as `network_resistor`. The first chip uses rppd, because its time constants spread far less over the corners than those of rhigh ("Resonator Q and quantization margin", section Time constants over corners). Ammos refuses a device that it cannot draw, so only rhigh and rppd are allowed. The mapping, the drawing, the corner ratios and the ota_ac testbench all read the same fact, and you change the device for every step by changing that line.

The widths per part are set in ammos/passives.tcl, each with its reason.

| part | rppd | rhigh |
| --- | --- | --- |
| Ri | 2 um | 2 um |
| R1, R3 | 0.5 um | 1 um |
| R4 | 0.5 um | 1 um |

R1 takes most of the network's area, and at a fixed value that area grows with the square of the width. In rppd it is therefore drawn at the kit's least width of 0.5 um: 38 segments of 97.5 um for the first chip's 1.887 MOhm, about 3.7 mm and 1850 um2 per side (the earlier coefficients' 9.31 MOhm took 18.3 mm). The kit's xschem device check flags an rppd narrower or shorter than 0.5 um and an rhigh shorter than 0.96 um, and Ammos refuses a segment below those limits.

## Drawn values

kit/sg13g2/units.tcl holds the unit values of rhigh (0.5, 1 and 2 um wide), rppd (0.5 and 2 um) and cap_cmim at every corner, from one-device ngspice runs (`make units`). A resistor is R(L) = rate L + ends and a capacitor C = area W L + perimeter 2 (W + L). The rhigh model narrows the body by 0.08 um, so a 0.5 x 50 um segment measures 162.2 kOhm at tt, 19 % above its square count. The rppd model widens it by 0.012 um. Each resistor line also gives the body capacitance of one instance to the substrate, Cb(L) = body_rate L + body_ends, which the kit's model places half at each terminal. The model holds it at every corner, at 0.095 fF/um plus 0.107 fF for a 0.5 um strip of either device and 0.230 fF/um plus 0.298 fF for a 2 um strip.

Every resistor is drawn as equal segments of continuous length, at most 100 um long, in the network resistor. C2 is a whole number of cap_cmim units whose size is chosen so that the count is exact, and C1 is whole units plus one trim capacitor. The resonator stays lossless only while R1 C1 + R3 C2 - R1 C2 is zero, so C1 is trimmed to leave a small positive remainder, which gives a passive Q of 1000. This holds for the drawn values. The layout's parasitic capacitance is not part of the trim, and it lowers the passive Q of the extracted network far below 1000.

A resistor of N equal segments acts to first order as the resistor in parallel with -Cb/6 (1 - 1/N^2), with Cb/2 from each end to the substrate. R1 lies across C1, so its segments take some of C1, and a C1 drawn without them puts the resonator poles in the right half-plane. C1 is therefore aimed at the lossless value of the drawn R1, R3 and C2, plus the aimed loss, plus R1's -Cb/6 (1 - 1/N^2). R3's segments load the C2 node with Cb (1/3 + 1/(6 N^2)), because their own -Cb/6 lies in series with the Cb/2 at that end, and R3/R1 times this load is added as well. This line share is then refined on the pole of the ideal-opamp stage with R1 and R3 as segment chains. The passive Q is the Q of that pole, and Ammos refuses a drawn set whose passive Q is below 100 or negative.

At f0 the conductance of R1's chain also falls below 1/R1, by about (w R Cb)^2/45, which moves the drawn pole. R1 is therefore aimed lower until the real part of its line's transfer admittance at f0 equals 1/R1 (`::ammos::passives::draw_line`), and its imaginary part is left to C1. A line whose conductance at f0 is below half of 1/R1 no longer stands for a resistor there, and the draw refuses it: the earlier coefficients at the first chip's scale of 2 with r1 and r0 swapped ask for 27.4 MOhm, which is refused this way.

The drawn set below is from build/mems_mic_20k/loopfilter.tcl of `make` on the first chip's spec (run of 2026-12-20). R1 is drawn 1.88705 MOhm at DC for 1.88728 MOhm at f0. C1 is drawn 0.0627 pF (0.47 %) above its exact value: 0.0584 pF of line share and the remainder that sets the passive Q of 1000.

| part | exact | drawn | drawn as | body capacitance |
| --- | --- | --- | --- | --- |
| Ri | 47344.4 Ohm | 47343.2 Ohm | 4 segments, rppd 2 x 91.32 um | 0.0852 pF |
| R1 | 1.88728 MOhm | 1.88706 MOhm | 38 segments, rppd 0.5 x 97.515 um | 0.3561 pF |
| R3 | 178248 Ohm | 178244 Ohm | 4 segments, rppd 0.5 x 87.475 um | 0.0337 pF |
| R4 | 2 MOhm | 1.99998 MOhm | 40 segments, rppd 0.5 x 98.185 um | 0.3774 pF |
| C2 | 14.8670 pF | 14.8670 pF | 25 units of 19.57 x 20.15 um | |
| C1 | 13.4628 pF | 13.5255 pF | 22 units and a trim of 16.71 x 17.545 um | |
| C4 | 0.35436 pF | 0.35436 pF | 15.005 x 15.635 um | |
| Cf | 0.70871 pF | 0.70871 pF | 21.255 x 22.12 um | |
| Ca1, Ca2 | 0.16881 pF | 0.16881 pF | 10.775 x 10.34 um each | |

The table below compares, for the earlier coefficients, the C1 of commit ce58374, which was aimed without the lines, with the set of commit e025050. Both are judged with the lines, by tests/passives.test and tests/test_body_line.py at commit e025050.

| figure | C1 aimed without the lines | C1 aimed with the lines |
| --- | --- | --- |
| C1 drawn | 11.5350 pF | 11.8240 pF |
| passive Q at tt | -3.87 | 999.7 |
| passive Q at ss_cold, ss_hot | -4.23, -4.24 | 42.9, 42.8 |
| passive Q at ff_cold, ff_hot | -3.52, -3.52 | -38.8, -38.9 |
| pole at tt, ideal opamps | 15.323 kHz | 15.132 kHz |

tests/test_body_line.py runs one half of the drawn stage in ngspice with the kit's rppd segments and cap_cmim units, OA1 as an ideal amplifier and the other half's output as an ideal inverter. It measures the first frequency at which the phase, relative to 10 Hz, reaches -90 or +90 degrees, and Q from the phase slope there (Q = -(f/2) dphi/df). It runs on the earlier coefficients (tests/cases/ntf/earlier.spec) with R1 aimed at its line, where in the `make check` run of 2026-12-20 it measured 15495.0 Hz at tt (+0.005 % from the Tcl pole) and a Q of 990, at ff_hot 18812.2 Hz (-0.120 %) and a Q of -40.7, and the C1 aimed without the lines gave a Q of -4.1.

The kit holds the body capacitance at every corner while cap_cmim moves by 10 %, so the line share in C1 is 10 % too large at the ss corners and 10 % too small at the ff corners. On the earlier coefficients this gives a passive Q of about +43 and -41 there, which is a listed miss (ammos:miss:passive_q_corners). On the first chip's network, whose R1 line is five times shorter, the same Tcl model gives +454 at ss_cold and ss_hot and -2170 at ff_cold and ff_hot, so the ff corners still have a slightly negative passive Q, which OA1's finite gain outweighs (Q 9.6 and 6.4 in doc/resonator.md).

## Pole frequency over corners

The passive part of the pole frequency at each corner comes from the unit table alone, as the ratio of the corner's rate of the network resistor and its cap_cmim area to typical, never from the drawn set. The predict step adds OA1's finite gain at each corner, from the gm/ID model of the sized OA1 (doc/resonator.md). The figures are from the same build.

| corner | tt, sf, fs | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| f0 | 19.40 kHz | 16.19 kHz | 15.85 kHz | 24.18 kHz | 23.68 kHz |
| ratio | 1.000 | 0.835 | 0.817 | 1.247 | 1.221 |

Because rppd rises with temperature, its hot corners lie outside its cold ones, which is the reverse of rhigh.

## Independent checks

`make loopfilter-report` checks the mapped values in ngspice against models that share no code with the Tcl. The figures below are from that command in the `make test` run of 2026-12-20 on the first chip's present coefficients.

| figure | value | limit |
| --- | --- | --- |
| pulse_max_error: 64 samples of the component-level loop filter (ideal opamps, NRZ DAC delayed by 0.5 Ts) against the zero-order-hold model of the prototype in scipy | 6.7e-7 | 1e-3 |
| pulse_max_error_drawn: the same on the drawn values, with C1's line share taken off because the deck draws R1 lumped, reported only | 0.035 | |
| f0_error_pct: first -90 degree crossing of the resonator on an ideal opamp | 0.021 % | 2 % |
| fz_error_pct: from the phase at f0/10 | 0.0001 % | 2 % |
| gdc_error_pct: magnitude at the lowest frequency | 0.0000 % | 2 % |
| ri_noise_uv against ngspice .noise of the two Ri | 5.6000 against 5.6000 uV | 1 % |

The error on the drawn values comes almost all from the positive remainder that the C1 trim leaves for a passive Q of 1000, because the lossless resonator's response grows over the 64 samples. Before the line share was taken off, the drawn C1 stood 0.47 % high in the lumped deck and the figure was 17.7.

The swap_a1c_a2c fault exchanges r1 and r0 in the mapping. With the first chip's smaller root the swapped set asks for an R3 of about 390 Ohm, which the draw refuses (fault swap_a1c_a2c_first_chip). The pulse check is therefore held to the swap on tests/cases/faults/swap.spec, the earlier coefficients at a scale of 4, where the swapped set still draws: there pulse_max_error rises to 196.6 against 1e-3 in the sign-off run of 2026-12-20, while the same case spec without the patch passed the pulse check in a one-off run. The swap leaves f0 unchanged, because R1 R3 C1 C2 = Ts^2/g1 holds for any r1 and r0.
