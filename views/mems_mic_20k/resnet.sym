v {xschem version=3.4.7 file_version=1.2 * Written by Ammos (resnet symbol); `make` rebuilds it}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
T {@symname} -60 65 0 0 0.3 0.3 {}
T {@name} -60 -85 0 0 0.3 0.3 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
T {INP} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INN dir=in}
T {INN} -55 -26 0 0 0.2 0.2 {}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=SUMP dir=inout}
T {SUMP} 55 -46 0 1 0.2 0.2 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=SUMN dir=inout}
T {SUMN} 55 -26 0 1 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUTP dir=inout}
T {OUTP} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=OUTN dir=inout}
T {OUTN} 55 14 0 1 0.2 0.2 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
T {VSS} 55 34 0 1 0.2 0.2 {}
