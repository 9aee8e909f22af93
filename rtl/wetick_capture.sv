// ============================================================================
// wetick_capture.sv  event capture and record build
// ============================================================================

`timescale 1ns / 1ps

module wetick_capture (
    input  logic        ring_clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        evt,
    input  logic [2:0]  level,
    input  logic        dir,
    input  logic [7:1]  latch_word,
    input  logic [1:0]  pre,
    input  logic [1:0]  pre_fall,
    input  logic [13:0] coarse,
    output logic        event_due,
    output logic [23:0] event_word,
    output logic        event_last_coarse
);

    logic [2:0]  level_held;
    logic        dir_held;
    logic [7:1]  word_held;
    logic [1:0]  pre_held;
    logic [1:0]  pre_fall_held;
    logic        toggle;
    logic [2:0]  toggle_sync;
    logic [3:0]  phase;
    logic [1:0]  pre_event;
    logic        borrow;
    logic [13:0] coarse_event;

    // Taken at evt
    // The toggle stays still until enable (cal_done), so an event during the
    // search leaves nothing in the synchroniser for the time base to find.
    always_ff @(posedge evt or negedge rst_n) begin
        if (!rst_n) begin
            level_held    <= 3'd0;
            dir_held      <= 1'b0;
            word_held     <= 7'd0;
            pre_held      <= 2'd0;
            pre_fall_held <= 2'd0;
            toggle        <= 1'b0;
        end else begin
            level_held    <= level;
            dir_held      <= dir;
            word_held     <= latch_word;
            pre_held      <= pre;
            pre_fall_held <= pre_fall;
            if (enable) toggle <= ~toggle;
        end
    end

    wetick_phase decoder (
        .word  (word_held),
        .phase (phase)
    );

    // Prescaler copy farthest from its own edge
    // Near the rising edge (phases 11 to 3) the falling-edge copy is read,
    // one count behind after the edge. evt comes about one phase after the
    // latches close, which both windows allow for.
    always_comb begin
        if (phase >= 4'd4 && phase <= 4'd10) pre_event = pre_held;
        else if (phase >= 4'd11)             pre_event = pre_fall_held;
        else                                 pre_event = pre_fall_held + 2'd1;
    end

    // Coarse count of the event
    // The record is built two or three ring cycles after the event, and the
    // counter may have stepped past the event's prescaler value since. At a
    // wrap the borrow gives 16383, the last count of the old epoch. The
    // borrow is forced low between records, so the word's logic does not
    // follow the prescaler at the ring frequency.
    assign borrow       = event_due && (pre < pre_event);
    assign coarse_event = borrow ? coarse - 14'd1 : coarse;

    // Toggle synchroniser into the ring_clk domain
    always_ff @(posedge ring_clk or negedge rst_n) begin
        if (!rst_n) toggle_sync <= 3'd0;
        else        toggle_sync <= {toggle_sync[1:0], toggle};
    end

    assign event_due         = toggle_sync[2] ^ toggle_sync[1];
    assign event_word        = {coarse_event, pre_event, phase, level_held, dir_held};
    assign event_last_coarse = &coarse_event;

endmodule
