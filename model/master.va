// Master oscillator for calibration

`include "disciplines.vams"
`include "constants.vams"

module juleq_master(cal_en, f0, f1, f2, f3, f4, f5, q0, q1, q2, q3, q4, q5, osc_div, env, vss);
    input cal_en, f0, f1, f2, f3, f4, f5, q0, q1, q2, q3, q4, q5;
    output osc_div, env;
    inout vss;
    electrical cal_en, f0, f1, f2, f3, f4, f5, q0, q1, q2, q3, q4, q5, osc_div, env, vss;
    electrical tail, lna, phase;

    parameter real vth = 0.6;
    parameter real vhigh = 1.2 from (0:inf);
    parameter real x0 = 0.0 from (0:inf);
    parameter real xf0 = 0.0;
    parameter real xf1 = 0.0;
    parameter real xf2 = 0.0;
    parameter real xf3 = 0.0;
    parameter real xf4 = 0.0;
    parameter real xf5 = 0.0;
    parameter real xq0 = 0.0;
    parameter real xq1 = 0.0;
    parameter real xq2 = 0.0;
    parameter real xq3 = 0.0;
    parameter real xq4 = 0.0;
    parameter real xq5 = 0.0;
    parameter real c = 0.0 from (0:inf);
    parameter real g0 = 0.0;
    parameter real gf0 = 0.0;
    parameter real gf1 = 0.0;
    parameter real gf2 = 0.0;
    parameter real gf3 = 0.0;
    parameter real gf4 = 0.0;
    parameter real gf5 = 0.0;
    parameter real gq0 = 0.0;
    parameter real gq1 = 0.0;
    parameter real gq2 = 0.0;
    parameter real gq3 = 0.0;
    parameter real gq4 = 0.0;
    parameter real gq5 = 0.0;
    parameter real goff = 0.0 from (0:inf);
    parameter real ttail = 10e-9 from (0:inf);
    parameter real alim = 0.0 from (0:inf);
    parameter real adet = 0.0 from (0:inf);

    // Logistic of the pin against vth, 20 mV wide. The tanh form cannot overflow for a pin far from vth.
    analog function real asserted;
        input v, threshold;
        real v, threshold;
        asserted = 0.5 * (1.0 + tanh((v - threshold) / 0.04));
    endfunction

    real on0, on1, on2, on3, on4, on5;
    real qon0, qon1, qon2, qon3, qon4, qon5;
    real x, f, g_on, g, sigma, a0, ylim, y, upper, lower, rising, slope, gate;

    analog begin
        // read the codes
        on0 = asserted(V(f0, vss), vth);
        on1 = asserted(V(f1, vss), vth);
        on2 = asserted(V(f2, vss), vth);
        on3 = asserted(V(f3, vss), vth);
        on4 = asserted(V(f4, vss), vth);
        on5 = asserted(V(f5, vss), vth);
        qon0 = asserted(V(q0, vss), vth);
        qon1 = asserted(V(q1, vss), vth);
        qon2 = asserted(V(q2, vss), vth);
        qon3 = asserted(V(q3, vss), vth);
        qon4 = asserted(V(q4, vss), vth);
        qon5 = asserted(V(q5, vss), vth);

        // frequency at the codes
        x = x0 + on0 * xf0 + on1 * xf1 + on2 * xf2 + on3 * xf3 + on4 * xf4 + on5 * xf5
              + qon0 * xq0 + qon1 * xq1 + qon2 * xq2 + qon3 * xq3 + qon4 * xq4 + qon5 * xq5;
        f = 1.0 / (2.0 * `M_PI * sqrt(x));

        // tail follows cal_en
        I(tail) <+ V(tail) - asserted(V(cal_en, vss), vth);
        I(tail) <+ ddt(ttail * V(tail));

        // net conductance and envelope growth rate
        g_on = g0 + on0 * gf0 + on1 * gf1 + on2 * gf2 + on3 * gf3 + on4 * gf4 + on5 * gf5
                  + qon0 * gq0 + qon1 * gq1 + qon2 * gq2 + qon3 * gq3 + qon4 * gq4 + qon5 * gq5;
        g = goff + V(tail) * (g_on - goff);
        sigma = -g / (2.0 * c);

        // thermal floor and limit in log amplitude
        a0 = sqrt(`P_K * $temperature / c);
        ylim = ln(alim / a0);

        // The envelope state is y = ln(a / a0), starting at the floor. It moves at sigma and stops at 0 or ylim
        // through the energy-like factors 1 - exp(2 (y - ylim)) and 1 - exp(-2 y). They are blended on the sign
        // of sigma over 1e3 per second, far below any growth rate of interest, so that Newton sees no corner at
        // threshold.
        y = V(lna);
        upper = 1.0 - exp(2.0 * (y - ylim));
        lower = 1.0 - exp(-2.0 * y);
        rising = 0.5 * (1.0 + tanh(sigma / 1e3));
        slope = sigma * (rising * upper + (1.0 - rising) * lower);
        V(lna) <+ idt(slope, 0.0);

        // phase at 2 pi f
        V(phase) <+ idt(2.0 * `M_PI * f, 0.0);

        // prescaler output, held low under adet by a gate 5 % wide in amplitude
        gate = 0.5 * (1.0 + tanh((y - ln(adet / a0)) / 0.05));
        V(osc_div, vss) <+ vhigh * gate * 0.5 * (1.0 + tanh(sin(V(phase) / 8.0) / 0.1));
        V(env, vss) <+ a0 * exp(y);
    end
endmodule
