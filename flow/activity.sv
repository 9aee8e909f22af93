// ============================================================================
// activity.sv  routed logic in its running state, for power
// ============================================================================

`timescale 1ns / 1ps

module activity;

    localparam real PERIOD_NS  = 125.0;
    localparam real SPACING_NS = 4000.0;
    localparam int  EVENTS     = 50;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b1;
    logic        ring_clk;
    logic [7:1]  latch_now;
    logic [7:1]  held = 7'b1010101;
    logic        evt = 1'b0;
    logic [2:0]  level = 3'd1;
    logic        dir = 1'b1;
    logic        ring_en;
    logic [4:0]  code;
    logic        cal_done;
    logic [8:0]  count_pass;
    logic [8:0]  count_fail;
    logic [23:0] rec;
    logic        rec_valid;
    real         first_edge_ns;
    int          records = 0;
    int          wrong = 0;
    int          last_stamp = -1;

    always #250 clk_ref = ~clk_ref;

    ring_model ring (
        .en            (ring_en),
        .period_ns     (PERIOD_NS),
        .ring_clk      (ring_clk),
        .latch_now     (latch_now),
        .first_edge_ns (first_edge_ns)
    );

    wetick_logic dut (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .cal_load    (1'b1),
        .cal_code_in (5'd13),
        .ring_clk    (ring_clk),
        .latch_word  (held),
        .evt         (evt),
        .level       (level),
        .dir         (dir),
        .rec_ack     (1'b1),
        .ring_en     (ring_en),
        .code        (code),
        .cal_done    (cal_done),
        .count_pass  (count_pass),
        .count_fail  (count_fail),
        .rec         (rec),
        .rec_valid   (rec_valid)
    );

    // Records must come out in order with the level sent, or the activity
    // does not show the logic at work
    always @(posedge clk_ref)
        if (rec_valid) begin
            int stamp;
            stamp = rec[23:10] * 56 + rec[9:8] * 14 + rec[7:4];
            if (stamp <= last_stamp || rec[3:1] != (records % 7) + 1) wrong++;
            last_stamp = stamp;
            records++;
        end

    initial begin
        real start_ns;
        #1 rst_n = 1'b0;
        #1000;
        rst_n = 1'b1;
        wait (cal_done);
        #5000;

        // Crossings every 4 us on average, at phases spread over the period
        start_ns = $realtime;
        $dumpfile("activity.vcd");
        $dumpvars(0, activity.dut);
        for (int index = 0; index < EVENTS; index++) begin
            #(start_ns + index * SPACING_NS + (index % 9) * 37.3 - $realtime);
            held  = latch_now;
            level = (index % 7) + 1;
            dir   = ~dir;
            #10 evt = 1'b1;
            #30 evt = 1'b0;
        end
        #(SPACING_NS);
        $display("activity_window_ns %0.1f", $realtime - start_ns);
        $display("activity_records %0d of %0d, %0d wrong", records, EVENTS, wrong);
        $finish;
    end

endmodule
