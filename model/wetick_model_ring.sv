// ============================================================================
// wetick_model_ring.sv  current-starved ring with short first periods
// ============================================================================

`timescale 1ns / 1fs

module wetick_model_ring (
    input  logic       en,
    input  logic [4:0] code,
    input  real        period_ns,
    input  real        first_ns,
    input  real        second_ns,
    output logic       ring_clk,
    output logic       running,
    output int         edges,
    output real        start_ns,
    output real        edge_ns,
    output real        next_edge_ns
);

    // A run number marks each start, so a wake-up left over from a stopped
    // run finds itself stale and ends
    int run;

    initial begin
        ring_clk     = 1'b0;
        running      = 1'b0;
        edges        = 0;
        run          = 0;
        start_ns     = -1.0;
        edge_ns      = -1.0;
        next_edge_ns = -1.0;
    end

    // Rising edge n after a start at t_en
    // Edges 0 and 1 come at t_en + first_ns and t_en + second_ns, and every
    // later one a period after the one before. Absolute times keep the
    // rounding to the time precision from adding up.
    function automatic real rise_ns(input real t_en, input real first, input real second,
                                    input real period, input int n);
        if (n == 0) return t_en + first;
        return t_en + second + (n - 1) * period;
    endfunction

    task automatic oscillate(input int id, input real t_en, input real first,
                             input real second, input real period);
        real rise;
        real next;
        for (int n = 0; ; n++) begin
            rise = rise_ns(t_en, first, second, period, n);
            next = rise_ns(t_en, first, second, period, n + 1);
            #(rise - $realtime);
            if (id != run) return;
            ring_clk     = 1'b1;
            edges        = n + 1;
            edge_ns      = rise;
            next_edge_ns = next;

            // High for the first half of each period
            #(0.5 * (rise + next) - $realtime);
            if (id != run) return;
            ring_clk = 1'b0;
        end
    endtask

    // Start and stop
    always @(posedge en) begin
        if (period_ns <= 0.0 || first_ns <= 0.0 || second_ns <= first_ns)
            $fatal(1, "model: ring started at DAC code %0d, outside the measured frequency table", code);
        run          = run + 1;
        running      = 1'b1;
        edges        = 0;
        start_ns     = $realtime;
        edge_ns      = -1.0;
        next_edge_ns = $realtime + first_ns;
        fork
            oscillate(run, $realtime, first_ns, second_ns, period_ns);
        join_none
    end

    always @(negedge en) begin
        run      = run + 1;
        running  = 1'b0;
        ring_clk = 1'b0;
    end

endmodule
