v {xschem version=3.4.7 file_version=1.2 * Written by Ammos (resnet schematic); `make` rebuilds it}
G {}
K {}
V {}
S {}
E {}
T {resnet} -380 -260 0 0 0.6 0.6 {}
T {ports} -340 -160 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 40 0 0 {name=p2 lab=INN}
C {iopin.sym} -300 80 0 0 {name=p3 lab=SUMP}
C {iopin.sym} -300 120 0 0 {name=p4 lab=SUMN}
C {iopin.sym} -300 160 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -300 200 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VSS}
T {ri} -40 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RIP1
w=2e-6
l=91.32e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 0 -30 0 -60 {lab=INP}
C {lab_pin.sym} 0 -60 0 1 {name=l1 sig_type=std_logic lab=INP}
N 0 30 0 60 {lab=rip_1}
C {lab_pin.sym} 0 60 0 1 {name=l2 sig_type=std_logic lab=rip_1}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RIP2
w=2e-6
l=91.32e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 0 190 0 160 {lab=rip_1}
C {lab_pin.sym} 0 160 0 1 {name=l3 sig_type=std_logic lab=rip_1}
N 0 250 0 280 {lab=rip_2}
C {lab_pin.sym} 0 280 0 1 {name=l4 sig_type=std_logic lab=rip_2}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=RIP3
w=2e-6
l=91.32e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 0 410 0 380 {lab=rip_2}
C {lab_pin.sym} 0 380 0 1 {name=l5 sig_type=std_logic lab=rip_2}
N 0 470 0 500 {lab=rip_3}
C {lab_pin.sym} 0 500 0 1 {name=l6 sig_type=std_logic lab=rip_3}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=RIP4
w=2e-6
l=91.32e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 0 630 0 600 {lab=rip_3}
C {lab_pin.sym} 0 600 0 1 {name=l7 sig_type=std_logic lab=rip_3}
N 0 690 0 720 {lab=SUMP}
C {lab_pin.sym} 0 720 0 1 {name=l8 sig_type=std_logic lab=SUMP}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=RIN1
w=2e-6
l=91.32e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 0 850 0 820 {lab=INN}
C {lab_pin.sym} 0 820 0 1 {name=l9 sig_type=std_logic lab=INN}
N 0 910 0 940 {lab=rin_1}
C {lab_pin.sym} 0 940 0 1 {name=l10 sig_type=std_logic lab=rin_1}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=RIN2
w=2e-6
l=91.32e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 0 1070 0 1040 {lab=rin_1}
C {lab_pin.sym} 0 1040 0 1 {name=l11 sig_type=std_logic lab=rin_1}
N 0 1130 0 1160 {lab=rin_2}
C {lab_pin.sym} 0 1160 0 1 {name=l12 sig_type=std_logic lab=rin_2}
C {sg13g2_pr/rppd.sym} 0 1320 0 0 {name=RIN3
w=2e-6
l=91.32e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 0 1290 0 1260 {lab=rin_2}
C {lab_pin.sym} 0 1260 0 1 {name=l13 sig_type=std_logic lab=rin_2}
N 0 1350 0 1380 {lab=rin_3}
C {lab_pin.sym} 0 1380 0 1 {name=l14 sig_type=std_logic lab=rin_3}
C {sg13g2_pr/rppd.sym} 0 1540 0 0 {name=RIN4
w=2e-6
l=91.32e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 0 1510 0 1480 {lab=rin_3}
C {lab_pin.sym} 0 1480 0 1 {name=l15 sig_type=std_logic lab=rin_3}
N 0 1570 0 1600 {lab=SUMN}
C {lab_pin.sym} 0 1600 0 1 {name=l16 sig_type=std_logic lab=SUMN}
T {r1} 280 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=R1P1
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 -30 320 -60 {lab=OUTP}
C {lab_pin.sym} 320 -60 0 1 {name=l17 sig_type=std_logic lab=OUTP}
N 320 30 320 60 {lab=r1p_1}
C {lab_pin.sym} 320 60 0 1 {name=l18 sig_type=std_logic lab=r1p_1}
C {sg13g2_pr/rppd.sym} 320 220 0 0 {name=R1P2
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 190 320 160 {lab=r1p_1}
C {lab_pin.sym} 320 160 0 1 {name=l19 sig_type=std_logic lab=r1p_1}
N 320 250 320 280 {lab=r1p_2}
C {lab_pin.sym} 320 280 0 1 {name=l20 sig_type=std_logic lab=r1p_2}
C {sg13g2_pr/rppd.sym} 320 440 0 0 {name=R1P3
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 410 320 380 {lab=r1p_2}
C {lab_pin.sym} 320 380 0 1 {name=l21 sig_type=std_logic lab=r1p_2}
N 320 470 320 500 {lab=r1p_3}
C {lab_pin.sym} 320 500 0 1 {name=l22 sig_type=std_logic lab=r1p_3}
C {sg13g2_pr/rppd.sym} 320 660 0 0 {name=R1P4
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 630 320 600 {lab=r1p_3}
C {lab_pin.sym} 320 600 0 1 {name=l23 sig_type=std_logic lab=r1p_3}
N 320 690 320 720 {lab=r1p_4}
C {lab_pin.sym} 320 720 0 1 {name=l24 sig_type=std_logic lab=r1p_4}
C {sg13g2_pr/rppd.sym} 320 880 0 0 {name=R1P5
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 850 320 820 {lab=r1p_4}
C {lab_pin.sym} 320 820 0 1 {name=l25 sig_type=std_logic lab=r1p_4}
N 320 910 320 940 {lab=r1p_5}
C {lab_pin.sym} 320 940 0 1 {name=l26 sig_type=std_logic lab=r1p_5}
C {sg13g2_pr/rppd.sym} 320 1100 0 0 {name=R1P6
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 1070 320 1040 {lab=r1p_5}
C {lab_pin.sym} 320 1040 0 1 {name=l27 sig_type=std_logic lab=r1p_5}
N 320 1130 320 1160 {lab=r1p_6}
C {lab_pin.sym} 320 1160 0 1 {name=l28 sig_type=std_logic lab=r1p_6}
C {sg13g2_pr/rppd.sym} 320 1320 0 0 {name=R1P7
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 1290 320 1260 {lab=r1p_6}
C {lab_pin.sym} 320 1260 0 1 {name=l29 sig_type=std_logic lab=r1p_6}
N 320 1350 320 1380 {lab=r1p_7}
C {lab_pin.sym} 320 1380 0 1 {name=l30 sig_type=std_logic lab=r1p_7}
C {sg13g2_pr/rppd.sym} 320 1540 0 0 {name=R1P8
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 1510 320 1480 {lab=r1p_7}
C {lab_pin.sym} 320 1480 0 1 {name=l31 sig_type=std_logic lab=r1p_7}
N 320 1570 320 1600 {lab=r1p_8}
C {lab_pin.sym} 320 1600 0 1 {name=l32 sig_type=std_logic lab=r1p_8}
C {sg13g2_pr/rppd.sym} 320 1760 0 0 {name=R1P9
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 1730 320 1700 {lab=r1p_8}
C {lab_pin.sym} 320 1700 0 1 {name=l33 sig_type=std_logic lab=r1p_8}
N 320 1790 320 1820 {lab=r1p_9}
C {lab_pin.sym} 320 1820 0 1 {name=l34 sig_type=std_logic lab=r1p_9}
C {sg13g2_pr/rppd.sym} 320 1980 0 0 {name=R1P10
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 1950 320 1920 {lab=r1p_9}
C {lab_pin.sym} 320 1920 0 1 {name=l35 sig_type=std_logic lab=r1p_9}
N 320 2010 320 2040 {lab=r1p_10}
C {lab_pin.sym} 320 2040 0 1 {name=l36 sig_type=std_logic lab=r1p_10}
C {sg13g2_pr/rppd.sym} 320 2200 0 0 {name=R1P11
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 2170 320 2140 {lab=r1p_10}
C {lab_pin.sym} 320 2140 0 1 {name=l37 sig_type=std_logic lab=r1p_10}
N 320 2230 320 2260 {lab=r1p_11}
C {lab_pin.sym} 320 2260 0 1 {name=l38 sig_type=std_logic lab=r1p_11}
C {sg13g2_pr/rppd.sym} 320 2420 0 0 {name=R1P12
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 2390 320 2360 {lab=r1p_11}
C {lab_pin.sym} 320 2360 0 1 {name=l39 sig_type=std_logic lab=r1p_11}
N 320 2450 320 2480 {lab=r1p_12}
C {lab_pin.sym} 320 2480 0 1 {name=l40 sig_type=std_logic lab=r1p_12}
C {sg13g2_pr/rppd.sym} 320 2640 0 0 {name=R1P13
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 2610 320 2580 {lab=r1p_12}
C {lab_pin.sym} 320 2580 0 1 {name=l41 sig_type=std_logic lab=r1p_12}
N 320 2670 320 2700 {lab=r1p_13}
C {lab_pin.sym} 320 2700 0 1 {name=l42 sig_type=std_logic lab=r1p_13}
C {sg13g2_pr/rppd.sym} 320 2860 0 0 {name=R1P14
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 2830 320 2800 {lab=r1p_13}
C {lab_pin.sym} 320 2800 0 1 {name=l43 sig_type=std_logic lab=r1p_13}
N 320 2890 320 2920 {lab=r1p_14}
C {lab_pin.sym} 320 2920 0 1 {name=l44 sig_type=std_logic lab=r1p_14}
C {sg13g2_pr/rppd.sym} 320 3080 0 0 {name=R1P15
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 3050 320 3020 {lab=r1p_14}
C {lab_pin.sym} 320 3020 0 1 {name=l45 sig_type=std_logic lab=r1p_14}
N 320 3110 320 3140 {lab=r1p_15}
C {lab_pin.sym} 320 3140 0 1 {name=l46 sig_type=std_logic lab=r1p_15}
C {sg13g2_pr/rppd.sym} 320 3300 0 0 {name=R1P16
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 3270 320 3240 {lab=r1p_15}
C {lab_pin.sym} 320 3240 0 1 {name=l47 sig_type=std_logic lab=r1p_15}
N 320 3330 320 3360 {lab=r1p_16}
C {lab_pin.sym} 320 3360 0 1 {name=l48 sig_type=std_logic lab=r1p_16}
C {sg13g2_pr/rppd.sym} 320 3520 0 0 {name=R1P17
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 3490 320 3460 {lab=r1p_16}
C {lab_pin.sym} 320 3460 0 1 {name=l49 sig_type=std_logic lab=r1p_16}
N 320 3550 320 3580 {lab=r1p_17}
C {lab_pin.sym} 320 3580 0 1 {name=l50 sig_type=std_logic lab=r1p_17}
C {sg13g2_pr/rppd.sym} 320 3740 0 0 {name=R1P18
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 3710 320 3680 {lab=r1p_17}
C {lab_pin.sym} 320 3680 0 1 {name=l51 sig_type=std_logic lab=r1p_17}
N 320 3770 320 3800 {lab=r1p_18}
C {lab_pin.sym} 320 3800 0 1 {name=l52 sig_type=std_logic lab=r1p_18}
C {sg13g2_pr/rppd.sym} 320 3960 0 0 {name=R1P19
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 3930 320 3900 {lab=r1p_18}
C {lab_pin.sym} 320 3900 0 1 {name=l53 sig_type=std_logic lab=r1p_18}
N 320 3990 320 4020 {lab=r1p_19}
C {lab_pin.sym} 320 4020 0 1 {name=l54 sig_type=std_logic lab=r1p_19}
C {sg13g2_pr/rppd.sym} 320 4180 0 0 {name=R1P20
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 4150 320 4120 {lab=r1p_19}
C {lab_pin.sym} 320 4120 0 1 {name=l55 sig_type=std_logic lab=r1p_19}
N 320 4210 320 4240 {lab=r1p_20}
C {lab_pin.sym} 320 4240 0 1 {name=l56 sig_type=std_logic lab=r1p_20}
C {sg13g2_pr/rppd.sym} 320 4400 0 0 {name=R1P21
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 4370 320 4340 {lab=r1p_20}
C {lab_pin.sym} 320 4340 0 1 {name=l57 sig_type=std_logic lab=r1p_20}
N 320 4430 320 4460 {lab=r1p_21}
C {lab_pin.sym} 320 4460 0 1 {name=l58 sig_type=std_logic lab=r1p_21}
C {sg13g2_pr/rppd.sym} 320 4620 0 0 {name=R1P22
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 4590 320 4560 {lab=r1p_21}
C {lab_pin.sym} 320 4560 0 1 {name=l59 sig_type=std_logic lab=r1p_21}
N 320 4650 320 4680 {lab=r1p_22}
C {lab_pin.sym} 320 4680 0 1 {name=l60 sig_type=std_logic lab=r1p_22}
C {sg13g2_pr/rppd.sym} 320 4840 0 0 {name=R1P23
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 4810 320 4780 {lab=r1p_22}
C {lab_pin.sym} 320 4780 0 1 {name=l61 sig_type=std_logic lab=r1p_22}
N 320 4870 320 4900 {lab=r1p_23}
C {lab_pin.sym} 320 4900 0 1 {name=l62 sig_type=std_logic lab=r1p_23}
C {sg13g2_pr/rppd.sym} 320 5060 0 0 {name=R1P24
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 5030 320 5000 {lab=r1p_23}
C {lab_pin.sym} 320 5000 0 1 {name=l63 sig_type=std_logic lab=r1p_23}
N 320 5090 320 5120 {lab=r1p_24}
C {lab_pin.sym} 320 5120 0 1 {name=l64 sig_type=std_logic lab=r1p_24}
C {sg13g2_pr/rppd.sym} 320 5280 0 0 {name=R1P25
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 5250 320 5220 {lab=r1p_24}
C {lab_pin.sym} 320 5220 0 1 {name=l65 sig_type=std_logic lab=r1p_24}
N 320 5310 320 5340 {lab=r1p_25}
C {lab_pin.sym} 320 5340 0 1 {name=l66 sig_type=std_logic lab=r1p_25}
C {sg13g2_pr/rppd.sym} 320 5500 0 0 {name=R1P26
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 5470 320 5440 {lab=r1p_25}
C {lab_pin.sym} 320 5440 0 1 {name=l67 sig_type=std_logic lab=r1p_25}
N 320 5530 320 5560 {lab=r1p_26}
C {lab_pin.sym} 320 5560 0 1 {name=l68 sig_type=std_logic lab=r1p_26}
C {sg13g2_pr/rppd.sym} 320 5720 0 0 {name=R1P27
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 5690 320 5660 {lab=r1p_26}
C {lab_pin.sym} 320 5660 0 1 {name=l69 sig_type=std_logic lab=r1p_26}
N 320 5750 320 5780 {lab=r1p_27}
C {lab_pin.sym} 320 5780 0 1 {name=l70 sig_type=std_logic lab=r1p_27}
C {sg13g2_pr/rppd.sym} 320 5940 0 0 {name=R1P28
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 5910 320 5880 {lab=r1p_27}
C {lab_pin.sym} 320 5880 0 1 {name=l71 sig_type=std_logic lab=r1p_27}
N 320 5970 320 6000 {lab=r1p_28}
C {lab_pin.sym} 320 6000 0 1 {name=l72 sig_type=std_logic lab=r1p_28}
C {sg13g2_pr/rppd.sym} 320 6160 0 0 {name=R1P29
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 6130 320 6100 {lab=r1p_28}
C {lab_pin.sym} 320 6100 0 1 {name=l73 sig_type=std_logic lab=r1p_28}
N 320 6190 320 6220 {lab=r1p_29}
C {lab_pin.sym} 320 6220 0 1 {name=l74 sig_type=std_logic lab=r1p_29}
C {sg13g2_pr/rppd.sym} 320 6380 0 0 {name=R1P30
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 6350 320 6320 {lab=r1p_29}
C {lab_pin.sym} 320 6320 0 1 {name=l75 sig_type=std_logic lab=r1p_29}
N 320 6410 320 6440 {lab=r1p_30}
C {lab_pin.sym} 320 6440 0 1 {name=l76 sig_type=std_logic lab=r1p_30}
C {sg13g2_pr/rppd.sym} 320 6600 0 0 {name=R1P31
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 6570 320 6540 {lab=r1p_30}
C {lab_pin.sym} 320 6540 0 1 {name=l77 sig_type=std_logic lab=r1p_30}
N 320 6630 320 6660 {lab=r1p_31}
C {lab_pin.sym} 320 6660 0 1 {name=l78 sig_type=std_logic lab=r1p_31}
C {sg13g2_pr/rppd.sym} 320 6820 0 0 {name=R1P32
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 6790 320 6760 {lab=r1p_31}
C {lab_pin.sym} 320 6760 0 1 {name=l79 sig_type=std_logic lab=r1p_31}
N 320 6850 320 6880 {lab=r1p_32}
C {lab_pin.sym} 320 6880 0 1 {name=l80 sig_type=std_logic lab=r1p_32}
C {sg13g2_pr/rppd.sym} 320 7040 0 0 {name=R1P33
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 7010 320 6980 {lab=r1p_32}
C {lab_pin.sym} 320 6980 0 1 {name=l81 sig_type=std_logic lab=r1p_32}
N 320 7070 320 7100 {lab=r1p_33}
C {lab_pin.sym} 320 7100 0 1 {name=l82 sig_type=std_logic lab=r1p_33}
C {sg13g2_pr/rppd.sym} 320 7260 0 0 {name=R1P34
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 7230 320 7200 {lab=r1p_33}
C {lab_pin.sym} 320 7200 0 1 {name=l83 sig_type=std_logic lab=r1p_33}
N 320 7290 320 7320 {lab=r1p_34}
C {lab_pin.sym} 320 7320 0 1 {name=l84 sig_type=std_logic lab=r1p_34}
C {sg13g2_pr/rppd.sym} 320 7480 0 0 {name=R1P35
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 7450 320 7420 {lab=r1p_34}
C {lab_pin.sym} 320 7420 0 1 {name=l85 sig_type=std_logic lab=r1p_34}
N 320 7510 320 7540 {lab=r1p_35}
C {lab_pin.sym} 320 7540 0 1 {name=l86 sig_type=std_logic lab=r1p_35}
C {sg13g2_pr/rppd.sym} 320 7700 0 0 {name=R1P36
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 7670 320 7640 {lab=r1p_35}
C {lab_pin.sym} 320 7640 0 1 {name=l87 sig_type=std_logic lab=r1p_35}
N 320 7730 320 7760 {lab=r1p_36}
C {lab_pin.sym} 320 7760 0 1 {name=l88 sig_type=std_logic lab=r1p_36}
C {sg13g2_pr/rppd.sym} 320 7920 0 0 {name=R1P37
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 7890 320 7860 {lab=r1p_36}
C {lab_pin.sym} 320 7860 0 1 {name=l89 sig_type=std_logic lab=r1p_36}
N 320 7950 320 7980 {lab=r1p_37}
C {lab_pin.sym} 320 7980 0 1 {name=l90 sig_type=std_logic lab=r1p_37}
C {sg13g2_pr/rppd.sym} 320 8140 0 0 {name=R1P38
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 8110 320 8080 {lab=r1p_37}
C {lab_pin.sym} 320 8080 0 1 {name=l91 sig_type=std_logic lab=r1p_37}
N 320 8170 320 8200 {lab=SUMP}
C {lab_pin.sym} 320 8200 0 1 {name=l92 sig_type=std_logic lab=SUMP}
C {sg13g2_pr/rppd.sym} 320 8360 0 0 {name=R1N1
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 8330 320 8300 {lab=OUTN}
C {lab_pin.sym} 320 8300 0 1 {name=l93 sig_type=std_logic lab=OUTN}
N 320 8390 320 8420 {lab=r1n_1}
C {lab_pin.sym} 320 8420 0 1 {name=l94 sig_type=std_logic lab=r1n_1}
C {sg13g2_pr/rppd.sym} 320 8580 0 0 {name=R1N2
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 8550 320 8520 {lab=r1n_1}
C {lab_pin.sym} 320 8520 0 1 {name=l95 sig_type=std_logic lab=r1n_1}
N 320 8610 320 8640 {lab=r1n_2}
C {lab_pin.sym} 320 8640 0 1 {name=l96 sig_type=std_logic lab=r1n_2}
C {sg13g2_pr/rppd.sym} 320 8800 0 0 {name=R1N3
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 8770 320 8740 {lab=r1n_2}
C {lab_pin.sym} 320 8740 0 1 {name=l97 sig_type=std_logic lab=r1n_2}
N 320 8830 320 8860 {lab=r1n_3}
C {lab_pin.sym} 320 8860 0 1 {name=l98 sig_type=std_logic lab=r1n_3}
C {sg13g2_pr/rppd.sym} 320 9020 0 0 {name=R1N4
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 8990 320 8960 {lab=r1n_3}
C {lab_pin.sym} 320 8960 0 1 {name=l99 sig_type=std_logic lab=r1n_3}
N 320 9050 320 9080 {lab=r1n_4}
C {lab_pin.sym} 320 9080 0 1 {name=l100 sig_type=std_logic lab=r1n_4}
C {sg13g2_pr/rppd.sym} 320 9240 0 0 {name=R1N5
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 9210 320 9180 {lab=r1n_4}
C {lab_pin.sym} 320 9180 0 1 {name=l101 sig_type=std_logic lab=r1n_4}
N 320 9270 320 9300 {lab=r1n_5}
C {lab_pin.sym} 320 9300 0 1 {name=l102 sig_type=std_logic lab=r1n_5}
C {sg13g2_pr/rppd.sym} 320 9460 0 0 {name=R1N6
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 9430 320 9400 {lab=r1n_5}
C {lab_pin.sym} 320 9400 0 1 {name=l103 sig_type=std_logic lab=r1n_5}
N 320 9490 320 9520 {lab=r1n_6}
C {lab_pin.sym} 320 9520 0 1 {name=l104 sig_type=std_logic lab=r1n_6}
C {sg13g2_pr/rppd.sym} 320 9680 0 0 {name=R1N7
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 9650 320 9620 {lab=r1n_6}
C {lab_pin.sym} 320 9620 0 1 {name=l105 sig_type=std_logic lab=r1n_6}
N 320 9710 320 9740 {lab=r1n_7}
C {lab_pin.sym} 320 9740 0 1 {name=l106 sig_type=std_logic lab=r1n_7}
C {sg13g2_pr/rppd.sym} 320 9900 0 0 {name=R1N8
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 9870 320 9840 {lab=r1n_7}
C {lab_pin.sym} 320 9840 0 1 {name=l107 sig_type=std_logic lab=r1n_7}
N 320 9930 320 9960 {lab=r1n_8}
C {lab_pin.sym} 320 9960 0 1 {name=l108 sig_type=std_logic lab=r1n_8}
C {sg13g2_pr/rppd.sym} 320 10120 0 0 {name=R1N9
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 10090 320 10060 {lab=r1n_8}
C {lab_pin.sym} 320 10060 0 1 {name=l109 sig_type=std_logic lab=r1n_8}
N 320 10150 320 10180 {lab=r1n_9}
C {lab_pin.sym} 320 10180 0 1 {name=l110 sig_type=std_logic lab=r1n_9}
C {sg13g2_pr/rppd.sym} 320 10340 0 0 {name=R1N10
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 10310 320 10280 {lab=r1n_9}
C {lab_pin.sym} 320 10280 0 1 {name=l111 sig_type=std_logic lab=r1n_9}
N 320 10370 320 10400 {lab=r1n_10}
C {lab_pin.sym} 320 10400 0 1 {name=l112 sig_type=std_logic lab=r1n_10}
C {sg13g2_pr/rppd.sym} 320 10560 0 0 {name=R1N11
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 10530 320 10500 {lab=r1n_10}
C {lab_pin.sym} 320 10500 0 1 {name=l113 sig_type=std_logic lab=r1n_10}
N 320 10590 320 10620 {lab=r1n_11}
C {lab_pin.sym} 320 10620 0 1 {name=l114 sig_type=std_logic lab=r1n_11}
C {sg13g2_pr/rppd.sym} 320 10780 0 0 {name=R1N12
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 10750 320 10720 {lab=r1n_11}
C {lab_pin.sym} 320 10720 0 1 {name=l115 sig_type=std_logic lab=r1n_11}
N 320 10810 320 10840 {lab=r1n_12}
C {lab_pin.sym} 320 10840 0 1 {name=l116 sig_type=std_logic lab=r1n_12}
C {sg13g2_pr/rppd.sym} 320 11000 0 0 {name=R1N13
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 10970 320 10940 {lab=r1n_12}
C {lab_pin.sym} 320 10940 0 1 {name=l117 sig_type=std_logic lab=r1n_12}
N 320 11030 320 11060 {lab=r1n_13}
C {lab_pin.sym} 320 11060 0 1 {name=l118 sig_type=std_logic lab=r1n_13}
C {sg13g2_pr/rppd.sym} 320 11220 0 0 {name=R1N14
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 11190 320 11160 {lab=r1n_13}
C {lab_pin.sym} 320 11160 0 1 {name=l119 sig_type=std_logic lab=r1n_13}
N 320 11250 320 11280 {lab=r1n_14}
C {lab_pin.sym} 320 11280 0 1 {name=l120 sig_type=std_logic lab=r1n_14}
C {sg13g2_pr/rppd.sym} 320 11440 0 0 {name=R1N15
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 11410 320 11380 {lab=r1n_14}
C {lab_pin.sym} 320 11380 0 1 {name=l121 sig_type=std_logic lab=r1n_14}
N 320 11470 320 11500 {lab=r1n_15}
C {lab_pin.sym} 320 11500 0 1 {name=l122 sig_type=std_logic lab=r1n_15}
C {sg13g2_pr/rppd.sym} 320 11660 0 0 {name=R1N16
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 11630 320 11600 {lab=r1n_15}
C {lab_pin.sym} 320 11600 0 1 {name=l123 sig_type=std_logic lab=r1n_15}
N 320 11690 320 11720 {lab=r1n_16}
C {lab_pin.sym} 320 11720 0 1 {name=l124 sig_type=std_logic lab=r1n_16}
C {sg13g2_pr/rppd.sym} 320 11880 0 0 {name=R1N17
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 11850 320 11820 {lab=r1n_16}
C {lab_pin.sym} 320 11820 0 1 {name=l125 sig_type=std_logic lab=r1n_16}
N 320 11910 320 11940 {lab=r1n_17}
C {lab_pin.sym} 320 11940 0 1 {name=l126 sig_type=std_logic lab=r1n_17}
C {sg13g2_pr/rppd.sym} 320 12100 0 0 {name=R1N18
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 12070 320 12040 {lab=r1n_17}
C {lab_pin.sym} 320 12040 0 1 {name=l127 sig_type=std_logic lab=r1n_17}
N 320 12130 320 12160 {lab=r1n_18}
C {lab_pin.sym} 320 12160 0 1 {name=l128 sig_type=std_logic lab=r1n_18}
C {sg13g2_pr/rppd.sym} 320 12320 0 0 {name=R1N19
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 12290 320 12260 {lab=r1n_18}
C {lab_pin.sym} 320 12260 0 1 {name=l129 sig_type=std_logic lab=r1n_18}
N 320 12350 320 12380 {lab=r1n_19}
C {lab_pin.sym} 320 12380 0 1 {name=l130 sig_type=std_logic lab=r1n_19}
C {sg13g2_pr/rppd.sym} 320 12540 0 0 {name=R1N20
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 12510 320 12480 {lab=r1n_19}
C {lab_pin.sym} 320 12480 0 1 {name=l131 sig_type=std_logic lab=r1n_19}
N 320 12570 320 12600 {lab=r1n_20}
C {lab_pin.sym} 320 12600 0 1 {name=l132 sig_type=std_logic lab=r1n_20}
C {sg13g2_pr/rppd.sym} 320 12760 0 0 {name=R1N21
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 12730 320 12700 {lab=r1n_20}
C {lab_pin.sym} 320 12700 0 1 {name=l133 sig_type=std_logic lab=r1n_20}
N 320 12790 320 12820 {lab=r1n_21}
C {lab_pin.sym} 320 12820 0 1 {name=l134 sig_type=std_logic lab=r1n_21}
C {sg13g2_pr/rppd.sym} 320 12980 0 0 {name=R1N22
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 12950 320 12920 {lab=r1n_21}
C {lab_pin.sym} 320 12920 0 1 {name=l135 sig_type=std_logic lab=r1n_21}
N 320 13010 320 13040 {lab=r1n_22}
C {lab_pin.sym} 320 13040 0 1 {name=l136 sig_type=std_logic lab=r1n_22}
C {sg13g2_pr/rppd.sym} 320 13200 0 0 {name=R1N23
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 13170 320 13140 {lab=r1n_22}
C {lab_pin.sym} 320 13140 0 1 {name=l137 sig_type=std_logic lab=r1n_22}
N 320 13230 320 13260 {lab=r1n_23}
C {lab_pin.sym} 320 13260 0 1 {name=l138 sig_type=std_logic lab=r1n_23}
C {sg13g2_pr/rppd.sym} 320 13420 0 0 {name=R1N24
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 13390 320 13360 {lab=r1n_23}
C {lab_pin.sym} 320 13360 0 1 {name=l139 sig_type=std_logic lab=r1n_23}
N 320 13450 320 13480 {lab=r1n_24}
C {lab_pin.sym} 320 13480 0 1 {name=l140 sig_type=std_logic lab=r1n_24}
C {sg13g2_pr/rppd.sym} 320 13640 0 0 {name=R1N25
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 13610 320 13580 {lab=r1n_24}
C {lab_pin.sym} 320 13580 0 1 {name=l141 sig_type=std_logic lab=r1n_24}
N 320 13670 320 13700 {lab=r1n_25}
C {lab_pin.sym} 320 13700 0 1 {name=l142 sig_type=std_logic lab=r1n_25}
C {sg13g2_pr/rppd.sym} 320 13860 0 0 {name=R1N26
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 13830 320 13800 {lab=r1n_25}
C {lab_pin.sym} 320 13800 0 1 {name=l143 sig_type=std_logic lab=r1n_25}
N 320 13890 320 13920 {lab=r1n_26}
C {lab_pin.sym} 320 13920 0 1 {name=l144 sig_type=std_logic lab=r1n_26}
C {sg13g2_pr/rppd.sym} 320 14080 0 0 {name=R1N27
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 14050 320 14020 {lab=r1n_26}
C {lab_pin.sym} 320 14020 0 1 {name=l145 sig_type=std_logic lab=r1n_26}
N 320 14110 320 14140 {lab=r1n_27}
C {lab_pin.sym} 320 14140 0 1 {name=l146 sig_type=std_logic lab=r1n_27}
C {sg13g2_pr/rppd.sym} 320 14300 0 0 {name=R1N28
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 14270 320 14240 {lab=r1n_27}
C {lab_pin.sym} 320 14240 0 1 {name=l147 sig_type=std_logic lab=r1n_27}
N 320 14330 320 14360 {lab=r1n_28}
C {lab_pin.sym} 320 14360 0 1 {name=l148 sig_type=std_logic lab=r1n_28}
C {sg13g2_pr/rppd.sym} 320 14520 0 0 {name=R1N29
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 14490 320 14460 {lab=r1n_28}
C {lab_pin.sym} 320 14460 0 1 {name=l149 sig_type=std_logic lab=r1n_28}
N 320 14550 320 14580 {lab=r1n_29}
C {lab_pin.sym} 320 14580 0 1 {name=l150 sig_type=std_logic lab=r1n_29}
C {sg13g2_pr/rppd.sym} 320 14740 0 0 {name=R1N30
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 14710 320 14680 {lab=r1n_29}
C {lab_pin.sym} 320 14680 0 1 {name=l151 sig_type=std_logic lab=r1n_29}
N 320 14770 320 14800 {lab=r1n_30}
C {lab_pin.sym} 320 14800 0 1 {name=l152 sig_type=std_logic lab=r1n_30}
C {sg13g2_pr/rppd.sym} 320 14960 0 0 {name=R1N31
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 14930 320 14900 {lab=r1n_30}
C {lab_pin.sym} 320 14900 0 1 {name=l153 sig_type=std_logic lab=r1n_30}
N 320 14990 320 15020 {lab=r1n_31}
C {lab_pin.sym} 320 15020 0 1 {name=l154 sig_type=std_logic lab=r1n_31}
C {sg13g2_pr/rppd.sym} 320 15180 0 0 {name=R1N32
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 15150 320 15120 {lab=r1n_31}
C {lab_pin.sym} 320 15120 0 1 {name=l155 sig_type=std_logic lab=r1n_31}
N 320 15210 320 15240 {lab=r1n_32}
C {lab_pin.sym} 320 15240 0 1 {name=l156 sig_type=std_logic lab=r1n_32}
C {sg13g2_pr/rppd.sym} 320 15400 0 0 {name=R1N33
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 15370 320 15340 {lab=r1n_32}
C {lab_pin.sym} 320 15340 0 1 {name=l157 sig_type=std_logic lab=r1n_32}
N 320 15430 320 15460 {lab=r1n_33}
C {lab_pin.sym} 320 15460 0 1 {name=l158 sig_type=std_logic lab=r1n_33}
C {sg13g2_pr/rppd.sym} 320 15620 0 0 {name=R1N34
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 15590 320 15560 {lab=r1n_33}
C {lab_pin.sym} 320 15560 0 1 {name=l159 sig_type=std_logic lab=r1n_33}
N 320 15650 320 15680 {lab=r1n_34}
C {lab_pin.sym} 320 15680 0 1 {name=l160 sig_type=std_logic lab=r1n_34}
C {sg13g2_pr/rppd.sym} 320 15840 0 0 {name=R1N35
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 15810 320 15780 {lab=r1n_34}
C {lab_pin.sym} 320 15780 0 1 {name=l161 sig_type=std_logic lab=r1n_34}
N 320 15870 320 15900 {lab=r1n_35}
C {lab_pin.sym} 320 15900 0 1 {name=l162 sig_type=std_logic lab=r1n_35}
C {sg13g2_pr/rppd.sym} 320 16060 0 0 {name=R1N36
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 16030 320 16000 {lab=r1n_35}
C {lab_pin.sym} 320 16000 0 1 {name=l163 sig_type=std_logic lab=r1n_35}
N 320 16090 320 16120 {lab=r1n_36}
C {lab_pin.sym} 320 16120 0 1 {name=l164 sig_type=std_logic lab=r1n_36}
C {sg13g2_pr/rppd.sym} 320 16280 0 0 {name=R1N37
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 16250 320 16220 {lab=r1n_36}
C {lab_pin.sym} 320 16220 0 1 {name=l165 sig_type=std_logic lab=r1n_36}
N 320 16310 320 16340 {lab=r1n_37}
C {lab_pin.sym} 320 16340 0 1 {name=l166 sig_type=std_logic lab=r1n_37}
C {sg13g2_pr/rppd.sym} 320 16500 0 0 {name=R1N38
w=0.5e-6
l=97.515e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 16470 320 16440 {lab=r1n_37}
C {lab_pin.sym} 320 16440 0 1 {name=l167 sig_type=std_logic lab=r1n_37}
N 320 16530 320 16560 {lab=SUMN}
C {lab_pin.sym} 320 16560 0 1 {name=l168 sig_type=std_logic lab=SUMN}
T {r3} 600 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R3P1
w=0.5e-6
l=87.475e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 640 -30 640 -60 {lab=OUTP}
C {lab_pin.sym} 640 -60 0 1 {name=l169 sig_type=std_logic lab=OUTP}
N 640 30 640 60 {lab=r3p_1}
C {lab_pin.sym} 640 60 0 1 {name=l170 sig_type=std_logic lab=r3p_1}
C {sg13g2_pr/rppd.sym} 640 220 0 0 {name=R3P2
w=0.5e-6
l=87.475e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 640 190 640 160 {lab=r3p_1}
C {lab_pin.sym} 640 160 0 1 {name=l171 sig_type=std_logic lab=r3p_1}
N 640 250 640 280 {lab=r3p_2}
C {lab_pin.sym} 640 280 0 1 {name=l172 sig_type=std_logic lab=r3p_2}
C {sg13g2_pr/rppd.sym} 640 440 0 0 {name=R3P3
w=0.5e-6
l=87.475e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 640 410 640 380 {lab=r3p_2}
C {lab_pin.sym} 640 380 0 1 {name=l173 sig_type=std_logic lab=r3p_2}
N 640 470 640 500 {lab=r3p_3}
C {lab_pin.sym} 640 500 0 1 {name=l174 sig_type=std_logic lab=r3p_3}
C {sg13g2_pr/rppd.sym} 640 660 0 0 {name=R3P4
w=0.5e-6
l=87.475e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 640 630 640 600 {lab=r3p_3}
C {lab_pin.sym} 640 600 0 1 {name=l175 sig_type=std_logic lab=r3p_3}
N 640 690 640 720 {lab=mp}
C {lab_pin.sym} 640 720 0 1 {name=l176 sig_type=std_logic lab=mp}
C {sg13g2_pr/rppd.sym} 640 880 0 0 {name=R3N1
w=0.5e-6
l=87.475e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 640 850 640 820 {lab=OUTN}
C {lab_pin.sym} 640 820 0 1 {name=l177 sig_type=std_logic lab=OUTN}
N 640 910 640 940 {lab=r3n_1}
C {lab_pin.sym} 640 940 0 1 {name=l178 sig_type=std_logic lab=r3n_1}
C {sg13g2_pr/rppd.sym} 640 1100 0 0 {name=R3N2
w=0.5e-6
l=87.475e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 640 1070 640 1040 {lab=r3n_1}
C {lab_pin.sym} 640 1040 0 1 {name=l179 sig_type=std_logic lab=r3n_1}
N 640 1130 640 1160 {lab=r3n_2}
C {lab_pin.sym} 640 1160 0 1 {name=l180 sig_type=std_logic lab=r3n_2}
C {sg13g2_pr/rppd.sym} 640 1320 0 0 {name=R3N3
w=0.5e-6
l=87.475e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 640 1290 640 1260 {lab=r3n_2}
C {lab_pin.sym} 640 1260 0 1 {name=l181 sig_type=std_logic lab=r3n_2}
N 640 1350 640 1380 {lab=r3n_3}
C {lab_pin.sym} 640 1380 0 1 {name=l182 sig_type=std_logic lab=r3n_3}
C {sg13g2_pr/rppd.sym} 640 1540 0 0 {name=R3N4
w=0.5e-6
l=87.475e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 640 1510 640 1480 {lab=r3n_3}
C {lab_pin.sym} 640 1480 0 1 {name=l183 sig_type=std_logic lab=r3n_3}
N 640 1570 640 1600 {lab=mn}
C {lab_pin.sym} 640 1600 0 1 {name=l184 sig_type=std_logic lab=mn}
T {c1} 920 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C1P
model=cap_cmim
w=19.57e-6
l=20.15e-6
m=22
spiceprefix=X
}
N 960 -30 960 -60 {lab=SUMP}
C {lab_pin.sym} 960 -60 0 1 {name=l185 sig_type=std_logic lab=SUMP}
N 960 30 960 60 {lab=OUTP}
C {lab_pin.sym} 960 60 0 1 {name=l186 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 960 220 0 0 {name=C1TP
model=cap_cmim
w=16.71e-6
l=17.545e-6
m=1
spiceprefix=X
}
N 960 190 960 160 {lab=SUMP}
C {lab_pin.sym} 960 160 0 1 {name=l187 sig_type=std_logic lab=SUMP}
N 960 250 960 280 {lab=OUTP}
C {lab_pin.sym} 960 280 0 1 {name=l188 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 960 440 0 0 {name=C1N
model=cap_cmim
w=19.57e-6
l=20.15e-6
m=22
spiceprefix=X
}
N 960 410 960 380 {lab=SUMN}
C {lab_pin.sym} 960 380 0 1 {name=l189 sig_type=std_logic lab=SUMN}
N 960 470 960 500 {lab=OUTN}
C {lab_pin.sym} 960 500 0 1 {name=l190 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 960 660 0 0 {name=C1TN
model=cap_cmim
w=16.71e-6
l=17.545e-6
m=1
spiceprefix=X
}
N 960 630 960 600 {lab=SUMN}
C {lab_pin.sym} 960 600 0 1 {name=l191 sig_type=std_logic lab=SUMN}
N 960 690 960 720 {lab=OUTN}
C {lab_pin.sym} 960 720 0 1 {name=l192 sig_type=std_logic lab=OUTN}
T {c2} 1240 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=C2P
model=cap_cmim
w=19.57e-6
l=20.15e-6
m=25
spiceprefix=X
}
N 1280 -30 1280 -60 {lab=SUMN}
C {lab_pin.sym} 1280 -60 0 1 {name=l193 sig_type=std_logic lab=SUMN}
N 1280 30 1280 60 {lab=mp}
C {lab_pin.sym} 1280 60 0 1 {name=l194 sig_type=std_logic lab=mp}
C {sg13g2_pr/cap_cmim.sym} 1280 220 0 0 {name=C2N
model=cap_cmim
w=19.57e-6
l=20.15e-6
m=25
spiceprefix=X
}
N 1280 190 1280 160 {lab=SUMP}
C {lab_pin.sym} 1280 160 0 1 {name=l195 sig_type=std_logic lab=SUMP}
N 1280 250 1280 280 {lab=mn}
C {lab_pin.sym} 1280 280 0 1 {name=l196 sig_type=std_logic lab=mn}
