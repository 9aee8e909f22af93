// ============================================================================
// tb_model.sv  self-checking logic bench around the real-number model
// ============================================================================

`timescale 1ns / 1fs

module tb_model;

    localparam int  CROSSINGS    = 128;
    localparam int  EPOCH_EDGES  = 16384 * 4;
    localparam int  EPOCH_STAMPS = 16384 * 56;
    localparam real GRID_NS      = 5.0;
    localparam real RAMP_V       = 5.0e-3;
    localparam real PARK_V       = 75.0e-3;
    localparam real LEAD_NS      = 2500.0;
    localparam real SPACING_NS   = 3300.0;
    localparam real REST_NS      = 20.0e6;

    // A record's stamp time must lie in the ring phase that holds its hit:
    // from one phase step before the hit to the hit, give or take this
    localparam real TOLERANCE_NS = 1.0;

    logic        clk_ref = 1'b0;
    logic        rst_n;
    logic        rec_ack = 1'b1;
    real         vin;
    logic [23:0] rec;
    logic        rec_valid;
    logic        cal_done;
    logic [4:0]  code;
    logic [8:0]  count_pass;
    logic [8:0]  count_fail;

    wetick_model model (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .cal_load    (1'b0),
        .cal_code_in (5'd0),
        .rec_ack     (rec_ack),
        .vin         (vin),
        .rec         (rec),
        .rec_valid   (rec_valid),
        .cal_done    (cal_done),
        .code        (code),
        .count_pass  (count_pass),
        .count_fail  (count_fail)
    );

    // ------------------------------------------------------------------------
    // Reference clock and reset, timed as in the transistor benches
    // ------------------------------------------------------------------------

    initial begin
        for (int n = 0; ; n++) begin
            #(250.5 + n * 500.0 - $realtime);
            clk_ref = 1'b1;
            #(500.5 + n * 500.0 - $realtime);
            clk_ref = 1'b0;
        end
    end

    initial begin
        #1.0;
        rst_n = 1'b0;
        #999.5;
        rst_n = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Crossings
    // ------------------------------------------------------------------------

    int  crossing_count = 0;
    int  crossing_level [0:CROSSINGS-1];
    int  crossing_dir   [0:CROSSINGS-1];
    real crossing_hit   [0:CROSSINGS-1];
    int  crossing_state [0:CROSSINGS-1];
    int  band = 0;
    bit  walking_up = 1'b1;
    real cal_done_ns = -1.0;
    int  failures = 0;

    localparam int OPEN    = 0;
    localparam int MATCHED = 1;
    localparam int DROPPED = 2;

    // Model delay from the tap crossing to hit
    function automatic real delay_ns(input int level, input int dir, input real slope_mv_us);
        return model.d0_ns[level][dir] + model.k_slope[level][dir] / slope_mv_us;
    endfunction

    // Rising edge m of the ring after its final start (m = 2 onwards)
    function automatic real edge_ns(input longint m);
        return model.ring_start_ns + model.ring_second_ns + (m - 2) * model.ring_period_ns;
    endfunction

    // First edge at least LEAD_NS ahead, so the ramp can still start
    function automatic longint edge_ahead();
        longint m;
        m = 2 + longint'($ceil(($realtime + LEAD_NS - edge_ns(2)) / model.ring_period_ns));
        return m;
    endfunction

    // Hit time in phase index of the cycle after edge m, mid-phase or just
    // past the phase start
    function automatic real phase_hit(input longint m, input int index, input bit middle);
        real start;
        start = model.phase_start[index];
        if (middle) return edge_ns(m) + (start + 0.5 / 14.0) * model.ring_period_ns;
        return edge_ns(m) + start * model.ring_period_ns + 0.3;
    endfunction

    // One crossing whose hit comes at hit_ns. vin waits in the middle of a
    // band, steps to 5 mV short of the tap, ramps through it at the slope
    // and steps on to the middle of the next band. The input walks up
    // through the seven levels and back down.
    task automatic crossing(input real hit_ns, input real slope_mv_us);
        int  level;
        int  dir;
        real tap;
        real slope;
        real cross_ns;
        real start_ns;
        real end_ns;
        real sign;

        if (walking_up && band == 7) walking_up = 1'b0;
        if (!walking_up && band == 0) walking_up = 1'b1;
        level = walking_up ? band + 1 : band;
        dir   = walking_up ? 1 : 0;
        sign  = walking_up ? 1.0 : -1.0;

        tap      = model.tap_v[level];
        slope    = slope_mv_us * 1.0e-6;
        cross_ns = hit_ns - delay_ns(level, dir, slope_mv_us);
        start_ns = cross_ns - RAMP_V / slope;
        end_ns   = cross_ns + RAMP_V / slope;
        if (start_ns <= $realtime)
            $fatal(1, "bench: crossing for a hit at %0.3f ns would start in the past", hit_ns);
        if (crossing_count == CROSSINGS)
            $fatal(1, "bench: more than %0d crossings", CROSSINGS);

        crossing_level[crossing_count] = level;
        crossing_dir[crossing_count]   = dir;
        crossing_hit[crossing_count]   = hit_ns;
        crossing_state[crossing_count] = OPEN;
        crossing_count++;

        #(start_ns - $realtime);
        vin = tap - sign * RAMP_V;
        for (int n = 1; start_ns + n * GRID_NS < end_ns; n++) begin
            #(start_ns + n * GRID_NS - $realtime);
            vin = tap - sign * RAMP_V + sign * slope * ($realtime - start_ns);
        end
        #(end_ns - $realtime);
        vin  = tap + sign * PARK_V;
        band = band + (walking_up ? 1 : -1);
    endtask

    // ------------------------------------------------------------------------
    // Reader and record check
    // ------------------------------------------------------------------------

    bit     restarted = 1'b0;
    int     records = 0;
    int     wraps = 0;
    int     markers = 0;
    int     markers_open = 0;
    int     dropped = 0;
    int     next_crossing = 0;
    longint epoch = 0;
    longint last_stamp = -1;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0.3f ns: %s", $realtime, message);
    endtask

    // Time of an unwrapped stamp
    // The first ring period after a start is short, so stamps count from
    // the second ring_clk edge (stamp 28), after which every period is
    // the model's period.
    function automatic real stamp_ns(input longint stamp);
        return edge_ns(2) + (stamp - 28) * model.ring_period_ns / 14.0;
    endfunction

    task automatic check_event(input logic [23:0] word);
        longint stamp;
        int     level;
        int     dir;
        int     found;
        real    time_ns;
        real    hit;

        level = word[3:1];
        dir   = word[0];
        stamp = epoch * EPOCH_STAMPS + word[23:10] * 56 + word[9:8] * 14 + word[7:4];
        if (word[7:4] > 13) fail($sformatf("record %06h has phase %0d", word, word[7:4]));
        if (stamp <= last_stamp || stamp < epoch * EPOCH_STAMPS)
            fail($sformatf("record %06h: stamp %0d not after %0d", word, stamp, last_stamp));
        last_stamp = stamp;
        time_ns = stamp_ns(stamp);

        // The next open crossing of that level and direction whose hit has
        // passed; crossings during the search never have a record
        found = -1;
        for (int index = next_crossing; index < crossing_count; index++)
            if (crossing_hit[index] > cal_done_ns && crossing_state[index] == OPEN
                    && crossing_level[index] == level && crossing_dir[index] == dir
                    && crossing_hit[index] < $realtime) begin
                found = index;
                break;
            end
        if (found < 0) begin
            fail($sformatf("record %06h (level %0d dir %0d, %0.1f ns) has no crossing", word, level,
                           dir, time_ns));
            return;
        end

        // Crossings passed over were lost, which a marker must announce
        for (int index = next_crossing; index < found; index++) begin
            if (crossing_hit[index] <= cal_done_ns) continue;
            if (markers_open > 0) begin
                crossing_state[index] = DROPPED;
                dropped++;
            end else begin
                fail($sformatf("crossing %0d (level %0d dir %0d, hit %0.1f ns) has no record",
                               index, crossing_level[index], crossing_dir[index], crossing_hit[index]));
            end
        end
        markers_open  = 0;
        next_crossing = found + 1;
        crossing_state[found] = MATCHED;

        hit = crossing_hit[found];
        if (time_ns < hit - model.ring_period_ns / 14.0 - TOLERANCE_NS || time_ns > hit + TOLERANCE_NS)
            fail($sformatf("record %06h of crossing %0d: stamp %0d at %0.3f ns, hit at %0.3f ns",
                           word, found, stamp, time_ns, hit));
    endtask

    always @(posedge clk_ref) begin
        if (rec_valid && !cal_done)
            fail($sformatf("record %06h shown before cal_done", rec));
        if (rec_valid && rec_ack && restarted) begin
            fail($sformatf("record %06h after the restart", rec));
        end else if (rec_valid && rec_ack) begin
            records++;
            if (rec == 24'h000000) begin
                wraps++;
                epoch++;
                if (epoch * EPOCH_STAMPS <= last_stamp)
                    fail($sformatf("wrap record %0d after stamp %0d of its own epoch", wraps, last_stamp));
                last_stamp = epoch * EPOCH_STAMPS - 1;
            end else if (rec == 24'h000001) begin
                markers++;
                markers_open++;
            end else if (rec[3:1] == 3'd0) begin
                fail($sformatf("level-0 record %06h is neither a wrap nor a marker", rec));
            end else begin
                check_event(rec);
            end
        end
    end

    always @(posedge cal_done) cal_done_ns = $realtime;

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    real slopes [0:3] = '{25.0, 5.0, 50.0, 38.0};
    int  slope_index = 0;

    function automatic real next_slope();
        slope_index = (slope_index + 1) % 4;
        return slopes[slope_index];
    endfunction

    initial begin
        longint m;
        longint wrap_edge;
        int     rest_wraps;
        int     expected_wraps;
        int     rest_start;

        #0;
        vin = model.tap_v[1] - PARK_V;
        wait (model.loaded);
        vin = model.tap_v[1] - PARK_V;

        // Crossings during the search, the last while the ring is stopped
        // just before its final start
        for (int index = 0; index < 10; index++)
            crossing(10000.0 + index * 8000.0, next_slope());
        crossing(87250.0, next_slope());
        wait (cal_done);
        if (code != 5'd13)
            fail($sformatf("search chose code %0d, the table gives 8 MHz at code 13", code));

        // Every phase, mid-phase and just past its start
        for (int middle = 1; middle >= 0; middle--)
            for (int index = 0; index < 14; index++) begin
                #(SPACING_NS);
                crossing(phase_hit(edge_ahead(), index, middle), next_slope());
            end

        // Burst while the reader holds off
        @(negedge clk_ref) rec_ack = 1'b0;
        for (int index = 0; index < 8; index++) begin
            #(SPACING_NS);
            crossing(phase_hit(edge_ahead(), (3 * index) % 14, 1'b1), next_slope());
        end
        #(SPACING_NS);
        @(negedge clk_ref) rec_ack = 1'b1;

        // One to four ring cycles before a wrap, then just after one. The
        // hit one cycle before a wrap sits in its last phase.
        for (int cycles = 1; cycles <= 4; cycles++) begin
            wrap_edge = longint'(cycles) * EPOCH_EDGES;
            crossing(phase_hit(wrap_edge - cycles, cycles == 1 ? 13 : 6, 1'b1), next_slope());
        end
        wrap_edge = 5 * longint'(EPOCH_EDGES);
        crossing(phase_hit(wrap_edge, 0, 1'b1), next_slope());

        // Rest of 20 ms over two wraps, then one crossing
        #(SPACING_NS);
        rest_start = wraps;
        m = edge_ahead() + longint'($ceil(REST_NS / model.ring_period_ns));
        crossing(phase_hit(m, 9, 1'b1), next_slope());
        #(SPACING_NS);
        rest_wraps = wraps - rest_start;
        if (rest_wraps != 2)
            fail($sformatf("%0d wrap records during the 20 ms rest, expected 2", rest_wraps));

        // Totals
        #(SPACING_NS);
        for (int index = next_crossing; index < crossing_count; index++)
            if (crossing_hit[index] > cal_done_ns && crossing_state[index] == OPEN)
                fail($sformatf("crossing %0d (level %0d dir %0d, hit %0.1f ns) has no record",
                               index, crossing_level[index], crossing_dir[index], crossing_hit[index]));
        expected_wraps = model.ring_edges / EPOCH_EDGES;
        if (wraps != expected_wraps)
            fail($sformatf("%0d wrap records for %0d wraps", wraps, expected_wraps));
        if (markers != 1)
            fail($sformatf("%0d lost-records markers, expected one after the burst", markers));
        if (dropped == 0)
            fail("the burst lost no record");

        // Reset with records waiting, and crossings in the new search:
        // nothing may reach the reader afterwards
        @(negedge clk_ref) rec_ack = 1'b0;
        crossing($realtime + LEAD_NS, next_slope());
        crossing($realtime + LEAD_NS, next_slope());
        #(SPACING_NS);
        restarted = 1'b1;
        rst_n = 1'b0;
        #1000.0;
        rst_n = 1'b1;
        rec_ack = 1'b1;
        crossing(20000.0 + $realtime, next_slope());
        crossing(60000.0 + $realtime, next_slope());
        wait (cal_done);
        #(10.0 * SPACING_NS);

        $display("crossings %0d, records %0d (wraps %0d, markers %0d), dropped in the burst %0d",
                 crossing_count, records, wraps, markers, dropped);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
