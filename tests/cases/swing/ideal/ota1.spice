* Ideal OA1 for the swing bench's tests, with its output common mode 12 mV above VCM
.subckt ota1 INP INN OUTP OUTN SENSEP SENSEN VCM IBIAS VDD VSS
voffset shifted VCM 12e-3
eoutp OUTP shifted INP INN 5e5
eoutn OUTN shifted INN INP 5e5
rbias IBIAS VSS 100e3
.ends
