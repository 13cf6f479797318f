v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output transconductor} 0 -120 0 0 0.6 0.6 {}
C {iopin.sym} 80 0 0 0 {name=p1 lab=tp}
C {iopin.sym} 80 30 0 0 {name=p2 lab=tn}
C {opin.sym} 80 60 0 0 {name=p3 lab=outp}
C {opin.sym} 80 90 0 0 {name=p4 lab=outn}
C {ipin.sym} 80 120 0 0 {name=p5 lab=vbias}
C {ipin.sym} 80 150 0 0 {name=p6 lab=vtail}
C {iopin.sym} 80 180 0 0 {name=p7 lab=vss}
T {p side} 180 70 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 480 80 0 0 {name=CA
w=18u
l=18u
m=1
model=cap_cmim
spiceprefix=X
}
N 480 50 480 30 {lab=tp}
C {lab_pin.sym} 480 30 0 1 {name=l1 sig_type=std_logic lab=tp}
N 480 110 480 130 {lab=gp}
C {lab_pin.sym} 480 130 0 1 {name=l2 sig_type=std_logic lab=gp}
T {0.5 pF, couples tank 2 at
vdd to a gate near 0.75 V} 420 158 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 80 0 0 {name=RA
w=0.5u
l=40u
b=0
m=1
body=vss
model=rppd
spiceprefix=X
}
N 820 50 820 30 {lab=gp}
C {lab_pin.sym} 820 30 0 1 {name=l3 sig_type=std_logic lab=gp}
N 820 110 820 130 {lab=vbias}
C {lab_pin.sym} 820 130 0 1 {name=l4 sig_type=std_logic lab=vbias}
T {about 21 kOhm gate bias
at least 20 kOhm to keep
tank 2 unloaded} 760 158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 80 0 0 {name=M1
w=20u
l=0.13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 50 1180 30 {lab=outn}
C {lab_pin.sym} 1180 30 0 1 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1140 80 0 0 {name=l6 sig_type=std_logic lab=gp}
N 1180 110 1180 130 {lab=sp}
C {lab_pin.sym} 1180 130 0 1 {name=l7 sig_type=std_logic lab=sp}
N 1180 80 1240 80 {lab=vss}
C {lab_pin.sym} 1240 80 0 1 {name=l8 sig_type=std_logic lab=vss}
T {drives the mixer
switching quad} 1100 158 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 80 0 0 {name=RS1
w=4u
l=0.3u
b=0
m=1
body=vss
model=rppd
spiceprefix=X
}
N 1500 50 1500 30 {lab=sp}
C {lab_pin.sym} 1500 30 0 1 {name=l9 sig_type=std_logic lab=sp}
N 1500 110 1500 130 {lab=st}
C {lab_pin.sym} 1500 130 0 1 {name=l10 sig_type=std_logic lab=st}
T {light degeneration, about 25 ohm:
gm_out takes a share of the
in-band compression} 1440 158 0 0 0.2 0.2 {}
T {n side} 180 320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 480 330 0 0 {name=CB
w=18u
l=18u
m=1
model=cap_cmim
spiceprefix=X
}
N 480 300 480 280 {lab=tn}
C {lab_pin.sym} 480 280 0 1 {name=l11 sig_type=std_logic lab=tn}
N 480 360 480 380 {lab=gn}
C {lab_pin.sym} 480 380 0 1 {name=l12 sig_type=std_logic lab=gn}
T {0.5 pF, couples tank 2 at
vdd to a gate near 0.75 V} 420 408 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 330 0 0 {name=RB
w=0.5u
l=40u
b=0
m=1
body=vss
model=rppd
spiceprefix=X
}
N 820 300 820 280 {lab=gn}
C {lab_pin.sym} 820 280 0 1 {name=l13 sig_type=std_logic lab=gn}
N 820 360 820 380 {lab=vbias}
C {lab_pin.sym} 820 380 0 1 {name=l14 sig_type=std_logic lab=vbias}
T {about 21 kOhm gate bias
at least 20 kOhm to keep
tank 2 unloaded} 760 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 330 0 0 {name=M2
w=20u
l=0.13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 300 1180 280 {lab=outp}
C {lab_pin.sym} 1180 280 0 1 {name=l15 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1140 330 0 0 {name=l16 sig_type=std_logic lab=gn}
N 1180 360 1180 380 {lab=sn}
C {lab_pin.sym} 1180 380 0 1 {name=l17 sig_type=std_logic lab=sn}
N 1180 330 1240 330 {lab=vss}
C {lab_pin.sym} 1240 330 0 1 {name=l18 sig_type=std_logic lab=vss}
T {drives the mixer
switching quad} 1100 408 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 330 0 0 {name=RS2
w=4u
l=0.3u
b=0
m=1
body=vss
model=rppd
spiceprefix=X
}
N 1500 300 1500 280 {lab=sn}
C {lab_pin.sym} 1500 280 0 1 {name=l19 sig_type=std_logic lab=sn}
N 1500 360 1500 380 {lab=st}
C {lab_pin.sym} 1500 380 0 1 {name=l20 sig_type=std_logic lab=st}
T {light degeneration, about 25 ohm:
gm_out takes a share of the
in-band compression} 1440 408 0 0 0.2 0.2 {}
T {tail} 180 570 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 580 0 0 {name=T
w=32u
l=0.5u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1520 550 1520 530 {lab=st}
C {lab_pin.sym} 1520 530 0 1 {name=l21 sig_type=std_logic lab=st}
C {lab_pin.sym} 1480 580 0 0 {name=l22 sig_type=std_logic lab=vtail}
N 1520 610 1520 630 {lab=vss}
C {lab_pin.sym} 1520 630 0 1 {name=l23 sig_type=std_logic lab=vss}
N 1520 580 1580 580 {lab=vss}
C {lab_pin.sym} 1580 580 0 1 {name=l24 sig_type=std_logic lab=vss}
T {0.5 mA tail, 16 units} 1440 658 0 0 0.2 0.2 {}
T {gm_out is left to compress a little in band on purpose. Its share lowers the
in-band 1 dB point but not the blocker's desense, which sets the blocker margin.} 1440 -60 0 0 0.25 0.25 {}
