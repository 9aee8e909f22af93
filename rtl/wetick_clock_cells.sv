// ============================================================================
// wetick_clock_cells.sv  behavioural clock gate and clock inverter
// ============================================================================

`timescale 1ns / 1ps

// The flow reads flow/wetick_clock_cells.v in place of this file. It holds
// the same two modules built from the kit's sky130_fd_sc_hd__dlclkp_1 and
// sky130_fd_sc_hd__clkbuf_1, so synthesis keeps one named clock cell each
// and the SDC can place the coarse clock on the buffer's output.

// Latch-based clock gate, as dlclkp: the enable is taken while clk is low
module wetick_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

    logic open_gate;

    always_latch
        if (!clk) open_gate = enable;

    assign gated = clk & open_gate;

endmodule

module wetick_clock_buffer (
    input  logic clk,
    output logic buffered
);

    assign buffered = clk;

endmodule
