// ============================================================================
// tb_reset.sv  logic outputs known after reset
// ============================================================================

`timescale 1ns / 1ps

module tb_reset;

    logic        clk_ref = 1'b0;
    logic        rst_n;
    logic        ring_clk = 1'b0;
    logic        ring_en;
    logic [4:0]  code;
    logic        cal_done;
    logic [8:0]  count_pass;
    logic [8:0]  count_fail;
    logic [23:0] rec;
    logic        rec_valid;
    int          unknowns;

    always #250 clk_ref = ~clk_ref;
    always #62.5 ring_clk = ~ring_clk;

    wetick_logic dut (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .cal_load     (1'b0),
        .cal_code_in  (5'd0),
        .ring_clk     (ring_clk),
        .latch_word   (7'b1010101),
        .evt          (1'b0),
        .level        (3'd0),
        .dir          (1'b0),
        .rec_ack      (1'b1),
        .ring_en      (ring_en),
        .code         (code),
        .cal_done     (cal_done),
        .count_pass   (count_pass),
        .count_fail   (count_fail),
        .rec          (rec),
        .rec_valid    (rec_valid)
    );

    function automatic int count_unknown(input logic [49:0] bits);
        int total = 0;
        for (int index = 0; index < 50; index++)
            total += $isunknown(bits[index]);
        return total;
    endfunction

    // Reset from an unknown level, then checked in reset and after release
    initial begin
        #1 rst_n = 1'b0;
        #2000;
        unknowns = count_unknown({ring_en, code, cal_done, count_pass, count_fail, rec, rec_valid});
        rst_n = 1'b1;
        #3000;
        unknowns += count_unknown({ring_en, code, cal_done, count_pass, count_fail, rec, rec_valid});
        $display("reset_unknowns = %0d", unknowns);
        $display("RESULT %0d", unknowns);
        $finish;
    end

endmodule
