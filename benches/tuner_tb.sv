// Tuner testbench

`timescale 1ns / 1ps

module tuner_tb;

    import tuner_master_pkg::*;

    localparam int SEED = 1729;
    localparam int FIRST_CHANNEL_MHZ = 825;
    localparam int LAST_CHANNEL_MHZ = 875;
    localparam int CHANNEL_STEP_MHZ = 2;
    localparam int LIMIT_CYCLES = 6000;
    localparam int IDLE_CYCLES = 2000;
    localparam real RANGE_MARGIN_HZ = 15e6;
    localparam real FIRST_DIVIDED_HZ = 75e6;
    localparam real LAST_DIVIDED_HZ = 140e6;
    localparam real DIVIDED_STEP_HZ = 5e6;

    logic ref_clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic track = 1'b0;
    logic manual = 1'b0;
    logic [15:0] target = '0;
    logic [2:0] q_back = '0;
    logic [5:0] fcode_pin = '0;
    logic [5:0] qcode_pin = '0;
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

    // Count and print checks
    int checks = 0;
    int failures = 0;
    int seed = SEED;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
        end
    endtask

    function automatic string where();
        return $sformatf("%s", corner_name[master.corner]);
    endfunction

    // Seen threshold
    // A trial sees a Q code surely when the master reaches the detection level within the settle time, and may
    // see it when it gets there before the detect window closes. The written threshold (qcode + q_back) must lie
    // between the lowest code that it may see and the lowest that it surely sees, at the tuner's final settle.
    task automatic seen_threshold(input int corner, input int code, output int sure, output int maybe);
        real settle_ns, window_ns, grow;
        settle_ns = dut.SETTLE_FINAL * REFERENCE_NS;
        window_ns = dut.DETECT * REFERENCE_NS;
        sure = 64;
        maybe = 64;
        for (int q = 63; q >= 0; q--) begin
            grow = growth_ns(corner, master_conductance(corner, code, q, master.shift, master.pinned,
                                                        master.pinned_g));
            if (grow <= settle_ns) sure = q;
            if (grow < settle_ns + window_ns) maybe = q;
        end
    endtask

    // Pin the master's threshold to a Q code, growing in two thirds of the final settle there
    task automatic pin_threshold(input int code);
        master.pinned = code;
        master.pinned_g = growing_conductance(master.corner, dut.SETTLE_FINAL * REFERENCE_NS * 2.0 / 3.0);
    endtask

    task automatic natural_master;
        master.pinned = -1;
        master.shift = 0.0;
        master.forced_hz = 0.0;
    endtask

    // Code changes
    // Outside manual mode the filter's codes may change once in each action, on a reference edge.
    real last_reference_edge = -1.0;
    real last_code_change = -1.0;
    real manual_change = -1.0;
    int code_changes = 0;
    int off_edge_changes = 0;

    always @(posedge ref_clk) last_reference_edge = $realtime;
    always @(manual or fcode_pin or qcode_pin) manual_change = $realtime;

    always @(fcode or qcode) begin
        if (rst_n === 1'b1 && manual === 1'b0 && $realtime != manual_change && $realtime != last_code_change) begin
            code_changes++;
            last_code_change = $realtime;
            if ($realtime != last_reference_edge) off_edge_changes++;
        end
    end

    // Master model and master codes
    // The master must stay silent with cal_en low, and below threshold in each trial.
    int silent_toggles = 0;
    int code_moves = 0;
    bit trial_checked = 1'b0;

    always @(posedge cal_en) trial_checked = 1'b0;

    always @(posedge osc_div) begin
        if (cal_en !== 1'b1) silent_toggles++;
        else if (!trial_checked) begin
            trial_checked = 1'b1;
            if (master.forced_hz == 0.0 && master_conductance(master.corner, master_fcode, master_qcode, master.shift,
                                                              master.pinned, master.pinned_g) >= 0.0)
                silent_toggles++;
        end
    end

    always @(master_fcode or master_qcode) if (cal_en === 1'b1) code_moves++;

    // Registers while idle
    // Every register is compared with its value at the start of the idle time, at both reference edges. The
    // osc_div side can only move on an osc_div edge, which the master check above counts.
    bit idle = 1'b0;
    int idle_changes = 0;
    int idle_start_cycle = 0;
    int cycle = 0;
    string idle_after = "reset";
    logic [255:0] idle_registers;

    function automatic logic [255:0] registers();
        return {dut.reset_sync, dut.start_sync, dut.track_sync, dut.osc_reset_sync, dut.window_sync, dut.osc_count,
                dut.osc_ready, dut.state, dut.phase, dut.timer, dut.cal_en, dut.window, dut.count, dut.master_fcode,
                dut.master_qcode, dut.sar_bit, dut.low, dut.high, dut.high_known, dut.fine_step, dut.fine_above,
                dut.best_code, dut.best_miss, dut.fcode_reg, dut.qcode_reg, dut.last_threshold,
                dut.threshold_known, dut.ready_sync, dut.busy, dut.done, dut.error};
    endfunction

    always @(posedge ref_clk) cycle++;
    always @(ref_clk) if (idle && registers() !== idle_registers) idle_changes++;

    task automatic end_idle;
        if (idle) check(idle_changes == 0, $sformatf("%s: %0d register changes in %0d idle cycles after %s",
                                                     where(), idle_changes, cycle - idle_start_cycle, idle_after));
        idle = 1'b0;
        idle_changes = 0;
    endtask

    task automatic begin_idle(input string after);
        idle_changes = 0;
        idle_start_cycle = cycle;
        idle_after = after;
        idle_registers = registers();
        idle = 1'b1;
    endtask

    // Counts
    // With a fixed osc_div frequency every trial's count must be the window's length in divided periods, within
    // one edge.
    real window_rise = 0.0;
    real window_length = 0.0;
    bit counting = 1'b0;
    int count_checks = 0;

    always @(posedge dut.window) window_rise = $realtime;
    always @(negedge dut.window) window_length = $realtime - window_rise;

    always @(posedge ref_clk) begin
        if (counting && dut.state == dut.STATE_DECIDE) begin
            real expected;
            expected = window_length * 1e-9 * master.forced_hz;
            count_checks++;
            check(dut.count >= expected - 1.0 && dut.count <= expected + 1.0,
                  $sformatf("count %0d against %0.2f for osc_div at %0.1f MHz over %0.1f ns", dut.count, expected,
                            master.forced_hz / 1e6, window_length));
        end
    end

    // Trace every decision with +trace
    bit trace = 1'b0;

    initial trace = $test$plusargs("trace");

    always @(posedge ref_clk)
        if (trace && dut.state == dut.STATE_DECIDE)
            $display("trace: %0.3f us phase %s fcode %0d qcode %0d count %0d target %0d", $realtime / 1000.0,
                     dut.phase.name(), master_fcode, master_qcode, dut.count, target);

    // Actions
    int longest_start = 0;
    int longest_track = 0;

    task automatic reset_tuner;
        end_idle();
        rst_n = 1'b0;
        repeat (3) @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (8) @(negedge ref_clk);
        begin_idle("reset");
    endtask

    // Raise start or track for four reference cycles and wait for done
    task automatic act(input bit full, output bit finished);
        int cycles;
        string name;
        name = full ? "start" : "track";
        end_idle();
        code_changes = 0;
        off_edge_changes = 0;
        @(negedge ref_clk);
        if (full) start = 1'b1;
        else track = 1'b1;
        repeat (4) @(negedge ref_clk);
        start = 1'b0;
        track = 1'b0;
        check(busy === 1'b1 && done === 1'b0, $sformatf("%s: busy and not done after %s", where(), name));

        cycles = 4;
        while (done !== 1'b1 && cycles < LIMIT_CYCLES) begin
            @(negedge ref_clk);
            cycles++;
        end
        finished = done === 1'b1;
        check(finished && busy === 1'b0, $sformatf("%s: done and not busy within %0d cycles of %s", where(),
                                                  LIMIT_CYCLES, name));
        if (full && cycles > longest_start) longest_start = cycles;
        if (!full && cycles > longest_track) longest_track = cycles;

        repeat (8) @(negedge ref_clk);
        check(code_changes <= 1 && off_edge_changes == 0,
              $sformatf("%s: filter codes changed at %0d times (%0d off a reference edge) in one %s", where(),
                        code_changes, off_edge_changes, name));
        begin_idle(name);
    endtask

    // Nearest code
    function automatic int nearest_code(int corner, real goal);
        int best;
        best = -1;
        for (int code = 0; code < 64; code++)
            if (threshold_table[corner][code] < 64 &&
                (best < 0 || $abs(past_table[corner][code] - goal) < $abs(past_table[corner][best] - goal)))
                best = code;
        return best;
    endfunction

    // Calibrate one channel
    // The frequency code is accepted when its table frequency lies no farther from the target's frequency than
    // the nearest code's plus two counts of the full window. The fine search compares two counts, each within
    // one edge of its frequency, so two codes whose misses differ by up to two counts can read alike. The Q code
    // is accepted when it is the seen threshold less q_back.
    task automatic calibrate(input int channel_mhz);
        bit finished;
        int corner, nearest, sure, maybe, written;
        real goal, miss, nearest_miss;
        corner = master.corner;
        q_back = channel_mhz < 837.5 ? 3'd6 : 3'd5;
        target = 16'(target_count(channel_mhz * 1e6));
        act(1'b1, finished);
        if (!finished) return;

        check(error == 2'd0, $sformatf("%s %0d MHz: error %0d", where(), channel_mhz, error));
        goal = count_hz(target);
        nearest = nearest_code(corner, goal);
        miss = $abs(past_table[corner][fcode] - goal);
        nearest_miss = $abs(past_table[corner][nearest] - goal);
        check(threshold_table[corner][fcode] < 64 && miss <= nearest_miss + count_hz(2),
              $sformatf("%s %0d MHz: fcode %0d at %0.3f MHz against the target's %0.3f MHz (nearest fcode %0d at %0.3f MHz)",
                        where(), channel_mhz, fcode, past_table[corner][fcode] / 1e6, goal / 1e6, nearest,
                        past_table[corner][nearest] / 1e6));

        seen_threshold(corner, fcode, sure, maybe);
        written = qcode + q_back;
        check(written >= maybe && written <= sure,
              $sformatf("%s %0d MHz: qcode %0d with q_back %0d, seen threshold %0d to %0d at fcode %0d", where(),
                        channel_mhz, qcode, q_back, maybe, sure, fcode));
        check(fcode == master_fcode, $sformatf("%s %0d MHz: fcode %0d but the master ended at %0d", where(),
                                               channel_mhz, fcode, master_fcode));
    endtask

    // Track
    // Each move pins the threshold that number of codes from the last one, then a second track brings the
    // master's own threshold back.
    task automatic track_moves;
        bit finished;
        int moves [7] = '{0, 1, 2, 3, -1, -2, -3};
        int corner, kept_fcode, last, wanted, sure, maybe;
        corner = master.corner;
        natural_master();
        calibrate(850);
        kept_fcode = fcode;
        foreach (moves[index]) begin
            last = qcode + q_back;
            wanted = last + moves[index];
            pin_threshold(wanted);
            seen_threshold(corner, kept_fcode, sure, maybe);
            check(sure == wanted && maybe == wanted, $sformatf("%s: the pinned master's threshold is %0d to %0d, not %0d",
                                                               where(), maybe, sure, wanted));
            act(1'b0, finished);
            check(error == 2'd0 && fcode == kept_fcode && qcode + q_back == wanted,
                  $sformatf("%s: track after a move of %0d from %0d wrote fcode %0d qcode %0d error %0d, not fcode %0d qcode %0d",
                            where(), moves[index], last, fcode, qcode, error, kept_fcode, wanted - q_back));

            natural_master();
            act(1'b0, finished);
            seen_threshold(corner, kept_fcode, sure, maybe);
            check(error == 2'd0 && fcode == kept_fcode && qcode + q_back >= maybe && qcode + q_back <= sure,
                  $sformatf("%s: track back from %0d wrote qcode %0d error %0d, seen threshold %0d to %0d", where(),
                            wanted, qcode, error, maybe, sure));
        end
    endtask

    // Manual
    task automatic manual_switching;
        bit finished;
        logic [5:0] kept_fcode, kept_qcode;
        kept_fcode = fcode;
        kept_qcode = qcode;

        // pins pass through
        fcode_pin = 6'($random(seed));
        qcode_pin = 6'($random(seed));
        manual = 1'b1;
        #1;
        check(fcode == fcode_pin && qcode == qcode_pin, $sformatf("%s: manual on shows %0d %0d, not the pins %0d %0d",
                                                                  where(), fcode, qcode, fcode_pin, qcode_pin));
        fcode_pin = ~fcode_pin;
        qcode_pin = ~qcode_pin;
        #1;
        check(fcode == fcode_pin && qcode == qcode_pin, $sformatf("%s: new pins show %0d %0d, not %0d %0d", where(),
                                                                  fcode, qcode, fcode_pin, qcode_pin));
        manual = 1'b0;
        #1;
        check(fcode == kept_fcode && qcode == kept_qcode, $sformatf("%s: manual off shows %0d %0d, not the tuner's %0d %0d",
                                                                    where(), fcode, qcode, kept_fcode, kept_qcode));

        // a calibration under manual keeps the pins, then shows its codes
        manual = 1'b1;
        #1;
        q_back = 3'd6;
        target = 16'(target_count(830e6));
        act(1'b1, finished);
        check(fcode == fcode_pin && qcode == qcode_pin, $sformatf("%s: manual calibration shows %0d %0d, not the pins %0d %0d",
                                                                  where(), fcode, qcode, fcode_pin, qcode_pin));
        manual = 1'b0;
        #1;
        check(error == 2'd0 && fcode == master_fcode && fcode == dut.fcode_reg && qcode == dut.qcode_reg,
              $sformatf("%s: manual off after a calibration shows %0d %0d", where(), fcode, qcode));
    endtask

    // Errors
    task automatic expect_error(input logic [1:0] cause, input string what, input logic [5:0] kept_fcode,
                                input logic [5:0] kept_qcode);
        bit finished;
        act(1'b1, finished);
        check(error == cause && fcode == kept_fcode && qcode == kept_qcode,
              $sformatf("%s: %s ended with error %0d and codes %0d %0d, not error %0d and %0d %0d", where(), what,
                        error, fcode, qcode, cause, kept_fcode, kept_qcode));
    endtask

    task automatic error_causes;
        bit finished;
        int corner, highest, lowest;
        logic [5:0] kept_fcode, kept_qcode;
        corner = master.corner;
        natural_master();
        calibrate(850);
        kept_fcode = fcode;
        kept_qcode = qcode;

        // no oscillation at Q code 63
        master.shift = 1.0;
        expect_error(2'd1, "a dead master", kept_fcode, kept_qcode);
        natural_master();

        // targets past either end of the range where the master oscillates
        highest = 0;
        lowest = 63;
        for (int code = 63; code >= 0; code--) if (threshold_table[corner][code] < 64) highest = code;
        for (int code = 0; code < 64; code++) if (threshold_table[corner][code] < 64) lowest = code;
        target = 16'($rtoi((past_table[corner][highest] + RANGE_MARGIN_HZ) / count_hz(1)));
        expect_error(2'd2, $sformatf("target %0d above the master's %0.1f MHz", target, past_table[corner][highest] / 1e6),
                     kept_fcode, kept_qcode);
        target = 16'($rtoi((past_table[corner][lowest] - RANGE_MARGIN_HZ) / count_hz(1)));
        expect_error(2'd2, $sformatf("target %0d below the master's %0.1f MHz", target, past_table[corner][lowest] / 1e6),
                     kept_fcode, kept_qcode);

        // threshold one below q_back, then equal to it
        q_back = 3'd5;
        target = 16'(target_count(850e6));
        pin_threshold(4);
        expect_error(2'd3, "threshold 4 with q_back 5", kept_fcode, kept_qcode);
        pin_threshold(5);
        act(1'b1, finished);
        check(error == 2'd0 && qcode == 6'd0, $sformatf("%s: threshold 5 with q_back 5 ended with error %0d qcode %0d",
                                                        where(), error, qcode));
        natural_master();
    endtask

    // osc_div over its whole range
    task automatic count_range;
        bit finished;
        natural_master();
        counting = 1'b1;
        q_back = 3'd6;
        target = 16'(target_count(850e6));
        for (real divided = FIRST_DIVIDED_HZ; divided <= LAST_DIVIDED_HZ + 1.0; divided += DIVIDED_STEP_HZ) begin
            master.forced_hz = divided;
            master.forced_start_ns = 50.0 + ($random(seed) & 255);
            act(1'b1, finished);
        end
        counting = 1'b0;
        natural_master();
    endtask

    initial begin
        bit finished;
        $display("tuner_tb: seed %0d, settle %0d and %0d cycles, detect window %0d cycles", SEED, dut.SETTLE,
                 dut.SETTLE_FINAL, dut.DETECT);
        master.seed = SEED;

        for (int corner = 0; corner < CORNERS; corner++) begin
            master.corner = corner;
            natural_master();
            reset_tuner();
            repeat (IDLE_CYCLES) @(negedge ref_clk);

            $display("tuner_tb: %s channels %0d to %0d MHz", where(), FIRST_CHANNEL_MHZ, LAST_CHANNEL_MHZ);
            for (int channel = FIRST_CHANNEL_MHZ; channel <= LAST_CHANNEL_MHZ; channel += CHANNEL_STEP_MHZ) begin
                calibrate(channel);
                if (channel == FIRST_CHANNEL_MHZ) repeat (IDLE_CYCLES) @(negedge ref_clk);
            end

            $display("tuner_tb: %s track, manual and errors", where());
            track_moves();
            repeat (IDLE_CYCLES) @(negedge ref_clk);
            manual_switching();
            error_causes();
        end

        $display("tuner_tb: osc_div from %0.0f to %0.0f MHz", FIRST_DIVIDED_HZ / 1e6, LAST_DIVIDED_HZ / 1e6);
        master.corner = 0;
        count_range();
        repeat (IDLE_CYCLES) @(negedge ref_clk);
        end_idle();

        check(count_checks > 0, "no count was checked");
        check(silent_toggles == 0, $sformatf("osc_div rose %0d times with cal_en low or below threshold",
                                             silent_toggles));
        check(code_moves == 0, $sformatf("the master's codes moved %0d times with cal_en high", code_moves));
        $display("tuner_tb: longest start %0.1f us, longest track %0.1f us, %0d counts checked",
                 longest_start * REFERENCE_NS / 1000.0, longest_track * REFERENCE_NS / 1000.0, count_checks);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
