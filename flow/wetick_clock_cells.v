// ============================================================================
// wetick_clock_cells.v  clock gate and clock buffer from kit cells
// ============================================================================

// Read by the flow in place of rtl/wetick_clock_cells.sv
module wetick_clock_gate (
    input  wire clk,
    input  wire enable,
    output wire gated
);

    sky130_fd_sc_hd__dlclkp_1 gate_cell (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated)
    );

endmodule

module wetick_clock_buffer (
    input  wire clk,
    output wire buffered
);

    sky130_fd_sc_hd__clkbuf_1 buffer_cell (
        .A (clk),
        .X (buffered)
    );

endmodule
