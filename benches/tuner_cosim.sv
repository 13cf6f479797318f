// Tuner wrapper for ngspice co-simulation

`timescale 1ns / 1ps

// ngspice's d_cosim takes one input and one output vector, so the tuner's ports are packed into two.
// Timing overrides come in as a macro (-DTUNER_TIMING=".SETTLE(20), .FULL(104)") so that the tuner keeps
// its own defaults.
module tuner_cosim #(
    parameter int TARGET    = 0,
    parameter int Q_BACK    = 0,
    parameter int FCODE_PIN = 0,
    parameter int QCODE_PIN = 0
) (
    input  logic [5:0]  digital_in,
    output logic [28:0] digital_out
);

    logic ref_clk, rst_n, start, track, manual, osc_div;
    logic cal_en, busy, done;
    logic [5:0] master_fcode, master_qcode, fcode, qcode;
    logic [1:0] error;

    assign {ref_clk, rst_n, start, track, manual, osc_div} = digital_in;
    assign digital_out = {cal_en, master_fcode, master_qcode, fcode, qcode, busy, done, error};

`ifdef TUNER_TIMING
    tuner #(`TUNER_TIMING) core (
`else
    tuner core (
`endif
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .start        (start),
        .track        (track),
        .target       (16'(TARGET)),
        .q_back       (3'(Q_BACK)),
        .manual       (manual),
        .fcode_pin    (6'(FCODE_PIN)),
        .qcode_pin    (6'(QCODE_PIN)),
        .osc_div      (osc_div),
        .cal_en       (cal_en),
        .master_fcode (master_fcode),
        .master_qcode (master_qcode),
        .fcode        (fcode),
        .qcode        (qcode),
        .busy         (busy),
        .done         (done),
        .error        (error)
    );

endmodule
