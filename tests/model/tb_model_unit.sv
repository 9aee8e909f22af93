// ============================================================================
// tb_model_unit.sv  model ring, phases and comparator timing, printed
// ============================================================================

`timescale 1ns / 1fs

module tb_model_unit;

    localparam real GRID_NS = 5.0;

    logic        clk_ref = 1'b0;
    logic        rst_n;
    logic [4:0]  cal_code_in;
    real         vin = 0.525;
    logic [23:0] rec;
    logic        rec_valid;
    logic        cal_done;
    logic [4:0]  code;
    logic [8:0]  count_pass;
    logic [8:0]  count_fail;
    logic [7:1]  word;
    logic [3:0]  decoded;
    int          edges = 0;
    real         en_ns;
    real         shift;

    wetick_model model (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .cal_load    (1'b1),
        .cal_code_in (cal_code_in),
        .rec_ack     (1'b1),
        .vin         (vin),
        .rec         (rec),
        .rec_valid   (rec_valid),
        .cal_done    (cal_done),
        .code        (code),
        .count_pass  (count_pass),
        .count_fail  (count_fail)
    );

    wetick_phase decoder (
        .word  (word),
        .phase (decoded)
    );

    always #250 clk_ref = ~clk_ref;

    initial begin
        int value;
        if (!$value$plusargs("code=%d", value)) value = 13;
        cal_code_in = value[4:0];
        if (!$value$plusargs("shift=%f", shift)) shift = 0.0;
        #1.0 rst_n = 1'b0;
        #999.5 rst_n = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Ring edges
    // ------------------------------------------------------------------------

    always @(posedge model.ring_en) en_ns = $realtime;

    always @(posedge model.ring_clk) begin
        edges++;
        if (edges == 1) $display("first_ns %0.6f", $realtime - en_ns);
        if (edges == 2) $display("second_ns %0.6f", $realtime - en_ns);
        if (edges == 3) $display("edge_3 %0.6f", $realtime);
        if (edges == 803) $display("edge_803 %0.6f", $realtime);
    end

    // Phase at the middle of each half phase of the running cycle, from
    // the phase start shift of the parameter file
    initial begin
        real fraction;
        wait (edges == 5);
        for (int half = 0; half < 28; half++) begin
            fraction = shift + (half + 0.5) / 28.0;
            fraction = fraction - $floor(fraction);
            $display("phase_at %0d %0d", half,
                     model.phase_at(model.ring_edge_ns + fraction * model.ring_period_ns));
        end
    end

    // Words of the 14 phases through the logic's decoder
    initial begin
        #100;
        for (int index = 0; index < 14; index++) begin
            word = model.phase_word(index);
            #1;
            $display("phase_word %0d %07b %0d", index, word, decoded);
        end
    end

    // ------------------------------------------------------------------------
    // Input ramps and hits
    // ------------------------------------------------------------------------

    always @(posedge model.hit)
        $display("hit %0d %0d %0.6f", model.level, model.dir, $realtime);

    // Linear from one value to another at a slope in mV/us, on a grid
    task automatic ramp(input real from_v, input real to_v, input real start_ns, input real slope_mv_us);
        real length_ns;
        real sign;
        length_ns = (to_v > from_v ? to_v - from_v : from_v - to_v) / (slope_mv_us * 1.0e-6);
        sign      = to_v > from_v ? 1.0 : -1.0;
        #(start_ns - $realtime);
        vin = from_v;
        for (int n = 1; n * GRID_NS < length_ns; n++) begin
            #(start_ns + n * GRID_NS - $realtime);
            vin = from_v + sign * slope_mv_us * 1.0e-6 * ($realtime - start_ns);
        end
        #(start_ns + length_ns - $realtime);
        vin = to_v;
    endtask

    // Step after a hold: the comparators take vin as linear between two
    // samples, so the hold is marked as a sample 1 fs before the step
    task automatic step(input real to_v);
        -> model.resample;
        #1.0e-6;
        vin = to_v;
    endtask

    initial begin
        // Level 2 rising at 5000 ns, 25 mV/us, and falling at 10000 ns,
        // 10 mV/us
        ramp(0.595, 0.605, 4800.0, 25.0);
        vin = 0.675;
        ramp(0.605, 0.595, 9500.0, 10.0);
        vin = 0.525;

        // Up to the middle of band 4, then level 5 rising at 25000 ns,
        // 25 mV/us, and falling at 30000 ns, 50 mV/us
        ramp(0.525, 0.975, 12000.0, 50.0);
        ramp(1.045, 1.055, 24800.0, 25.0);
        vin = 1.125;
        ramp(1.055, 1.045, 29900.0, 50.0);
        vin = 0.975;

        // Up to band 5, then a ripple on level 6: up through the tap at
        // 40000 ns to 0.5 mV above it, back 5 mV below, up 5 mV above, and
        // down through it at 40840 ns, all at 25 mV/us
        ramp(0.975, 1.125, 33000.0, 50.0);
        ramp(1.195, 1.2005, 39800.0, 25.0);
        ramp(1.2005, 1.195, 40020.0, 25.0);
        ramp(1.195, 1.205, 40240.0, 25.0);
        ramp(1.205, 1.195, 40640.0, 25.0);

        // Steps down through levels 5 and 4, 20 ns apart, so that the
        // second hit comes inside the first one's pulse
        #(45000.0 - $realtime);
        step(1.0);
        #20.0;
        step(0.85);

        wait (edges == 803);
        #10;
        $display("done");
        $finish;
    end

endmodule
