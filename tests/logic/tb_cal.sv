// ============================================================================
// tb_cal.sv  code search against a behavioural ring
// ============================================================================

`timescale 1ns / 1ps

module tb_cal;

    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b1;
    logic       cal_load = 1'b0;
    logic [4:0] cal_code_in = 5'd0;
    logic       ring_clk;
    logic [7:1] latch_now;
    logic       ring_en;
    logic [4:0] code;
    logic       cal_done;
    logic [8:0] count_pass;
    logic [8:0] count_fail;
    logic [23:0] rec;
    logic       rec_valid;
    real        period_ns;
    real        first_edge_ns;
    real        base_mhz;
    real        step_mhz;
    real        load_ns;
    int         failures = 0;

    always #250 clk_ref = ~clk_ref;

    // Frequency a code: linear, so each case can place 8 MHz between codes
    always @* period_ns = 1000.0 / (base_mhz + step_mhz * code);

    ring_model ring (
        .en            (ring_en),
        .period_ns     (period_ns),
        .ring_clk      (ring_clk),
        .latch_now     (latch_now),
        .first_edge_ns (first_edge_ns)
    );

    wetick_logic dut (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .cal_load     (cal_load),
        .cal_code_in  (cal_code_in),
        .ring_clk     (ring_clk),
        .latch_word   (latch_now),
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

    task automatic search(input string name, input real base, input real step,
                          input int expected_code, input int expected_pass,
                          input int expected_fail);
        real release_ns;
        base_mhz = base;
        step_mhz = step;
        rst_n    = 1'b0;
        #1000;
        rst_n = 1'b1;
        release_ns = $realtime;
        wait (cal_done);
        if (code !== expected_code || count_pass !== expected_pass || count_fail !== expected_fail) begin
            $display("FAIL %s: code %0d pass %0d fail %0d, expected %0d %0d %0d",
                     name, code, count_pass, count_fail, expected_code, expected_pass, expected_fail);
            failures++;
        end else if ($realtime - release_ns > 100000.0) begin
            $display("FAIL %s: done after %0.1f us", name, ($realtime - release_ns) / 1000.0);
            failures++;
        end else begin
            $display("PASS %s: code %0d pass %0d fail %0d done %0.2f us", name, code,
                     count_pass, count_fail, ($realtime - release_ns) / 1000.0);
        end
    endtask

    initial begin
        base_mhz = 6.0;
        step_mhz = 0.18;

        // 8 MHz at code 11.11: code 11 counts 127, code 12 counts 130
        search("nearer_below", 6.0, 0.18, 11, 127, 130);

        // code 11 counts 125, code 12 counts 128
        search("nearer_above", 5.86, 0.18, 12, 125, 128);

        // Stored code skips the search
        cal_load    = 1'b1;
        cal_code_in = 5'd21;
        rst_n       = 1'b0;
        #1000;
        rst_n = 1'b1;
        load_ns = $realtime;
        wait (cal_done);
        if (code !== 5'd21 || !ring_en || $realtime - load_ns > 2000.0) begin
            $display("FAIL stored_code: code %0d", code);
            failures++;
        end else begin
            $display("PASS stored_code: code %0d", code);
        end

        $display("RESULT %0d", failures);
        $finish;
    end

    initial begin
        #2000000;
        $display("FAIL timeout");
        $display("RESULT 1");
        $finish;
    end

endmodule
