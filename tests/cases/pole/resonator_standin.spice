* Resonator stand-in on ideal passives
*
* The drawn network of the first chip as ideal parts around the real ota1,
* whose subcircuit the including deck supplies. The including deck must also
* define rscale and cscale, the corner's resistor and capacitor ratios.
* C1 is its drawn value less the 0.0584 pF line share, because R1 is lumped
* here and has no body capacitance to take it.

.subckt resonator INP INN SUMP SUMN OUTP OUTN VCM IBIAS VDD VSS
xota SUMN SUMP OUTP OUTN OUTP OUTN VCM IBIAS VDD VSS ota1

* input resistors
rip INP SUMP {47343.19 * rscale}
rin INN SUMN {47343.19 * rscale}

* feedback R1 and C1
r1p OUTP SUMP {1887055.0 * rscale}
c1p OUTP SUMP {13.467090e-12 * cscale}
r1n OUTN SUMN {1887055.0 * rscale}
c1n OUTN SUMN {13.467090e-12 * cscale}

* cross-coupled R3 and C2
r3p OUTP midp {178243.62 * rscale}
c2p midp SUMN {14.867021e-12 * cscale}
r3n OUTN midn {178243.62 * rscale}
c2n midn SUMP {14.867021e-12 * cscale}
.ends
