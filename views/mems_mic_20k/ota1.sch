v {xschem version=3.4.7 file_version=1.2 * Written by Ammos (ota1 schematic); `make` rebuilds it}
G {}
K {}
V {}
S {}
E {}
T {ota1} -380 -260 0 0 0.6 0.6 {}
T {ports} -340 -160 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=INP}
C {iopin.sym} -300 40 0 0 {name=p2 lab=INN}
C {iopin.sym} -300 80 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -300 120 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -300 160 0 0 {name=p5 lab=SENSEP}
C {iopin.sym} -300 200 0 0 {name=p6 lab=SENSEN}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VCM}
C {iopin.sym} -300 280 0 0 {name=p8 lab=IBIAS}
C {iopin.sym} -300 320 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 360 0 0 {name=p10 lab=VSS}
T {bias} -40 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB1
l=8u
w=2.79u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -30 20 -60 {lab=vcg}
C {lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=vcg}
N -20 0 -50 0 {lab=vcg}
C {lab_pin.sym} -50 0 0 0 {name=l2 sig_type=std_logic lab=vcg}
N 20 30 20 60 {lab=rb}
C {lab_pin.sym} 20 60 0 1 {name=l3 sig_type=std_logic lab=rb}
N 20 0 100 0 {lab=VSS}
C {lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MB2
l=8u
w=8.38u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 190 20 160 {lab=IBIAS}
C {lab_pin.sym} 20 160 0 1 {name=l5 sig_type=std_logic lab=IBIAS}
N -20 220 -50 220 {lab=IBIAS}
C {lab_pin.sym} -50 220 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
N 20 250 20 280 {lab=VSS}
C {lab_pin.sym} 20 280 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 20 220 100 220 {lab=VSS}
C {lab_pin.sym} 100 220 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MB3
l=8u
w=8.38u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 410 20 380 {lab=vbm}
C {lab_pin.sym} 20 380 0 1 {name=l9 sig_type=std_logic lab=vbm}
N -20 440 -50 440 {lab=IBIAS}
C {lab_pin.sym} -50 440 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
N 20 470 20 500 {lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 20 440 100 440 {lab=VSS}
C {lab_pin.sym} 100 440 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MB4
l=6u
w=70.08u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 630 20 600 {lab=vbp}
C {lab_pin.sym} 20 600 0 1 {name=l13 sig_type=std_logic lab=vbp}
N -20 660 -50 660 {lab=VCM}
C {lab_pin.sym} -50 660 0 0 {name=l14 sig_type=std_logic lab=VCM}
N 20 690 20 720 {lab=vbm}
C {lab_pin.sym} 20 720 0 1 {name=l15 sig_type=std_logic lab=vbm}
N 20 660 100 660 {lab=VSS}
C {lab_pin.sym} 100 660 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {pbias} 280 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MB5
l=8u
w=33.6u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 340 30 340 60 {lab=vbp}
C {lab_pin.sym} 340 60 0 1 {name=l17 sig_type=std_logic lab=vbp}
N 300 0 270 0 {lab=vbp}
C {lab_pin.sym} 270 0 0 0 {name=l18 sig_type=std_logic lab=vbp}
N 340 -30 340 -60 {lab=VDD}
C {lab_pin.sym} 340 -60 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 340 0 420 0 {lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 220 0 0 {name=MB6
l=8u
w=11.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 340 250 340 280 {lab=vcg}
C {lab_pin.sym} 340 280 0 1 {name=l21 sig_type=std_logic lab=vcg}
N 300 220 270 220 {lab=vbp}
C {lab_pin.sym} 270 220 0 0 {name=l22 sig_type=std_logic lab=vbp}
N 340 190 340 160 {lab=VDD}
C {lab_pin.sym} 340 160 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 340 220 420 220 {lab=VDD}
C {lab_pin.sym} 420 220 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {tail} 600 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MT
l=8u
w=50.28u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 660 -30 660 -60 {lab=tail}
C {lab_pin.sym} 660 -60 0 1 {name=l25 sig_type=std_logic lab=tail}
N 620 0 590 0 {lab=IBIAS}
C {lab_pin.sym} 590 0 0 0 {name=l26 sig_type=std_logic lab=IBIAS}
N 660 30 660 60 {lab=VSS}
C {lab_pin.sym} 660 60 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 660 0 740 0 {lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {pair} 920 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M1
l=6u
w=52.56u
ng=6
m=4
model=sg13_lv_nmos
spiceprefix=X
}
N 980 -30 980 -60 {lab=o1m}
C {lab_pin.sym} 980 -60 0 1 {name=l29 sig_type=std_logic lab=o1m}
N 940 0 910 0 {lab=INP}
C {lab_pin.sym} 910 0 0 0 {name=l30 sig_type=std_logic lab=INP}
N 980 30 980 60 {lab=tail}
C {lab_pin.sym} 980 60 0 1 {name=l31 sig_type=std_logic lab=tail}
N 980 0 1060 0 {lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 220 0 0 {name=M2
l=6u
w=52.56u
ng=6
m=4
model=sg13_lv_nmos
spiceprefix=X
}
N 980 190 980 160 {lab=o1p}
C {lab_pin.sym} 980 160 0 1 {name=l33 sig_type=std_logic lab=o1p}
N 940 220 910 220 {lab=INN}
C {lab_pin.sym} 910 220 0 0 {name=l34 sig_type=std_logic lab=INN}
N 980 250 980 280 {lab=tail}
C {lab_pin.sym} 980 280 0 1 {name=l35 sig_type=std_logic lab=tail}
N 980 220 1060 220 {lab=VSS}
C {lab_pin.sym} 1060 220 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {load} 1240 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M3
l=8u
w=84u
ng=15
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1300 30 1300 60 {lab=o1m}
C {lab_pin.sym} 1300 60 0 1 {name=l37 sig_type=std_logic lab=o1m}
N 1260 0 1230 0 {lab=vbp}
C {lab_pin.sym} 1230 0 0 0 {name=l38 sig_type=std_logic lab=vbp}
N 1300 -30 1300 -60 {lab=VDD}
C {lab_pin.sym} 1300 -60 0 1 {name=l39 sig_type=std_logic lab=VDD}
N 1300 0 1380 0 {lab=VDD}
C {lab_pin.sym} 1380 0 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 220 0 0 {name=M4
l=8u
w=84u
ng=15
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1300 250 1300 280 {lab=o1p}
C {lab_pin.sym} 1300 280 0 1 {name=l41 sig_type=std_logic lab=o1p}
N 1260 220 1230 220 {lab=vbp}
C {lab_pin.sym} 1230 220 0 0 {name=l42 sig_type=std_logic lab=vbp}
N 1300 190 1300 160 {lab=VDD}
C {lab_pin.sym} 1300 160 0 1 {name=l43 sig_type=std_logic lab=VDD}
N 1300 220 1380 220 {lab=VDD}
C {lab_pin.sym} 1380 220 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {driver} 1560 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M5
l=1.5u
w=62.14u
ng=13
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1620 30 1620 60 {lab=OUTP}
C {lab_pin.sym} 1620 60 0 1 {name=l45 sig_type=std_logic lab=OUTP}
N 1580 0 1550 0 {lab=o1m}
C {lab_pin.sym} 1550 0 0 0 {name=l46 sig_type=std_logic lab=o1m}
N 1620 -30 1620 -60 {lab=VDD}
C {lab_pin.sym} 1620 -60 0 1 {name=l47 sig_type=std_logic lab=VDD}
N 1620 0 1700 0 {lab=VDD}
C {lab_pin.sym} 1700 0 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 220 0 0 {name=M6
l=1.5u
w=62.14u
ng=13
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1620 250 1620 280 {lab=OUTN}
C {lab_pin.sym} 1620 280 0 1 {name=l49 sig_type=std_logic lab=OUTN}
N 1580 220 1550 220 {lab=o1p}
C {lab_pin.sym} 1550 220 0 0 {name=l50 sig_type=std_logic lab=o1p}
N 1620 190 1620 160 {lab=VDD}
C {lab_pin.sym} 1620 160 0 1 {name=l51 sig_type=std_logic lab=VDD}
N 1620 220 1700 220 {lab=VDD}
C {lab_pin.sym} 1700 220 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {casc} 1880 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=M7
l=2u
w=84.28u
ng=14
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1940 -30 1940 -60 {lab=OUTP}
C {lab_pin.sym} 1940 -60 0 1 {name=l53 sig_type=std_logic lab=OUTP}
N 1900 0 1870 0 {lab=vcg}
C {lab_pin.sym} 1870 0 0 0 {name=l54 sig_type=std_logic lab=vcg}
N 1940 30 1940 60 {lab=xp}
C {lab_pin.sym} 1940 60 0 1 {name=l55 sig_type=std_logic lab=xp}
N 1940 0 2020 0 {lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 220 0 0 {name=M8
l=2u
w=84.28u
ng=14
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1940 190 1940 160 {lab=OUTN}
C {lab_pin.sym} 1940 160 0 1 {name=l57 sig_type=std_logic lab=OUTN}
N 1900 220 1870 220 {lab=vcg}
C {lab_pin.sym} 1870 220 0 0 {name=l58 sig_type=std_logic lab=vcg}
N 1940 250 1940 280 {lab=xn}
C {lab_pin.sym} 1940 280 0 1 {name=l59 sig_type=std_logic lab=xn}
N 1940 220 2020 220 {lab=VSS}
C {lab_pin.sym} 2020 220 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {sink} 2200 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=M9
l=8u
w=58.66u
ng=14
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2260 -30 2260 -60 {lab=xp}
C {lab_pin.sym} 2260 -60 0 1 {name=l61 sig_type=std_logic lab=xp}
N 2220 0 2190 0 {lab=IBIAS}
C {lab_pin.sym} 2190 0 0 0 {name=l62 sig_type=std_logic lab=IBIAS}
N 2260 30 2260 60 {lab=VSS}
C {lab_pin.sym} 2260 60 0 1 {name=l63 sig_type=std_logic lab=VSS}
N 2260 0 2340 0 {lab=VSS}
C {lab_pin.sym} 2340 0 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 220 0 0 {name=M10
l=8u
w=58.66u
ng=14
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2260 190 2260 160 {lab=xn}
C {lab_pin.sym} 2260 160 0 1 {name=l65 sig_type=std_logic lab=xn}
N 2220 220 2190 220 {lab=IBIAS}
C {lab_pin.sym} 2190 220 0 0 {name=l66 sig_type=std_logic lab=IBIAS}
N 2260 250 2260 280 {lab=VSS}
C {lab_pin.sym} 2260 280 0 1 {name=l67 sig_type=std_logic lab=VSS}
N 2260 220 2340 220 {lab=VSS}
C {lab_pin.sym} 2340 220 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {cmfb} 2520 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 0 0 0 {name=M11
l=6u
w=8.76u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2580 -30 2580 -60 {lab=cmfb}
C {lab_pin.sym} 2580 -60 0 1 {name=l69 sig_type=std_logic lab=cmfb}
N 2540 0 2510 0 {lab=SENSEP}
C {lab_pin.sym} 2510 0 0 0 {name=l70 sig_type=std_logic lab=SENSEP}
N 2580 30 2580 60 {lab=cta}
C {lab_pin.sym} 2580 60 0 1 {name=l71 sig_type=std_logic lab=cta}
N 2580 0 2660 0 {lab=VSS}
C {lab_pin.sym} 2660 0 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 220 0 0 {name=M12
l=6u
w=8.76u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2580 190 2580 160 {lab=cmr}
C {lab_pin.sym} 2580 160 0 1 {name=l73 sig_type=std_logic lab=cmr}
N 2540 220 2510 220 {lab=VCM}
C {lab_pin.sym} 2510 220 0 0 {name=l74 sig_type=std_logic lab=VCM}
N 2580 250 2580 280 {lab=cra}
C {lab_pin.sym} 2580 280 0 1 {name=l75 sig_type=std_logic lab=cra}
N 2580 220 2660 220 {lab=VSS}
C {lab_pin.sym} 2660 220 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 440 0 0 {name=M13
l=6u
w=8.76u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2580 410 2580 380 {lab=cmfb}
C {lab_pin.sym} 2580 380 0 1 {name=l77 sig_type=std_logic lab=cmfb}
N 2540 440 2510 440 {lab=SENSEN}
C {lab_pin.sym} 2510 440 0 0 {name=l78 sig_type=std_logic lab=SENSEN}
N 2580 470 2580 500 {lab=ctb}
C {lab_pin.sym} 2580 500 0 1 {name=l79 sig_type=std_logic lab=ctb}
N 2580 440 2660 440 {lab=VSS}
C {lab_pin.sym} 2660 440 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 660 0 0 {name=M14
l=6u
w=8.76u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2580 630 2580 600 {lab=cmr}
C {lab_pin.sym} 2580 600 0 1 {name=l81 sig_type=std_logic lab=cmr}
N 2540 660 2510 660 {lab=VCM}
C {lab_pin.sym} 2510 660 0 0 {name=l82 sig_type=std_logic lab=VCM}
N 2580 690 2580 720 {lab=crb}
C {lab_pin.sym} 2580 720 0 1 {name=l83 sig_type=std_logic lab=crb}
N 2580 660 2660 660 {lab=VSS}
C {lab_pin.sym} 2660 660 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {cmtail} 2840 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 0 0 0 {name=M15
l=8u
w=4.19u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2900 -30 2900 -60 {lab=cta}
C {lab_pin.sym} 2900 -60 0 1 {name=l85 sig_type=std_logic lab=cta}
N 2860 0 2830 0 {lab=IBIAS}
C {lab_pin.sym} 2830 0 0 0 {name=l86 sig_type=std_logic lab=IBIAS}
N 2900 30 2900 60 {lab=VSS}
C {lab_pin.sym} 2900 60 0 1 {name=l87 sig_type=std_logic lab=VSS}
N 2900 0 2980 0 {lab=VSS}
C {lab_pin.sym} 2980 0 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 220 0 0 {name=M16
l=8u
w=4.19u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2900 190 2900 160 {lab=ctb}
C {lab_pin.sym} 2900 160 0 1 {name=l89 sig_type=std_logic lab=ctb}
N 2860 220 2830 220 {lab=IBIAS}
C {lab_pin.sym} 2830 220 0 0 {name=l90 sig_type=std_logic lab=IBIAS}
N 2900 250 2900 280 {lab=VSS}
C {lab_pin.sym} 2900 280 0 1 {name=l91 sig_type=std_logic lab=VSS}
N 2900 220 2980 220 {lab=VSS}
C {lab_pin.sym} 2980 220 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 440 0 0 {name=M21
l=8u
w=4.19u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2900 410 2900 380 {lab=cra}
C {lab_pin.sym} 2900 380 0 1 {name=l93 sig_type=std_logic lab=cra}
N 2860 440 2830 440 {lab=IBIAS}
C {lab_pin.sym} 2830 440 0 0 {name=l94 sig_type=std_logic lab=IBIAS}
N 2900 470 2900 500 {lab=VSS}
C {lab_pin.sym} 2900 500 0 1 {name=l95 sig_type=std_logic lab=VSS}
N 2900 440 2980 440 {lab=VSS}
C {lab_pin.sym} 2980 440 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 660 0 0 {name=M22
l=8u
w=4.19u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2900 630 2900 600 {lab=crb}
C {lab_pin.sym} 2900 600 0 1 {name=l97 sig_type=std_logic lab=crb}
N 2860 660 2830 660 {lab=IBIAS}
C {lab_pin.sym} 2830 660 0 0 {name=l98 sig_type=std_logic lab=IBIAS}
N 2900 690 2900 720 {lab=VSS}
C {lab_pin.sym} 2900 720 0 1 {name=l99 sig_type=std_logic lab=VSS}
N 2900 660 2980 660 {lab=VSS}
C {lab_pin.sym} 2980 660 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {cmload} 3160 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=M17
l=4u
w=87.04u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3220 30 3220 60 {lab=cmfb}
C {lab_pin.sym} 3220 60 0 1 {name=l101 sig_type=std_logic lab=cmfb}
N 3180 0 3150 0 {lab=cmfb}
C {lab_pin.sym} 3150 0 0 0 {name=l102 sig_type=std_logic lab=cmfb}
N 3220 -30 3220 -60 {lab=VDD}
C {lab_pin.sym} 3220 -60 0 1 {name=l103 sig_type=std_logic lab=VDD}
N 3220 0 3300 0 {lab=VDD}
C {lab_pin.sym} 3300 0 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 220 0 0 {name=M18
l=4u
w=87.04u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3220 250 3220 280 {lab=cmr}
C {lab_pin.sym} 3220 280 0 1 {name=l105 sig_type=std_logic lab=cmr}
N 3180 220 3150 220 {lab=cmr}
C {lab_pin.sym} 3150 220 0 0 {name=l106 sig_type=std_logic lab=cmr}
N 3220 190 3220 160 {lab=VDD}
C {lab_pin.sym} 3220 160 0 1 {name=l107 sig_type=std_logic lab=VDD}
N 3220 220 3300 220 {lab=VDD}
C {lab_pin.sym} 3300 220 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 440 0 0 {name=M19
l=4u
w=43.52u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3220 470 3220 500 {lab=o1m}
C {lab_pin.sym} 3220 500 0 1 {name=l109 sig_type=std_logic lab=o1m}
N 3180 440 3150 440 {lab=cmfb}
C {lab_pin.sym} 3150 440 0 0 {name=l110 sig_type=std_logic lab=cmfb}
N 3220 410 3220 380 {lab=VDD}
C {lab_pin.sym} 3220 380 0 1 {name=l111 sig_type=std_logic lab=VDD}
N 3220 440 3300 440 {lab=VDD}
C {lab_pin.sym} 3300 440 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 660 0 0 {name=M20
l=4u
w=43.52u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3220 690 3220 720 {lab=o1p}
C {lab_pin.sym} 3220 720 0 1 {name=l113 sig_type=std_logic lab=o1p}
N 3180 660 3150 660 {lab=cmfb}
C {lab_pin.sym} 3150 660 0 0 {name=l114 sig_type=std_logic lab=cmfb}
N 3220 630 3220 600 {lab=VDD}
C {lab_pin.sym} 3220 600 0 1 {name=l115 sig_type=std_logic lab=VDD}
N 3220 660 3300 660 {lab=VDD}
C {lab_pin.sym} 3300 660 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {comp} 3480 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 3520 0 0 0 {name=CC1
model=cap_cmim
w=26.75e-6
l=26.75e-6
m=4
spiceprefix=X
}
N 3520 -30 3520 -60 {lab=zp}
C {lab_pin.sym} 3520 -60 0 1 {name=l117 sig_type=std_logic lab=zp}
N 3520 30 3520 60 {lab=OUTP}
C {lab_pin.sym} 3520 60 0 1 {name=l118 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 3520 220 0 0 {name=CC2
model=cap_cmim
w=26.75e-6
l=26.75e-6
m=4
spiceprefix=X
}
N 3520 190 3520 160 {lab=zn}
C {lab_pin.sym} 3520 160 0 1 {name=l119 sig_type=std_logic lab=zn}
N 3520 250 3520 280 {lab=OUTN}
C {lab_pin.sym} 3520 280 0 1 {name=l120 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/rppd.sym} 3520 440 0 0 {name=RZ1
w=0.5e-6
l=22.38e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 3520 410 3520 380 {lab=o1m}
C {lab_pin.sym} 3520 380 0 1 {name=l121 sig_type=std_logic lab=o1m}
N 3520 470 3520 500 {lab=zp}
C {lab_pin.sym} 3520 500 0 1 {name=l122 sig_type=std_logic lab=zp}
C {sg13g2_pr/rppd.sym} 3520 660 0 0 {name=RZ2
w=0.5e-6
l=22.38e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 3520 630 3520 600 {lab=o1p}
C {lab_pin.sym} 3520 600 0 1 {name=l123 sig_type=std_logic lab=o1p}
N 3520 690 3520 720 {lab=zn}
C {lab_pin.sym} 3520 720 0 1 {name=l124 sig_type=std_logic lab=zn}
T {dummy} 3800 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 0 0 0 {name=MD1
l=6u
w=52.56u
ng=6
m=2
model=sg13_lv_nmos
spiceprefix=X
}
N 3860 -30 3860 -60 {lab=o1m}
C {lab_pin.sym} 3860 -60 0 1 {name=l125 sig_type=std_logic lab=o1m}
N 3820 0 3790 0 {lab=VSS}
C {lab_pin.sym} 3790 0 0 0 {name=l126 sig_type=std_logic lab=VSS}
N 3860 30 3860 60 {lab=tail}
C {lab_pin.sym} 3860 60 0 1 {name=l127 sig_type=std_logic lab=tail}
N 3860 0 3940 0 {lab=VSS}
C {lab_pin.sym} 3940 0 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 220 0 0 {name=MD2
l=6u
w=52.56u
ng=6
m=2
model=sg13_lv_nmos
spiceprefix=X
}
N 3860 190 3860 160 {lab=o1p}
C {lab_pin.sym} 3860 160 0 1 {name=l129 sig_type=std_logic lab=o1p}
N 3820 220 3790 220 {lab=VSS}
C {lab_pin.sym} 3790 220 0 0 {name=l130 sig_type=std_logic lab=VSS}
N 3860 250 3860 280 {lab=tail}
C {lab_pin.sym} 3860 280 0 1 {name=l131 sig_type=std_logic lab=tail}
N 3860 220 3940 220 {lab=VSS}
C {lab_pin.sym} 3940 220 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {cmline} 4120 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 4160 0 0 0 {name=RDA1
w=0.5e-6
l=85.22e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 4160 -30 4160 -60 {lab=cta}
C {lab_pin.sym} 4160 -60 0 1 {name=l133 sig_type=std_logic lab=cta}
N 4160 30 4160 60 {lab=rda1}
C {lab_pin.sym} 4160 60 0 1 {name=l134 sig_type=std_logic lab=rda1}
C {sg13g2_pr/rppd.sym} 4160 220 0 0 {name=RDA2
w=0.5e-6
l=85.22e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 4160 190 4160 160 {lab=rda1}
C {lab_pin.sym} 4160 160 0 1 {name=l135 sig_type=std_logic lab=rda1}
N 4160 250 4160 280 {lab=rda2}
C {lab_pin.sym} 4160 280 0 1 {name=l136 sig_type=std_logic lab=rda2}
C {sg13g2_pr/rppd.sym} 4160 440 0 0 {name=RDA3
w=0.5e-6
l=85.22e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 4160 410 4160 380 {lab=rda2}
C {lab_pin.sym} 4160 380 0 1 {name=l137 sig_type=std_logic lab=rda2}
N 4160 470 4160 500 {lab=cra}
C {lab_pin.sym} 4160 500 0 1 {name=l138 sig_type=std_logic lab=cra}
C {sg13g2_pr/rppd.sym} 4160 660 0 0 {name=RDB1
w=0.5e-6
l=85.22e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 4160 630 4160 600 {lab=ctb}
C {lab_pin.sym} 4160 600 0 1 {name=l139 sig_type=std_logic lab=ctb}
N 4160 690 4160 720 {lab=rdb1}
C {lab_pin.sym} 4160 720 0 1 {name=l140 sig_type=std_logic lab=rdb1}
C {sg13g2_pr/rppd.sym} 4160 880 0 0 {name=RDB2
w=0.5e-6
l=85.22e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 4160 850 4160 820 {lab=rdb1}
C {lab_pin.sym} 4160 820 0 1 {name=l141 sig_type=std_logic lab=rdb1}
N 4160 910 4160 940 {lab=rdb2}
C {lab_pin.sym} 4160 940 0 1 {name=l142 sig_type=std_logic lab=rdb2}
C {sg13g2_pr/rppd.sym} 4160 1100 0 0 {name=RDB3
w=0.5e-6
l=85.22e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 4160 1070 4160 1040 {lab=rdb2}
C {lab_pin.sym} 4160 1040 0 1 {name=l143 sig_type=std_logic lab=rdb2}
N 4160 1130 4160 1160 {lab=crb}
C {lab_pin.sym} 4160 1160 0 1 {name=l144 sig_type=std_logic lab=crb}
T {legline} 4440 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 4480 0 0 0 {name=RB1
w=0.5e-6
l=96.88e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 4480 -30 4480 -60 {lab=rb}
C {lab_pin.sym} 4480 -60 0 1 {name=l145 sig_type=std_logic lab=rb}
N 4480 30 4480 60 {lab=rb1}
C {lab_pin.sym} 4480 60 0 1 {name=l146 sig_type=std_logic lab=rb1}
C {sg13g2_pr/rppd.sym} 4480 220 0 0 {name=RB2
w=0.5e-6
l=96.88e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 4480 190 4480 160 {lab=rb1}
C {lab_pin.sym} 4480 160 0 1 {name=l147 sig_type=std_logic lab=rb1}
N 4480 250 4480 280 {lab=rb2}
C {lab_pin.sym} 4480 280 0 1 {name=l148 sig_type=std_logic lab=rb2}
C {sg13g2_pr/rppd.sym} 4480 440 0 0 {name=RB3
w=0.5e-6
l=96.88e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 4480 410 4480 380 {lab=rb2}
C {lab_pin.sym} 4480 380 0 1 {name=l149 sig_type=std_logic lab=rb2}
N 4480 470 4480 500 {lab=rb3}
C {lab_pin.sym} 4480 500 0 1 {name=l150 sig_type=std_logic lab=rb3}
C {sg13g2_pr/rppd.sym} 4480 660 0 0 {name=RB4
w=0.5e-6
l=96.88e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 4480 630 4480 600 {lab=rb3}
C {lab_pin.sym} 4480 600 0 1 {name=l151 sig_type=std_logic lab=rb3}
N 4480 690 4480 720 {lab=rb4}
C {lab_pin.sym} 4480 720 0 1 {name=l152 sig_type=std_logic lab=rb4}
C {sg13g2_pr/rppd.sym} 4480 880 0 0 {name=RB5
w=0.5e-6
l=96.88e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 4480 850 4480 820 {lab=rb4}
C {lab_pin.sym} 4480 820 0 1 {name=l153 sig_type=std_logic lab=rb4}
N 4480 910 4480 940 {lab=VSS}
C {lab_pin.sym} 4480 940 0 1 {name=l154 sig_type=std_logic lab=VSS}
