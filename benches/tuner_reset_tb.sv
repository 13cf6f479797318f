// Tuner reset test

`timescale 1ns / 1ps

module tuner_reset_tb;

    import tuner_master_pkg::*;

    localparam int SEED = 1729;
    localparam int RESETS = 8;
    localparam int LIMIT_CYCLES = 6000;
    localparam real CHANNEL_HZ = 850e6;

    logic ref_clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic track = 1'b0;
    logic manual = 1'b0;
    logic [15:0] target = 16'(target_count(CHANNEL_HZ));
    logic [2:0] q_back = 3'd6;
    logic [5:0] fcode_pin = 6'd17;
    logic [5:0] qcode_pin = 6'd42;
    logic osc_div, cal_en, busy, done;
    logic [5:0] master_fcode, master_qcode, fcode, qcode;
    logic [1:0] error;

    tuner dut (.*);

    tuner_master master (
        .cal_en  (cal_en),
        .fcode   (master_fcode),
        .qcode   (master_qcode),
        .osc_div (osc_div)
    );

    always #(REFERENCE_NS / 2.0) ref_clk = ~ref_clk;

    // Count unknown output bits
    int samples = 0;
    int unknowns = 0;
    bit sampling = 1'b0;
    int seed = SEED;

    wire [29:0] outputs = {cal_en, master_fcode, master_qcode, fcode, qcode, busy, done, error};

    task automatic sample(input string when);
        int found;
        found = 0;
        foreach (outputs[index]) if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) found++;
        samples++;
        if (found > 0) begin
            unknowns += found;
            $display("UNKNOWN at %0.3f us (%s): cal_en %b master %b %b filter %b %b busy %b done %b error %b",
                     $realtime / 1000.0, when, cal_en, master_fcode, master_qcode, fcode, qcode, busy, done, error);
        end
    endtask

    always @(negedge ref_clk) if (sampling) sample("clock");
    always @(outputs) if (sampling) #0.01 sample("change");

    // Reset at an instant off the clock grid
    task automatic pulse_reset(input int cycles);
        #(($random(seed) & 1023) * REFERENCE_NS / 1024.0);
        rst_n = 1'b0;
        #1;
        sampling = 1'b1;
        sample("reset asserted");
        repeat (cycles) @(negedge ref_clk);
        #(($random(seed) & 1023) * REFERENCE_NS / 1024.0);
        rst_n = 1'b1;
    endtask

    task automatic request_start;
        @(negedge ref_clk);
        start = 1'b1;
        repeat (4) @(negedge ref_clk);
        start = 1'b0;
    endtask

    task automatic wait_done(output bit finished);
        int cycles;
        cycles = 0;
        while (done !== 1'b1 && cycles < LIMIT_CYCLES) begin
            @(negedge ref_clk);
            cycles++;
        end
        finished = done === 1'b1;
    endtask

    initial begin
        bit finished;
        int stop;
        master.corner = 0;
        master.seed = SEED;

        // power-up reset, with every register unknown before it
        pulse_reset(4);
        repeat (20) @(negedge ref_clk);
        request_start();
        wait_done(finished);
        if (!finished) begin
            $display("tuner_reset_tb: no done after the power-up reset");
            $finish;
        end

        // resets at random points of a calibration, each followed by a whole calibration
        for (int index = 0; index < RESETS; index++) begin
            request_start();
            stop = $random(seed) & 2047;
            $display("tuner_reset_tb: reset %0d cycles into a calibration", stop);
            repeat (stop) @(negedge ref_clk);
            pulse_reset(1 + (index % 4));
            repeat (20) @(negedge ref_clk);
            request_start();
            wait_done(finished);
            if (!finished) begin
                $display("tuner_reset_tb: no done after the reset %0d cycles into a calibration", stop);
                $finish;
            end
            repeat (10) @(negedge ref_clk);
        end

        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
