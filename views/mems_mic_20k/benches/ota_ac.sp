OA1 open-loop gain, outputs loaded by R1, R4 and Cf
* Written by Ammos (ammos::benches::ota_ac); `make` rebuilds it

* supplies and references
vdd VDD 0 {vdd}
vss VSS 0 0
vcm VCM 0 0.6
vic cmin 0 0.6
* IBIAS tracks an rppd-set reference at the corner
vrb nrb 0 0.6
xrb nrb 0 0 rppd w=2e-6 l=20e-6 m=1 b=0
bib VDD IBIAS i = 2e-6 * (-i(vrb)) / 229.05e-6

xdut INP INN OUTP OUTN OUTP OUTN VCM IBIAS VDD VSS ota1

* loads; R1 and R4 follow one drawn segment each, 49659.342 and 49999.577 Ohm at tt
vr1 nr1 0 0.1
xr1 nr1 0 0 rppd w=5e-07 l=9.7515e-05 m=1 b=0
bl1 OUTP cmin i = v(OUTP, cmin) * (-i(vr1)) * 49659.342 / (0.1 * 1.88728e+06)
bl2 OUTN cmin i = v(OUTN, cmin) * (-i(vr1)) * 49659.342 / (0.1 * 1.88728e+06)
vr4 nr4 0 0.1
xr4 nr4 0 0 rppd w=5e-07 l=9.8185e-05 m=1 b=0
bm1 OUTP cmin i = v(OUTP, cmin) * (-i(vr4)) * 49999.577 / (0.1 * 2e+06)
bm2 OUTN cmin i = v(OUTN, cmin) * (-i(vr4)) * 49999.577 / (0.1 * 2e+06)
cf1 OUTP cmin 7.08712e-13
cf2 OUTN cmin 7.08712e-13
cl1 OUTP 0 5e-12
cl2 OUTN 0 5e-12

* Close the loop for DC only, through 1 GH from sources that hold the inputs
* at the input common mode; the drive reaches the inputs through 1 F
efp fbp cmin OUTN OUTP 0.5
efn fbn cmin OUTP OUTN 0.5
lfp fbp INP 1e9
lfn fbn INN 1e9
vap drp 0 dc 0 ac 0.5
van drn 0 dc 0 ac 0.5 180
cdp drp INP 1
cdn drn INN 1

* Shunt every node with 1 TOhm, because the first operating point can otherwise
* meet a singular matrix inside a chain of rppd segments during gmin stepping
.option rshunt=1e12

.control
set num_threads=1
op
ac dec 22 1 1e9
let gain_db = db(v(OUTP) - v(OUTN))
let dc_gain_db = gain_db[0]
echo "dc_gain_db = $&dc_gain_db"
meas ac ugb_hz when gain_db = 0 fall = 1
.endc
.end
