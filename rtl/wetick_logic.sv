// ============================================================================
// wetick_logic.sv  calibration, timer, capture and record FIFO
// ============================================================================

`timescale 1ns / 1ps

module wetick_logic (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        cal_load,
    input  logic [4:0]  cal_code_in,
    input  logic        ring_clk,
    input  logic [7:1]  latch_word,
    input  logic        evt,
    input  logic [2:0]  level,
    input  logic        dir,
    input  logic        rec_ack,
    output logic        ring_en,
    output logic [4:0]  code,
    output logic        cal_done,
    output logic [8:0]  count_pass,
    output logic [8:0]  count_fail,
    output logic [23:0] rec,
    output logic        rec_valid
);

    logic        cal_clock;
    logic        clear;
    logic [1:0]  pre;
    logic [1:0]  pre_fall;
    logic        coarse_clock;
    logic [13:0] coarse;
    logic        event_due;
    logic [23:0] event_word;
    logic        event_last_coarse;

    // The search stops its own clock once it is done, and its count input
    // is held at zero, so the ring's count no longer ripples through the
    // search's compare logic
    wetick_clock_gate calibration_gate (
        .clk    (clk_ref),
        .enable (!cal_done),
        .gated  (cal_clock)
    );

    wetick_cal calibration (
        .clk_ref     (cal_clock),
        .rst_n       (rst_n),
        .cal_load    (cal_load),
        .cal_code_in (cal_code_in),
        .count       (cal_done ? 16'd0 : {coarse, pre}),
        .ring_en     (ring_en),
        .count_clear (clear),
        .code        (code),
        .cal_done    (cal_done),
        .count_pass  (count_pass),
        .count_fail  (count_fail)
    );

    wetick_timer timer (
        .ring_clk     (ring_clk),
        .clear        (clear),
        .pre          (pre),
        .pre_fall     (pre_fall),
        .coarse_clock (coarse_clock),
        .coarse       (coarse)
    );

    // Records only after cal_done
    wetick_capture capture (
        .ring_clk          (ring_clk),
        .rst_n             (rst_n),
        .enable            (cal_done),
        .evt               (evt),
        .level             (level),
        .dir               (dir),
        .latch_word        (latch_word),
        .pre               (pre),
        .pre_fall          (pre_fall),
        .coarse            (coarse),
        .event_due         (event_due),
        .event_word        (event_word),
        .event_last_coarse (event_last_coarse)
    );

    wetick_fifo records (
        .ring_clk          (ring_clk),
        .coarse_clock      (coarse_clock),
        .clk_ref           (clk_ref),
        .rst_n             (rst_n),
        .pre               (pre),
        .coarse            (coarse),
        .event_due         (event_due),
        .event_word        (event_word),
        .event_last_coarse (event_last_coarse),
        .rec_ack           (rec_ack),
        .rec               (rec),
        .rec_valid         (rec_valid)
    );

endmodule
