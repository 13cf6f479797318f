* Master tank
* A third tank core with its own coil and feed, run only during calibration. Its dummies stand for the
* average load of the two filter tanks, so that its frequency and loss follow theirs.
.subckt master tp tn cal_en vtail q0 q1 q2 q3 q4 q5 f0 f1 f2 f3 f4 f5 osc_div vdd vss

* tail gate from the bias cell only while cal_en is high, else held at vss
xpass vtail cal_en vtm vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xhold vtm cal_off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xinvp cal_off cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xinvn cal_off cal_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* coil, feed and drawn core
xt tp tn vtm q0 q1 q2 q3 q4 q5 f0 f1 f2 f3 f4 f5 vdd vss tank

* coupler with its far side at AC ground: each node sees the coupling capacitance and the crossing
* resistors as the filter tanks do at the passband centre
xcpl tp tn vdd vdd f3 f4 f5 vdd vss coupler

* Half a gm_in drain (30 fF, 183 uS) and half a gm_out input (32 fF, 47 uS) a node, from their decks at tt.
* Passives stand in because biased copies would draw 2 mA.
xdcp tp vdd cap_cmim w=4.5u l=4.5u m=1
xdcn tn vdd cap_cmim w=4.5u l=4.5u m=1
xdrp tp vdd vss rppd w=0.5u l=16.5u m=1 b=0
xdrn tn vdd vss rppd w=0.5u l=16.5u m=1 b=0

* prescaler on the tank nodes
xdiv tp tn cal_en osc_div vdd vss prescaler

* wire from the core to the prescaler
cwp tp vss 5f
cwn tn vss 5f
.ends master
