// ============================================================================
// tb_fifo.sv  record order, wraps, overflow and handshake
// ============================================================================

`timescale 1ns / 1ps

// Ring that makes only its clock edges, so a test can run through many
// coarse wraps. Its state is worked out from the time where a hit needs it.
module edge_ring (
    input  logic en,
    input  real  period_ns,
    output logic ring_clk,
    output real  start_ns,
    output real  running_period_ns
);

    int half;

    initial begin
        ring_clk = 1'b0;
        start_ns = -1.0;
        running_period_ns = 0.0;
        forever begin
            @(posedge en);
            start_ns = $realtime;
            running_period_ns = period_ns;
            half = 0;
            while (en) begin
                // First rise one fourteenth after the start, as ring_model
                fork : step
                    #(start_ns + running_period_ns / 14.0 + half * running_period_ns / 2.0 - $realtime);
                    @(negedge en);
                join_any
                disable step;
                if (!en) break;
                ring_clk = ~ring_clk;
                half++;
            end
            ring_clk = 1'b0;
        end
    end

endmodule

module tb_fifo;

    localparam int EPOCH = 16384 * 56;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b1;
    logic        cal_load = 1'b0;
    logic [4:0]  cal_code_in = 5'd16;
    logic        ring_clk;
    logic [7:1]  held = 7'b1010101;
    logic        evt = 1'b0;
    logic [2:0]  level = 3'd0;
    logic        dir = 1'b0;
    logic        rec_ack = 1'b1;
    logic        ring_en;
    logic [4:0]  code;
    logic        cal_done;
    logic [8:0]  count_pass;
    logic [8:0]  count_fail;
    logic [23:0] rec;
    logic        rec_valid;
    real         period_ns;
    real         start_ns;
    real         ring_period_ns;
    real         base_mhz = 6.0;
    real         step_mhz = 0.18;
    real         last_rise_ns = -1.0;
    real         last_reset_ns = -1.0;
    logic [23:0] expected [$];
    real         taken_ns [$];
    int          wraps_listed = 0;
    int          failures = 0;
    int          taken = 0;
    bit          random_ack = 1'b0;
    int          seed = 7;

    always #250 clk_ref = ~clk_ref;

    always @* period_ns = 1000.0 / (base_mhz + step_mhz * code);

    edge_ring ring (
        .en                (ring_en),
        .period_ns         (period_ns),
        .ring_clk          (ring_clk),
        .start_ns          (start_ns),
        .running_period_ns (ring_period_ns)
    );

    wetick_logic dut (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .cal_load    (cal_load),
        .cal_code_in (cal_code_in),
        .ring_clk    (ring_clk),
        .latch_word  (held),
        .evt         (evt),
        .level       (level),
        .dir         (dir),
        .rec_ack     (rec_ack),
        .ring_en     (ring_en),
        .code        (code),
        .cal_done    (cal_done),
        .count_pass  (count_pass),
        .count_fail  (count_fail),
        .rec         (rec),
        .rec_valid   (rec_valid)
    );

    function automatic logic [6:0] word_of(input int state);
        logic [6:0] moved;
        for (int node = 0; node < 7; node++)
            moved[node] = (state < 7) ? (node <= state) : (node > state - 7);
        return 7'b1010101 ^ moved;
    endfunction

    // Stamp of a time: 14 at the first ring_clk rise after the last start
    function automatic longint stamp_at(input real time_ns);
        return 14 + longint'($floor(14.0 * (time_ns - start_ns - ring_period_ns / 14.0)
                                    / ring_period_ns));
    endfunction

    function automatic real time_of(input longint stamp);
        return start_ns + ring_period_ns / 14.0 + (stamp - 14) * ring_period_ns / 14.0;
    endfunction

    function automatic logic [23:0] word_for(input longint stamp, input logic [2:0] event_level,
                                             input logic event_dir);
        longint position;
        position = stamp % EPOCH;
        return {14'(position / 56), 2'((position % 56) / 14), 4'(position % 14), event_level, event_dir};
    endfunction

    // Wrap records due before a stamp
    task automatic list_wraps(input longint stamp);
        while (stamp >= longint'(wraps_listed + 1) * EPOCH) begin
            expected.push_back(24'h000000);
            wraps_listed++;
        end
    endtask

    // One crossing: latches close at the hit, evt follows after delay_ns
    task automatic crossing(input real hit_ns, input real delay_ns, input logic [2:0] event_level,
                            input logic event_dir, input bit recorded);
        longint stamp;
        #(hit_ns - $realtime);
        if (ring_en && start_ns >= 0.0)
            held = word_of(int'((longint'($floor((hit_ns - start_ns) * 14.0 / ring_period_ns)) + 13) % 14));
        else
            held = 7'b1010101;
        level = event_level;
        dir   = event_dir;
        if (recorded) begin
            stamp = stamp_at(hit_ns);
            list_wraps(stamp);
            expected.push_back(word_for(stamp, event_level, event_dir));
        end
        #(delay_ns) evt = 1'b1;
        #30 evt = 1'b0;
    endtask

    task automatic fail(input string text);
        $display("FAIL %s", text);
        failures++;
    endtask

    // Reader: one record taken at each clk_ref edge where rec_ack is high
    always @(posedge clk_ref) begin
        last_rise_ns = $realtime;
        if (rst_n && rec_valid && rec_ack) begin
            if (expected.size() == 0) begin
                fail($sformatf("record %06h at %0.1f ns, none expected", rec, $realtime));
            end else begin
                if (rec !== expected[0])
                    fail($sformatf("record %06h at %0.1f ns, expected %06h (record %0d)",
                                   rec, $realtime, expected[0], taken));
                void'(expected.pop_front());
            end
            taken++;
            taken_ns.push_back($realtime);
        end
    end

    // Handshake: a record not taken stays, and nothing moves between edges
    always @(posedge clk_ref) begin
        logic [23:0] shown;
        if (rst_n && rec_valid && !rec_ack) begin
            shown = rec;
            #1;
            if (rst_n && (!rec_valid || rec !== shown))
                fail($sformatf("record %06h not taken but gone at %0.1f ns", shown, $realtime));
        end
    end

    always @(rec or rec_valid)
        if (rst_n && $realtime != last_rise_ns && $realtime != last_reset_ns)
            fail($sformatf("rec or rec_valid moved at %0.3f ns, off a clk_ref rise", $realtime));

    always @(negedge rst_n) last_reset_ns = $realtime;

    always @(negedge clk_ref)
        if (random_ack) rec_ack = ($random(seed) & 3) != 0;

    always @(posedge rec_valid)
        if (!cal_done) fail($sformatf("rec_valid at %0.1f ns before cal_done", $realtime));

    // Reset, then the search or a stored code
    task automatic restart(input bit load);
        cal_load = load;
        rst_n = 1'b0;
        #1000;
        expected.delete();
        wraps_listed = 0;
        rst_n = 1'b1;
    endtask

    task automatic wait_idle(input real time_ns);
        #(time_ns);
        if (expected.size() != 0)
            fail($sformatf("%0d records still expected at %0.1f ns, first %06h",
                           expected.size(), $realtime, expected[0]));
    endtask

    initial begin
        real   now_ns;
        real   wrap_ns;
        real   offsets [0:11];
        real   delays [0:11];
        int    first_take;
        #1;

        // --------------------------------------------------------------------
        // Search with crossings during it: no record before cal_done
        // --------------------------------------------------------------------
        base_mhz = 6.0;
        restart(1'b0);
        fork
            wait (cal_done);
            begin
                for (int index = 0; index < 40 && !cal_done; index++)
                    crossing($realtime + 3000.0 + 37.0 * index, 10.0, 3'(index % 7 + 1), index[0], 1'b0);
            end
        join_any
        disable fork;
        evt = 1'b0;
        if (code !== 5'd11) fail($sformatf("search gave code %0d, expected 11", code));
        if (rec_valid) fail("record shown at cal_done");
        #2000;

        // Order: crossings after cal_done come out in order
        now_ns = $realtime;
        for (int index = 0; index < 6; index++)
            crossing(now_ns + 500.0 + 3100.0 * index + 11.3 * index, 10.0, 3'(7 - index), index[0], 1'b1);
        wait_idle(4000.0);
        if (failures == 0) $display("PASS order: six records in order, none from the search");

        // --------------------------------------------------------------------
        // Full FIFO: four records kept, two dropped, one marker
        // --------------------------------------------------------------------
        rec_ack = 1'b0;
        now_ns = $realtime;
        for (int index = 0; index < 4; index++)
            crossing(now_ns + 500.0 + 3000.0 * index + 13.0 * index, 10.0, 3'(index + 1), 1'b1, 1'b1);
        expected.push_back(24'h000001);
        for (int index = 4; index < 6; index++)
            crossing(now_ns + 500.0 + 3000.0 * index + 13.0 * index, 10.0, 3'(index + 1), 1'b0, 1'b0);
        #3000;
        if (!rec_valid) fail("no record shown while the FIFO is full");

        // Held ack: one record a cycle
        @(negedge clk_ref);
        first_take = taken;
        rec_ack = 1'b1;
        #5000;
        if (taken - first_take < 5) begin
            fail($sformatf("%0d records taken after the full FIFO, expected 5", taken - first_take));
        end else begin
            for (int index = first_take + 1; index < first_take + 4; index++)
                if (taken_ns[index] - taken_ns[index - 1] != 500.0)
                    fail($sformatf("record %0d taken %0.1f ns after the one before", index,
                                   taken_ns[index] - taken_ns[index - 1]));
        end
        now_ns = $realtime;
        crossing(now_ns + 500.0, 10.0, 3'd5, 1'b1, 1'b1);
        crossing(now_ns + 3600.0, 10.0, 3'd6, 1'b0, 1'b1);
        wait_idle(4000.0);
        if (failures == 0) $display("PASS full: four kept, marker, then new records");

        // Reader that takes at random
        random_ack = 1'b1;
        now_ns = $realtime;
        for (int index = 0; index < 30; index++)
            crossing(now_ns + 500.0 + 3000.0 * index + 7.7 * index, 10.0, 3'(index % 7 + 1), index[1], 1'b1);
        wait_idle(8000.0);
        random_ack = 1'b0;
        rec_ack = 1'b1;
        if (failures == 0) $display("PASS handshake: 30 records under a random rec_ack");

        // --------------------------------------------------------------------
        // Search start clears the FIFO
        // --------------------------------------------------------------------
        rec_ack = 1'b0;
        now_ns = $realtime;
        for (int index = 0; index < 3; index++)
            crossing(now_ns + 500.0 + 3000.0 * index, 10.0, 3'd2, 1'b1, 1'b1);
        #3000;
        if (!rec_valid) fail("no record shown before the new search");
        restart(1'b0);
        rec_ack = 1'b1;
        fork
            wait (cal_done);
            begin
                for (int index = 0; index < 40 && !cal_done; index++)
                    crossing($realtime + 3000.0 + 41.0 * index, 15.0, 3'(index % 7 + 1), index[0], 1'b0);
            end
        join_any
        disable fork;
        evt = 1'b0;
        #2000;
        now_ns = $realtime;
        crossing(now_ns + 500.0, 10.0, 3'd1, 1'b1, 1'b1);
        crossing(now_ns + 3700.0, 10.0, 3'd7, 1'b0, 1'b1);
        wait_idle(4000.0);
        if (failures == 0) $display("PASS clear: nothing kept across a search, nothing from it");

        // --------------------------------------------------------------------
        // Coarse wraps at 8 MHz from a stored code
        // --------------------------------------------------------------------
        // Hits in each of the last four ring cycles before a wrap and in the
        // first one after, in phases of T/14 from the wrap edge. Near the
        // edge evt is 5 to 20 ns late, so it can fall on the other side.
        offsets = '{-55.5, -48.5, -41.5, -34.5, -27.5, -20.5, -13.5, -6.5, -1.5, -0.5, 0.5, 6.5};
        delays  = '{10.0,  10.0,  10.0,  10.0,  10.0,  10.0,  10.0,  10.0, 20.0, 10.0, 5.0, 20.0};
        base_mhz = 8.0 - 0.18 * 16;
        cal_code_in = 5'd16;
        restart(1'b1);
        wait (cal_done);
        #1000;

        // A wrap record is expected from its wrap edge on
        fork : wrap_list
            forever begin
                #(time_of(longint'(wraps_listed + 1) * EPOCH) - $realtime);
                list_wraps(longint'(wraps_listed + 1) * EPOCH);
            end
        join_none

        for (int wrap = 1; wrap <= 12; wrap++) begin
            wrap_ns = time_of(longint'(wrap) * EPOCH);
            crossing(wrap_ns - 100.0 * ring_period_ns, 10.0, 3'd4, 1'b1, 1'b1);
            crossing(wrap_ns + offsets[wrap - 1] * ring_period_ns / 14.0, delays[wrap - 1],
                     3'(wrap % 7 + 1), wrap[0], 1'b1);
            crossing(wrap_ns + 40.0 * ring_period_ns, 10.0, 3'd3, 1'b0, 1'b1);
        end

        // Two wraps with the input at rest
        wrap_ns = time_of(longint'(14) * EPOCH);
        #(wrap_ns + 20000.0 - $realtime);
        crossing(wrap_ns + 25000.0, 10.0, 3'd6, 1'b1, 1'b1);
        wait_idle(5000.0);
        disable wrap_list;
        if (wraps_listed != 14) fail($sformatf("%0d wraps listed, expected 14", wraps_listed));
        if (failures == 0) $display("PASS wraps: 14 wrap records, events on both sides in order");

        $display("records taken %0d", taken);
        $display("RESULT %0d", failures);
        $finish;
    end

    initial begin
        #200_000_000;
        $display("FAIL timeout");
        $display("RESULT 1");
        $finish;
    end

endmodule
