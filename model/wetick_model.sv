// ============================================================================
// wetick_model.sv  real-number channel model around the logic
// ============================================================================

`timescale 1ns / 1fs

module wetick_model (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        cal_load,
    input  logic [4:0]  cal_code_in,
    input  logic        rec_ack,
    input  real         vin,
    output logic [23:0] rec,
    output logic        rec_valid,
    output logic        cal_done,
    output logic [4:0]  code,
    output logic [8:0]  count_pass,
    output logic [8:0]  count_fail
);

    // ------------------------------------------------------------------------
    // Parameters from the block runs
    // ------------------------------------------------------------------------

    string corner;
    real   tap_v         [1:7];
    real   d0_ns         [1:7][0:1];
    real   k_slope       [1:7][0:1];
    real   hysteresis_mv [1:7];
    real   offset_mv     [1:7];
    real   evt_ns;
    real   evt_width_ns;
    real   freq_mhz      [0:31];
    real   first_ns      [0:31];
    real   second_ns     [0:31];
    real   phase_start   [0:13];
    bit    have_freq     [0:31];
    bit    have_start    [0:31];
    logic  loaded = 1'b0;

    wetick_model_params reader ();

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "model: no +params=FILE given");
        reader.load(path);
        corner       = reader.corner;
        evt_ns       = reader.evt_ns;
        evt_width_ns = reader.evt_width_ns;
        for (int level = 1; level <= 7; level++) begin
            real offset;
            tap_v[level]         = reader.tap_v[level];
            hysteresis_mv[level] = reader.hysteresis_mv[level];
            offset_mv[level]     = reader.offset_mv[level];
            for (int dir = 0; dir <= 1; dir++) begin
                d0_ns[level][dir]   = reader.d0_ns[level][dir];
                k_slope[level][dir] = reader.k_slope[level][dir];
            end
            // The long-tone run may move a threshold by plusarg
            if ($value$plusargs($sformatf("offset%0d=%%f", level), offset))
                offset_mv[level] = offset;
        end
        for (int c = 0; c < 32; c++) begin
            have_freq[c]  = reader.have_freq[c];
            have_start[c] = reader.have_start[c];
            freq_mhz[c]   = reader.freq_mhz[c];
            first_ns[c]   = reader.first_ns[c];
            second_ns[c]  = reader.second_ns[c];
        end
        for (int index = 0; index < 14; index++)
            phase_start[index] = reader.phase_start[index];
        loaded = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Ring frequency and start delays at a code
    // ------------------------------------------------------------------------

    // Codes from the lowest to the highest measured one
    function automatic bit measured(input int c);
        bit below;
        bit above;
        below = 1'b0;
        above = 1'b0;
        for (int index = 0; index < 32; index++) begin
            if (have_freq[index] && index <= c) below = 1'b1;
            if (have_freq[index] && index >= c) above = 1'b1;
        end
        return below && above;
    endfunction

    // Linear in frequency between measured codes
    function automatic real frequency_mhz(input int c);
        int below;
        int above;
        below = -1;
        above = -1;
        for (int index = 0; index <= c; index++)
            if (have_freq[index]) below = index;
        for (int index = 31; index >= c; index--)
            if (have_freq[index]) above = index;
        if (below < 0 || above < 0)
            $fatal(1, "model: DAC code %0d lies outside the measured frequency table", c);
        if (below == above) return freq_mhz[c];
        return freq_mhz[below]
            + (freq_mhz[above] - freq_mhz[below]) * (c - below) / real'(above - below);
    endfunction

    function automatic real period_at(input int c);
        return 1000.0 / frequency_mhz(c);
    endfunction

    // Nearest measured start, scaled by the period ratio; the lower code
    // wins a tie
    function automatic int start_code(input int c);
        int best;
        best = -1;
        for (int index = 0; index < 32; index++)
            if (have_start[index] && (best < 0 || (index > c ? index - c : c - index)
                                                  < (best > c ? best - c : c - best)))
                best = index;
        return best;
    endfunction

    function automatic real first_at(input int c);
        int near;
        near = start_code(c);
        return first_ns[near] * period_at(c) / period_at(near);
    endfunction

    function automatic real second_at(input int c);
        int near;
        near = start_code(c);
        return second_ns[near] * period_at(c) / period_at(near);
    endfunction

    // ------------------------------------------------------------------------
    // Comparators, event path and ring
    // ------------------------------------------------------------------------

    logic [7:1] comp;
    logic       hit;
    logic       evt;
    logic [2:0] level;
    logic       dir;
    logic       ring_en;
    logic       ring_clk;
    logic       ring_running;
    int         ring_edges;
    real        ring_start_ns;
    real        ring_edge_ns;
    real        ring_next_ns;
    real        ring_period_ns;
    real        ring_first_ns;
    real        ring_second_ns;
    logic [7:1] latch_word;

    // The comparators take vin as linear between two of its changes. A
    // testbench triggers resample where vin has held a value and starts to
    // move (the start of a sine), and before a step that follows a hold.
    event resample;
    logic sample = 1'b0;

    always @(resample) sample = ~sample;

    // Each comparator's settings are copied into scalars, because Icarus
    // does not pass later changes of a real array element through a port
    for (genvar index = 1; index <= 7; index++) begin : comparator
        real threshold;
        real hysteresis;
        real rise_d0;
        real rise_k;
        real fall_d0;
        real fall_k;

        always @(posedge loaded) begin
            threshold  = tap_v[index] + 1.0e-3 * offset_mv[index];
            hysteresis = hysteresis_mv[index];
            rise_d0    = d0_ns[index][1];
            rise_k     = k_slope[index][1];
            fall_d0    = d0_ns[index][0];
            fall_k     = k_slope[index][0];
        end

        wetick_model_comp comp_k (
            .vin           (vin),
            .threshold_v   (threshold),
            .hysteresis_mv (hysteresis),
            .rise_d0_ns    (rise_d0),
            .rise_k        (rise_k),
            .fall_d0_ns    (fall_d0),
            .fall_k        (fall_k),
            .sample        (sample),
            .out           (comp[index])
        );
    end

    wetick_model_event event_path (
        .comp         (comp),
        .evt_ns       (evt_ns),
        .evt_width_ns (evt_width_ns),
        .hit          (hit),
        .evt          (evt),
        .level        (level),
        .dir          (dir)
    );

    // The code is settled a reference cycle before the logic starts the
    // ring, so the ring takes its timing from the code as it stands. A
    // code outside the table gives no period, and the ring stops the run
    // if it is started there.
    always @(code) begin
        if (!$isunknown(code) && measured(code)) begin
            ring_period_ns = period_at(code);
            ring_first_ns  = first_at(code);
            ring_second_ns = second_at(code);
        end else begin
            ring_period_ns = 0.0;
            ring_first_ns  = 0.0;
            ring_second_ns = 0.0;
        end
    end

    wetick_model_ring ring (
        .en           (ring_en),
        .code         (code),
        .period_ns    (ring_period_ns),
        .first_ns     (ring_first_ns),
        .second_ns    (ring_second_ns),
        .ring_clk     (ring_clk),
        .running      (ring_running),
        .edges        (ring_edges),
        .start_ns     (ring_start_ns),
        .edge_ns      (ring_edge_ns),
        .next_edge_ns (ring_next_ns)
    );

    // ------------------------------------------------------------------------
    // Phase latches
    // ------------------------------------------------------------------------

    // Word of each phase, q7 to q1
    // The stopped ring reads 1010101 (phase 13). Phase k < 7 has moved
    // nodes 1 to k + 1, and phase k >= 7 has moved nodes k - 5 to 7 back.
    function automatic logic [7:1] phase_word(input int index);
        logic [7:1] moved;
        for (int node = 1; node <= 7; node++)
            moved[node] = (index < 7) ? (node <= index + 1) : (node > index - 6);
        return 7'b1010101 ^ moved;
    endfunction

    // Ring phase at a time
    // Phase i begins phase_start[i] of the running period after a ring_clk
    // rise, taken modulo one period, so a start below 0 or above 1 wraps.
    // Before the first rise after a start the ring still reads its stopped
    // state.
    function automatic int phase_at(input real t);
        real fraction;
        real lag;
        real least;
        int  best;
        if (!ring_running || ring_edges == 0) return 13;
        fraction = (t - ring_edge_ns) / (ring_next_ns - ring_edge_ns);
        best  = 13;
        least = 2.0;
        for (int index = 0; index < 14; index++) begin
            lag = fraction - phase_start[index];
            lag = lag - $floor(lag);
            if (lag < least) begin
                least = lag;
                best  = index;
            end
        end
        return best;
    endfunction

    initial latch_word = phase_word(13);

    always @(posedge hit)
        latch_word = phase_word(phase_at($realtime));

    // ------------------------------------------------------------------------
    // Logic
    // ------------------------------------------------------------------------

    wetick_logic logic_core (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .cal_load    (cal_load),
        .cal_code_in (cal_code_in),
        .ring_clk    (ring_clk),
        .latch_word  (latch_word),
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

endmodule
