v {xschem version=3.4.7 file_version=1.2 * Written by Ammos (resonator schematic); `make` rebuilds it}
G {}
K {}
V {}
S {}
E {}
T {resonator} -380 -260 0 0 0.6 0.6 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 40 0 0 {name=p2 lab=INN}
C {iopin.sym} -300 80 0 0 {name=p3 lab=SUMP}
C {iopin.sym} -300 120 0 0 {name=p4 lab=SUMN}
C {iopin.sym} -300 160 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -300 200 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VCM}
C {iopin.sym} -300 280 0 0 {name=p8 lab=IBIAS}
C {iopin.sym} -300 320 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 360 0 0 {name=p10 lab=VSS}
C {ota1.sym} 0 0 0 0 {name=xota1}
N 80 -90 160 -90 {lab=SUMN}
C {lab_pin.sym} 160 -90 0 1 {name=l1 sig_type=std_logic lab=SUMN}
N 80 -70 160 -70 {lab=SUMP}
C {lab_pin.sym} 160 -70 0 1 {name=l2 sig_type=std_logic lab=SUMP}
N 80 -50 160 -50 {lab=OUTP}
C {lab_pin.sym} 160 -50 0 1 {name=l3 sig_type=std_logic lab=OUTP}
N 80 -30 160 -30 {lab=OUTN}
C {lab_pin.sym} 160 -30 0 1 {name=l4 sig_type=std_logic lab=OUTN}
N 80 -10 160 -10 {lab=OUTP}
C {lab_pin.sym} 160 -10 0 1 {name=l5 sig_type=std_logic lab=OUTP}
N 80 10 160 10 {lab=OUTN}
C {lab_pin.sym} 160 10 0 1 {name=l6 sig_type=std_logic lab=OUTN}
N 80 30 160 30 {lab=VCM}
C {lab_pin.sym} 160 30 0 1 {name=l7 sig_type=std_logic lab=VCM}
N 80 50 160 50 {lab=IBIAS}
C {lab_pin.sym} 160 50 0 1 {name=l8 sig_type=std_logic lab=IBIAS}
N 80 70 160 70 {lab=VDD}
C {lab_pin.sym} 160 70 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 80 90 160 90 {lab=VSS}
C {lab_pin.sym} 160 90 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {resnet.sym} 400 0 0 0 {name=xresnet}
N 320 -40 290 -40 {lab=INP}
C {lab_pin.sym} 290 -40 0 0 {name=l11 sig_type=std_logic lab=INP}
N 320 -20 290 -20 {lab=INN}
C {lab_pin.sym} 290 -20 0 0 {name=l12 sig_type=std_logic lab=INN}
N 480 -40 560 -40 {lab=SUMP}
C {lab_pin.sym} 560 -40 0 1 {name=l13 sig_type=std_logic lab=SUMP}
N 480 -20 560 -20 {lab=SUMN}
C {lab_pin.sym} 560 -20 0 1 {name=l14 sig_type=std_logic lab=SUMN}
N 480 0 560 0 {lab=OUTP}
C {lab_pin.sym} 560 0 0 1 {name=l15 sig_type=std_logic lab=OUTP}
N 480 20 560 20 {lab=OUTN}
C {lab_pin.sym} 560 20 0 1 {name=l16 sig_type=std_logic lab=OUTN}
N 480 40 560 40 {lab=VSS}
C {lab_pin.sym} 560 40 0 1 {name=l17 sig_type=std_logic lab=VSS}
