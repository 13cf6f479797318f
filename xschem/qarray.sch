v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Q-enhancement array} 0 -120 0 0 0.6 0.6 {}
C {iopin.sym} 80 0 0 0 {name=p1 lab=tp}
C {iopin.sym} 80 30 0 0 {name=p2 lab=tn}
C {ipin.sym} 80 60 0 0 {name=p3 lab=vtail}
C {ipin.sym} 80 90 0 0 {name=p4 lab=q0}
C {ipin.sym} 80 120 0 0 {name=p5 lab=q1}
C {ipin.sym} 80 150 0 0 {name=p6 lab=q2}
C {ipin.sym} 80 180 0 0 {name=p7 lab=q3}
C {ipin.sym} 80 210 0 0 {name=p8 lab=q4}
C {ipin.sym} 80 240 0 0 {name=p9 lab=q5}
C {iopin.sym} 80 270 0 0 {name=p10 lab=vdd}
C {iopin.sym} 80 300 0 0 {name=p11 lab=vss}
T {bit 0, 1 LSB} 180 70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 80 0 0 {name=M0a
w=0.3u
l=0.145u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 500 50 500 30 {lab=tp}
C {lab_pin.sym} 500 30 0 1 {name=l1 sig_type=std_logic lab=tp}
C {lab_pin.sym} 460 80 0 0 {name=l2 sig_type=std_logic lab=tn}
N 500 110 500 130 {lab=csc0}
C {lab_pin.sym} 500 130 0 1 {name=l3 sig_type=std_logic lab=csc0}
N 500 80 560 80 {lab=vss}
C {lab_pin.sym} 560 80 0 1 {name=l4 sig_type=std_logic lab=vss}
T {two 0.15 um fingers, L 0.145 um
keeps W/L of 0.27 / 0.13 at the
kit's minimum width, about 65 uS} 420 158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 80 0 0 {name=M0b
w=0.3u
l=0.145u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 840 50 840 30 {lab=tn}
C {lab_pin.sym} 840 30 0 1 {name=l5 sig_type=std_logic lab=tn}
C {lab_pin.sym} 800 80 0 0 {name=l6 sig_type=std_logic lab=tp}
N 840 110 840 130 {lab=csc0}
C {lab_pin.sym} 840 130 0 1 {name=l7 sig_type=std_logic lab=csc0}
N 840 80 900 80 {lab=vss}
C {lab_pin.sym} 900 80 0 1 {name=l8 sig_type=std_logic lab=vss}
T {drawn apart from Ma so the
halves get separate mismatch} 760 158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 80 0 0 {name=S0
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 50 1180 30 {lab=csc0}
C {lab_pin.sym} 1180 30 0 1 {name=l9 sig_type=std_logic lab=csc0}
C {lab_pin.sym} 1140 80 0 0 {name=l10 sig_type=std_logic lab=q0}
N 1180 110 1180 130 {lab=tc0}
C {lab_pin.sym} 1180 130 0 1 {name=l11 sig_type=std_logic lab=tc0}
N 1180 80 1240 80 {lab=vss}
C {lab_pin.sym} 1240 80 0 1 {name=l12 sig_type=std_logic lab=vss}
T {enable, 2 um per LSB
about 30 mV drop} 1100 158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 80 0 0 {name=T0
w=4u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1520 50 1520 30 {lab=tc0}
C {lab_pin.sym} 1520 30 0 1 {name=l13 sig_type=std_logic lab=tc0}
C {lab_pin.sym} 1480 80 0 0 {name=l14 sig_type=std_logic lab=vtail}
N 1520 110 1520 130 {lab=vss}
C {lab_pin.sym} 1520 130 0 1 {name=l15 sig_type=std_logic lab=vss}
N 1520 80 1580 80 {lab=vss}
C {lab_pin.sym} 1580 80 0 1 {name=l16 sig_type=std_logic lab=vss}
T {tail, two 31 uA units per LSB
long for supply rejection} 1440 158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 80 0 0 {name=P0
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1860 110 1860 130 {lab=csc0}
C {lab_pin.sym} 1860 130 0 1 {name=l17 sig_type=std_logic lab=csc0}
C {lab_pin.sym} 1820 80 0 0 {name=l18 sig_type=std_logic lab=q0}
N 1860 50 1860 30 {lab=vdd}
C {lab_pin.sym} 1860 30 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 1860 80 1920 80 {lab=vdd}
C {lab_pin.sym} 1920 80 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {minimum pull-up
off copy draws nothing} 1780 158 0 0 0.2 0.2 {}
T {bit 1, 2 LSB} 180 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 330 0 0 {name=M1a
w=0.54u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 500 300 500 280 {lab=tp}
C {lab_pin.sym} 500 280 0 1 {name=l21 sig_type=std_logic lab=tp}
C {lab_pin.sym} 460 330 0 0 {name=l22 sig_type=std_logic lab=tn}
N 500 360 500 380 {lab=csc1}
C {lab_pin.sym} 500 380 0 1 {name=l23 sig_type=std_logic lab=csc1}
N 500 330 560 330 {lab=vss}
C {lab_pin.sym} 560 330 0 1 {name=l24 sig_type=std_logic lab=vss}
T {cross pair, 0.27 um per LSB
about 65 uS per LSB at 62 uA
source near 0.4 V at tt} 420 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 330 0 0 {name=M1b
w=0.54u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 840 300 840 280 {lab=tn}
C {lab_pin.sym} 840 280 0 1 {name=l25 sig_type=std_logic lab=tn}
C {lab_pin.sym} 800 330 0 0 {name=l26 sig_type=std_logic lab=tp}
N 840 360 840 380 {lab=csc1}
C {lab_pin.sym} 840 380 0 1 {name=l27 sig_type=std_logic lab=csc1}
N 840 330 900 330 {lab=vss}
C {lab_pin.sym} 900 330 0 1 {name=l28 sig_type=std_logic lab=vss}
T {drawn apart from Ma so the
halves get separate mismatch} 760 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 330 0 0 {name=S1
w=4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 300 1180 280 {lab=csc1}
C {lab_pin.sym} 1180 280 0 1 {name=l29 sig_type=std_logic lab=csc1}
C {lab_pin.sym} 1140 330 0 0 {name=l30 sig_type=std_logic lab=q1}
N 1180 360 1180 380 {lab=tc1}
C {lab_pin.sym} 1180 380 0 1 {name=l31 sig_type=std_logic lab=tc1}
N 1180 330 1240 330 {lab=vss}
C {lab_pin.sym} 1240 330 0 1 {name=l32 sig_type=std_logic lab=vss}
T {enable, 2 um per LSB
about 30 mV drop} 1100 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 330 0 0 {name=T1
w=8u
l=0.5u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1520 300 1520 280 {lab=tc1}
C {lab_pin.sym} 1520 280 0 1 {name=l33 sig_type=std_logic lab=tc1}
C {lab_pin.sym} 1480 330 0 0 {name=l34 sig_type=std_logic lab=vtail}
N 1520 360 1520 380 {lab=vss}
C {lab_pin.sym} 1520 380 0 1 {name=l35 sig_type=std_logic lab=vss}
N 1520 330 1580 330 {lab=vss}
C {lab_pin.sym} 1580 330 0 1 {name=l36 sig_type=std_logic lab=vss}
T {tail, two 31 uA units per LSB
long for supply rejection} 1440 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 330 0 0 {name=P1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1860 360 1860 380 {lab=csc1}
C {lab_pin.sym} 1860 380 0 1 {name=l37 sig_type=std_logic lab=csc1}
C {lab_pin.sym} 1820 330 0 0 {name=l38 sig_type=std_logic lab=q1}
N 1860 300 1860 280 {lab=vdd}
C {lab_pin.sym} 1860 280 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 1860 330 1920 330 {lab=vdd}
C {lab_pin.sym} 1920 330 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {minimum pull-up
off copy draws nothing} 1780 408 0 0 0.2 0.2 {}
T {bit 2, 4 LSB} 180 570 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 580 0 0 {name=M2a
w=1.08u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 500 550 500 530 {lab=tp}
C {lab_pin.sym} 500 530 0 1 {name=l41 sig_type=std_logic lab=tp}
C {lab_pin.sym} 460 580 0 0 {name=l42 sig_type=std_logic lab=tn}
N 500 610 500 630 {lab=csc2}
C {lab_pin.sym} 500 630 0 1 {name=l43 sig_type=std_logic lab=csc2}
N 500 580 560 580 {lab=vss}
C {lab_pin.sym} 560 580 0 1 {name=l44 sig_type=std_logic lab=vss}
T {cross pair, 0.27 um per LSB
about 65 uS per LSB at 62 uA
source near 0.4 V at tt} 420 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 580 0 0 {name=M2b
w=1.08u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 840 550 840 530 {lab=tn}
C {lab_pin.sym} 840 530 0 1 {name=l45 sig_type=std_logic lab=tn}
C {lab_pin.sym} 800 580 0 0 {name=l46 sig_type=std_logic lab=tp}
N 840 610 840 630 {lab=csc2}
C {lab_pin.sym} 840 630 0 1 {name=l47 sig_type=std_logic lab=csc2}
N 840 580 900 580 {lab=vss}
C {lab_pin.sym} 900 580 0 1 {name=l48 sig_type=std_logic lab=vss}
T {drawn apart from Ma so the
halves get separate mismatch} 760 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 580 0 0 {name=S2
w=8u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 550 1180 530 {lab=csc2}
C {lab_pin.sym} 1180 530 0 1 {name=l49 sig_type=std_logic lab=csc2}
C {lab_pin.sym} 1140 580 0 0 {name=l50 sig_type=std_logic lab=q2}
N 1180 610 1180 630 {lab=tc2}
C {lab_pin.sym} 1180 630 0 1 {name=l51 sig_type=std_logic lab=tc2}
N 1180 580 1240 580 {lab=vss}
C {lab_pin.sym} 1240 580 0 1 {name=l52 sig_type=std_logic lab=vss}
T {enable, 2 um per LSB
about 30 mV drop} 1100 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 580 0 0 {name=T2
w=16u
l=0.5u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1520 550 1520 530 {lab=tc2}
C {lab_pin.sym} 1520 530 0 1 {name=l53 sig_type=std_logic lab=tc2}
C {lab_pin.sym} 1480 580 0 0 {name=l54 sig_type=std_logic lab=vtail}
N 1520 610 1520 630 {lab=vss}
C {lab_pin.sym} 1520 630 0 1 {name=l55 sig_type=std_logic lab=vss}
N 1520 580 1580 580 {lab=vss}
C {lab_pin.sym} 1580 580 0 1 {name=l56 sig_type=std_logic lab=vss}
T {tail, two 31 uA units per LSB
long for supply rejection} 1440 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 580 0 0 {name=P2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1860 610 1860 630 {lab=csc2}
C {lab_pin.sym} 1860 630 0 1 {name=l57 sig_type=std_logic lab=csc2}
C {lab_pin.sym} 1820 580 0 0 {name=l58 sig_type=std_logic lab=q2}
N 1860 550 1860 530 {lab=vdd}
C {lab_pin.sym} 1860 530 0 1 {name=l59 sig_type=std_logic lab=vdd}
N 1860 580 1920 580 {lab=vdd}
C {lab_pin.sym} 1920 580 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {minimum pull-up
off copy draws nothing} 1780 658 0 0 0.2 0.2 {}
T {bit 3, 8 LSB} 180 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 830 0 0 {name=M3a
w=2.16u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 500 800 500 780 {lab=tp}
C {lab_pin.sym} 500 780 0 1 {name=l61 sig_type=std_logic lab=tp}
C {lab_pin.sym} 460 830 0 0 {name=l62 sig_type=std_logic lab=tn}
N 500 860 500 880 {lab=csc3}
C {lab_pin.sym} 500 880 0 1 {name=l63 sig_type=std_logic lab=csc3}
N 500 830 560 830 {lab=vss}
C {lab_pin.sym} 560 830 0 1 {name=l64 sig_type=std_logic lab=vss}
T {cross pair, 0.27 um per LSB
about 65 uS per LSB at 62 uA
source near 0.4 V at tt} 420 908 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 830 0 0 {name=M3b
w=2.16u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 840 800 840 780 {lab=tn}
C {lab_pin.sym} 840 780 0 1 {name=l65 sig_type=std_logic lab=tn}
C {lab_pin.sym} 800 830 0 0 {name=l66 sig_type=std_logic lab=tp}
N 840 860 840 880 {lab=csc3}
C {lab_pin.sym} 840 880 0 1 {name=l67 sig_type=std_logic lab=csc3}
N 840 830 900 830 {lab=vss}
C {lab_pin.sym} 900 830 0 1 {name=l68 sig_type=std_logic lab=vss}
T {drawn apart from Ma so the
halves get separate mismatch} 760 908 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 830 0 0 {name=S3
w=16u
l=0.13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 800 1180 780 {lab=csc3}
C {lab_pin.sym} 1180 780 0 1 {name=l69 sig_type=std_logic lab=csc3}
C {lab_pin.sym} 1140 830 0 0 {name=l70 sig_type=std_logic lab=q3}
N 1180 860 1180 880 {lab=tc3}
C {lab_pin.sym} 1180 880 0 1 {name=l71 sig_type=std_logic lab=tc3}
N 1180 830 1240 830 {lab=vss}
C {lab_pin.sym} 1240 830 0 1 {name=l72 sig_type=std_logic lab=vss}
T {enable, 2 um per LSB
about 30 mV drop} 1100 908 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 830 0 0 {name=T3
w=32u
l=0.5u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1520 800 1520 780 {lab=tc3}
C {lab_pin.sym} 1520 780 0 1 {name=l73 sig_type=std_logic lab=tc3}
C {lab_pin.sym} 1480 830 0 0 {name=l74 sig_type=std_logic lab=vtail}
N 1520 860 1520 880 {lab=vss}
C {lab_pin.sym} 1520 880 0 1 {name=l75 sig_type=std_logic lab=vss}
N 1520 830 1580 830 {lab=vss}
C {lab_pin.sym} 1580 830 0 1 {name=l76 sig_type=std_logic lab=vss}
T {tail, two 31 uA units per LSB
long for supply rejection} 1440 908 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 830 0 0 {name=P3
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1860 860 1860 880 {lab=csc3}
C {lab_pin.sym} 1860 880 0 1 {name=l77 sig_type=std_logic lab=csc3}
C {lab_pin.sym} 1820 830 0 0 {name=l78 sig_type=std_logic lab=q3}
N 1860 800 1860 780 {lab=vdd}
C {lab_pin.sym} 1860 780 0 1 {name=l79 sig_type=std_logic lab=vdd}
N 1860 830 1920 830 {lab=vdd}
C {lab_pin.sym} 1920 830 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {minimum pull-up
off copy draws nothing} 1780 908 0 0 0.2 0.2 {}
T {bit 4, 16 LSB} 180 1070 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1080 0 0 {name=M4a
w=4.32u
l=0.13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 500 1050 500 1030 {lab=tp}
C {lab_pin.sym} 500 1030 0 1 {name=l81 sig_type=std_logic lab=tp}
C {lab_pin.sym} 460 1080 0 0 {name=l82 sig_type=std_logic lab=tn}
N 500 1110 500 1130 {lab=csc4}
C {lab_pin.sym} 500 1130 0 1 {name=l83 sig_type=std_logic lab=csc4}
N 500 1080 560 1080 {lab=vss}
C {lab_pin.sym} 560 1080 0 1 {name=l84 sig_type=std_logic lab=vss}
T {cross pair, 0.27 um per LSB
about 65 uS per LSB at 62 uA
source near 0.4 V at tt} 420 1158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1080 0 0 {name=M4b
w=4.32u
l=0.13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 840 1050 840 1030 {lab=tn}
C {lab_pin.sym} 840 1030 0 1 {name=l85 sig_type=std_logic lab=tn}
C {lab_pin.sym} 800 1080 0 0 {name=l86 sig_type=std_logic lab=tp}
N 840 1110 840 1130 {lab=csc4}
C {lab_pin.sym} 840 1130 0 1 {name=l87 sig_type=std_logic lab=csc4}
N 840 1080 900 1080 {lab=vss}
C {lab_pin.sym} 900 1080 0 1 {name=l88 sig_type=std_logic lab=vss}
T {drawn apart from Ma so the
halves get separate mismatch} 760 1158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1080 0 0 {name=S4
w=32u
l=0.13u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 1050 1180 1030 {lab=csc4}
C {lab_pin.sym} 1180 1030 0 1 {name=l89 sig_type=std_logic lab=csc4}
C {lab_pin.sym} 1140 1080 0 0 {name=l90 sig_type=std_logic lab=q4}
N 1180 1110 1180 1130 {lab=tc4}
C {lab_pin.sym} 1180 1130 0 1 {name=l91 sig_type=std_logic lab=tc4}
N 1180 1080 1240 1080 {lab=vss}
C {lab_pin.sym} 1240 1080 0 1 {name=l92 sig_type=std_logic lab=vss}
T {enable, 2 um per LSB
about 30 mV drop} 1100 1158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1080 0 0 {name=T4
w=64u
l=0.5u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1520 1050 1520 1030 {lab=tc4}
C {lab_pin.sym} 1520 1030 0 1 {name=l93 sig_type=std_logic lab=tc4}
C {lab_pin.sym} 1480 1080 0 0 {name=l94 sig_type=std_logic lab=vtail}
N 1520 1110 1520 1130 {lab=vss}
C {lab_pin.sym} 1520 1130 0 1 {name=l95 sig_type=std_logic lab=vss}
N 1520 1080 1580 1080 {lab=vss}
C {lab_pin.sym} 1580 1080 0 1 {name=l96 sig_type=std_logic lab=vss}
T {tail, two 31 uA units per LSB
long for supply rejection} 1440 1158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1080 0 0 {name=P4
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1860 1110 1860 1130 {lab=csc4}
C {lab_pin.sym} 1860 1130 0 1 {name=l97 sig_type=std_logic lab=csc4}
C {lab_pin.sym} 1820 1080 0 0 {name=l98 sig_type=std_logic lab=q4}
N 1860 1050 1860 1030 {lab=vdd}
C {lab_pin.sym} 1860 1030 0 1 {name=l99 sig_type=std_logic lab=vdd}
N 1860 1080 1920 1080 {lab=vdd}
C {lab_pin.sym} 1920 1080 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {minimum pull-up
off copy draws nothing} 1780 1158 0 0 0.2 0.2 {}
T {bit 5, 32 LSB} 180 1320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1330 0 0 {name=M5a
w=8.64u
l=0.13u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 500 1300 500 1280 {lab=tp}
C {lab_pin.sym} 500 1280 0 1 {name=l101 sig_type=std_logic lab=tp}
C {lab_pin.sym} 460 1330 0 0 {name=l102 sig_type=std_logic lab=tn}
N 500 1360 500 1380 {lab=csc5}
C {lab_pin.sym} 500 1380 0 1 {name=l103 sig_type=std_logic lab=csc5}
N 500 1330 560 1330 {lab=vss}
C {lab_pin.sym} 560 1330 0 1 {name=l104 sig_type=std_logic lab=vss}
T {cross pair, 0.27 um per LSB
about 65 uS per LSB at 62 uA
source near 0.4 V at tt} 420 1408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1330 0 0 {name=M5b
w=8.64u
l=0.13u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 840 1300 840 1280 {lab=tn}
C {lab_pin.sym} 840 1280 0 1 {name=l105 sig_type=std_logic lab=tn}
C {lab_pin.sym} 800 1330 0 0 {name=l106 sig_type=std_logic lab=tp}
N 840 1360 840 1380 {lab=csc5}
C {lab_pin.sym} 840 1380 0 1 {name=l107 sig_type=std_logic lab=csc5}
N 840 1330 900 1330 {lab=vss}
C {lab_pin.sym} 900 1330 0 1 {name=l108 sig_type=std_logic lab=vss}
T {drawn apart from Ma so the
halves get separate mismatch} 760 1408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1330 0 0 {name=S5
w=64u
l=0.13u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 1300 1180 1280 {lab=csc5}
C {lab_pin.sym} 1180 1280 0 1 {name=l109 sig_type=std_logic lab=csc5}
C {lab_pin.sym} 1140 1330 0 0 {name=l110 sig_type=std_logic lab=q5}
N 1180 1360 1180 1380 {lab=tc5}
C {lab_pin.sym} 1180 1380 0 1 {name=l111 sig_type=std_logic lab=tc5}
N 1180 1330 1240 1330 {lab=vss}
C {lab_pin.sym} 1240 1330 0 1 {name=l112 sig_type=std_logic lab=vss}
T {enable, 2 um per LSB
about 30 mV drop} 1100 1408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1330 0 0 {name=T5
w=128u
l=0.5u
ng=64
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1520 1300 1520 1280 {lab=tc5}
C {lab_pin.sym} 1520 1280 0 1 {name=l113 sig_type=std_logic lab=tc5}
C {lab_pin.sym} 1480 1330 0 0 {name=l114 sig_type=std_logic lab=vtail}
N 1520 1360 1520 1380 {lab=vss}
C {lab_pin.sym} 1520 1380 0 1 {name=l115 sig_type=std_logic lab=vss}
N 1520 1330 1580 1330 {lab=vss}
C {lab_pin.sym} 1580 1330 0 1 {name=l116 sig_type=std_logic lab=vss}
T {tail, two 31 uA units per LSB
long for supply rejection} 1440 1408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1330 0 0 {name=P5
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1860 1360 1860 1380 {lab=csc5}
C {lab_pin.sym} 1860 1380 0 1 {name=l117 sig_type=std_logic lab=csc5}
C {lab_pin.sym} 1820 1330 0 0 {name=l118 sig_type=std_logic lab=q5}
N 1860 1300 1860 1280 {lab=vdd}
C {lab_pin.sym} 1860 1280 0 1 {name=l119 sig_type=std_logic lab=vdd}
N 1860 1330 1920 1330 {lab=vdd}
C {lab_pin.sym} 1920 1330 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {minimum pull-up
off copy draws nothing} 1780 1408 0 0 0.2 0.2 {}
T {base copy, 32 LSB
always enabled so the code
only spans the corners} 180 1570 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1580 0 0 {name=MBa
w=8.64u
l=0.13u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 500 1550 500 1530 {lab=tp}
C {lab_pin.sym} 500 1530 0 1 {name=l121 sig_type=std_logic lab=tp}
C {lab_pin.sym} 460 1580 0 0 {name=l122 sig_type=std_logic lab=tn}
N 500 1610 500 1630 {lab=csb}
C {lab_pin.sym} 500 1630 0 1 {name=l123 sig_type=std_logic lab=csb}
N 500 1580 560 1580 {lab=vss}
C {lab_pin.sym} 560 1580 0 1 {name=l124 sig_type=std_logic lab=vss}
T {cross pair, 0.27 um per LSB
about 65 uS per LSB at 62 uA
source near 0.4 V at tt} 420 1658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1580 0 0 {name=MBb
w=8.64u
l=0.13u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 840 1550 840 1530 {lab=tn}
C {lab_pin.sym} 840 1530 0 1 {name=l125 sig_type=std_logic lab=tn}
C {lab_pin.sym} 800 1580 0 0 {name=l126 sig_type=std_logic lab=tp}
N 840 1610 840 1630 {lab=csb}
C {lab_pin.sym} 840 1630 0 1 {name=l127 sig_type=std_logic lab=csb}
N 840 1580 900 1580 {lab=vss}
C {lab_pin.sym} 900 1580 0 1 {name=l128 sig_type=std_logic lab=vss}
T {drawn apart from Ma so the
halves get separate mismatch} 760 1658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1580 0 0 {name=SB
w=64u
l=0.13u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 1550 1180 1530 {lab=csb}
C {lab_pin.sym} 1180 1530 0 1 {name=l129 sig_type=std_logic lab=csb}
C {lab_pin.sym} 1140 1580 0 0 {name=l130 sig_type=std_logic lab=vdd}
N 1180 1610 1180 1630 {lab=tb}
C {lab_pin.sym} 1180 1630 0 1 {name=l131 sig_type=std_logic lab=tb}
N 1180 1580 1240 1580 {lab=vss}
C {lab_pin.sym} 1240 1580 0 1 {name=l132 sig_type=std_logic lab=vss}
T {enable, 2 um per LSB
about 30 mV drop} 1100 1658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1580 0 0 {name=TB
w=128u
l=0.5u
ng=64
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1520 1550 1520 1530 {lab=tb}
C {lab_pin.sym} 1520 1530 0 1 {name=l133 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1480 1580 0 0 {name=l134 sig_type=std_logic lab=vtail}
N 1520 1610 1520 1630 {lab=vss}
C {lab_pin.sym} 1520 1630 0 1 {name=l135 sig_type=std_logic lab=vss}
N 1520 1580 1580 1580 {lab=vss}
C {lab_pin.sym} 1580 1580 0 1 {name=l136 sig_type=std_logic lab=vss}
T {tail, two 31 uA units per LSB
long for supply rejection} 1440 1658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1580 0 0 {name=PB
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1860 1610 1860 1630 {lab=csb}
C {lab_pin.sym} 1860 1630 0 1 {name=l137 sig_type=std_logic lab=csb}
C {lab_pin.sym} 1820 1580 0 0 {name=l138 sig_type=std_logic lab=vdd}
N 1860 1550 1860 1530 {lab=vdd}
C {lab_pin.sym} 1860 1530 0 1 {name=l139 sig_type=std_logic lab=vdd}
N 1860 1580 1920 1580 {lab=vdd}
C {lab_pin.sym} 1920 1580 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {minimum pull-up
off copy draws nothing} 1780 1658 0 0 0.2 0.2 {}
