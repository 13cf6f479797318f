* Tank core
.subckt tank_core tp tn vtail q0 q1 q2 q3 q4 q5 f0 f1 f2 f3 f4 f5 vdd vss
xq tp tn vtail q0 q1 q2 q3 q4 q5 vdd vss qarray
xc tp tn f0 f1 f2 f3 f4 f5 vdd vss capbank
.ends tank_core
