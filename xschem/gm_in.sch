v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input transconductor} 0 -120 0 0 0.6 0.6 {}
C {ipin.sym} 80 0 0 0 {name=p1 lab=inp}
C {ipin.sym} 80 30 0 0 {name=p2 lab=inn}
C {opin.sym} 80 60 0 0 {name=p3 lab=outp}
C {opin.sym} 80 90 0 0 {name=p4 lab=outn}
C {ipin.sym} 80 120 0 0 {name=p5 lab=vbias}
C {ipin.sym} 80 150 0 0 {name=p6 lab=vtail}
C {iopin.sym} 80 180 0 0 {name=p7 lab=vss}
T {p side} 180 70 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 480 80 0 0 {name=RA
w=0.5u
l=9.6u
b=0
m=1
body=vss
model=rppd
spiceprefix=X
}
N 480 50 480 30 {lab=inp}
C {lab_pin.sym} 480 30 0 1 {name=l1 sig_type=std_logic lab=inp}
N 480 110 480 130 {lab=vbias}
C {lab_pin.sym} 480 130 0 1 {name=l2 sig_type=std_logic lab=vbias}
T {about 5 kOhm gate bias
far above the 100 ohm source} 420 158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 80 0 0 {name=M1
w=40u
l=0.13u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 840 50 840 30 {lab=outn}
C {lab_pin.sym} 840 30 0 1 {name=l3 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 80 0 0 {name=l4 sig_type=std_logic lab=inp}
N 840 110 840 130 {lab=sp}
C {lab_pin.sym} 840 130 0 1 {name=l5 sig_type=std_logic lab=sp}
N 840 80 900 80 {lab=vss}
C {lab_pin.sym} 900 80 0 1 {name=l6 sig_type=std_logic lab=vss}
T {40 um pair, 50 uA/um
so gm far exceeds Gm} 760 158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 80 0 0 {name=T1
w=128u
l=0.5u
ng=64
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 50 1180 30 {lab=sp}
C {lab_pin.sym} 1180 30 0 1 {name=l7 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1140 80 0 0 {name=l8 sig_type=std_logic lab=vtail}
N 1180 110 1180 130 {lab=vss}
C {lab_pin.sym} 1180 130 0 1 {name=l9 sig_type=std_logic lab=vss}
N 1180 80 1240 80 {lab=vss}
C {lab_pin.sym} 1240 80 0 1 {name=l10 sig_type=std_logic lab=vss}
T {2.0 mA tail, 64 units
low side stays saturated
at 1 mA blocker peak} 1100 158 0 0 0.2 0.2 {}
T {n side} 180 320 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 480 330 0 0 {name=RB
w=0.5u
l=9.6u
b=0
m=1
body=vss
model=rppd
spiceprefix=X
}
N 480 300 480 280 {lab=inn}
C {lab_pin.sym} 480 280 0 1 {name=l11 sig_type=std_logic lab=inn}
N 480 360 480 380 {lab=vbias}
C {lab_pin.sym} 480 380 0 1 {name=l12 sig_type=std_logic lab=vbias}
T {about 5 kOhm gate bias
far above the 100 ohm source} 420 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 330 0 0 {name=M2
w=40u
l=0.13u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 840 300 840 280 {lab=outp}
C {lab_pin.sym} 840 280 0 1 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 800 330 0 0 {name=l14 sig_type=std_logic lab=inn}
N 840 360 840 380 {lab=sn}
C {lab_pin.sym} 840 380 0 1 {name=l15 sig_type=std_logic lab=sn}
N 840 330 900 330 {lab=vss}
C {lab_pin.sym} 900 330 0 1 {name=l16 sig_type=std_logic lab=vss}
T {40 um pair, 50 uA/um
so gm far exceeds Gm} 760 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 330 0 0 {name=T2
w=128u
l=0.5u
ng=64
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 300 1180 280 {lab=sn}
C {lab_pin.sym} 1180 280 0 1 {name=l17 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1140 330 0 0 {name=l18 sig_type=std_logic lab=vtail}
N 1180 360 1180 380 {lab=vss}
C {lab_pin.sym} 1180 380 0 1 {name=l19 sig_type=std_logic lab=vss}
N 1180 330 1240 330 {lab=vss}
C {lab_pin.sym} 1240 330 0 1 {name=l20 sig_type=std_logic lab=vss}
T {2.0 mA tail, 64 units
low side stays saturated
at 1 mA blocker peak} 1100 408 0 0 0.2 0.2 {}
T {degeneration} 180 570 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 820 580 0 0 {name=RD
w=2u
l=2.7u
b=0
m=1
body=vss
model=rppd
spiceprefix=X
}
N 820 550 820 530 {lab=sp}
C {lab_pin.sym} 820 530 0 1 {name=l21 sig_type=std_logic lab=sp}
N 820 610 820 630 {lab=sn}
C {lab_pin.sym} 820 630 0 1 {name=l22 sig_type=std_logic lab=sn}
T {sets Gm near 1.9 mS and
linearity to blocker current} 760 658 0 0 0.2 0.2 {}
