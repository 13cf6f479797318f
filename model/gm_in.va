// Input transconductor

`include "disciplines.vams"

module juleq_gm_in(inp, inn, outp, outn, vss);
    input inp, inn;
    inout outp, outn, vss;
    electrical inp, inn, outp, outn, vss;

    parameter real gm = 0.0 from [0:inf);
    parameter real ilim = 1e-3 from (0:inf);
    parameter real cout = 0.0 from [0:inf);
    parameter real gout = 0.0 from [0:inf);
    parameter real cin = 0.0 from [0:inf);
    parameter real gin = 0.0 from [0:inf);
    parameter real iq = 3.6e-3 from [0:inf);

    analog begin
        // input loading, mostly the gate resistors and the gates
        I(inp, inn) <+ gin * V(inp, inn) + ddt(cin * V(inp, inn));

        // Drive the current into outn for a positive input, as the leaf's inp transistor drains outn
        I(outn, outp) <+ ilim * tanh(gm * V(inp, inn) / ilim);

        // Sink half the quiescent current at each output, which the next stage needs for its operating point
        I(outp, vss) <+ iq / 2;
        I(outn, vss) <+ iq / 2;

        // output loading
        I(outp, outn) <+ gout * V(outp, outn) + ddt(cout * V(outp, outn));
    end
endmodule
