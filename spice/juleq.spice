* JULEQ top level
.include coil.spice
.include tank_core.spice
.include tank.spice
.subckt juleq in_p in_n out_p out_n ibias fcode0 fcode1 fcode2 fcode3 fcode4 fcode5
+ qcode0 qcode1 qcode2 qcode3 qcode4 qcode5 vdd vss
xbias ibias vtail vbin vbout vdd vss bias
xin in_p in_n t1p t1n vbin vtail vss gm_in
xt1 t1p t1n vtail qcode0 qcode1 qcode2 qcode3 qcode4 qcode5 fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 vdd vss tank
xt2 t2p t2n vtail qcode0 qcode1 qcode2 qcode3 qcode4 qcode5 fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 vdd vss tank
* coupling, one device a side
xccp t1p t2p cap_cmim w=10.05u l=10.05u m=1
xccn t1n t2n cap_cmim w=10.05u l=10.05u m=1
* cross damping: loads the upper (in-phase) mode only
xrx1 t1p t2n vss rppd w=0.5u l=16u b=0 m=1
xrx2 t1n t2p vss rppd w=0.5u l=16u b=0 m=1
xout t2p t2n out_p out_n vbout vtail vss gm_out
.ends juleq
