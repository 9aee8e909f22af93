// ============================================================================
// wetick_fifo.sv  four-record FIFO from ring_clk to clk_ref
// ============================================================================

`timescale 1ns / 1ps

module wetick_fifo (
    input  logic        ring_clk,
    input  logic        coarse_clock,
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [1:0]  pre,
    input  logic [13:0] coarse,
    input  logic        event_due,
    input  logic [23:0] event_word,
    input  logic        event_last_coarse,
    input  logic        rec_ack,
    output logic [23:0] rec,
    output logic        rec_valid
);

    localparam logic [23:0] WRAP_WORD = 24'h000000;
    localparam logic [23:0] LOST_WORD = 24'h000001;

    function automatic logic [2:0] to_gray(input logic [2:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [2:0] from_gray(input logic [2:0] value);
        return {value[2], value[2] ^ value[1], value[2] ^ value[1] ^ value[0]};
    endfunction

    // ------------------------------------------------------------------------
    // Write side, ring_clk domain
    // ------------------------------------------------------------------------

    logic [23:0] held;
    logic        held_before_wrap;
    logic        held_valid;
    logic        wrapped;
    logic        lost;
    logic [2:0]  write_gray;
    logic [2:0]  write_binary;
    logic [2:0]  read_gray;
    logic [2:0]  read_gray_meta;
    logic [2:0]  read_gray_sync;
    wire  [23:0] words [0:3];
    logic [1:0]  write_address;
    logic        full;
    logic        wrap_edge;
    logic        wrap_ready;
    logic        event_ready;
    logic        write;
    logic        write_lost;
    logic        write_event;
    logic        write_wrap;
    logic        drop_event;
    logic        drop_wrap;
    logic        held_free;
    logic        load_held;
    logic [23:0] write_word;
    logic        held_clock;
    logic        control_clock;

    assign write_binary  = from_gray(write_gray);
    assign write_address = write_binary[1:0];
    assign full = (write_gray == {~read_gray_sync[2:1], read_gray_sync[0]});

    // Wrap record
    // The wrap is flagged at the ring_clk edge where the coarse count goes
    // from 16383 to 0, and is ready four edges later (prescaler at 3), or
    // after that while a marker or an event holds it back. By then every
    // event whose hit came before the wrap is in the record register, at the
    // same synchroniser delay as the wrap. When both are due, the event goes
    // first if it carries coarse 16383. An event hit just after the wrap
    // edge can share that cycle (its evt comes 5 to 20 ns after the hit, as
    // can an event's hit just before), so it waits for the wrap record.
    assign wrap_edge   = (pre == 2'd3) && (&coarse);
    assign wrap_ready  = wrapped && (pre == 2'd3 || coarse != 14'd0);
    assign event_ready = held_valid && (!wrapped || held_before_wrap);

    // One write a cycle: lost marker, then event, then wrap. A record that
    // is ready while the FIFO is full is dropped and the marker is raised.
    assign write       = (lost || event_ready || wrap_ready) && !full;
    assign write_lost  = lost && !full;
    assign write_event = event_ready && !lost && !full;
    assign write_wrap  = wrap_ready && !lost && !event_ready && !full;
    assign drop_event  = event_ready && full;
    assign drop_wrap   = wrap_ready && full;
    assign write_word  = lost ? LOST_WORD : (event_ready ? held : WRAP_WORD);

    // A new event finds the record register free, or is lost
    assign held_free = !held_valid || write_event || drop_event;
    assign load_held = event_due && held_free;

    // Write control
    // Its clock runs only while a record is due or waiting, so an idle
    // channel clocks none of these flops at the ring frequency. The record
    // register's and the words' gates sit behind it for the same reason.
    wetick_clock_gate control_gate (
        .clk    (ring_clk),
        .enable (event_due || held_valid || wrapped || lost || wrap_edge),
        .gated  (control_clock)
    );

    always_ff @(posedge control_clock or negedge rst_n) begin
        if (!rst_n) begin
            held_valid <= 1'b0;
            wrapped    <= 1'b0;
            lost       <= 1'b0;
            write_gray <= 3'd0;
        end else begin
            if (load_held)                      held_valid <= 1'b1;
            else if (write_event || drop_event) held_valid <= 1'b0;

            if (wrap_edge)                      wrapped <= 1'b1;
            else if (write_wrap || drop_wrap)   wrapped <= 1'b0;

            if (drop_event || drop_wrap || (event_due && !held_free)) lost <= 1'b1;
            else if (write_lost)                                      lost <= 1'b0;

            if (write) write_gray <= to_gray(write_binary + 3'd1);
        end
    end

    // Record register
    wetick_clock_gate held_gate (
        .clk    (control_clock),
        .enable (load_held),
        .gated  (held_clock)
    );

    always_ff @(posedge held_clock) begin
        held             <= event_word;
        held_before_wrap <= event_last_coarse;
    end

    // Words, each clocked only for its own write
    for (genvar slot = 0; slot < 4; slot++) begin : word_slot
        // Icarus needs the slot as a constant of its own here
        localparam logic [1:0] ADDRESS = slot;

        wire         word_write = write && (write_address == ADDRESS);
        wire         word_clock;
        logic [23:0] stored;

        wetick_clock_gate gate (
            .clk    (control_clock),
            .enable (word_write),
            .gated  (word_clock)
        );

        always_ff @(posedge word_clock)
            stored <= write_word;

        assign words[slot] = stored;
    end

    // Read pointer into the write domain
    // Synchronised on the coarse clock, a quarter of the ring rate, to save
    // clock power. Room is then seen about 1 us after a read.
    always_ff @(negedge coarse_clock or negedge rst_n) begin
        if (!rst_n) begin
            read_gray_meta <= 3'd0;
            read_gray_sync <= 3'd0;
        end else begin
            read_gray_meta <= read_gray;
            read_gray_sync <= read_gray_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Read side, clk_ref domain
    // ------------------------------------------------------------------------

    logic [2:0] write_gray_meta;
    logic [2:0] write_gray_sync;
    logic [2:0] read_next;
    logic       consume;
    logic       available;
    logic       show;
    logic       rec_clock;

    assign consume   = rec_valid && rec_ack;
    assign read_next = from_gray(read_gray) + {2'd0, consume};
    assign available = (to_gray(read_next) != write_gray_sync);
    assign show      = available && (consume || !rec_valid);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            write_gray_meta <= 3'd0;
            write_gray_sync <= 3'd0;
            read_gray       <= 3'd0;
            rec_valid       <= 1'b0;
        end else begin
            write_gray_meta <= write_gray;
            write_gray_sync <= write_gray_meta;
            read_gray       <= to_gray(read_next);
            rec_valid       <= available;
        end
    end

    // Shown record
    // A word is read only after its write pointer has crossed the two-flop
    // synchroniser, so it has been still for at least one clk_ref cycle.
    wetick_clock_gate rec_gate (
        .clk    (clk_ref),
        .enable (show),
        .gated  (rec_clock)
    );

    always_ff @(posedge rec_clock or negedge rst_n) begin
        if (!rst_n) rec <= 24'd0;
        else        rec <= words[read_next[1:0]];
    end

endmodule
