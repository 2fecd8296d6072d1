v {xschem version=3.4.7 file_version=1.2 * Written by Ammos (resonator symbol); `make` rebuilds it}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
T {@symname} -60 95 0 0 0.3 0.3 {}
T {@name} -60 -115 0 0 0.3 0.3 {}
L 4 -80 -70 -60 -70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=INP dir=in}
T {INP} -55 -76 0 0 0.2 0.2 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=INN dir=in}
T {INN} -55 -56 0 0 0.2 0.2 {}
L 4 60 -70 80 -70 {}
B 5 77.5 -72.5 82.5 -67.5 {name=SUMP dir=inout}
T {SUMP} 55 -76 0 1 0.2 0.2 {}
L 4 60 -50 80 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=SUMN dir=inout}
T {SUMN} 55 -56 0 1 0.2 0.2 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=OUTP dir=inout}
T {OUTP} 55 -36 0 1 0.2 0.2 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=OUTN dir=inout}
T {OUTN} 55 -16 0 1 0.2 0.2 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=VCM dir=inout}
T {VCM} 55 4 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=IBIAS dir=inout}
T {IBIAS} 55 24 0 1 0.2 0.2 {}
L 4 60 50 80 50 {}
B 5 77.5 47.5 82.5 52.5 {name=VDD dir=inout}
T {VDD} 55 44 0 1 0.2 0.2 {}
L 4 60 70 80 70 {}
B 5 77.5 67.5 82.5 72.5 {name=VSS dir=inout}
T {VSS} 55 64 0 1 0.2 0.2 {}
