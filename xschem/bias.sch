v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} 0 -120 0 0 0.6 0.6 {}
C {iopin.sym} 80 0 0 0 {name=p1 lab=ibias}
C {opin.sym} 80 30 0 0 {name=p2 lab=vtail}
C {opin.sym} 80 60 0 0 {name=p3 lab=vbin}
C {opin.sym} 80 90 0 0 {name=p4 lab=vbout}
C {iopin.sym} 80 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} 80 150 0 0 {name=p6 lab=vss}
T {tail reference} 180 70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 80 0 0 {name=D
w=6.4u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 500 50 500 30 {lab=ibias}
C {lab_pin.sym} 500 30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 460 80 0 0 {name=l2 sig_type=std_logic lab=ibias}
N 500 110 500 130 {lab=vss}
C {lab_pin.sym} 500 130 0 1 {name=l3 sig_type=std_logic lab=vss}
N 500 80 560 80 {lab=vss}
C {lab_pin.sym} 560 80 0 1 {name=l4 sig_type=std_logic lab=vss}
T {diode for the 100 uA
bench reference, 3.2 units} 420 158 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 80 0 0 {name=RF
w=0.5u
l=40u
b=0
m=1
body=vss
model=rppd
spiceprefix=X
}
N 820 50 820 30 {lab=ibias}
C {lab_pin.sym} 820 30 0 1 {name=l5 sig_type=std_logic lab=ibias}
N 820 110 820 130 {lab=vtail}
C {lab_pin.sym} 820 130 0 1 {name=l6 sig_type=std_logic lab=vtail}
T {about 21 kOhm filter
keeps reference noise
off the tails} 760 158 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 80 0 0 {name=CF
w=30u
l=30u
m=1
model=cap_cmim
spiceprefix=X
}
N 1160 50 1160 30 {lab=vtail}
C {lab_pin.sym} 1160 30 0 1 {name=l7 sig_type=std_logic lab=vtail}
N 1160 110 1160 130 {lab=vss}
C {lab_pin.sym} 1160 130 0 1 {name=l8 sig_type=std_logic lab=vss}
T {about 1.35 pF filter} 1100 158 0 0 0.2 0.2 {}
T {Every tail in the filter copies a 2 um / 0.5 um unit at 31 uA.} 420 -10 0 0 0.25 0.25 {}
T {replica supply} 180 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 330 0 0 {name=N1
w=3.2u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 500 300 500 280 {lab=pd}
C {lab_pin.sym} 500 280 0 1 {name=l9 sig_type=std_logic lab=pd}
C {lab_pin.sym} 460 330 0 0 {name=l10 sig_type=std_logic lab=vtail}
N 500 360 500 380 {lab=vss}
C {lab_pin.sym} 500 380 0 1 {name=l11 sig_type=std_logic lab=vss}
N 500 330 560 330 {lab=vss}
C {lab_pin.sym} 560 330 0 1 {name=l12 sig_type=std_logic lab=vss}
T {50 uA sink, 1.6 units} 420 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 330 0 0 {name=P0
w=24u
l=1u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 840 360 840 380 {lab=pd}
C {lab_pin.sym} 840 380 0 1 {name=l13 sig_type=std_logic lab=pd}
C {lab_pin.sym} 800 330 0 0 {name=l14 sig_type=std_logic lab=pd}
N 840 300 840 280 {lab=vdd}
C {lab_pin.sym} 840 280 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 840 330 900 330 {lab=vdd}
C {lab_pin.sym} 900 330 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {PMOS diode for 50 uA} 760 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 330 0 0 {name=P1
w=24u
l=1u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1180 360 1180 380 {lab=vbin}
C {lab_pin.sym} 1180 380 0 1 {name=l17 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 1140 330 0 0 {name=l18 sig_type=std_logic lab=pd}
N 1180 300 1180 280 {lab=vdd}
C {lab_pin.sym} 1180 280 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 1180 330 1240 330 {lab=vdd}
C {lab_pin.sym} 1240 330 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {wide and long, saturated
with 0.2 V across} 1100 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 330 0 0 {name=P2
w=24u
l=1u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 360 1520 380 {lab=vbout}
C {lab_pin.sym} 1520 380 0 1 {name=l21 sig_type=std_logic lab=vbout}
C {lab_pin.sym} 1480 330 0 0 {name=l22 sig_type=std_logic lab=pd}
N 1520 300 1520 280 {lab=vdd}
C {lab_pin.sym} 1520 280 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 1520 330 1580 330 {lab=vdd}
C {lab_pin.sym} 1580 330 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {wide and long, saturated
with 0.2 V across} 1440 408 0 0 0.2 0.2 {}
T {vbin replica} 180 570 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 580 0 0 {name=R1
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 500 550 500 530 {lab=vbin}
C {lab_pin.sym} 500 530 0 1 {name=l25 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 460 580 0 0 {name=l26 sig_type=std_logic lab=vbin}
N 500 610 500 630 {lab=nb1}
C {lab_pin.sym} 500 630 0 1 {name=l27 sig_type=std_logic lab=nb1}
N 500 580 560 580 {lab=vss}
C {lab_pin.sym} 560 580 0 1 {name=l28 sig_type=std_logic lab=vss}
T {gm_in device at its
current density} 420 658 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 580 0 0 {name=RR1
w=0.5u
l=18.5u
b=0
m=1
body=vss
model=rppd
spiceprefix=X
}
N 820 550 820 530 {lab=nb1}
C {lab_pin.sym} 820 530 0 1 {name=l29 sig_type=std_logic lab=nb1}
N 820 610 820 630 {lab=vss}
C {lab_pin.sym} 820 630 0 1 {name=l30 sig_type=std_logic lab=vss}
T {about 9.6 kOhm, vbin near
1.0 V and tracks threshold} 760 658 0 0 0.2 0.2 {}
T {vbout replica} 180 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 830 0 0 {name=R2
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 500 800 500 780 {lab=vbout}
C {lab_pin.sym} 500 780 0 1 {name=l31 sig_type=std_logic lab=vbout}
C {lab_pin.sym} 460 830 0 0 {name=l32 sig_type=std_logic lab=vbout}
N 500 860 500 880 {lab=nb2}
C {lab_pin.sym} 500 880 0 1 {name=l33 sig_type=std_logic lab=nb2}
N 500 830 560 830 {lab=vss}
C {lab_pin.sym} 560 830 0 1 {name=l34 sig_type=std_logic lab=vss}
T {gm_out device at its
current density} 420 908 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 830 0 0 {name=RR2
w=0.5u
l=9u
b=0
m=1
body=vss
model=rppd
spiceprefix=X
}
N 820 800 820 780 {lab=nb2}
C {lab_pin.sym} 820 780 0 1 {name=l35 sig_type=std_logic lab=nb2}
N 820 860 820 880 {lab=vss}
C {lab_pin.sym} 820 880 0 1 {name=l36 sig_type=std_logic lab=vss}
T {about 4.7 kOhm
vbout near 0.75 V} 760 908 0 0 0.2 0.2 {}
