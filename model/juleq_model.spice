* JULEQ behavioural leaves
* The .model cards of the corner are included after this file.

.subckt tank_core tp tn vtail q0 q1 q2 q3 q4 q5 f0 f1 f2 f3 f4 f5 vdd vss
nbank tp tn f0 f1 f2 f3 f4 f5 vss tank_model
nq tp tn q0 q1 q2 q3 q4 q5 vdd vss qarray_model
.ends tank_core

.subckt coupler t1p t1n t2p t2n f3 f4 f5 vdd vss
ncpl t1p t1n t2p t2n f3 f4 f5 vdd vss coupler_model
.ends coupler

.subckt gm_in inp inn outp outn vbias vtail vss
ngm inp inn outp outn vss gm_in_model
* Hold the inputs at the gate bias through 1 MOhm, for DC only. The leaf's gate resistors are part of the
* module's input conductance, which has no DC path.
rbp inp vbias 1meg
rbn inn vbias 1meg
.ends gm_in

.subckt gm_out tp tn outp outn vbias vtail vss
ngm tp tn outp outn vss gm_out_model
.ends gm_out

.subckt bias ibias vtail vbin vbout vdd vss cal_en vtailm
nbias ibias vtail vbin vbout vdd vss cal_en vtailm bias_model
.ends bias

* The behavioural leaves take no current from the tail net, so the power-down is its closed pass gate alone.
.subckt power_down vtail vtailf pd vdd vss
rpass vtail vtailf 1k
.ends power_down
