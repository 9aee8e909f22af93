// ============================================================================
// tb_capture.sv  time stamps of an event swept over four ring periods
// ============================================================================

`timescale 1ns / 1ps

module tb_capture;

    localparam real PERIOD_NS = 125.0;
    localparam real PHASE_NS  = PERIOD_NS / 14.0;
    localparam int  EVENTS    = 80;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b1;
    logic        ring_clk;
    logic [7:1]  latch_now;
    logic [7:1]  held;
    logic        evt = 1'b0;
    logic [2:0]  level = 3'd0;
    logic        dir = 1'b0;
    logic        ring_en;
    logic [4:0]  code;
    logic        cal_done;
    logic [8:0]  count_pass;
    logic [8:0]  count_fail;
    logic [23:0] rec;
    logic        rec_valid;
    real         first_edge_ns;
    real         event_ns [0:EVENTS-1];
    int          received = 0;
    int          last_stamp = -1;
    int          failures = 0;
    int          pre_seen [0:3];

    always #250 clk_ref = ~clk_ref;

    ring_model ring (
        .en            (ring_en),
        .period_ns     (PERIOD_NS),
        .ring_clk      (ring_clk),
        .latch_now     (latch_now),
        .first_edge_ns (first_edge_ns)
    );

    wetick_logic dut (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .cal_load     (1'b1),
        .cal_code_in  (5'd16),
        .ring_clk     (ring_clk),
        .latch_word   (held),
        .evt          (evt),
        .level        (level),
        .dir          (dir),
        .rec_ack      (1'b1),
        .ring_en      (ring_en),
        .code         (code),
        .cal_done     (cal_done),
        .count_pass   (count_pass),
        .count_fail   (count_fail),
        .rec          (rec),
        .rec_valid    (rec_valid)
    );

    // Record check, one record taken at each clk_ref edge
    // The exact stamp is 14 for the first period after the first ring_clk
    // edge plus the whole phases since that edge.
    always @(posedge clk_ref) begin
        if (rec_valid) begin
            int stamp;
            int expected;
            stamp    = rec[23:10] * 56 + rec[9:8] * 14 + rec[7:4];
            expected = 14 + $floor(14.0 * (event_ns[received] - first_edge_ns) / PERIOD_NS);
            if (stamp != expected || stamp <= last_stamp
                    || rec[3:1] != (received % 7) + 1 || rec[0] != received[0]) begin
                $display("FAIL event %0d at %0.2f ns: stamp %0d (pre %0d phase %0d) expected %0d",
                         received, event_ns[received], stamp, rec[9:8], rec[7:4], expected);
                failures++;
            end
            pre_seen[rec[9:8]]++;
            last_stamp = stamp;
            received++;
        end
    end

    initial begin
        real start_ns;
        for (int value = 0; value < 4; value++) pre_seen[value] = 0;
        held = 7'd0;

        // Reset is asserted after time 0 so that every flop sees its edge
        #1 rst_n = 1'b0;
        #1000;
        rst_n = 1'b1;
        wait (cal_done);
        wait (first_edge_ns > 0.0);

        // Events 6.05 periods apart, so the phase steps by 0.7 of a phase
        start_ns = first_edge_ns + 8.0 * PERIOD_NS + 0.35 * PHASE_NS;
        for (int index = 0; index < EVENTS; index++) begin
            #(start_ns + index * (6.0 * PERIOD_NS + 0.7 * PHASE_NS) - $realtime);
            event_ns[index] = $realtime;
            held  = latch_now;
            level = (index % 7) + 1;
            dir   = index[0];
            #10 evt = 1'b1;
            #30 evt = 1'b0;
        end
        #5000;

        if (received != EVENTS) begin
            $display("FAIL %0d records for %0d events", received, EVENTS);
            failures++;
        end
        for (int value = 0; value < 4; value++)
            if (pre_seen[value] == 0) begin
                $display("FAIL no event with prescaler %0d", value);
                failures++;
            end
        if (failures == 0)
            $display("PASS capture: %0d events over four periods, stamps exact and rising", EVENTS);
        $display("RESULT %0d", failures);
        $finish;
    end

endmodule
