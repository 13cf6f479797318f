v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched capacitor bank} 0 -120 0 0 0.6 0.6 {}
C {iopin.sym} 80 0 0 0 {name=p1 lab=tp}
C {iopin.sym} 80 30 0 0 {name=p2 lab=tn}
C {ipin.sym} 80 60 0 0 {name=p3 lab=f0}
C {ipin.sym} 80 90 0 0 {name=p4 lab=f1}
C {ipin.sym} 80 120 0 0 {name=p5 lab=f2}
C {ipin.sym} 80 150 0 0 {name=p6 lab=f3}
C {ipin.sym} 80 180 0 0 {name=p7 lab=f4}
C {ipin.sym} 80 210 0 0 {name=p8 lab=f5}
C {iopin.sym} 80 240 0 0 {name=p9 lab=vdd}
C {iopin.sym} 80 270 0 0 {name=p10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 80 0 0 {name=CF1
w=34.7u
l=34.7u
m=1
model=cap_cmim
spiceprefix=X
}
N 480 50 480 30 {lab=tp}
C {lab_pin.sym} 480 30 0 1 {name=l1 sig_type=std_logic lab=tp}
N 480 110 480 130 {lab=tn}
C {lab_pin.sym} 480 130 0 1 {name=l2 sig_type=std_logic lab=tn}
T {fixed MIM, half on each side
sets the top of the range} 420 158 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 80 0 0 {name=CF2
w=34.7u
l=34.7u
m=1
model=cap_cmim
spiceprefix=X
}
N 820 50 820 30 {lab=tn}
C {lab_pin.sym} 820 30 0 1 {name=l1a sig_type=std_logic lab=tn}
N 820 110 820 130 {lab=tp}
C {lab_pin.sym} 820 130 0 1 {name=l2a sig_type=std_logic lab=tp}
T {anti-parallel half, so each node
carries one bottom plate} 760 158 0 0 0.2 0.2 {}
T {bit 0, 1 units} 180 320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 480 330 0 0 {name=CA0
w=6.54u
l=6.54u
m=1
model=cap_cmim
spiceprefix=X
}
N 480 300 480 280 {lab=tp}
C {lab_pin.sym} 480 280 0 1 {name=l3 sig_type=std_logic lab=tp}
N 480 360 480 380 {lab=x0}
C {lab_pin.sym} 480 380 0 1 {name=l4 sig_type=std_logic lab=x0}
T {6.54 um unit, the LSB
about 54 fF per node} 420 408 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 330 0 0 {name=CB0
w=6.54u
l=6.54u
m=1
model=cap_cmim
spiceprefix=X
}
N 820 300 820 280 {lab=tn}
C {lab_pin.sym} 820 280 0 1 {name=l5 sig_type=std_logic lab=tn}
N 820 360 820 380 {lab=y0}
C {lab_pin.sym} 820 380 0 1 {name=l6 sig_type=std_logic lab=y0}
T {6.54 um unit, the LSB
about 54 fF per node} 760 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 330 0 0 {name=SW0
w=5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 300 1180 280 {lab=x0}
C {lab_pin.sym} 1180 280 0 1 {name=l7 sig_type=std_logic lab=x0}
C {lab_pin.sym} 1140 330 0 0 {name=l8 sig_type=std_logic lab=f0}
N 1180 360 1180 380 {lab=y0}
C {lab_pin.sym} 1180 380 0 1 {name=l9 sig_type=std_logic lab=y0}
N 1180 330 1240 330 {lab=vss}
C {lab_pin.sym} 1240 330 0 1 {name=l10 sig_type=std_logic lab=vss}
T {5 um switch, about 140 ohm
switch Q above 40, one finger} 1100 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 330 0 0 {name=UA0
w=0.15u
l=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 360 1520 380 {lab=x0}
C {lab_pin.sym} 1520 380 0 1 {name=l11 sig_type=std_logic lab=x0}
C {lab_pin.sym} 1480 330 0 0 {name=l12 sig_type=std_logic lab=f0}
N 1520 300 1520 280 {lab=vdd}
C {lab_pin.sym} 1520 280 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 1520 330 1580 330 {lab=vdd}
C {lab_pin.sym} 1580 330 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {weak long pull-up
holds the off plate at vdd} 1440 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 330 0 0 {name=UB0
w=0.15u
l=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1860 360 1860 380 {lab=y0}
C {lab_pin.sym} 1860 380 0 1 {name=l15 sig_type=std_logic lab=y0}
C {lab_pin.sym} 1820 330 0 0 {name=l16 sig_type=std_logic lab=f0}
N 1860 300 1860 280 {lab=vdd}
C {lab_pin.sym} 1860 280 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 1860 330 1920 330 {lab=vdd}
C {lab_pin.sym} 1920 330 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {weak long pull-up
holds the off plate at vdd} 1780 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 330 0 0 {name=DA0
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2200 300 2200 280 {lab=x0}
C {lab_pin.sym} 2200 280 0 1 {name=l19 sig_type=std_logic lab=x0}
C {lab_pin.sym} 2160 330 0 0 {name=l20 sig_type=std_logic lab=f0}
N 2200 360 2200 380 {lab=vss}
C {lab_pin.sym} 2200 380 0 1 {name=l21 sig_type=std_logic lab=vss}
N 2200 330 2260 330 {lab=vss}
C {lab_pin.sym} 2260 330 0 1 {name=l22 sig_type=std_logic lab=vss}
T {minimum pull-down
grounds the on plate} 2120 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 330 0 0 {name=DB0
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2540 300 2540 280 {lab=y0}
C {lab_pin.sym} 2540 280 0 1 {name=l23 sig_type=std_logic lab=y0}
C {lab_pin.sym} 2500 330 0 0 {name=l24 sig_type=std_logic lab=f0}
N 2540 360 2540 380 {lab=vss}
C {lab_pin.sym} 2540 380 0 1 {name=l25 sig_type=std_logic lab=vss}
N 2540 330 2600 330 {lab=vss}
C {lab_pin.sym} 2600 330 0 1 {name=l26 sig_type=std_logic lab=vss}
T {minimum pull-down
grounds the on plate} 2460 408 0 0 0.2 0.2 {}
T {bit 1, 2 units} 180 570 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 480 580 0 0 {name=CA1
w=6.455u
l=6.455u
m=2
model=cap_cmim
spiceprefix=X
}
N 480 550 480 530 {lab=tp}
C {lab_pin.sym} 480 530 0 1 {name=l27 sig_type=std_logic lab=tp}
N 480 610 480 630 {lab=x1}
C {lab_pin.sym} 480 630 0 1 {name=l28 sig_type=std_logic lab=x1}
T {6.455 um unit, 2 % under scale
for wiring that does not scale} 420 658 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 580 0 0 {name=CB1
w=6.455u
l=6.455u
m=2
model=cap_cmim
spiceprefix=X
}
N 820 550 820 530 {lab=tn}
C {lab_pin.sym} 820 530 0 1 {name=l29 sig_type=std_logic lab=tn}
N 820 610 820 630 {lab=y1}
C {lab_pin.sym} 820 630 0 1 {name=l30 sig_type=std_logic lab=y1}
T {6.455 um unit, 2 % under scale
for wiring that does not scale} 760 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 580 0 0 {name=SW1
w=5u
l=0.13u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 550 1180 530 {lab=x1}
C {lab_pin.sym} 1180 530 0 1 {name=l31 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1140 580 0 0 {name=l32 sig_type=std_logic lab=f1}
N 1180 610 1180 630 {lab=y1}
C {lab_pin.sym} 1180 630 0 1 {name=l33 sig_type=std_logic lab=y1}
N 1180 580 1240 580 {lab=vss}
C {lab_pin.sym} 1240 580 0 1 {name=l34 sig_type=std_logic lab=vss}
T {5 um switch, about 140 ohm
switch Q above 40, one finger} 1100 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 580 0 0 {name=UA1
w=0.15u
l=4u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 610 1520 630 {lab=x1}
C {lab_pin.sym} 1520 630 0 1 {name=l35 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1480 580 0 0 {name=l36 sig_type=std_logic lab=f1}
N 1520 550 1520 530 {lab=vdd}
C {lab_pin.sym} 1520 530 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 1520 580 1580 580 {lab=vdd}
C {lab_pin.sym} 1580 580 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {weak long pull-up
holds the off plate at vdd} 1440 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 580 0 0 {name=UB1
w=0.15u
l=4u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
N 1860 610 1860 630 {lab=y1}
C {lab_pin.sym} 1860 630 0 1 {name=l39 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1820 580 0 0 {name=l40 sig_type=std_logic lab=f1}
N 1860 550 1860 530 {lab=vdd}
C {lab_pin.sym} 1860 530 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 1860 580 1920 580 {lab=vdd}
C {lab_pin.sym} 1920 580 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {weak long pull-up
holds the off plate at vdd} 1780 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 580 0 0 {name=DA1
w=0.15u
l=0.13u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
N 2200 550 2200 530 {lab=x1}
C {lab_pin.sym} 2200 530 0 1 {name=l43 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2160 580 0 0 {name=l44 sig_type=std_logic lab=f1}
N 2200 610 2200 630 {lab=vss}
C {lab_pin.sym} 2200 630 0 1 {name=l45 sig_type=std_logic lab=vss}
N 2200 580 2260 580 {lab=vss}
C {lab_pin.sym} 2260 580 0 1 {name=l46 sig_type=std_logic lab=vss}
T {minimum pull-down
grounds the on plate} 2120 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 580 0 0 {name=DB1
w=0.15u
l=0.13u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
N 2540 550 2540 530 {lab=y1}
C {lab_pin.sym} 2540 530 0 1 {name=l47 sig_type=std_logic lab=y1}
C {lab_pin.sym} 2500 580 0 0 {name=l48 sig_type=std_logic lab=f1}
N 2540 610 2540 630 {lab=vss}
C {lab_pin.sym} 2540 630 0 1 {name=l49 sig_type=std_logic lab=vss}
N 2540 580 2600 580 {lab=vss}
C {lab_pin.sym} 2600 580 0 1 {name=l50 sig_type=std_logic lab=vss}
T {minimum pull-down
grounds the on plate} 2460 658 0 0 0.2 0.2 {}
T {bit 2, 4 units} 180 820 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 480 830 0 0 {name=CA2
w=6.415u
l=6.415u
m=4
model=cap_cmim
spiceprefix=X
}
N 480 800 480 780 {lab=tp}
C {lab_pin.sym} 480 780 0 1 {name=l51 sig_type=std_logic lab=tp}
N 480 860 480 880 {lab=x2}
C {lab_pin.sym} 480 880 0 1 {name=l52 sig_type=std_logic lab=x2}
T {6.415 um unit, 3 % under scale
for wiring that does not scale} 420 908 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 830 0 0 {name=CB2
w=6.415u
l=6.415u
m=4
model=cap_cmim
spiceprefix=X
}
N 820 800 820 780 {lab=tn}
C {lab_pin.sym} 820 780 0 1 {name=l53 sig_type=std_logic lab=tn}
N 820 860 820 880 {lab=y2}
C {lab_pin.sym} 820 880 0 1 {name=l54 sig_type=std_logic lab=y2}
T {6.415 um unit, 3 % under scale
for wiring that does not scale} 760 908 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 830 0 0 {name=SW2
w=5u
l=0.13u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 800 1180 780 {lab=x2}
C {lab_pin.sym} 1180 780 0 1 {name=l55 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1140 830 0 0 {name=l56 sig_type=std_logic lab=f2}
N 1180 860 1180 880 {lab=y2}
C {lab_pin.sym} 1180 880 0 1 {name=l57 sig_type=std_logic lab=y2}
N 1180 830 1240 830 {lab=vss}
C {lab_pin.sym} 1240 830 0 1 {name=l58 sig_type=std_logic lab=vss}
T {5 um switch, about 140 ohm
switch Q above 40, one finger} 1100 908 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 830 0 0 {name=UA2
w=0.15u
l=4u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 860 1520 880 {lab=x2}
C {lab_pin.sym} 1520 880 0 1 {name=l59 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1480 830 0 0 {name=l60 sig_type=std_logic lab=f2}
N 1520 800 1520 780 {lab=vdd}
C {lab_pin.sym} 1520 780 0 1 {name=l61 sig_type=std_logic lab=vdd}
N 1520 830 1580 830 {lab=vdd}
C {lab_pin.sym} 1580 830 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {weak long pull-up
holds the off plate at vdd} 1440 908 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 830 0 0 {name=UB2
w=0.15u
l=4u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
N 1860 860 1860 880 {lab=y2}
C {lab_pin.sym} 1860 880 0 1 {name=l63 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1820 830 0 0 {name=l64 sig_type=std_logic lab=f2}
N 1860 800 1860 780 {lab=vdd}
C {lab_pin.sym} 1860 780 0 1 {name=l65 sig_type=std_logic lab=vdd}
N 1860 830 1920 830 {lab=vdd}
C {lab_pin.sym} 1920 830 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {weak long pull-up
holds the off plate at vdd} 1780 908 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 830 0 0 {name=DA2
w=0.15u
l=0.13u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
N 2200 800 2200 780 {lab=x2}
C {lab_pin.sym} 2200 780 0 1 {name=l67 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2160 830 0 0 {name=l68 sig_type=std_logic lab=f2}
N 2200 860 2200 880 {lab=vss}
C {lab_pin.sym} 2200 880 0 1 {name=l69 sig_type=std_logic lab=vss}
N 2200 830 2260 830 {lab=vss}
C {lab_pin.sym} 2260 830 0 1 {name=l70 sig_type=std_logic lab=vss}
T {minimum pull-down
grounds the on plate} 2120 908 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 830 0 0 {name=DB2
w=0.15u
l=0.13u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
N 2540 800 2540 780 {lab=y2}
C {lab_pin.sym} 2540 780 0 1 {name=l71 sig_type=std_logic lab=y2}
C {lab_pin.sym} 2500 830 0 0 {name=l72 sig_type=std_logic lab=f2}
N 2540 860 2540 880 {lab=vss}
C {lab_pin.sym} 2540 880 0 1 {name=l73 sig_type=std_logic lab=vss}
N 2540 830 2600 830 {lab=vss}
C {lab_pin.sym} 2600 830 0 1 {name=l74 sig_type=std_logic lab=vss}
T {minimum pull-down
grounds the on plate} 2460 908 0 0 0.2 0.2 {}
T {bit 3, 8 units} 180 1070 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 480 1080 0 0 {name=CA3
w=6.365u
l=6.365u
m=8
model=cap_cmim
spiceprefix=X
}
N 480 1050 480 1030 {lab=tp}
C {lab_pin.sym} 480 1030 0 1 {name=l75 sig_type=std_logic lab=tp}
N 480 1110 480 1130 {lab=x3}
C {lab_pin.sym} 480 1130 0 1 {name=l76 sig_type=std_logic lab=x3}
T {6.365 um unit, 4 % under scale
for wiring that does not scale} 420 1158 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 1080 0 0 {name=CB3
w=6.365u
l=6.365u
m=8
model=cap_cmim
spiceprefix=X
}
N 820 1050 820 1030 {lab=tn}
C {lab_pin.sym} 820 1030 0 1 {name=l77 sig_type=std_logic lab=tn}
N 820 1110 820 1130 {lab=y3}
C {lab_pin.sym} 820 1130 0 1 {name=l78 sig_type=std_logic lab=y3}
T {6.365 um unit, 4 % under scale
for wiring that does not scale} 760 1158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1080 0 0 {name=SW3
w=5u
l=0.13u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 1050 1180 1030 {lab=x3}
C {lab_pin.sym} 1180 1030 0 1 {name=l79 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1140 1080 0 0 {name=l80 sig_type=std_logic lab=f3}
N 1180 1110 1180 1130 {lab=y3}
C {lab_pin.sym} 1180 1130 0 1 {name=l81 sig_type=std_logic lab=y3}
N 1180 1080 1240 1080 {lab=vss}
C {lab_pin.sym} 1240 1080 0 1 {name=l82 sig_type=std_logic lab=vss}
T {5 um switch, about 140 ohm
switch Q above 40, one finger} 1100 1158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1080 0 0 {name=UA3
w=0.15u
l=4u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 1110 1520 1130 {lab=x3}
C {lab_pin.sym} 1520 1130 0 1 {name=l83 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1480 1080 0 0 {name=l84 sig_type=std_logic lab=f3}
N 1520 1050 1520 1030 {lab=vdd}
C {lab_pin.sym} 1520 1030 0 1 {name=l85 sig_type=std_logic lab=vdd}
N 1520 1080 1580 1080 {lab=vdd}
C {lab_pin.sym} 1580 1080 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {weak long pull-up
holds the off plate at vdd} 1440 1158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1080 0 0 {name=UB3
w=0.15u
l=4u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
N 1860 1110 1860 1130 {lab=y3}
C {lab_pin.sym} 1860 1130 0 1 {name=l87 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1820 1080 0 0 {name=l88 sig_type=std_logic lab=f3}
N 1860 1050 1860 1030 {lab=vdd}
C {lab_pin.sym} 1860 1030 0 1 {name=l89 sig_type=std_logic lab=vdd}
N 1860 1080 1920 1080 {lab=vdd}
C {lab_pin.sym} 1920 1080 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {weak long pull-up
holds the off plate at vdd} 1780 1158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 1080 0 0 {name=DA3
w=0.15u
l=0.13u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
N 2200 1050 2200 1030 {lab=x3}
C {lab_pin.sym} 2200 1030 0 1 {name=l91 sig_type=std_logic lab=x3}
C {lab_pin.sym} 2160 1080 0 0 {name=l92 sig_type=std_logic lab=f3}
N 2200 1110 2200 1130 {lab=vss}
C {lab_pin.sym} 2200 1130 0 1 {name=l93 sig_type=std_logic lab=vss}
N 2200 1080 2260 1080 {lab=vss}
C {lab_pin.sym} 2260 1080 0 1 {name=l94 sig_type=std_logic lab=vss}
T {minimum pull-down
grounds the on plate} 2120 1158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1080 0 0 {name=DB3
w=0.15u
l=0.13u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
N 2540 1050 2540 1030 {lab=y3}
C {lab_pin.sym} 2540 1030 0 1 {name=l95 sig_type=std_logic lab=y3}
C {lab_pin.sym} 2500 1080 0 0 {name=l96 sig_type=std_logic lab=f3}
N 2540 1110 2540 1130 {lab=vss}
C {lab_pin.sym} 2540 1130 0 1 {name=l97 sig_type=std_logic lab=vss}
N 2540 1080 2600 1080 {lab=vss}
C {lab_pin.sym} 2600 1080 0 1 {name=l98 sig_type=std_logic lab=vss}
T {minimum pull-down
grounds the on plate} 2460 1158 0 0 0.2 0.2 {}
T {bit 4, 16 units} 180 1320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 480 1330 0 0 {name=CA4
w=6.36u
l=6.36u
m=16
model=cap_cmim
spiceprefix=X
}
N 480 1300 480 1280 {lab=tp}
C {lab_pin.sym} 480 1280 0 1 {name=l99 sig_type=std_logic lab=tp}
N 480 1360 480 1380 {lab=x4}
C {lab_pin.sym} 480 1380 0 1 {name=l100 sig_type=std_logic lab=x4}
T {6.36 um unit, 4 % under scale
for wiring that does not scale} 420 1408 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 1330 0 0 {name=CB4
w=6.36u
l=6.36u
m=16
model=cap_cmim
spiceprefix=X
}
N 820 1300 820 1280 {lab=tn}
C {lab_pin.sym} 820 1280 0 1 {name=l101 sig_type=std_logic lab=tn}
N 820 1360 820 1380 {lab=y4}
C {lab_pin.sym} 820 1380 0 1 {name=l102 sig_type=std_logic lab=y4}
T {6.36 um unit, 4 % under scale
for wiring that does not scale} 760 1408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1330 0 0 {name=SW4
w=5u
l=0.13u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 1300 1180 1280 {lab=x4}
C {lab_pin.sym} 1180 1280 0 1 {name=l103 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1140 1330 0 0 {name=l104 sig_type=std_logic lab=f4}
N 1180 1360 1180 1380 {lab=y4}
C {lab_pin.sym} 1180 1380 0 1 {name=l105 sig_type=std_logic lab=y4}
N 1180 1330 1240 1330 {lab=vss}
C {lab_pin.sym} 1240 1330 0 1 {name=l106 sig_type=std_logic lab=vss}
T {5 um switch, about 140 ohm
switch Q above 40, one finger} 1100 1408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1330 0 0 {name=UA4
w=0.15u
l=4u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 1360 1520 1380 {lab=x4}
C {lab_pin.sym} 1520 1380 0 1 {name=l107 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1480 1330 0 0 {name=l108 sig_type=std_logic lab=f4}
N 1520 1300 1520 1280 {lab=vdd}
C {lab_pin.sym} 1520 1280 0 1 {name=l109 sig_type=std_logic lab=vdd}
N 1520 1330 1580 1330 {lab=vdd}
C {lab_pin.sym} 1580 1330 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {weak long pull-up
holds the off plate at vdd} 1440 1408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1330 0 0 {name=UB4
w=0.15u
l=4u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
N 1860 1360 1860 1380 {lab=y4}
C {lab_pin.sym} 1860 1380 0 1 {name=l111 sig_type=std_logic lab=y4}
C {lab_pin.sym} 1820 1330 0 0 {name=l112 sig_type=std_logic lab=f4}
N 1860 1300 1860 1280 {lab=vdd}
C {lab_pin.sym} 1860 1280 0 1 {name=l113 sig_type=std_logic lab=vdd}
N 1860 1330 1920 1330 {lab=vdd}
C {lab_pin.sym} 1920 1330 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {weak long pull-up
holds the off plate at vdd} 1780 1408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 1330 0 0 {name=DA4
w=0.15u
l=0.13u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
N 2200 1300 2200 1280 {lab=x4}
C {lab_pin.sym} 2200 1280 0 1 {name=l115 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2160 1330 0 0 {name=l116 sig_type=std_logic lab=f4}
N 2200 1360 2200 1380 {lab=vss}
C {lab_pin.sym} 2200 1380 0 1 {name=l117 sig_type=std_logic lab=vss}
N 2200 1330 2260 1330 {lab=vss}
C {lab_pin.sym} 2260 1330 0 1 {name=l118 sig_type=std_logic lab=vss}
T {minimum pull-down
grounds the on plate} 2120 1408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1330 0 0 {name=DB4
w=0.15u
l=0.13u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
N 2540 1300 2540 1280 {lab=y4}
C {lab_pin.sym} 2540 1280 0 1 {name=l119 sig_type=std_logic lab=y4}
C {lab_pin.sym} 2500 1330 0 0 {name=l120 sig_type=std_logic lab=f4}
N 2540 1360 2540 1380 {lab=vss}
C {lab_pin.sym} 2540 1380 0 1 {name=l121 sig_type=std_logic lab=vss}
N 2540 1330 2600 1330 {lab=vss}
C {lab_pin.sym} 2600 1330 0 1 {name=l122 sig_type=std_logic lab=vss}
T {minimum pull-down
grounds the on plate} 2460 1408 0 0 0.2 0.2 {}
T {bit 5, 32 units} 180 1570 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 480 1580 0 0 {name=CA5
w=6.37u
l=6.37u
m=32
model=cap_cmim
spiceprefix=X
}
N 480 1550 480 1530 {lab=tp}
C {lab_pin.sym} 480 1530 0 1 {name=l123 sig_type=std_logic lab=tp}
N 480 1610 480 1630 {lab=x5}
C {lab_pin.sym} 480 1630 0 1 {name=l124 sig_type=std_logic lab=x5}
T {6.37 um unit, 4 % under scale
for wiring that does not scale} 420 1658 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 1580 0 0 {name=CB5
w=6.37u
l=6.37u
m=32
model=cap_cmim
spiceprefix=X
}
N 820 1550 820 1530 {lab=tn}
C {lab_pin.sym} 820 1530 0 1 {name=l125 sig_type=std_logic lab=tn}
N 820 1610 820 1630 {lab=y5}
C {lab_pin.sym} 820 1630 0 1 {name=l126 sig_type=std_logic lab=y5}
T {6.37 um unit, 4 % under scale
for wiring that does not scale} 760 1658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1580 0 0 {name=SW5
w=5u
l=0.13u
ng=1
m=32
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 1550 1180 1530 {lab=x5}
C {lab_pin.sym} 1180 1530 0 1 {name=l127 sig_type=std_logic lab=x5}
C {lab_pin.sym} 1140 1580 0 0 {name=l128 sig_type=std_logic lab=f5}
N 1180 1610 1180 1630 {lab=y5}
C {lab_pin.sym} 1180 1630 0 1 {name=l129 sig_type=std_logic lab=y5}
N 1180 1580 1240 1580 {lab=vss}
C {lab_pin.sym} 1240 1580 0 1 {name=l130 sig_type=std_logic lab=vss}
T {5 um switch, about 140 ohm
switch Q above 40, one finger} 1100 1658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1580 0 0 {name=UA5
w=0.15u
l=4u
ng=1
m=32
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 1610 1520 1630 {lab=x5}
C {lab_pin.sym} 1520 1630 0 1 {name=l131 sig_type=std_logic lab=x5}
C {lab_pin.sym} 1480 1580 0 0 {name=l132 sig_type=std_logic lab=f5}
N 1520 1550 1520 1530 {lab=vdd}
C {lab_pin.sym} 1520 1530 0 1 {name=l133 sig_type=std_logic lab=vdd}
N 1520 1580 1580 1580 {lab=vdd}
C {lab_pin.sym} 1580 1580 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {weak long pull-up
holds the off plate at vdd} 1440 1658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1580 0 0 {name=UB5
w=0.15u
l=4u
ng=1
m=32
model=sg13_lv_pmos
spiceprefix=X
}
N 1860 1610 1860 1630 {lab=y5}
C {lab_pin.sym} 1860 1630 0 1 {name=l135 sig_type=std_logic lab=y5}
C {lab_pin.sym} 1820 1580 0 0 {name=l136 sig_type=std_logic lab=f5}
N 1860 1550 1860 1530 {lab=vdd}
C {lab_pin.sym} 1860 1530 0 1 {name=l137 sig_type=std_logic lab=vdd}
N 1860 1580 1920 1580 {lab=vdd}
C {lab_pin.sym} 1920 1580 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {weak long pull-up
holds the off plate at vdd} 1780 1658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 1580 0 0 {name=DA5
w=0.15u
l=0.13u
ng=1
m=32
model=sg13_lv_nmos
spiceprefix=X
}
N 2200 1550 2200 1530 {lab=x5}
C {lab_pin.sym} 2200 1530 0 1 {name=l139 sig_type=std_logic lab=x5}
C {lab_pin.sym} 2160 1580 0 0 {name=l140 sig_type=std_logic lab=f5}
N 2200 1610 2200 1630 {lab=vss}
C {lab_pin.sym} 2200 1630 0 1 {name=l141 sig_type=std_logic lab=vss}
N 2200 1580 2260 1580 {lab=vss}
C {lab_pin.sym} 2260 1580 0 1 {name=l142 sig_type=std_logic lab=vss}
T {minimum pull-down
grounds the on plate} 2120 1658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1580 0 0 {name=DB5
w=0.15u
l=0.13u
ng=1
m=32
model=sg13_lv_nmos
spiceprefix=X
}
N 2540 1550 2540 1530 {lab=y5}
C {lab_pin.sym} 2540 1530 0 1 {name=l143 sig_type=std_logic lab=y5}
C {lab_pin.sym} 2500 1580 0 0 {name=l144 sig_type=std_logic lab=f5}
N 2540 1610 2540 1630 {lab=vss}
C {lab_pin.sym} 2540 1630 0 1 {name=l145 sig_type=std_logic lab=vss}
N 2540 1580 2600 1580 {lab=vss}
C {lab_pin.sym} 2600 1580 0 1 {name=l146 sig_type=std_logic lab=vss}
T {minimum pull-down
grounds the on plate} 2460 1658 0 0 0.2 0.2 {}
T {Keep the pull-ups weak. A strong pull-up would AC-ground the off
bottom plate, so the unit would keep its capacitance.} 1440 40 0 0 0.25 0.25 {}
T {Draw each switch with an odd finger count. An even count gives unequal
source and drain junctions across the tank, which turns supply ripple into
a differential signal.} 1440 100 0 0 0.25 0.25 {}
