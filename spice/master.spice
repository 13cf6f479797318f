* Master tank
* A third tank core with its own coil and feed, run only during calibration. Its dummies stand for the
* average load of the two filter tanks, so that its frequency and loss follow theirs.
.subckt master tp tn cal_en vtailm vbin vbout q0 q1 q2 q3 q4 q5 f0 f1 f2 f3 f4 f5 osc_div vdd vss

* coil, feed and drawn core; vtailm is the bias cell's master leg, at vss while cal_en is low
xt tp tn vtailm q0 q1 q2 q3 q4 q5 f0 f1 f2 f3 f4 f5 vdd vss tank

* coupler with its far side at AC ground: each node sees the coupling capacitance and the crossing
* resistors as the filter tanks do at the passband centre
xcpl tp tn vdd vdd f3 f4 f5 vdd vss coupler

* Each node carries half a gm_in drain and half a gm_out input. Transistor copies at the filter's current
* density carry part of that load, so that its loss follows the filter's, and MIM carries the rest of the
* capacitance. Full copies would draw 2.25 mA, these draw 0.375 mA.

* gm_in drain copies
* half a 5 um finger of gm_in's 40 um side, an eighth of the half load: the drain's conductance is a small part
* of the load, so a larger copy buys little tracking for its current
xgip tp gin sip vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
* as xgip
xgin tn gin sin vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
* 4 tail units, 125 uA, gm_in's 50 uA/um
xtip sip vtailm vss vss sg13_lv_nmos w=8u l=0.5u ng=4 m=1
* as xtip
xtin sin vtailm vss vss sg13_lv_nmos w=8u l=0.5u ng=4 m=1
* gm_in's degeneration at 16 times its resistance
xrdi sip sin vss rppd w=0.5u l=10.8u m=1 b=0
* gm_in's gate bias; the common gate node is a virtual ground for the tank's swing
xrgi vbin gin vss rppd w=0.5u l=9.6u m=1 b=0
* keeps the master's common mode off the filter's vbin
xcgi gin vss cap_cmim w=10u l=10u m=1

* gm_out input copies
* a quarter of gm_out's 0.5 pF coupling capacitor
xcop tp gop cap_cmim w=9u l=9u m=1
* as xcop
xcon tn gon cap_cmim w=9u l=9u m=1
* 4 times gm_out's 21 kOhm gate bias
xrop gop vbout vss rppd w=0.5u l=160u m=1 b=0
* as xrop
xron gon vbout vss rppd w=0.5u l=160u m=1 b=0
* one 5 um finger of gm_out's 20 um device, the smallest copy with its finger, half the half load
xgop vdd gop sop vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1
* as xgop
xgon vdd gon son vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1
* 4 times gm_out's source resistor
xrsp sop sto vss rppd w=1u l=0.3u m=1 b=0
* as xrsp
xrsn son sto vss rppd w=1u l=0.3u m=1 b=0
* 4 tail units, 125 uA, gm_out's 62.5 uA a finger
xto sto vtailm vss vss sg13_lv_nmos w=8u l=0.5u ng=4 m=1

* rest of the load capacitance
* idle fingers for the 17.5 um of gm_in drain that the copy leaves out, so that the junction and overlap
* capacitance follows process, supply and temperature as the filter's drains do, at no current
xdip tp vss vss vss sg13_lv_nmos w=17.5u l=0.13u ng=4 m=1
* as xdip
xdin tn vss vss vss sg13_lv_nmos w=17.5u l=0.13u ng=4 m=1
* about 16 fF of the gm_out input that its copy leaves out
xcrp tp vdd cap_cmim w=3.2u l=3.2u m=1
* as xcrp
xcrn tn vdd cap_cmim w=3.2u l=3.2u m=1

* prescaler on the tank nodes
xdiv tp tn cal_en osc_div vdd vss prescaler

* wire from the core to the prescaler
cwp tp vss 5f
cwn tn vss 5f
.ends master
