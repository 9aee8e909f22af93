// ============================================================================
// wetick_logic.sv  calibration, timer and capture of the channel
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
    output logic        ring_en,
    output logic [4:0]  code,
    output logic        cal_done,
    output logic [8:0]  count_pass,
    output logic [8:0]  count_fail,
    output logic [23:0] record,
    output logic        record_valid
);

    logic        clear;
    logic [1:0]  pre;
    logic [1:0]  pre_fall;
    logic [13:0] coarse;

    wetick_cal calibration (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .cal_load    (cal_load),
        .cal_code_in (cal_code_in),
        .count       ({coarse, pre}),
        .ring_en     (ring_en),
        .count_clear (clear),
        .code        (code),
        .cal_done    (cal_done),
        .count_pass  (count_pass),
        .count_fail  (count_fail)
    );

    wetick_timer timer (
        .ring_clk (ring_clk),
        .clear    (clear),
        .pre      (pre),
        .pre_fall (pre_fall),
        .coarse   (coarse)
    );

    wetick_capture capture (
        .ring_clk     (ring_clk),
        .rst_n        (rst_n),
        .evt          (evt),
        .level        (level),
        .dir          (dir),
        .latch_word   (latch_word),
        .pre          (pre),
        .pre_fall     (pre_fall),
        .coarse       (coarse),
        .record       (record),
        .record_valid (record_valid)
    );

endmodule
