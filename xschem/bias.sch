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
C {ipin.sym} 80 180 0 0 {name=p7 lab=cal_en}
C {opin.sym} 80 210 0 0 {name=p8 lab=vtailm}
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
T {master leg} 180 1070 0 0 0.3 0.3 {}
T {The master's tail gate copies vtail from a leg of its own, on only while cal_en is high.
An amplifier holds the copy's drain at the reference diode's voltage, because a plain mirror
leaves vtailm 9 mV off vtail at the slow and fast corners, about 10 % of tail current.} 420 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1080 0 0 {name=NC
w=3.2u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 500 1050 500 1030 {lab=xcopy}
C {lab_pin.sym} 500 1030 0 1 {name=l37 sig_type=std_logic lab=xcopy}
C {lab_pin.sym} 460 1080 0 0 {name=l38 sig_type=std_logic lab=ibias}
N 500 1110 500 1130 {lab=vss}
C {lab_pin.sym} 500 1130 0 1 {name=l39 sig_type=std_logic lab=vss}
N 500 1080 560 1080 {lab=vss}
C {lab_pin.sym} 560 1080 0 1 {name=l40 sig_type=std_logic lab=vss}
T {one finger of D, 50 uA
drain held at D's voltage} 420 1158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1080 0 0 {name=PA
w=24u
l=1u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 840 1110 840 1130 {lab=xcopy}
C {lab_pin.sym} 840 1130 0 1 {name=l41 sig_type=std_logic lab=xcopy}
C {lab_pin.sym} 800 1080 0 0 {name=l42 sig_type=std_logic lab=gleg}
N 840 1050 840 1030 {lab=vdd}
C {lab_pin.sym} 840 1030 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 840 1080 900 1080 {lab=vdd}
C {lab_pin.sym} 900 1080 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {as P0 at 50 uA, saturated
with 0.5 V across at 1.08 V} 760 1158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1080 0 0 {name=PB
w=48u
l=1u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1180 1110 1180 1130 {lab=dleg}
C {lab_pin.sym} 1180 1130 0 1 {name=l45 sig_type=std_logic lab=dleg}
C {lab_pin.sym} 1140 1080 0 0 {name=l46 sig_type=std_logic lab=gleg}
N 1180 1050 1180 1030 {lab=vdd}
C {lab_pin.sym} 1180 1030 0 1 {name=l47 sig_type=std_logic lab=vdd}
N 1180 1080 1240 1080 {lab=vdd}
C {lab_pin.sym} 1240 1080 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {twice PA, 100 uA, drain
at the same voltage as PA's} 1100 1158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1080 0 0 {name=DM
w=6.4u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1520 1050 1520 1030 {lab=dleg}
C {lab_pin.sym} 1520 1030 0 1 {name=l49 sig_type=std_logic lab=dleg}
C {lab_pin.sym} 1480 1080 0 0 {name=l50 sig_type=std_logic lab=dleg}
N 1520 1110 1520 1130 {lab=vss}
C {lab_pin.sym} 1520 1130 0 1 {name=l51 sig_type=std_logic lab=vss}
N 1520 1080 1580 1080 {lab=vss}
C {lab_pin.sym} 1580 1080 0 1 {name=l52 sig_type=std_logic lab=vss}
T {master's diode, a copy of D
at 100 uA, low impedance to
charge the master's tail gates} 1440 1158 0 0 0.2 0.2 {}
T {leg amplifier} 180 1320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1330 0 0 {name=A1
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 500 1300 500 1280 {lab=aload}
C {lab_pin.sym} 500 1280 0 1 {name=l53 sig_type=std_logic lab=aload}
C {lab_pin.sym} 460 1330 0 0 {name=l54 sig_type=std_logic lab=xcopy}
N 500 1360 500 1380 {lab=atail}
C {lab_pin.sym} 500 1380 0 1 {name=l55 sig_type=std_logic lab=atail}
N 500 1330 560 1330 {lab=vss}
C {lab_pin.sym} 560 1330 0 1 {name=l56 sig_type=std_logic lab=vss}
T {weak inversion at 10 uA
leaves the tail 0.1 V} 420 1408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1330 0 0 {name=A2
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 840 1300 840 1280 {lab=gleg}
C {lab_pin.sym} 840 1280 0 1 {name=l57 sig_type=std_logic lab=gleg}
C {lab_pin.sym} 800 1330 0 0 {name=l58 sig_type=std_logic lab=ibias}
N 840 1360 840 1380 {lab=atail}
C {lab_pin.sym} 840 1380 0 1 {name=l59 sig_type=std_logic lab=atail}
N 840 1330 900 1330 {lab=vss}
C {lab_pin.sym} 900 1330 0 1 {name=l60 sig_type=std_logic lab=vss}
T {senses the reference node
not vtail, so kicks reach
vtail through RF and CF} 760 1408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1330 0 0 {name=L1
w=4u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1180 1360 1180 1380 {lab=aload}
C {lab_pin.sym} 1180 1380 0 1 {name=l61 sig_type=std_logic lab=aload}
C {lab_pin.sym} 1140 1330 0 0 {name=l62 sig_type=std_logic lab=aload}
N 1180 1300 1180 1280 {lab=vdd}
C {lab_pin.sym} 1180 1280 0 1 {name=l63 sig_type=std_logic lab=vdd}
N 1180 1330 1240 1330 {lab=vdd}
C {lab_pin.sym} 1240 1330 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {mirror load} 1100 1408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1330 0 0 {name=L2
w=4u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 1360 1520 1380 {lab=gleg}
C {lab_pin.sym} 1520 1380 0 1 {name=l65 sig_type=std_logic lab=gleg}
C {lab_pin.sym} 1480 1330 0 0 {name=l66 sig_type=std_logic lab=aload}
N 1520 1300 1520 1280 {lab=vdd}
C {lab_pin.sym} 1520 1280 0 1 {name=l67 sig_type=std_logic lab=vdd}
N 1520 1330 1580 1330 {lab=vdd}
C {lab_pin.sym} 1580 1330 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {mirror load} 1440 1408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 1330 0 0 {name=AT
w=1u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1860 1300 1860 1280 {lab=atail}
C {lab_pin.sym} 1860 1280 0 1 {name=l69 sig_type=std_logic lab=atail}
C {lab_pin.sym} 1820 1330 0 0 {name=l70 sig_type=std_logic lab=cal_en}
N 1860 1360 1860 1380 {lab=vss}
C {lab_pin.sym} 1860 1380 0 1 {name=l71 sig_type=std_logic lab=vss}
N 1860 1330 1920 1330 {lab=vss}
C {lab_pin.sym} 1920 1330 0 1 {name=l72 sig_type=std_logic lab=vss}
T {tail and enable, about
5 kOhm in triode, 20 uA} 1780 1408 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2180 1330 0 0 {name=CC
w=16u
l=16u
m=1
model=cap_cmim
spiceprefix=X
}
N 2180 1300 2180 1280 {lab=gleg}
C {lab_pin.sym} 2180 1280 0 1 {name=l73 sig_type=std_logic lab=gleg}
N 2180 1360 2180 1380 {lab=xcopy}
C {lab_pin.sym} 2180 1380 0 1 {name=l74 sig_type=std_logic lab=xcopy}
T {about 0.4 pF Miller
compensation across PA} 2120 1408 0 0 0.2 0.2 {}
T {leg filter and switches} 180 1570 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 480 1580 0 0 {name=RM
w=0.5u
l=2u
b=0
m=1
body=vss
model=rppd
spiceprefix=X
}
N 480 1550 480 1530 {lab=dleg}
C {lab_pin.sym} 480 1530 0 1 {name=l75 sig_type=std_logic lab=dleg}
N 480 1610 480 1630 {lab=vtailm}
C {lab_pin.sym} 480 1630 0 1 {name=l76 sig_type=std_logic lab=vtailm}
T {about 1 kOhm, a 50 MHz filter
with the master's tail gates} 420 1658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1580 0 0 {name=SD
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 840 1550 840 1530 {lab=vtailm}
C {lab_pin.sym} 840 1530 0 1 {name=l77 sig_type=std_logic lab=vtailm}
C {lab_pin.sym} 800 1580 0 0 {name=l78 sig_type=std_logic lab=cal_off}
N 840 1610 840 1630 {lab=vss}
C {lab_pin.sym} 840 1630 0 1 {name=l79 sig_type=std_logic lab=vss}
N 840 1580 900 1580 {lab=vss}
C {lab_pin.sym} 900 1580 0 1 {name=l80 sig_type=std_logic lab=vss}
T {holds the master's
tails off} 760 1658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1580 0 0 {name=SU
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1180 1610 1180 1630 {lab=gleg}
C {lab_pin.sym} 1180 1630 0 1 {name=l81 sig_type=std_logic lab=gleg}
C {lab_pin.sym} 1140 1580 0 0 {name=l82 sig_type=std_logic lab=cal_en}
N 1180 1550 1180 1530 {lab=vdd}
C {lab_pin.sym} 1180 1530 0 1 {name=l83 sig_type=std_logic lab=vdd}
N 1180 1580 1240 1580 {lab=vdd}
C {lab_pin.sym} 1240 1580 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {turns PA and PB off} 1100 1658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1580 0 0 {name=IP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 1610 1520 1630 {lab=cal_off}
C {lab_pin.sym} 1520 1630 0 1 {name=l85 sig_type=std_logic lab=cal_off}
C {lab_pin.sym} 1480 1580 0 0 {name=l86 sig_type=std_logic lab=cal_en}
N 1520 1550 1520 1530 {lab=vdd}
C {lab_pin.sym} 1520 1530 0 1 {name=l87 sig_type=std_logic lab=vdd}
N 1520 1580 1580 1580 {lab=vdd}
C {lab_pin.sym} 1580 1580 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {inverter} 1440 1658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 1580 0 0 {name=IN
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1860 1550 1860 1530 {lab=cal_off}
C {lab_pin.sym} 1860 1530 0 1 {name=l89 sig_type=std_logic lab=cal_off}
C {lab_pin.sym} 1820 1580 0 0 {name=l90 sig_type=std_logic lab=cal_en}
N 1860 1610 1860 1630 {lab=vss}
C {lab_pin.sym} 1860 1630 0 1 {name=l91 sig_type=std_logic lab=vss}
N 1860 1580 1920 1580 {lab=vss}
C {lab_pin.sym} 1920 1580 0 1 {name=l92 sig_type=std_logic lab=vss}
T {inverter} 1780 1658 0 0 0.2 0.2 {}
