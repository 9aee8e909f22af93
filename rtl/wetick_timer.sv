// ============================================================================
// wetick_timer.sv  ring-clocked prescaler and coarse counter
// ============================================================================

`timescale 1ns / 1ps

module wetick_timer (
    input  logic        ring_clk,
    input  logic        clear,
    output logic [1:0]  pre,
    output logic [1:0]  pre_fall,
    output logic        coarse_clock,
    output logic [13:0] coarse
);

    // Prescaler
    always_ff @(posedge ring_clk or posedge clear) begin
        if (clear) pre <= 2'd0;
        else       pre <= pre + 2'd1;
    end

    // Copy on the falling edge, read for events near the rising edge
    always_ff @(negedge ring_clk or posedge clear) begin
        if (clear) pre_fall <= 2'd0;
        else       pre_fall <= pre;
    end

    // Coarse count at ring_clk / 4
    // pre[1] falls as the prescaler wraps from 3 to 0, so its falling edge
    // clocks the counter and only two flops toggle at the ring frequency.
    // pre[1] passes a buffer cell of its own, on whose output the generated
    // clock is placed; the flow's clock tree step would clone an inverter.
    wetick_clock_buffer divider_output (
        .clk      (pre[1]),
        .buffered (coarse_clock)
    );

    always_ff @(negedge coarse_clock or posedge clear) begin
        if (clear) coarse <= 14'd0;
        else       coarse <= coarse + 14'd1;
    end

endmodule
