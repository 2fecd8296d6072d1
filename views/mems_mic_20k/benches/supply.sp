Resonator supply current, IBIAS 5 % above its rppd-set value
* Written by Ammos (ammos::benches::supply); `make` rebuilds it

* supplies and references
vdd VDD 0 {vdd}
vss VSS 0 0
vcm VCM 0 0.6
vvg virtual 0 0.6
* IBIAS tracks an rppd-set reference at the corner, raised by 5 %
vrb nrb 0 0.6
xrb nrb 0 0 rppd w=2e-6 l=20e-6 m=1 b=0
bib VDD IBIAS i = 1.05 * 2e-6 * (-i(vrb)) / 229.05e-6

* integrator load; R4 follows one drawn segment, 49999.577 Ohm at tt
vr4 nr4 0 0.1
xr4 nr4 0 0 rppd w=5e-07 l=9.8185e-05 m=1 b=0
bm1 OUTP virtual i = v(OUTP, virtual) * (-i(vr4)) * 49999.577 / (0.1 * 2e+06)
bm2 OUTN virtual i = v(OUTN, virtual) * (-i(vr4)) * 49999.577 / (0.1 * 2e+06)
xcf1 OUTP virtual cap_cmim w=2.1255e-05 l=2.212e-05 m=1
xcf2 OUTN virtual cap_cmim w=2.1255e-05 l=2.212e-05 m=1

* Start Newton at the common modes. Gmin stepping is skipped, because on the
* closed stage at ff_cold it fails and warns where source stepping converges
.nodeset v(OUTP)=0.6 v(OUTN)=0.6 v(SUMP)=0.6 v(SUMN)=0.6
.option gminsteps=0

* Shunt every node with 1 TOhm, because a chain of rppd segments can otherwise
* leave the first operating point with a singular matrix
.option rshunt=1e12

* inputs at the input common mode
vip INP 0 0.6
vin INN 0 0.6

xdut INP INN SUMP SUMN OUTP OUTN VCM IBIAS VDD VSS resonator

.control
set num_threads=1
op
let idd_ua = -i(vdd) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
