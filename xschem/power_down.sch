v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Filter power-down} 0 -120 0 0 0.6 0.6 {}
C {iopin.sym} 80 0 0 0 {name=p1 lab=vtail}
C {opin.sym} 80 30 0 0 {name=p2 lab=vtailf}
C {ipin.sym} 80 60 0 0 {name=p3 lab=pd}
C {iopin.sym} 80 90 0 0 {name=p4 lab=vdd}
C {iopin.sym} 80 120 0 0 {name=p5 lab=vss}
T {The filter's tail gates follow vtail through the pass gate, and sit at vss while pd is high.
The reference node stays biased, so the master's leg keeps its level during calibration.} 420 -10 0 0 0.25 0.25 {}
T {pass gate} 180 70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 80 0 0 {name=NS
w=4u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 500 50 500 30 {lab=vtail}
C {lab_pin.sym} 500 30 0 1 {name=l1 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 460 80 0 0 {name=l2 sig_type=std_logic lab=pd_off}
N 500 110 500 130 {lab=vtailf}
C {lab_pin.sym} 500 130 0 1 {name=l3 sig_type=std_logic lab=vtailf}
N 500 80 560 80 {lab=vss}
C {lab_pin.sym} 560 80 0 1 {name=l4 sig_type=std_logic lab=vss}
T {wide, because vtail sits
mid-rail at 1.08 V} 420 158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 80 0 0 {name=PS
w=8u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 840 110 840 130 {lab=vtailf}
C {lab_pin.sym} 840 130 0 1 {name=l5 sig_type=std_logic lab=vtailf}
C {lab_pin.sym} 800 80 0 0 {name=l6 sig_type=std_logic lab=pd}
N 840 50 840 30 {lab=vtail}
C {lab_pin.sym} 840 30 0 1 {name=l7 sig_type=std_logic lab=vtail}
N 840 80 900 80 {lab=vdd}
C {lab_pin.sym} 900 80 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {twice NS for the
weaker hole mobility} 760 158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 80 0 0 {name=ND
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 50 1180 30 {lab=vtailf}
C {lab_pin.sym} 1180 30 0 1 {name=l9 sig_type=std_logic lab=vtailf}
C {lab_pin.sym} 1140 80 0 0 {name=l10 sig_type=std_logic lab=pd}
N 1180 110 1180 130 {lab=vss}
C {lab_pin.sym} 1180 130 0 1 {name=l11 sig_type=std_logic lab=vss}
N 1180 80 1240 80 {lab=vss}
C {lab_pin.sym} 1240 80 0 1 {name=l12 sig_type=std_logic lab=vss}
T {empties the tail gates
in a few ns} 1100 158 0 0 0.2 0.2 {}
T {control} 180 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 330 0 0 {name=IP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 500 360 500 380 {lab=pd_off}
C {lab_pin.sym} 500 380 0 1 {name=l13 sig_type=std_logic lab=pd_off}
C {lab_pin.sym} 460 330 0 0 {name=l14 sig_type=std_logic lab=pd}
N 500 300 500 280 {lab=vdd}
C {lab_pin.sym} 500 280 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 500 330 560 330 {lab=vdd}
C {lab_pin.sym} 560 330 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {inverter} 420 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 330 0 0 {name=IN
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 840 300 840 280 {lab=pd_off}
C {lab_pin.sym} 840 280 0 1 {name=l17 sig_type=std_logic lab=pd_off}
C {lab_pin.sym} 800 330 0 0 {name=l18 sig_type=std_logic lab=pd}
N 840 360 840 380 {lab=vss}
C {lab_pin.sym} 840 380 0 1 {name=l19 sig_type=std_logic lab=vss}
N 840 330 900 330 {lab=vss}
C {lab_pin.sym} 900 330 0 1 {name=l20 sig_type=std_logic lab=vss}
T {inverter} 760 408 0 0 0.2 0.2 {}
