// JULEQ code-search tuner

`timescale 1ns / 1ps

module tuner #(
    parameter int QUENCH        = 2,
    parameter int SETTLE_COARSE = 24,
    parameter int SETTLE        = 40,
    parameter int SETTLE_FINAL  = 120,
    parameter int SHORT         = 52,
    parameter int DETECT        = 4,
    parameter int FULL          = 312,
    parameter int FLOOR         = 4,
    parameter int RANGE_TOL     = 8,
    parameter int FINE_MARGIN   = 4,
    parameter int TIMEOUT       = 8,
    parameter int FCODE_RESET   = 32,
    parameter int QCODE_RESET   = 0
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        track,
    input  logic [15:0] target,
    input  logic [2:0]  q_back,
    input  logic        manual,
    input  logic [5:0]  fcode_pin,
    input  logic [5:0]  qcode_pin,
    input  logic        osc_div,
    output logic        cal_en,
    output logic [5:0]  master_fcode,
    output logic [5:0]  master_qcode,
    output logic [5:0]  fcode,
    output logic [5:0]  qcode,
    output logic        busy,
    output logic        done,
    output logic [1:0]  error
);

    function automatic int larger(int a, int b);
        return a > b ? a : b;
    endfunction

    function automatic logic [5:0] middle(logic [6:0] low_code, logic [5:0] high_code);
        return 6'((low_code + {1'b0, high_code}) >> 1);
    endfunction

    // The fine search runs a few codes above the threshold, because the threshold climbs with the coil's loss
    // towards the low end of the range and a neighbouring code must still oscillate.
    function automatic logic [5:0] fine_qcode(logic [5:0] threshold);
        logic [6:0] raised;
        raised = {1'b0, threshold} + 7'(FINE_MARGIN);
        return raised > 7'd63 ? 6'd63 : 6'(raised);
    endfunction

    localparam int LONGEST = larger(larger(larger(QUENCH, SETTLE_COARSE), larger(SETTLE, SHORT)),
                                    larger(larger(DETECT, FULL), larger(TIMEOUT, SETTLE_FINAL)));
    localparam int TIMER_WIDTH = $clog2(LONGEST + 1);

    localparam logic [TIMER_WIDTH-1:0] QUENCH_LOAD        = TIMER_WIDTH'(QUENCH - 1);
    localparam logic [TIMER_WIDTH-1:0] QUENCH_REST        = TIMER_WIDTH'(larger(QUENCH - 2, 0));
    localparam logic [TIMER_WIDTH-1:0] SETTLE_COARSE_LOAD = TIMER_WIDTH'(SETTLE_COARSE - 1);
    localparam logic [TIMER_WIDTH-1:0] SETTLE_LOAD        = TIMER_WIDTH'(SETTLE - 1);
    localparam logic [TIMER_WIDTH-1:0] SETTLE_FINAL_LOAD  = TIMER_WIDTH'(SETTLE_FINAL - 1);
    localparam logic [TIMER_WIDTH-1:0] SHORT_LOAD         = TIMER_WIDTH'(SHORT - 1);
    localparam logic [TIMER_WIDTH-1:0] DETECT_LOAD        = TIMER_WIDTH'(DETECT - 1);
    localparam logic [TIMER_WIDTH-1:0] FULL_LOAD          = TIMER_WIDTH'(FULL - 1);
    localparam logic [TIMER_WIDTH-1:0] TIMEOUT_LOAD       = TIMER_WIDTH'(TIMEOUT - 1);

    localparam logic [19:0] COARSE_SCALE = 20'(FULL / SHORT);
    localparam logic [15:0] FLOOR_COUNT = 16'(FLOOR);
    localparam logic [15:0] RANGE_TOL_COUNT = 16'(RANGE_TOL);

    localparam logic [1:0] ERROR_NONE  = 2'd0;
    localparam logic [1:0] ERROR_DEAD  = 2'd1;
    localparam logic [1:0] ERROR_RANGE = 2'd2;
    localparam logic [1:0] ERROR_QBACK = 2'd3;

    // Check the parameters
    if (FULL % SHORT != 0) begin : full_not_multiple_of_short
        $error("FULL must be a whole multiple of SHORT");
    end
    if (QUENCH < 1 || SETTLE_COARSE < 1 || SETTLE < 1 || SHORT < 1 || DETECT < 1 || TIMEOUT < 1) begin : duration_too_short
        $error("every duration must be at least one cycle");
    end

    typedef enum logic [2:0] {
        STATE_IDLE,
        STATE_QUENCH,
        STATE_SETTLE,
        STATE_WINDOW,
        STATE_WAIT,
        STATE_DECIDE
    } state_t;

    typedef enum logic [1:0] {
        PHASE_COARSE,
        PHASE_THRESHOLD,
        PHASE_FINE,
        PHASE_TRACK
    } phase_t;

    // Synchronise the reset release
    logic [1:0] reset_sync;
    logic reset_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Synchronise start and track
    logic [2:0] start_sync;
    logic [2:0] track_sync;
    logic start_edge;
    logic track_edge;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            start_sync <= '0;
            track_sync <= '0;
        end else begin
            start_sync <= {start_sync[1:0], start};
            track_sync <= {track_sync[1:0], track};
        end
    end

    assign start_edge = start_sync[1] & ~start_sync[2];
    assign track_edge = track_sync[1] & ~track_sync[2];

    // Count osc_div edges in the window
    // Every flop here is cleared while cal_en is low, so each trial starts
    // from zero and an answer left over from an earlier window cannot reach
    // the reference side. The clear is released through its own synchroniser
    // because osc_div may start at any time after cal_en rises.
    logic window;
    logic [1:0] osc_reset_sync;
    logic osc_reset_n;
    logic [2:0] window_sync;
    logic [15:0] osc_count;
    logic osc_ready;

    always_ff @(posedge osc_div or negedge cal_en) begin
        if (!cal_en) osc_reset_sync <= '0;
        else osc_reset_sync <= {osc_reset_sync[0], 1'b1};
    end

    assign osc_reset_n = osc_reset_sync[1];

    always_ff @(posedge osc_div or negedge osc_reset_n) begin
        if (!osc_reset_n) begin
            window_sync <= '0;
            osc_count   <= '0;
            osc_ready   <= 1'b0;
        end else begin
            window_sync <= {window_sync[1:0], window};
            if (window_sync[1] && osc_count != '1) osc_count <= osc_count + 16'd1;
            if (window_sync[2] && !window_sync[1]) osc_ready <= 1'b1;
        end
    end

    // Search registers
    state_t state;
    phase_t phase;
    logic [TIMER_WIDTH-1:0] timer;
    logic [15:0] count;
    logic [5:0] sar_bit;
    logic [6:0] low;
    logic [5:0] high;
    logic high_known;
    logic [1:0] fine_step;
    logic fine_above;
    logic [5:0] best_code;
    logic [15:0] best_miss;
    logic [5:0] fcode_reg;
    logic [5:0] qcode_reg;
    logic [5:0] last_threshold;
    logic threshold_known;

    // Bring the answer back
    // osc_count is frozen from the edge before osc_ready rises until cal_en
    // falls, so it is sampled directly once ready is high.
    logic [1:0] ready_sync;
    logic ready;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) ready_sync <= '0;
        else if (state == STATE_DECIDE) ready_sync <= '0;
        else ready_sync <= {ready_sync[0], osc_ready};
    end

    assign ready = ready_sync[1];

    // Judge the count
    logic [19:0] count_scaled;
    logic coarse_fast;
    logic oscillates;
    logic above;
    logic exact;
    logic [15:0] miss;

    assign count_scaled = {4'd0, count} * COARSE_SCALE;
    assign coarse_fast  = count_scaled >= {4'd0, target};
    assign oscillates   = count >= FLOOR_COUNT;
    assign above        = count > target;
    assign exact        = count == target;
    assign miss         = above ? count - target : target - count;

    // Clip the track window
    logic [6:0] track_low;
    logic [5:0] track_high;

    always_comb begin
        if (!threshold_known) begin
            track_low  = 7'd0;
            track_high = 6'd63;
        end else begin
            track_low  = last_threshold < 6'd3 ? 7'd0 : {1'b0, last_threshold - 6'd3};
            track_high = last_threshold > 6'd60 ? 6'd63 : last_threshold + 6'd3;
        end
    end

    // Choose the next trial
    logic [5:0] fcode_next;
    logic [5:0] qcode_next;
    phase_t phase_next;
    logic [5:0] sar_bit_next;
    logic [6:0] low_next;
    logic [5:0] high_next;
    logic high_known_next;
    logic [1:0] fine_step_next;
    logic fine_above_next;
    logic [5:0] best_code_next;
    logic [15:0] best_miss_next;
    logic finish;
    logic [1:0] finish_error;
    logic [5:0] kept;
    logic at_end;

    always_comb begin
        fcode_next      = master_fcode;
        qcode_next      = master_qcode;
        phase_next      = phase;
        sar_bit_next    = sar_bit;
        low_next        = low;
        high_next       = high;
        high_known_next = high_known;
        fine_step_next  = fine_step;
        fine_above_next = fine_above;
        best_code_next  = best_code;
        best_miss_next  = best_miss;
        finish          = 1'b0;
        finish_error    = ERROR_NONE;
        kept            = master_fcode;
        at_end          = 1'b0;

        case (phase)
            // Keep the trial bit while the master runs at or above the target
            PHASE_COARSE: begin
                kept = coarse_fast ? master_fcode : master_fcode & ~sar_bit;
                sar_bit_next = sar_bit >> 1;
                if (sar_bit_next != 6'd0) begin
                    fcode_next = kept | sar_bit_next;
                end else begin
                    fcode_next      = kept;
                    qcode_next      = 6'd31;
                    phase_next      = PHASE_THRESHOLD;
                    low_next        = 7'd0;
                    high_next       = 6'd63;
                    high_known_next = 1'b0;
                end
            end

            // Halve the range, then test its top if that was never seen to run
            PHASE_THRESHOLD, PHASE_TRACK: begin
                if (oscillates) begin
                    high_next       = master_qcode;
                    high_known_next = 1'b1;
                end else begin
                    low_next = {1'b0, master_qcode} + 7'd1;
                end

                if (low_next > {1'b0, high_next}) begin
                    finish       = 1'b1;
                    finish_error = ERROR_DEAD;
                end else if (low_next != {1'b0, high_next} || !high_known_next) begin
                    qcode_next = middle(low_next, high_next);
                end else if (phase == PHASE_THRESHOLD) begin
                    qcode_next     = fine_qcode(high_next);
                    phase_next     = PHASE_FINE;
                    fine_step_next = 2'd0;
                end else begin
                    finish = 1'b1;
                    if (high_next < {3'd0, q_back}) finish_error = ERROR_QBACK;
                end
            end

            // Step towards the target while the error keeps its sign
            PHASE_FINE: begin
                if (fine_step == 2'd0 || miss < best_miss) begin
                    best_code_next  = master_fcode;
                    best_miss_next  = miss;
                end
                if (fine_step == 2'd0) fine_above_next = above;
                at_end = above ? master_fcode == 6'd63 : master_fcode == 6'd0;

                if (!exact && !at_end && (fine_step == 2'd0 || (fine_step == 2'd1 && above == fine_above))) begin
                    fcode_next     = above ? master_fcode + 6'd1 : master_fcode - 6'd1;
                    fine_step_next = fine_step + 2'd1;
                end else if (best_miss_next > RANGE_TOL_COUNT) begin
                    // A code that does not run counts zero, so the end of the range is wherever the master
                    // stops oscillating, not only code 0 or 63
                    finish       = 1'b1;
                    finish_error = ERROR_RANGE;
                end else begin
                    // Search again three codes either side of the first threshold, settling longer so that a
                    // code just past threshold is seen to run
                    fcode_next      = best_code_next;
                    phase_next      = PHASE_TRACK;
                    low_next        = high < 6'd3 ? 7'd0 : {1'b0, high - 6'd3};
                    high_next       = high > 6'd60 ? 6'd63 : high + 6'd3;
                    high_known_next = 1'b0;
                    qcode_next      = middle(low_next, high_next);
                end
            end

            default: ;
        endcase
    end

    // Sequence each trial
    state_t state_next;
    logic [TIMER_WIDTH-1:0] timer_next;
    phase_t phase_ahead;
    logic [TIMER_WIDTH-1:0] settle_load;
    logic [TIMER_WIDTH-1:0] window_load;

    always_comb begin
        if (state == STATE_DECIDE) phase_ahead = phase_next;
        else phase_ahead = phase;
    end

    always_comb begin
        case (phase_ahead)
            PHASE_COARSE: begin
                settle_load = SETTLE_COARSE_LOAD;
                window_load = SHORT_LOAD;
            end
            PHASE_FINE: begin
                settle_load = SETTLE_LOAD;
                window_load = FULL_LOAD;
            end
            PHASE_TRACK: begin
                settle_load = SETTLE_FINAL_LOAD;
                window_load = DETECT_LOAD;
            end
            default: begin
                settle_load = SETTLE_LOAD;
                window_load = DETECT_LOAD;
            end
        endcase
    end

    always_comb begin
        state_next = state;
        timer_next = timer - 1'b1;
        case (state)
            STATE_IDLE: begin
                timer_next = timer;
                if (start_edge || track_edge) begin
                    state_next = STATE_QUENCH;
                    timer_next = QUENCH_LOAD;
                end
            end
            STATE_QUENCH: begin
                if (timer == '0) begin
                    state_next = STATE_SETTLE;
                    timer_next = settle_load;
                end
            end
            STATE_SETTLE: begin
                if (timer == '0) begin
                    state_next = STATE_WINDOW;
                    timer_next = window_load;
                end
            end
            STATE_WINDOW: begin
                if (timer == '0) begin
                    state_next = STATE_WAIT;
                    timer_next = TIMEOUT_LOAD;
                end
            end
            STATE_WAIT: begin
                if (ready || timer == '0) begin
                    state_next = STATE_DECIDE;
                    timer_next = '0;
                end
            end
            // Count the decision cycle as the first quench cycle
            STATE_DECIDE: begin
                if (finish) begin
                    state_next = STATE_IDLE;
                    timer_next = '0;
                end else if (QUENCH > 1) begin
                    state_next = STATE_QUENCH;
                    timer_next = QUENCH_REST;
                end else begin
                    state_next = STATE_SETTLE;
                    timer_next = settle_load;
                end
            end
            default: begin
                state_next = STATE_IDLE;
                timer_next = '0;
            end
        endcase
    end

    // Registers
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            state           <= STATE_IDLE;
            phase           <= PHASE_COARSE;
            timer           <= '0;
            cal_en          <= 1'b0;
            window          <= 1'b0;
            count           <= '0;
            master_fcode    <= '0;
            master_qcode    <= '0;
            sar_bit         <= '0;
            low             <= '0;
            high            <= '0;
            high_known      <= 1'b0;
            fine_step       <= '0;
            fine_above      <= 1'b0;
            best_code       <= '0;
            best_miss       <= '0;
            fcode_reg       <= 6'(FCODE_RESET);
            qcode_reg       <= 6'(QCODE_RESET);
            last_threshold  <= '0;
            threshold_known <= 1'b0;
            busy            <= 1'b0;
            done            <= 1'b0;
            error           <= ERROR_NONE;
        end else begin
            state  <= state_next;
            timer  <= timer_next;
            cal_en <= state_next == STATE_SETTLE || state_next == STATE_WINDOW || state_next == STATE_WAIT;
            window <= state_next == STATE_WINDOW;

            case (state)
                // Start wins over track
                STATE_IDLE: begin
                    if (start_edge) begin
                        busy         <= 1'b1;
                        done         <= 1'b0;
                        error        <= ERROR_NONE;
                        phase        <= PHASE_COARSE;
                        master_fcode <= 6'd32;
                        master_qcode <= 6'd63;
                        sar_bit      <= 6'd32;
                    end else if (track_edge) begin
                        busy         <= 1'b1;
                        done         <= 1'b0;
                        error        <= ERROR_NONE;
                        phase        <= PHASE_TRACK;
                        master_fcode <= fcode_reg;
                        master_qcode <= middle(track_low, track_high);
                        low          <= track_low;
                        high         <= track_high;
                        high_known   <= 1'b0;
                    end
                end

                // Take the count, or zero after the time-out
                STATE_WAIT: begin
                    if (ready) count <= osc_count;
                    else if (timer == '0) count <= '0;
                end

                STATE_DECIDE: begin
                    master_fcode <= fcode_next;
                    master_qcode <= qcode_next;
                    phase        <= phase_next;
                    sar_bit      <= sar_bit_next;
                    low          <= low_next;
                    high         <= high_next;
                    high_known   <= high_known_next;
                    fine_step    <= fine_step_next;
                    fine_above   <= fine_above_next;
                    best_code    <= best_code_next;
                    best_miss    <= best_miss_next;

                    // Write both filter codes on one edge
                    if (finish) begin
                        busy  <= 1'b0;
                        done  <= 1'b1;
                        error <= finish_error;
                        if (finish_error == ERROR_NONE) begin
                            fcode_reg       <= master_fcode;
                            qcode_reg       <= high_next - {3'd0, q_back};
                            last_threshold  <= high_next;
                            threshold_known <= 1'b1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

    // Pass the pins in manual mode
    assign fcode = manual ? fcode_pin : fcode_reg;
    assign qcode = manual ? qcode_pin : qcode_reg;

endmodule
