// Tank core capacitor bank and loss

`include "disciplines.vams"

module juleq_tank(tp, tn, f0, f1, f2, f3, f4, f5, vss);
    inout tp, tn, vss;
    input f0, f1, f2, f3, f4, f5;
    electrical tp, tn, f0, f1, f2, f3, f4, f5, vss;

    parameter real c0 = 0.0 from [0:inf);
    parameter real cbit0 = 0.0;
    parameter real cbit1 = 0.0;
    parameter real cbit2 = 0.0;
    parameter real cbit3 = 0.0;
    parameter real cbit4 = 0.0;
    parameter real cbit5 = 0.0;
    parameter real g0 = 0.0;
    parameter real gbit0 = 0.0;
    parameter real gbit1 = 0.0;
    parameter real gbit2 = 0.0;
    parameter real gbit3 = 0.0;
    parameter real gbit4 = 0.0;
    parameter real gbit5 = 0.0;
    parameter real cside = 0.0 from [0:inf);
    parameter real vth = 0.6;

    // Logistic of the pin against vth, 20 mV wide. The tanh form cannot overflow for a pin far from vth.
    analog function real asserted;
        input v, threshold;
        real v, threshold;
        asserted = 0.5 * (1.0 + tanh((v - threshold) / 0.04));
    endfunction

    real on0, on1, on2, on3, on4, on5;
    real c, g;

    analog begin
        // read the frequency code
        on0 = asserted(V(f0, vss), vth);
        on1 = asserted(V(f1, vss), vth);
        on2 = asserted(V(f2, vss), vth);
        on3 = asserted(V(f3, vss), vth);
        on4 = asserted(V(f4, vss), vth);
        on5 = asserted(V(f5, vss), vth);

        // differential capacitance and loss at the code
        c = c0 + on0 * cbit0 + on1 * cbit1 + on2 * cbit2 + on3 * cbit3 + on4 * cbit4 + on5 * cbit5;
        g = g0 + on0 * gbit0 + on1 * gbit1 + on2 * gbit2 + on3 * gbit3 + on4 * gbit4 + on5 * gbit5;

        // Take half of the side capacitance out of the differential branch, because the two sides in series
        // add cside / 2 across the tank.
        I(tp, tn) <+ g * V(tp, tn) + ddt((c - cside / 2) * V(tp, tn));

        // capacitance of each side to vss
        I(tp, vss) <+ ddt(cside * V(tp, vss));
        I(tn, vss) <+ ddt(cside * V(tn, vss));
    end
endmodule
