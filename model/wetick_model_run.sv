// ============================================================================
// wetick_model_run.sv  one model run: sine input, clocks and record log
// ============================================================================

`timescale 1ns / 1fs

module wetick_model_run;

    logic        clk_ref = 1'b0;
    logic        rst_n;
    logic        cal_load;
    logic [4:0]  cal_code_in;
    logic        rec_ack = 1'b1;
    real         vin;
    logic [23:0] rec;
    logic        rec_valid;
    logic        cal_done;
    logic [4:0]  code;
    logic [8:0]  count_pass;
    logic [8:0]  count_fail;

    real stop_ns;
    real fref_hz;
    real step_ns;
    real offset_v;
    real amplitude_v;
    real freq_hz;
    real start_ns;
    real phase_deg;
    int  load;
    int  stored_code;

    wetick_model model (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .cal_load    (cal_load),
        .cal_code_in (cal_code_in),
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
    // Settings
    // ------------------------------------------------------------------------

    function automatic real setting(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "run: no +%s given", name);
        return value;
    endfunction

    initial begin
        stop_ns     = setting("stop_ns");
        fref_hz     = setting("fref_hz");
        step_ns     = setting("step_ns");
        offset_v    = setting("offset_v");
        amplitude_v = setting("amplitude_v");
        freq_hz     = setting("freq_hz");
        start_ns    = setting("start_ns");
        phase_deg   = setting("phase_deg");
        load        = int'(setting("cal_load"));
        stored_code = int'(setting("cal_code"));
        if (stop_ns <= 0.0 || fref_hz <= 0.0 || step_ns <= 0.0 || start_ns < 0.0)
            $fatal(1, "run: stop_ns, fref_hz and step_ns must be positive, start_ns not negative");
        if (load < 0 || load > 1 || stored_code < 0 || stored_code > 31)
            $fatal(1, "run: cal_load must be 0 or 1 and cal_code 0 to 31");
        cal_load    = load[0];
        cal_code_in = stored_code[4:0];
    end

    // ------------------------------------------------------------------------
    // Reference clock and reset, timed as in the transistor benches
    // ------------------------------------------------------------------------

    // clk_ref crosses mid-swing 0.5 ns into its 1 ns edges: rising at
    // half a period plus 0.5 ns, falling a half period later
    initial begin
        real period;
        #0;
        period = 1.0e9 / fref_hz;
        for (int n = 0; ; n++) begin
            #(0.5 * period + 0.5 + n * period - $realtime);
            clk_ref = 1'b1;
            #(period + 0.5 + n * period - $realtime);
            clk_ref = 1'b0;
        end
    end

    // Asserted 1 ns in, so that every flop with an asynchronous reset sees
    // the edge
    initial begin
        #1.0;
        rst_n = 1'b0;
        #999.5;
        rst_n = 1'b1;
        $display("reset_release %0.3f", $realtime);
    end

    // ------------------------------------------------------------------------
    // Input sine, held at its start value before it starts
    // ------------------------------------------------------------------------

    function automatic real sine_v(input real t);
        return offset_v + amplitude_v
            * $sin(2.0 * 3.14159265358979 * freq_hz * (t - start_ns) * 1.0e-9
                   + phase_deg * 3.14159265358979 / 180.0);
    endfunction

    // Time to the next sample
    // The sine moves at most A 2 pi f, so in half the time it needs to
    // reach the nearest threshold it reaches none. Samples are step_ns
    // apart near a threshold, where the comparators interpolate, and up to
    // 1 us apart in the middle of a band.
    function automatic real next_step_ns(input real v);
        real fastest;
        real nearest;
        real distance;
        real step;
        fastest = (amplitude_v < 0.0 ? -amplitude_v : amplitude_v) * 2.0 * 3.14159265358979
                  * (freq_hz < 0.0 ? -freq_hz : freq_hz) * 1.0e-9;
        if (fastest == 0.0) return 1000.0;
        nearest = 1.0e9;
        for (int level = 1; level <= 7; level++) begin
            distance = v - (model.tap_v[level] + 1.0e-3 * model.offset_mv[level]);
            if (distance < 0.0) distance = -distance;
            if (distance < nearest) nearest = distance;
        end
        step = 0.5 * nearest / fastest;
        if (step < step_ns) return step_ns;
        if (step > 1000.0) return 1000.0;
        return step;
    endfunction

    initial begin
        real t;
        #0;
        wait (model.loaded);
        vin = sine_v(start_ns);
        #(start_ns - $realtime);
        -> model.resample;
        t = start_ns;
        while (t < stop_ns) begin
            t = t + next_step_ns(vin);
            #(t - $realtime);
            vin = sine_v(t);
        end
    end

    // ------------------------------------------------------------------------
    // Log
    // ------------------------------------------------------------------------

    always @(posedge model.ring_en)
        $display("ring_start %0.6f code %0d period %0.9f", $realtime, code, model.ring_period_ns);

    always @(posedge model.ring_clk)
        if (model.ring_edges == 1) $display("first_edge %0.6f", $realtime);

    always @(posedge model.hit)
        $display("hit %0.3f level %0d dir %0d", $realtime, model.level, model.dir);

    always @(posedge cal_done)
        $display("cal_done %0.3f code %0d count_pass %0d count_fail %0d code_pass %0d",
                 $realtime, code, count_pass, count_fail, model.logic_core.calibration.code_pass);

    // The reader holds rec_ack high and takes one record a reference cycle
    always @(posedge clk_ref)
        if (rec_valid && rec_ack) $display("record %0.3f %06h", $realtime, rec);

    // Stamp of the stop time: 14 a ring cycle counted plus the phase
    initial begin
        #0;
        #(stop_ns);
        if (model.ring_running && model.ring_edges > 0)
            $display("end %0.3f stamp %0d", $realtime,
                     14 * model.ring_edges + model.phase_at($realtime));
        else
            $display("end %0.3f stamp -1", $realtime);
        $finish;
    end

endmodule
