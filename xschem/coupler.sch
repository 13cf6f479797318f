v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tank coupler} 0 -120 0 0 0.6 0.6 {}
C {iopin.sym} 80 0 0 0 {name=p1 lab=t1p}
C {iopin.sym} 80 30 0 0 {name=p2 lab=t1n}
C {iopin.sym} 80 60 0 0 {name=p3 lab=t2p}
C {iopin.sym} 80 90 0 0 {name=p4 lab=t2n}
C {ipin.sym} 80 120 0 0 {name=p5 lab=f3}
C {ipin.sym} 80 150 0 0 {name=p6 lab=f4}
C {ipin.sym} 80 180 0 0 {name=p7 lab=f5}
C {iopin.sym} 80 210 0 0 {name=p8 lab=vdd}
C {iopin.sym} 80 240 0 0 {name=p9 lab=vss}
T {fixed coupling} 180 70 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 480 80 0 0 {name=CP
w=9.53u
l=9.53u
m=1
model=cap_cmim
spiceprefix=X
}
N 480 50 480 30 {lab=t1p}
C {lab_pin.sym} 480 30 0 1 {name=l1 sig_type=std_logic lab=t1p}
N 480 110 480 130 {lab=t2p}
C {lab_pin.sym} 480 130 0 1 {name=l2 sig_type=std_logic lab=t2p}
T {fixed coupling, p side
about 138 fF} 420 158 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 80 0 0 {name=CN
w=9.53u
l=9.53u
m=1
model=cap_cmim
spiceprefix=X
}
N 820 50 820 30 {lab=t1n}
C {lab_pin.sym} 820 30 0 1 {name=l3 sig_type=std_logic lab=t1n}
N 820 110 820 130 {lab=t2n}
C {lab_pin.sym} 820 130 0 1 {name=l4 sig_type=std_logic lab=t2n}
T {fixed coupling, n side
about 138 fF} 760 158 0 0 0.2 0.2 {}
T {cross damping} 1100 70 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1160 80 0 0 {name=RX1
w=0.5u
l=16u
b=0
m=1
body=vss
model=rppd
spiceprefix=X
}
N 1160 50 1160 30 {lab=t1p}
C {lab_pin.sym} 1160 30 0 1 {name=l5 sig_type=std_logic lab=t1p}
N 1160 110 1160 130 {lab=t2n}
C {lab_pin.sym} 1160 130 0 1 {name=l6 sig_type=std_logic lab=t2n}
T {about 8.3 kOhm, loads
the in-phase mode only} 1100 158 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 80 0 0 {name=RX2
w=0.5u
l=16u
b=0
m=1
body=vss
model=rppd
spiceprefix=X
}
N 1500 50 1500 30 {lab=t1n}
C {lab_pin.sym} 1500 30 0 1 {name=l7 sig_type=std_logic lab=t1n}
N 1500 110 1500 130 {lab=t2p}
C {lab_pin.sym} 1500 130 0 1 {name=l8 sig_type=std_logic lab=t2p}
T {about 8.3 kOhm, loads
the in-phase mode only} 1440 158 0 0 0.2 0.2 {}
T {bit 3, 1 unit, p side} 180 320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 480 330 0 0 {name=AP3
w=2.97u
l=2.97u
m=1
model=cap_cmim
spiceprefix=X
}
N 480 300 480 280 {lab=t1p}
C {lab_pin.sym} 480 280 0 1 {name=l9 sig_type=std_logic lab=t1p}
N 480 360 480 380 {lab=a3}
C {lab_pin.sym} 480 380 0 1 {name=l10 sig_type=std_logic lab=a3}
T {2.97 um unit, about 13.7 fF
in series with its twin} 420 408 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 330 0 0 {name=BP3
w=2.97u
l=2.97u
m=1
model=cap_cmim
spiceprefix=X
}
N 820 300 820 280 {lab=t2p}
C {lab_pin.sym} 820 280 0 1 {name=l11 sig_type=std_logic lab=t2p}
N 820 360 820 380 {lab=b3}
C {lab_pin.sym} 820 380 0 1 {name=l12 sig_type=std_logic lab=b3}
T {2.97 um unit, about 13.7 fF
in series with its twin} 760 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 330 0 0 {name=SP3
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 300 1180 280 {lab=a3}
C {lab_pin.sym} 1180 280 0 1 {name=l13 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1140 330 0 0 {name=l14 sig_type=std_logic lab=f3}
N 1180 360 1180 380 {lab=b3}
C {lab_pin.sym} 1180 380 0 1 {name=l15 sig_type=std_logic lab=b3}
N 1180 330 1240 330 {lab=vss}
C {lab_pin.sym} 1240 330 0 1 {name=l16 sig_type=std_logic lab=vss}
T {1.5 um switch, segment Q
above 50, one finger} 1100 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 330 0 0 {name=UAP3
w=0.15u
l=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 360 1520 380 {lab=a3}
C {lab_pin.sym} 1520 380 0 1 {name=l17 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1480 330 0 0 {name=l18 sig_type=std_logic lab=f3}
N 1520 300 1520 280 {lab=vdd}
C {lab_pin.sym} 1520 280 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 1520 330 1580 330 {lab=vdd}
C {lab_pin.sym} 1580 330 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {weak long pull-up
holds the off plate at vdd} 1440 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 330 0 0 {name=UBP3
w=0.15u
l=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1860 360 1860 380 {lab=b3}
C {lab_pin.sym} 1860 380 0 1 {name=l21 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1820 330 0 0 {name=l22 sig_type=std_logic lab=f3}
N 1860 300 1860 280 {lab=vdd}
C {lab_pin.sym} 1860 280 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 1860 330 1920 330 {lab=vdd}
C {lab_pin.sym} 1920 330 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {weak long pull-up
holds the off plate at vdd} 1780 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 330 0 0 {name=DAP3
w=0.15u
l=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2200 300 2200 280 {lab=a3}
C {lab_pin.sym} 2200 280 0 1 {name=l25 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2160 330 0 0 {name=l26 sig_type=std_logic lab=f3}
N 2200 360 2200 380 {lab=vss}
C {lab_pin.sym} 2200 380 0 1 {name=l27 sig_type=std_logic lab=vss}
N 2200 330 2260 330 {lab=vss}
C {lab_pin.sym} 2260 330 0 1 {name=l28 sig_type=std_logic lab=vss}
T {weak long pull-down
grounds the on plate} 2120 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 330 0 0 {name=DBP3
w=0.15u
l=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2540 300 2540 280 {lab=b3}
C {lab_pin.sym} 2540 280 0 1 {name=l29 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2500 330 0 0 {name=l30 sig_type=std_logic lab=f3}
N 2540 360 2540 380 {lab=vss}
C {lab_pin.sym} 2540 380 0 1 {name=l31 sig_type=std_logic lab=vss}
N 2540 330 2600 330 {lab=vss}
C {lab_pin.sym} 2600 330 0 1 {name=l32 sig_type=std_logic lab=vss}
T {weak long pull-down
grounds the on plate} 2460 408 0 0 0.2 0.2 {}
T {bit 3, 1 unit, n side} 180 570 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 480 580 0 0 {name=AN3
w=2.97u
l=2.97u
m=1
model=cap_cmim
spiceprefix=X
}
N 480 550 480 530 {lab=t1n}
C {lab_pin.sym} 480 530 0 1 {name=l33 sig_type=std_logic lab=t1n}
N 480 610 480 630 {lab=c3}
C {lab_pin.sym} 480 630 0 1 {name=l34 sig_type=std_logic lab=c3}
T {2.97 um unit, about 13.7 fF
in series with its twin} 420 658 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 580 0 0 {name=BN3
w=2.97u
l=2.97u
m=1
model=cap_cmim
spiceprefix=X
}
N 820 550 820 530 {lab=t2n}
C {lab_pin.sym} 820 530 0 1 {name=l35 sig_type=std_logic lab=t2n}
N 820 610 820 630 {lab=d3}
C {lab_pin.sym} 820 630 0 1 {name=l36 sig_type=std_logic lab=d3}
T {2.97 um unit, about 13.7 fF
in series with its twin} 760 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 580 0 0 {name=SN3
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 550 1180 530 {lab=c3}
C {lab_pin.sym} 1180 530 0 1 {name=l37 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1140 580 0 0 {name=l38 sig_type=std_logic lab=f3}
N 1180 610 1180 630 {lab=d3}
C {lab_pin.sym} 1180 630 0 1 {name=l39 sig_type=std_logic lab=d3}
N 1180 580 1240 580 {lab=vss}
C {lab_pin.sym} 1240 580 0 1 {name=l40 sig_type=std_logic lab=vss}
T {1.5 um switch, segment Q
above 50, one finger} 1100 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 580 0 0 {name=UAN3
w=0.15u
l=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 610 1520 630 {lab=c3}
C {lab_pin.sym} 1520 630 0 1 {name=l41 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1480 580 0 0 {name=l42 sig_type=std_logic lab=f3}
N 1520 550 1520 530 {lab=vdd}
C {lab_pin.sym} 1520 530 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 1520 580 1580 580 {lab=vdd}
C {lab_pin.sym} 1580 580 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {weak long pull-up
holds the off plate at vdd} 1440 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 580 0 0 {name=UBN3
w=0.15u
l=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1860 610 1860 630 {lab=d3}
C {lab_pin.sym} 1860 630 0 1 {name=l45 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1820 580 0 0 {name=l46 sig_type=std_logic lab=f3}
N 1860 550 1860 530 {lab=vdd}
C {lab_pin.sym} 1860 530 0 1 {name=l47 sig_type=std_logic lab=vdd}
N 1860 580 1920 580 {lab=vdd}
C {lab_pin.sym} 1920 580 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {weak long pull-up
holds the off plate at vdd} 1780 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 580 0 0 {name=DAN3
w=0.15u
l=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2200 550 2200 530 {lab=c3}
C {lab_pin.sym} 2200 530 0 1 {name=l49 sig_type=std_logic lab=c3}
C {lab_pin.sym} 2160 580 0 0 {name=l50 sig_type=std_logic lab=f3}
N 2200 610 2200 630 {lab=vss}
C {lab_pin.sym} 2200 630 0 1 {name=l51 sig_type=std_logic lab=vss}
N 2200 580 2260 580 {lab=vss}
C {lab_pin.sym} 2260 580 0 1 {name=l52 sig_type=std_logic lab=vss}
T {weak long pull-down
grounds the on plate} 2120 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 580 0 0 {name=DBN3
w=0.15u
l=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2540 550 2540 530 {lab=d3}
C {lab_pin.sym} 2540 530 0 1 {name=l53 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2500 580 0 0 {name=l54 sig_type=std_logic lab=f3}
N 2540 610 2540 630 {lab=vss}
C {lab_pin.sym} 2540 630 0 1 {name=l55 sig_type=std_logic lab=vss}
N 2540 580 2600 580 {lab=vss}
C {lab_pin.sym} 2600 580 0 1 {name=l56 sig_type=std_logic lab=vss}
T {weak long pull-down
grounds the on plate} 2460 658 0 0 0.2 0.2 {}
T {bit 4, 2 units, p side} 180 820 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 480 830 0 0 {name=AP4
w=2.97u
l=2.97u
m=2
model=cap_cmim
spiceprefix=X
}
N 480 800 480 780 {lab=t1p}
C {lab_pin.sym} 480 780 0 1 {name=l57 sig_type=std_logic lab=t1p}
N 480 860 480 880 {lab=a4}
C {lab_pin.sym} 480 880 0 1 {name=l58 sig_type=std_logic lab=a4}
T {2.97 um unit, about 13.7 fF
in series with its twin} 420 908 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 830 0 0 {name=BP4
w=2.97u
l=2.97u
m=2
model=cap_cmim
spiceprefix=X
}
N 820 800 820 780 {lab=t2p}
C {lab_pin.sym} 820 780 0 1 {name=l59 sig_type=std_logic lab=t2p}
N 820 860 820 880 {lab=b4}
C {lab_pin.sym} 820 880 0 1 {name=l60 sig_type=std_logic lab=b4}
T {2.97 um unit, about 13.7 fF
in series with its twin} 760 908 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 830 0 0 {name=SP4
w=1.5u
l=0.13u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 800 1180 780 {lab=a4}
C {lab_pin.sym} 1180 780 0 1 {name=l61 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1140 830 0 0 {name=l62 sig_type=std_logic lab=f4}
N 1180 860 1180 880 {lab=b4}
C {lab_pin.sym} 1180 880 0 1 {name=l63 sig_type=std_logic lab=b4}
N 1180 830 1240 830 {lab=vss}
C {lab_pin.sym} 1240 830 0 1 {name=l64 sig_type=std_logic lab=vss}
T {1.5 um switch, segment Q
above 50, one finger} 1100 908 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 830 0 0 {name=UAP4
w=0.15u
l=4u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 860 1520 880 {lab=a4}
C {lab_pin.sym} 1520 880 0 1 {name=l65 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1480 830 0 0 {name=l66 sig_type=std_logic lab=f4}
N 1520 800 1520 780 {lab=vdd}
C {lab_pin.sym} 1520 780 0 1 {name=l67 sig_type=std_logic lab=vdd}
N 1520 830 1580 830 {lab=vdd}
C {lab_pin.sym} 1580 830 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {weak long pull-up
holds the off plate at vdd} 1440 908 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 830 0 0 {name=UBP4
w=0.15u
l=4u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
N 1860 860 1860 880 {lab=b4}
C {lab_pin.sym} 1860 880 0 1 {name=l69 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1820 830 0 0 {name=l70 sig_type=std_logic lab=f4}
N 1860 800 1860 780 {lab=vdd}
C {lab_pin.sym} 1860 780 0 1 {name=l71 sig_type=std_logic lab=vdd}
N 1860 830 1920 830 {lab=vdd}
C {lab_pin.sym} 1920 830 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {weak long pull-up
holds the off plate at vdd} 1780 908 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 830 0 0 {name=DAP4
w=0.15u
l=4u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
N 2200 800 2200 780 {lab=a4}
C {lab_pin.sym} 2200 780 0 1 {name=l73 sig_type=std_logic lab=a4}
C {lab_pin.sym} 2160 830 0 0 {name=l74 sig_type=std_logic lab=f4}
N 2200 860 2200 880 {lab=vss}
C {lab_pin.sym} 2200 880 0 1 {name=l75 sig_type=std_logic lab=vss}
N 2200 830 2260 830 {lab=vss}
C {lab_pin.sym} 2260 830 0 1 {name=l76 sig_type=std_logic lab=vss}
T {weak long pull-down
grounds the on plate} 2120 908 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 830 0 0 {name=DBP4
w=0.15u
l=4u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
N 2540 800 2540 780 {lab=b4}
C {lab_pin.sym} 2540 780 0 1 {name=l77 sig_type=std_logic lab=b4}
C {lab_pin.sym} 2500 830 0 0 {name=l78 sig_type=std_logic lab=f4}
N 2540 860 2540 880 {lab=vss}
C {lab_pin.sym} 2540 880 0 1 {name=l79 sig_type=std_logic lab=vss}
N 2540 830 2600 830 {lab=vss}
C {lab_pin.sym} 2600 830 0 1 {name=l80 sig_type=std_logic lab=vss}
T {weak long pull-down
grounds the on plate} 2460 908 0 0 0.2 0.2 {}
T {bit 4, 2 units, n side} 180 1070 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 480 1080 0 0 {name=AN4
w=2.97u
l=2.97u
m=2
model=cap_cmim
spiceprefix=X
}
N 480 1050 480 1030 {lab=t1n}
C {lab_pin.sym} 480 1030 0 1 {name=l81 sig_type=std_logic lab=t1n}
N 480 1110 480 1130 {lab=c4}
C {lab_pin.sym} 480 1130 0 1 {name=l82 sig_type=std_logic lab=c4}
T {2.97 um unit, about 13.7 fF
in series with its twin} 420 1158 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 1080 0 0 {name=BN4
w=2.97u
l=2.97u
m=2
model=cap_cmim
spiceprefix=X
}
N 820 1050 820 1030 {lab=t2n}
C {lab_pin.sym} 820 1030 0 1 {name=l83 sig_type=std_logic lab=t2n}
N 820 1110 820 1130 {lab=d4}
C {lab_pin.sym} 820 1130 0 1 {name=l84 sig_type=std_logic lab=d4}
T {2.97 um unit, about 13.7 fF
in series with its twin} 760 1158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1080 0 0 {name=SN4
w=1.5u
l=0.13u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 1050 1180 1030 {lab=c4}
C {lab_pin.sym} 1180 1030 0 1 {name=l85 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1140 1080 0 0 {name=l86 sig_type=std_logic lab=f4}
N 1180 1110 1180 1130 {lab=d4}
C {lab_pin.sym} 1180 1130 0 1 {name=l87 sig_type=std_logic lab=d4}
N 1180 1080 1240 1080 {lab=vss}
C {lab_pin.sym} 1240 1080 0 1 {name=l88 sig_type=std_logic lab=vss}
T {1.5 um switch, segment Q
above 50, one finger} 1100 1158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1080 0 0 {name=UAN4
w=0.15u
l=4u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 1110 1520 1130 {lab=c4}
C {lab_pin.sym} 1520 1130 0 1 {name=l89 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1480 1080 0 0 {name=l90 sig_type=std_logic lab=f4}
N 1520 1050 1520 1030 {lab=vdd}
C {lab_pin.sym} 1520 1030 0 1 {name=l91 sig_type=std_logic lab=vdd}
N 1520 1080 1580 1080 {lab=vdd}
C {lab_pin.sym} 1580 1080 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {weak long pull-up
holds the off plate at vdd} 1440 1158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1080 0 0 {name=UBN4
w=0.15u
l=4u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
N 1860 1110 1860 1130 {lab=d4}
C {lab_pin.sym} 1860 1130 0 1 {name=l93 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1820 1080 0 0 {name=l94 sig_type=std_logic lab=f4}
N 1860 1050 1860 1030 {lab=vdd}
C {lab_pin.sym} 1860 1030 0 1 {name=l95 sig_type=std_logic lab=vdd}
N 1860 1080 1920 1080 {lab=vdd}
C {lab_pin.sym} 1920 1080 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {weak long pull-up
holds the off plate at vdd} 1780 1158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 1080 0 0 {name=DAN4
w=0.15u
l=4u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
N 2200 1050 2200 1030 {lab=c4}
C {lab_pin.sym} 2200 1030 0 1 {name=l97 sig_type=std_logic lab=c4}
C {lab_pin.sym} 2160 1080 0 0 {name=l98 sig_type=std_logic lab=f4}
N 2200 1110 2200 1130 {lab=vss}
C {lab_pin.sym} 2200 1130 0 1 {name=l99 sig_type=std_logic lab=vss}
N 2200 1080 2260 1080 {lab=vss}
C {lab_pin.sym} 2260 1080 0 1 {name=l100 sig_type=std_logic lab=vss}
T {weak long pull-down
grounds the on plate} 2120 1158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1080 0 0 {name=DBN4
w=0.15u
l=4u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
N 2540 1050 2540 1030 {lab=d4}
C {lab_pin.sym} 2540 1030 0 1 {name=l101 sig_type=std_logic lab=d4}
C {lab_pin.sym} 2500 1080 0 0 {name=l102 sig_type=std_logic lab=f4}
N 2540 1110 2540 1130 {lab=vss}
C {lab_pin.sym} 2540 1130 0 1 {name=l103 sig_type=std_logic lab=vss}
N 2540 1080 2600 1080 {lab=vss}
C {lab_pin.sym} 2600 1080 0 1 {name=l104 sig_type=std_logic lab=vss}
T {weak long pull-down
grounds the on plate} 2460 1158 0 0 0.2 0.2 {}
T {bit 5, 4 units, p side} 180 1320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 480 1330 0 0 {name=AP5
w=2.97u
l=2.97u
m=4
model=cap_cmim
spiceprefix=X
}
N 480 1300 480 1280 {lab=t1p}
C {lab_pin.sym} 480 1280 0 1 {name=l105 sig_type=std_logic lab=t1p}
N 480 1360 480 1380 {lab=a5}
C {lab_pin.sym} 480 1380 0 1 {name=l106 sig_type=std_logic lab=a5}
T {2.97 um unit, about 13.7 fF
in series with its twin} 420 1408 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 1330 0 0 {name=BP5
w=2.97u
l=2.97u
m=4
model=cap_cmim
spiceprefix=X
}
N 820 1300 820 1280 {lab=t2p}
C {lab_pin.sym} 820 1280 0 1 {name=l107 sig_type=std_logic lab=t2p}
N 820 1360 820 1380 {lab=b5}
C {lab_pin.sym} 820 1380 0 1 {name=l108 sig_type=std_logic lab=b5}
T {2.97 um unit, about 13.7 fF
in series with its twin} 760 1408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1330 0 0 {name=SP5
w=1.5u
l=0.13u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 1300 1180 1280 {lab=a5}
C {lab_pin.sym} 1180 1280 0 1 {name=l109 sig_type=std_logic lab=a5}
C {lab_pin.sym} 1140 1330 0 0 {name=l110 sig_type=std_logic lab=f5}
N 1180 1360 1180 1380 {lab=b5}
C {lab_pin.sym} 1180 1380 0 1 {name=l111 sig_type=std_logic lab=b5}
N 1180 1330 1240 1330 {lab=vss}
C {lab_pin.sym} 1240 1330 0 1 {name=l112 sig_type=std_logic lab=vss}
T {1.5 um switch, segment Q
above 50, one finger} 1100 1408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1330 0 0 {name=UAP5
w=0.15u
l=4u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 1360 1520 1380 {lab=a5}
C {lab_pin.sym} 1520 1380 0 1 {name=l113 sig_type=std_logic lab=a5}
C {lab_pin.sym} 1480 1330 0 0 {name=l114 sig_type=std_logic lab=f5}
N 1520 1300 1520 1280 {lab=vdd}
C {lab_pin.sym} 1520 1280 0 1 {name=l115 sig_type=std_logic lab=vdd}
N 1520 1330 1580 1330 {lab=vdd}
C {lab_pin.sym} 1580 1330 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {weak long pull-up
holds the off plate at vdd} 1440 1408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1330 0 0 {name=UBP5
w=0.15u
l=4u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
N 1860 1360 1860 1380 {lab=b5}
C {lab_pin.sym} 1860 1380 0 1 {name=l117 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1820 1330 0 0 {name=l118 sig_type=std_logic lab=f5}
N 1860 1300 1860 1280 {lab=vdd}
C {lab_pin.sym} 1860 1280 0 1 {name=l119 sig_type=std_logic lab=vdd}
N 1860 1330 1920 1330 {lab=vdd}
C {lab_pin.sym} 1920 1330 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {weak long pull-up
holds the off plate at vdd} 1780 1408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 1330 0 0 {name=DAP5
w=0.15u
l=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
N 2200 1300 2200 1280 {lab=a5}
C {lab_pin.sym} 2200 1280 0 1 {name=l121 sig_type=std_logic lab=a5}
C {lab_pin.sym} 2160 1330 0 0 {name=l122 sig_type=std_logic lab=f5}
N 2200 1360 2200 1380 {lab=vss}
C {lab_pin.sym} 2200 1380 0 1 {name=l123 sig_type=std_logic lab=vss}
N 2200 1330 2260 1330 {lab=vss}
C {lab_pin.sym} 2260 1330 0 1 {name=l124 sig_type=std_logic lab=vss}
T {weak long pull-down
grounds the on plate} 2120 1408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1330 0 0 {name=DBP5
w=0.15u
l=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
N 2540 1300 2540 1280 {lab=b5}
C {lab_pin.sym} 2540 1280 0 1 {name=l125 sig_type=std_logic lab=b5}
C {lab_pin.sym} 2500 1330 0 0 {name=l126 sig_type=std_logic lab=f5}
N 2540 1360 2540 1380 {lab=vss}
C {lab_pin.sym} 2540 1380 0 1 {name=l127 sig_type=std_logic lab=vss}
N 2540 1330 2600 1330 {lab=vss}
C {lab_pin.sym} 2600 1330 0 1 {name=l128 sig_type=std_logic lab=vss}
T {weak long pull-down
grounds the on plate} 2460 1408 0 0 0.2 0.2 {}
T {bit 5, 4 units, n side} 180 1570 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 480 1580 0 0 {name=AN5
w=2.97u
l=2.97u
m=4
model=cap_cmim
spiceprefix=X
}
N 480 1550 480 1530 {lab=t1n}
C {lab_pin.sym} 480 1530 0 1 {name=l129 sig_type=std_logic lab=t1n}
N 480 1610 480 1630 {lab=c5}
C {lab_pin.sym} 480 1630 0 1 {name=l130 sig_type=std_logic lab=c5}
T {2.97 um unit, about 13.7 fF
in series with its twin} 420 1658 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 1580 0 0 {name=BN5
w=2.97u
l=2.97u
m=4
model=cap_cmim
spiceprefix=X
}
N 820 1550 820 1530 {lab=t2n}
C {lab_pin.sym} 820 1530 0 1 {name=l131 sig_type=std_logic lab=t2n}
N 820 1610 820 1630 {lab=d5}
C {lab_pin.sym} 820 1630 0 1 {name=l132 sig_type=std_logic lab=d5}
T {2.97 um unit, about 13.7 fF
in series with its twin} 760 1658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1580 0 0 {name=SN5
w=1.5u
l=0.13u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 1550 1180 1530 {lab=c5}
C {lab_pin.sym} 1180 1530 0 1 {name=l133 sig_type=std_logic lab=c5}
C {lab_pin.sym} 1140 1580 0 0 {name=l134 sig_type=std_logic lab=f5}
N 1180 1610 1180 1630 {lab=d5}
C {lab_pin.sym} 1180 1630 0 1 {name=l135 sig_type=std_logic lab=d5}
N 1180 1580 1240 1580 {lab=vss}
C {lab_pin.sym} 1240 1580 0 1 {name=l136 sig_type=std_logic lab=vss}
T {1.5 um switch, segment Q
above 50, one finger} 1100 1658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1580 0 0 {name=UAN5
w=0.15u
l=4u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 1610 1520 1630 {lab=c5}
C {lab_pin.sym} 1520 1630 0 1 {name=l137 sig_type=std_logic lab=c5}
C {lab_pin.sym} 1480 1580 0 0 {name=l138 sig_type=std_logic lab=f5}
N 1520 1550 1520 1530 {lab=vdd}
C {lab_pin.sym} 1520 1530 0 1 {name=l139 sig_type=std_logic lab=vdd}
N 1520 1580 1580 1580 {lab=vdd}
C {lab_pin.sym} 1580 1580 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {weak long pull-up
holds the off plate at vdd} 1440 1658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1580 0 0 {name=UBN5
w=0.15u
l=4u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
N 1860 1610 1860 1630 {lab=d5}
C {lab_pin.sym} 1860 1630 0 1 {name=l141 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1820 1580 0 0 {name=l142 sig_type=std_logic lab=f5}
N 1860 1550 1860 1530 {lab=vdd}
C {lab_pin.sym} 1860 1530 0 1 {name=l143 sig_type=std_logic lab=vdd}
N 1860 1580 1920 1580 {lab=vdd}
C {lab_pin.sym} 1920 1580 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {weak long pull-up
holds the off plate at vdd} 1780 1658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 1580 0 0 {name=DAN5
w=0.15u
l=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
N 2200 1550 2200 1530 {lab=c5}
C {lab_pin.sym} 2200 1530 0 1 {name=l145 sig_type=std_logic lab=c5}
C {lab_pin.sym} 2160 1580 0 0 {name=l146 sig_type=std_logic lab=f5}
N 2200 1610 2200 1630 {lab=vss}
C {lab_pin.sym} 2200 1630 0 1 {name=l147 sig_type=std_logic lab=vss}
N 2200 1580 2260 1580 {lab=vss}
C {lab_pin.sym} 2260 1580 0 1 {name=l148 sig_type=std_logic lab=vss}
T {weak long pull-down
grounds the on plate} 2120 1658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1580 0 0 {name=DBN5
w=0.15u
l=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
N 2540 1550 2540 1530 {lab=d5}
C {lab_pin.sym} 2540 1530 0 1 {name=l149 sig_type=std_logic lab=d5}
C {lab_pin.sym} 2500 1580 0 0 {name=l150 sig_type=std_logic lab=f5}
N 2540 1610 2540 1630 {lab=vss}
C {lab_pin.sym} 2540 1630 0 1 {name=l151 sig_type=std_logic lab=vss}
N 2540 1580 2600 1580 {lab=vss}
C {lab_pin.sym} 2600 1580 0 1 {name=l152 sig_type=std_logic lab=vss}
T {weak long pull-down
grounds the on plate} 2460 1658 0 0 0.2 0.2 {}
T {Every pull device is weak. The plates between a segment's two units
are no virtual ground in the in-phase mode, so a strong pull-down
would load the tanks.} 1840 40 0 0 0.25 0.25 {}
T {Each bit adds coupling in proportion to the capacitance its bank bit
adds, so that Cc over the node capacitance stays near 1.5 % at every
code and every MIM corner.} 1840 130 0 0 0.25 0.25 {}
T {The cross resistors carry current only in the in-phase mode, the upper
one, whose coil loss is lower. They give the two modes equal damping.} 1840 220 0 0 0.25 0.25 {}
