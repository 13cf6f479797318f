// Q-enhancement array

`include "disciplines.vams"

module juleq_qarray(tp, tn, q0, q1, q2, q3, q4, q5, vdd, vss);
    inout tp, tn, vdd, vss;
    input q0, q1, q2, q3, q4, q5;
    electrical tp, tn, q0, q1, q2, q3, q4, q5, vdd, vss;

    parameter real g0 = 0.0 from (-inf:0];
    parameter real gbit0 = 0.0 from (-inf:0];
    parameter real gbit1 = 0.0 from (-inf:0];
    parameter real gbit2 = 0.0 from (-inf:0];
    parameter real gbit3 = 0.0 from (-inf:0];
    parameter real gbit4 = 0.0 from (-inf:0];
    parameter real gbit5 = 0.0 from (-inf:0];
    parameter real i0 = 1.7e-3 from (0:inf);
    parameter real istep = 0.0 from [0:inf);
    parameter real cbit0 = 0.0;
    parameter real cbit1 = 0.0;
    parameter real cbit2 = 0.0;
    parameter real cbit3 = 0.0;
    parameter real cbit4 = 0.0;
    parameter real cbit5 = 0.0;
    parameter real vth = 0.6;
    parameter real limit = 1.0 from (0:inf);
    parameter real kcm = 0.0;

    // Logistic of the pin against vth, 20 mV wide. The tanh form cannot overflow for a pin far from vth.
    analog function real asserted;
        input v, threshold;
        real v, threshold;
        asserted = 0.5 * (1.0 + tanh((v - threshold) / 0.04));
    endfunction

    real on0, on1, on2, on3, on4, on5;
    real g, itail, ilim, c, fall;

    analog begin
        // read the Q code
        on0 = asserted(V(q0, vss), vth);
        on1 = asserted(V(q1, vss), vth);
        on2 = asserted(V(q2, vss), vth);
        on3 = asserted(V(q3, vss), vth);
        on4 = asserted(V(q4, vss), vth);
        on5 = asserted(V(q5, vss), vth);

        // negative conductance and added capacitance at the code
        g = g0 + on0 * gbit0 + on1 * gbit1 + on2 * gbit2 + on3 * gbit3 + on4 * gbit4 + on5 * gbit5;
        c = on0 * cbit0 + on1 * cbit1 + on2 * cbit2 + on3 * cbit3 + on4 * cbit4 + on5 * cbit5;

        // draw the tail current from the tank nodes
        itail = i0 + istep * (on0 + 2 * on1 + 4 * on2 + 8 * on3 + 16 * on4 + 32 * on5);
        I(tp, vss) <+ itail / 2;
        I(tn, vss) <+ itail / 2;

        // The pairs lose kcm of their conductance per volt that the tank's common mode falls below vdd, as
        // their tail's drain falls with it. The common mode falls with this tail current and with whatever
        // else the coil carries (gm_in's drains on tank 1).
        fall = V(vdd, vss) - (V(tp, vss) + V(tn, vss)) / 2;
        g = g * (1.0 - kcm * fall);

        // A tanh pair saturates at half its tail current. The MOS pairs hold their conductance longer at small
        // swing, so limit scales that current to match their early compression.
        ilim = limit * itail / 2;

        I(tp, tn) <+ ilim * tanh(g * V(tp, tn) / ilim) + ddt(c * V(tp, tn));
    end
endmodule
