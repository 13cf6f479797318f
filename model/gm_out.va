// Output transconductor

`include "disciplines.vams"

module juleq_gm_out(tp, tn, outp, outn, vss);
    input tp, tn;
    inout outp, outn, vss;
    electrical tp, tn, outp, outn, vss;

    parameter real gm = 0.0 from [0:inf);
    parameter real ilim = 1e-3 from (0:inf);
    parameter real cin = 0.0 from [0:inf);
    parameter real gin = 0.0 from [0:inf);
    parameter real cout = 0.0 from [0:inf);
    parameter real iq = 0.43e-3 from [0:inf);

    analog begin
        // loading of tank 2
        I(tp, tn) <+ gin * V(tp, tn) + ddt(cin * V(tp, tn));

        // Drive the current into outn for a positive input, as the leaf's tp transistor drains outn
        I(outn, outp) <+ ilim * tanh(gm * V(tp, tn) / ilim);

        // Sink half the quiescent current at each output, which the next stage needs for its operating point
        I(outp, vss) <+ iq / 2;
        I(outn, vss) <+ iq / 2;

        // output loading
        I(outp, outn) <+ ddt(cout * V(outp, outn));
    end
endmodule
