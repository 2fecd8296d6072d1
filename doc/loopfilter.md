# Loop filter

The resonator input stage realises the first two integrations of the third-order feed-forward loop filter, and the integrator/adder OA2 the third, as in the reference design ("A 106-dB A-Weighted DR Low-Power Continuous-Time Sigma-Delta Modulator for MEMS Microphones", Sections II-A and III-A). The `loopfilter` step of Ammos takes the prototype coefficients from the spec file to every component value of both stages, draws them from the kit's unit values, and predicts the resonator's figures at every corner. It writes build/CHIP/loopfilter.tcl.

## Prototype coefficients

In units of Ts, the prototype loop filter for an undelayed NRZ DAC pulse is

    H(s) = (a1 s^2 + a2 s + a1 g1 + a3) / (s (s^2 + g1))

specs/ntf/mems_mic_20k.py derives a1, a2, a3 and g1 from a third-order NTF with optimized zeros at z = 1 and at 0.775 of the band edge, and a peak out-of-band gain of 2.0. A maximally flat NTF cannot be split into a resonator followed by an integrator after delay compensation (n1^2 / (4 n2 n0) is about 0.5), so the script moves the real NTF pole inward until that ratio is 1.15. The script states its choices and their reasons, and tests/test_ntf.py checks them.

| a1 | a2 | a3 | g1 |
| --- | --- | --- | --- |
| 0.92446 | 0.57654 | 0.065067 | 0.0010539 |

## Delay compensation

The allocated loop delay t (0.5 Ts) is compensated exactly. The compensated filter has a direct path a0c and the numerator n2 s^2 + n1 s + n0 over s (s^2 + g1). Its sampled response to a unit NRZ pulse delayed by t must equal the prototype's response to an undelayed pulse at every sample. With w = sqrt(g1) and the closed forms S(t) = sin(w t)/w, V(t) = (1 - cos(w t))/g1 and P(t) = (t - S(t))/g1, which tend to t, t^2/2 and t^3/6 as g1 goes to 0, the condition gives

    n2  = a1 + a2 S(t) + a3 V(t)
    n1  = a2 cos(w t) + a3 S(t)
    n0  = a1 g1 + a3
    a0c = a1 t + a2 V(t) + a3 P(t)

`::ammos::loopfilter::compensate` solves the same condition as a 4 by 4 linear system from the state-space model's matrix exponential, and its tests compare the two, the Taylor form at g1 = 0 and the Python script. P(t) loses its digits to cancellation for small g1, so it is computed at a tiny time step, where t^3/6 is exact in double precision, and carried back up by the identity P(2t) = 2 P(t) + 2 S(t) V(t). Note that equation (5) of the paper prints a1 t + a2 t^2/2 + a2 t^6/6 for a0c and a2 t^2/2 in the second line, and that the forms above replace it.

## Resonator and integrator

The compensated numerator is split into the resonator (r1 s + r0)/(s^2 + g1) and the integrator/adder (s + b)/s. Multiplying out gives r1 = n2, r1 b + r0 = n1 and r0 b = n0, so r0 is a root of r0^2 - n1 r0 + n2 n0 = 0. Ammos takes the larger root and b = n0 / r0, and stops with a message when n1^2 is below 4 n2 n0.

| a0c | n2 | n1 | n0 | r1 | r0 | b | n1^2 / (4 n2 n0) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0.53565 | 1.22085 | 0.60900 | 0.066041 | 1.22085 | 0.41446 | 0.15934 | 1.150 |

With the scaling factor K (paper, Section III-B) the resonator of the paper's Fig. 7 has H(s) = (R1/Ri)(1 + s R3 C2)/(1 + s^2 R1 R3 C1 C2) with C1 = C2 (R1 - R3)/R1, which is matched to (r1 s Ts + r0)/(K (s^2 Ts^2 + g1)).

| component | rule | first chip |
| --- | --- | --- |
| Ri | v^2 / (8 k T B) from the resistor noise budget at 27 C | 47.34 kOhm |
| R1 | Ri r0 / (g1 K) | 9.3095 MOhm |
| R3 | R1 / (r0^2 / (r1^2 g1) + 1) | 84.36 kOhm |
| C2 | Ts r1 / (r0 R3) | 11.639 pF |
| C1 | C2 (R1 - R3) / R1 | 11.534 pF |
| Cf, C4 | Cf / C4 = K | 2.457 pF, 1.228 pF |
| R4 | held at 2 MOhm, because it loads OA1's outputs beside R1 | 2 MOhm |
| Ca1, Ca2 | a0c C4, the input and the DAC path of a0c | 0.6579 pF each |

The predictions are f0 = sqrt(g1)/(2 pi Ts) = 15.500 kHz, fz = r0/(2 pi r1 Ts) = 162.09 kHz and G_DC = r0/(g1 K) = 196.6.

R4 is held at 2 MOhm, because in the chip it loads each OA1 output beside R1, and OA1's second stage has an output resistance near 1 MOhm. C4 then follows from 1 / (R4 C4) = K b / Ts, and Cf from Cf = K C4.

## Network resistor

Every resistor of the network (Ri, R1, R3 and R4) is drawn in one device, which kit/sg13g2/facts.tcl names as `network_resistor`. The first chip uses rppd, because its time constants spread far less over the corners than those of rhigh ("Resonator Q and quantization margin", section Time constants over corners). Ammos refuses a device that it cannot draw, so only rhigh and rppd are allowed. The mapping, the drawing, the corner ratios and the ota_ac testbench all read the same fact, and you change the device for every step by changing that line.

The widths per part are set in ammos/passives.tcl, each with its reason.

| part | rppd | rhigh |
| --- | --- | --- |
| Ri | 2 um | 2 um |
| R1, R3 | 0.5 um | 1 um |
| R4 | 0.5 um | 1 um |

R1 takes most of the network's area, and at a fixed value that area grows with the square of the width. In rppd it is therefore drawn at the kit's least width of 0.5 um, about 18.3 mm and 9100 um2 per side. The kit's xschem device check flags an rppd narrower or shorter than 0.5 um and an rhigh shorter than 0.96 um, and Ammos refuses a segment below those limits.

## Drawn values

kit/sg13g2/units.tcl holds the unit values of rhigh (0.5, 1 and 2 um wide), rppd (0.5 and 2 um) and cap_cmim at every corner, from one-device ngspice runs (`make units`). A resistor is R(L) = rate L + ends and a capacitor C = area W L + perimeter 2 (W + L). The rhigh model narrows the body by 0.08 um, so a 0.5 x 50 um segment measures 162.2 kOhm at tt, 19 % above its square count. The rppd model widens it by 0.012 um. Each resistor line also gives the body capacitance of one instance to the substrate, Cb(L) = body_rate L + body_ends, which the kit's model places half at each terminal. The model holds it at every corner, at 0.095 fF/um plus 0.107 fF for a 0.5 um strip of either device and 0.230 fF/um plus 0.298 fF for a 2 um strip.

Every resistor is drawn as equal segments of continuous length, at most 100 um long, in the network resistor. C2 is a whole number of cap_cmim units whose size is chosen so that the count is exact, and C1 is whole units plus one trim capacitor. The resonator stays lossless only while R1 C1 + R3 C2 - R1 C2 is zero, so C1 is trimmed to leave a small positive remainder, which gives a passive Q of 1000.

A resistor of N equal segments acts to first order as the resistor in parallel with -Cb/6 (1 - 1/N^2), with Cb/2 from each end to the substrate. R1 lies across C1, so its segments take about 2.5 % off C1, and a C1 drawn without them puts the resonator poles in the right half-plane. C1 is therefore aimed at the lossless value of the drawn R1, R3 and C2, plus the aimed loss, plus R1's -Cb/6 (1 - 1/N^2). R3's segments load the C2 node with Cb (1/3 + 1/(6 N^2)), because their own -Cb/6 lies in series with the Cb/2 at that end, and R3/R1 times this load is added as well. This line share is then refined on the pole of the ideal-opamp stage with R1 and R3 as segment chains. The refinement is needed because at f0 the conductance of R1's chain is also about 5 % below 1/R1, and the first-order share alone (0.2928 pF against 0.2890 pF refined) leaves the first chip at a passive Q of 232. The passive Q is the Q of that pole, and Ammos refuses a drawn set whose passive Q is below 100 or negative.

The drawn set below is from build/mems_mic_20k/loopfilter.tcl of `make` at commit e025050. C1 is drawn 0.2890 pF (2.5 %) above its exact value, which is its line share.

| part | exact | drawn | drawn as | body capacitance |
| --- | --- | --- | --- | --- |
| Ri | 47344.4 Ohm | 47343.2 Ohm | 4 segments, rppd 2 x 91.32 um | 0.0852 pF |
| R1 | 9.30950 MOhm | 9.30930 MOhm | 183 segments, rppd 0.5 x 99.9 um | 1.7563 pF |
| R3 | 84357.5 Ohm | 84358.5 Ohm | 2 segments, rppd 0.5 x 82.785 um | 0.0159 pF |
| R4 | 851591 Ohm | 851590 Ohm | 17 segments, rppd 0.5 x 98.37 um | 0.1607 pF |
| C2 | 11.6394 pF | 11.6394 pF | 19 units of 19.74 x 20.58 um | |
| C1 | 11.5339 pF | 11.8240 pF | 19 units and a trim of 10.695 x 11.4 um | |
| C4 | 1.22826 pF | 1.22826 pF | 28.155 x 28.975 um | |
| Cf | 2.45651 pF | 2.45651 pF | 40.505 x 40.325 um | |
| Ca1, Ca2 | 0.657917 pF | 0.657917 pF | 20.795 x 20.985 um each | |

The table below compares the set with the C1 of commit ce58374, which was aimed without the lines, and the set of commit e025050. Both are judged with the lines, by tests/passives.test and tests/test_body_line.py at commit e025050. R3's term is 0.054 fF, and leaving R3's body out would raise the passive Q at tt to 1045.

| figure | C1 aimed without the lines | C1 aimed with the lines |
| --- | --- | --- |
| C1 drawn | 11.5350 pF | 11.8240 pF |
| passive Q at tt | -3.87 | 999.7 |
| passive Q at ss_cold, ss_hot | -4.23, -4.24 | 42.9, 42.8 |
| passive Q at ff_cold, ff_hot | -3.52, -3.52 | -38.8, -38.9 |
| pole at tt, ideal opamps | 15.323 kHz | 15.132 kHz |

tests/test_body_line.py runs one half of the drawn stage in ngspice with the kit's rppd segments and cap_cmim units, OA1 as an ideal amplifier and the other half's output as an ideal inverter. It measures the first frequency at which the phase, relative to 10 Hz, reaches -90 or +90 degrees, and Q from the phase slope there (Q = -(f/2) dphi/df). At tt it measured 15133.0 Hz (+0.005 % from the Tcl pole) and a Q of 990, at ff_hot 18362.7 Hz (-0.125 %) and a Q of -38.6, and the C1 aimed without the lines gave a Q of -3.9.

Two figures stay outside their limits and are listed misses. The kit holds the body capacitance at every corner while cap_cmim moves by 10 %, so the line share in C1 is 10 % too large at the ss corners and 10 % too small at the ff corners, which gives a passive Q of about 43 and -39 there (ammos:miss:passive_q_corners). The lower conductance of R1's chain at f0 also puts the drawn pole 2.37 % below the loop filter's f0 of 15.500 kHz (ammos:miss:drawn_f0_tt).

## Pole frequency over corners

The passive part of the pole frequency at each corner comes from the unit table alone, as the ratio of the corner's rate of the network resistor and its cap_cmim area to typical, never from the drawn set. The predict step adds OA1's finite gain at each corner, from the gm/ID model of the sized OA1 (doc/resonator.md). The figures are from the same build.

| corner | tt, sf, fs | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| f0 | 15.50 kHz | 12.94 kHz | 12.67 kHz | 19.33 kHz | 18.92 kHz |
| ratio | 1.000 | 0.835 | 0.817 | 1.247 | 1.221 |

Because rppd rises with temperature, its hot corners lie outside its cold ones, which is the reverse of rhigh. In rhigh the same network would run from 9.69 kHz (ss_cold) to 26.28 kHz (ff_hot).

## Independent checks

`make loopfilter-report` checks the mapped values in ngspice against models that share no code with the Tcl. The figures below are from that command on the build of commit ce58374.

| figure | value | limit |
| --- | --- | --- |
| pulse_max_error: 64 samples of the component-level loop filter (ideal opamps, NRZ DAC delayed by 0.5 Ts) against the zero-order-hold model of the prototype in scipy | 8.7e-7 | 1e-3 |
| pulse_max_error_drawn: the same on the drawn values, reported only | 0.078 | |
| f0_error_pct: first -90 degree crossing of the resonator on an ideal opamp | -0.017 % | 2 % |
| fz_error_pct: from the phase at f0/10 | 0.0001 % | 2 % |
| gdc_error_pct: magnitude at the lowest frequency | 0.0000 % | 2 % |
| ri_noise_uv against ngspice .noise of the two Ri | 5.6000 against 5.6000 uV | 1 % |

The error on the drawn values comes almost all from the positive remainder that the C1 trim leaves, because the response grows to about 107 by sample 64. The swap_a1c_a2c fault, which exchanges r1 and r0 in the mapping, leaves f0 unchanged but raises pulse_max_error to 197 (196.6 in the sign-off run on commit ce58374), and in an earlier run it also moved fz by 768 % in the .ac check.
