// Stand-in tuner for the loop plumbing

`timescale 1ns / 1ps

// Runs the master at fixed codes, counts osc_div edges in one window and returns the count as {fcode, qcode}
// with error 2'b10, so that every output bit has a known value.
module tuner #(
    parameter int SETTLE = 20,
    parameter int WINDOW = 52,
    parameter logic [5:0] MASTER_FCODE = 6'd37,
    parameter logic [5:0] MASTER_QCODE = 6'd45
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

    logic [2:0] start_sync;
    logic [7:0] timer;
    logic window;
    logic [11:0] osc_count;
    logic [11:0] result;

    // Find the start edge
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) start_sync <= '0;
        else start_sync <= {start_sync[1:0], start};
    end

    // Settle, then hold the window open
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_en <= 1'b0;
            window <= 1'b0;
            timer  <= '0;
            busy   <= 1'b0;
            done   <= 1'b0;
            result <= '0;
        end else if (start_sync[1] && !start_sync[2]) begin
            cal_en <= 1'b1;
            busy   <= 1'b1;
            done   <= 1'b0;
            timer  <= 8'(SETTLE + WINDOW);
        end else if (busy) begin
            timer  <= timer - 8'd1;
            window <= timer <= 8'(WINDOW) && timer != 8'd0;
            if (timer == 8'd0) begin
                cal_en <= 1'b0;
                busy   <= 1'b0;
                done   <= 1'b1;
                result <= osc_count;
            end
        end
    end

    // Count the divided edges
    always_ff @(posedge osc_div or negedge cal_en) begin
        if (!cal_en) osc_count <= '0;
        else if (window) osc_count <= osc_count + 12'd1;
    end

    assign master_fcode = MASTER_FCODE;
    assign master_qcode = MASTER_QCODE;
    assign fcode = manual ? fcode_pin : result[11:6];
    assign qcode = manual ? qcode_pin : result[5:0];
    assign error = 2'b10;

endmodule
