// Tank coupler

`include "disciplines.vams"

module juleq_coupler(t1p, t1n, t2p, t2n, f3, f4, f5, vdd, vss);
    inout t1p, t1n, t2p, t2n, vdd, vss;
    input f3, f4, f5;
    electrical t1p, t1n, t2p, t2n, f3, f4, f5, vdd, vss;

    parameter real c0 = 0.0 from [0:inf);
    parameter real cbit3 = 0.0;
    parameter real cbit4 = 0.0;
    parameter real cbit5 = 0.0;
    parameter real gx = 0.0 from [0:inf);
    parameter real gxbit3 = 0.0;
    parameter real gxbit4 = 0.0;
    parameter real gxbit5 = 0.0;
    parameter real cg0 = 0.0 from [0:inf);
    parameter real cgbit3 = 0.0;
    parameter real cgbit4 = 0.0;
    parameter real cgbit5 = 0.0;
    parameter real gg0 = 0.0;
    parameter real ggbit3 = 0.0;
    parameter real ggbit4 = 0.0;
    parameter real ggbit5 = 0.0;
    parameter real vth = 0.6;

    // Logistic of the pin against vth, 20 mV wide. The tanh form cannot overflow for a pin far from vth.
    analog function real asserted;
        input v, threshold;
        real v, threshold;
        asserted = 0.5 * (1.0 + tanh((v - threshold) / 0.04));
    endfunction

    real on3, on4, on5;
    real cc, gc, cg, gg;

    analog begin
        // read the upper frequency bits
        on3 = asserted(V(f3, vss), vth);
        on4 = asserted(V(f4, vss), vth);
        on5 = asserted(V(f5, vss), vth);

        // coupling capacitance of each side
        cc = c0 + on3 * cbit3 + on4 * cbit4 + on5 * cbit5;
        I(t1p, t2p) <+ ddt(cc * V(t1p, t2p));
        I(t1n, t2n) <+ ddt(cc * V(t1n, t2n));

        // cross resistors, with the in-phase part that the switched segments add
        gc = gx + on3 * gxbit3 + on4 * gxbit4 + on5 * gxbit5;
        I(t1p, t2n) <+ gc * V(t1p, t2n);
        I(t1n, t2p) <+ gc * V(t1n, t2p);

        // each side's load to ground, mostly the segments' long pull devices behind their floating plates
        cg = cg0 + on3 * cgbit3 + on4 * cgbit4 + on5 * cgbit5;
        gg = gg0 + on3 * ggbit3 + on4 * ggbit4 + on5 * ggbit5;
        I(t1p, vss) <+ ddt(cg * V(t1p, vss));
        I(t1n, vss) <+ ddt(cg * V(t1n, vss));
        I(t2p, vss) <+ ddt(cg * V(t2p, vss));
        I(t2n, vss) <+ ddt(cg * V(t2n, vss));

        // Return the loss to vdd, where the tank nodes sit, so that it carries no DC current. It is the channel
        // loss of the pull devices at 850 MHz, which draw none.
        I(t1p, vdd) <+ gg * V(t1p, vdd);
        I(t1n, vdd) <+ gg * V(t1n, vdd);
        I(t2p, vdd) <+ gg * V(t2p, vdd);
        I(t2n, vdd) <+ gg * V(t2n, vdd);
    end
endmodule
