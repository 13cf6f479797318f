* JULEQ top level
.include coil.spice
.include tank.spice
.subckt juleq in_p in_n out_p out_n ibias fcode0 fcode1 fcode2 fcode3 fcode4 fcode5
+ qcode0 qcode1 qcode2 qcode3 qcode4 qcode5 cal_en pd vtailm vbin vbout vdd vss
* the master beside the filter takes its tail gate from vtailm and its gate biases from vbin and vbout
xbias ibias vtail vbin vbout vdd vss cal_en vtailm bias
* the filter's tails switch off while pd is high, so that the master can run inside the power budget
xpd vtail vtailf pd vdd vss power_down
xin in_p in_n t1p t1n vbin vtailf vss gm_in
xt1 t1p t1n vtailf qcode0 qcode1 qcode2 qcode3 qcode4 qcode5 fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 vdd vss tank
xt2 t2p t2n vtailf qcode0 qcode1 qcode2 qcode3 qcode4 qcode5 fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 vdd vss tank
* coupling that follows the frequency code
xcpl t1p t1n t2p t2n fcode3 fcode4 fcode5 vdd vss coupler
xout t2p t2n out_p out_n vbout vtailf vss gm_out
* estimated wire loads of the ports and of the coupler's feeds
cwip in_p vss 15f
cwin in_n vss 15f
cwop out_p vss 20f
cwon out_n vss 20f
cwc1p t1p vss 10f
cwc1n t1n vss 10f
cwc2p t2p vss 10f
cwc2n t2n vss 10f
* estimated wire loads of the routes to the master beside the filter
cwcal cal_en vss 10f
cwpd pd vss 10f
cwtm vtailm vss 10f
cwbi vbin vss 10f
cwbo vbout vss 10f
.ends juleq
