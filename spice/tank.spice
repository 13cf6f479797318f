* Tank
.subckt tank tp tn vtail q0 q1 q2 q3 q4 q5 f0 f1 f2 f3 f4 f5 vdd vss
xl cp cn vdd coil
* feed from coil to core, estimated for TopMetal1 with the metal tempco
rwp cp tp 0.25 tc1=3.8e-3
rwn cn tn 0.25 tc1=3.8e-3
xcore tp tn vtail q0 q1 q2 q3 q4 q5 f0 f1 f2 f3 f4 f5 vdd vss tank_core
.ends tank
