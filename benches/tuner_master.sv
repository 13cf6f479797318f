// Behavioural calibration master

`timescale 1ns / 1ps

package tuner_master_pkg;

`include "tuner_tables.svh"

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real PI = 3.14159265358979;
    localparam real REFERENCE_NS = 1e9 / REFERENCE_HZ;

    // A master that never grows
    localparam real NEVER = 1e30;

    function automatic real conductance(int corner, int fcode, int qcode, real shift);
        real g;
        g = card_g0[corner] + shift;
        for (int bit_index = 0; bit_index < 6; bit_index++) begin
            if (fcode[bit_index]) g += card_gf[corner][bit_index];
            if (qcode[bit_index]) g += card_gq[corner][bit_index];
        end
        return g;
    endfunction

    function automatic real frequency(int corner, int fcode, int qcode);
        real x;
        x = card_x0[corner];
        for (int bit_index = 0; bit_index < 6; bit_index++) begin
            if (fcode[bit_index]) x += card_xf[corner][bit_index];
            if (qcode[bit_index]) x += card_xq[corner][bit_index];
        end
        return 1.0 / (2.0 * PI * $sqrt(x));
    endfunction

    // Pin the threshold to one Q code at every frequency code when pinned is 0 to 63, with the conductance
    // pinned_g there. The Q bits add to the conductance alone, so the codes around it keep their steps.
    function automatic real master_conductance(int corner, int fcode, int qcode, real shift, int pinned,
                                               real pinned_g);
        if (pinned < 0) return conductance(corner, fcode, qcode, shift);
        return conductance(corner, fcode, qcode, 0.0) - conductance(corner, fcode, pinned, 0.0) + pinned_g;
    endfunction

    // Time in ns for the envelope to grow from sqrt(kT/C) to the detection level at -g/2C
    function automatic real growth_ns(int corner, real g);
        real floor_amplitude;
        if (g >= 0.0) return NEVER;
        floor_amplitude = $sqrt(BOLTZMANN * (corner_temp[corner] + 273.15) / card_c[corner]);
        return 1e9 * 2.0 * card_c[corner] / -g * $ln(card_adet[corner] / floor_amplitude);
    endfunction

    // Conductance that grows to the detection level in the given time
    function automatic real growing_conductance(int corner, real time_ns);
        real floor_amplitude;
        floor_amplitude = $sqrt(BOLTZMANN * (corner_temp[corner] + 273.15) / card_c[corner]);
        return -1e9 * 2.0 * card_c[corner] / time_ns * $ln(card_adet[corner] / floor_amplitude);
    endfunction

    function automatic int corner_index(string name);
        for (int index = 0; index < CORNERS; index++) if (corner_name[index] == name) return index;
        return -1;
    endfunction

    // Full-window count for a channel, as target() rounds it; whole-MHz channels never fall on a half count
    function automatic int target_count(real channel_hz);
        return int'($floor((channel_hz + MASTER_OFFSET) * FULL_WINDOW / (DIVIDE * REFERENCE_HZ) + 0.5));
    endfunction

    function automatic real count_hz(int count);
        return count * DIVIDE * REFERENCE_HZ / FULL_WINDOW;
    endfunction

endpackage


module tuner_master (
    input  logic       cal_en,
    input  logic [5:0] fcode,
    input  logic [5:0] qcode,
    output logic       osc_div
);

    import tuner_master_pkg::*;

    // Set by the testbench
    int corner = 0;
    real shift = 0.0;
    int pinned = -1;
    real pinned_g = 0.0;
    real forced_hz = 0.0;
    real forced_start_ns = 100.0;
    int seed = 1;

    logic divided = 1'b0;
    real trial_phase;
    int trials = 0;

    // The prescaler is off with cal_en, so its output falls with it
    assign osc_div = divided & cal_en;

    initial load_tables();

    always begin
        @(posedge cal_en);
        trial();
    end

    task automatic trial;
        real start_ns, half_ns, first_ns;
        int unsigned draw;
        longint edge_count;

        trials++;
        draw = $random(seed);
        trial_phase = (draw % 10000) / 10000.0;

        // growth from noise, or a fixed frequency from a fixed start
        if (forced_hz > 0.0) begin
            half_ns = 0.5e9 / forced_hz;
            first_ns = forced_start_ns;
        end else begin
            half_ns = 0.5e9 * DIVIDE / frequency(corner, fcode, qcode);
            first_ns = growth_ns(corner, master_conductance(corner, fcode, qcode, shift, pinned, pinned_g));
        end
        if (first_ns >= NEVER) begin
            @(negedge cal_en);
            return;
        end

        // wait for the detection level, then the divider's phase
        fork
            #(first_ns + trial_phase * 2.0 * half_ns);
            @(negedge cal_en);
        join_any
        disable fork;

        // toggle on a grid from the first edge, so that rounding does not add up
        start_ns = $realtime;
        edge_count = 0;
        while (cal_en) begin
            divided = ~divided;
            edge_count++;
            #(start_ns + edge_count * half_ns - $realtime);
        end
        divided = 1'b0;
    endtask

endmodule
