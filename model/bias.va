// Bias generator

`include "disciplines.vams"

// The ports take other names than the bias nodes, which are the parameter names of the model card
module juleq_bias(ibias, tail, gate_in, gate_out, vdd, vss, cal_en, tail_master);
    inout ibias, tail, gate_in, gate_out, vdd, vss, cal_en, tail_master;
    electrical ibias, tail, gate_in, gate_out, vdd, vss, cal_en, tail_master;

    parameter real vtail = 0.5;
    parameter real vbin = 1.08;
    parameter real vbout = 0.86;
    parameter real rout = 1e3 from (0:inf);
    parameter real rin = 8e3 from (0:inf);

    real enable;

    analog begin
        // reference sink
        I(ibias, vss) <+ V(ibias, vss) / rin;

        // outputs held at their levels
        I(tail, vss) <+ (V(tail, vss) - vtail) / rout;
        I(gate_in, vss) <+ (V(gate_in, vss) - vbin) / rout;
        I(gate_out, vss) <+ (V(gate_out, vss) - vbout) / rout;

        // master's leg at the tail level while cal_en is high, else at vss; a smooth step, because OpenVAF
        // has no transition()
        enable = 0.5 * (1 + tanh((V(cal_en, vss) - V(vdd, vss) / 2) / 0.02));
        I(tail_master, vss) <+ (V(tail_master, vss) - enable * vtail) / rout;
    end
endmodule
