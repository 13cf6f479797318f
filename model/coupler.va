// Tank coupler

`include "disciplines.vams"

module juleq_coupler(t1p, t1n, t2p, t2n, f3, f4, f5, vss);
    inout t1p, t1n, t2p, t2n, vss;
    input f3, f4, f5;
    electrical t1p, t1n, t2p, t2n, f3, f4, f5, vss;

    parameter real c0 = 0.0 from [0:inf);
    parameter real cbit3 = 0.0;
    parameter real cbit4 = 0.0;
    parameter real cbit5 = 0.0;
    parameter real gx = 0.0 from [0:inf);
    parameter real vth = 0.6;

    // Logistic of the pin against vth, 20 mV wide. The tanh form cannot overflow for a pin far from vth.
    analog function real asserted;
        input v, threshold;
        real v, threshold;
        asserted = 0.5 * (1.0 + tanh((v - threshold) / 0.04));
    endfunction

    real on3, on4, on5;
    real cc;

    analog begin
        // read the upper frequency bits
        on3 = asserted(V(f3, vss), vth);
        on4 = asserted(V(f4, vss), vth);
        on5 = asserted(V(f5, vss), vth);

        // coupling capacitance of each side
        cc = c0 + on3 * cbit3 + on4 * cbit4 + on5 * cbit5;
        I(t1p, t2p) <+ ddt(cc * V(t1p, t2p));
        I(t1n, t2n) <+ ddt(cc * V(t1n, t2n));

        // cross resistors
        I(t1p, t2n) <+ gx * V(t1p, t2n);
        I(t1n, t2p) <+ gx * V(t1n, t2p);
    end
endmodule
