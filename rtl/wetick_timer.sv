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

    // Coarse clock at ring_clk / 4
    // pre[1] falls as the prescaler wraps from 3 to 0, so its inverse rises
    // there and only two flops toggle at the ring frequency. The inverter is
    // a cell of its own because the generated clock is placed on its output.
    wetick_clock_inverter divider_output (
        .clk   (pre[1]),
        .clk_n (coarse_clock)
    );

    always_ff @(posedge coarse_clock or posedge clear) begin
        if (clear) coarse <= 14'd0;
        else       coarse <= coarse + 14'd1;
    end

endmodule
