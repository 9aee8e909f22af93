// ============================================================================
// ring_model.sv  behavioural ring and event path for logic tests
// ============================================================================

`timescale 1ns / 1ps

module ring_model (
    input  logic       en,
    input  real        period_ns,
    output logic       ring_clk,
    output logic [7:1] latch_now,
    output real        first_edge_ns
);

    real  start_ns;
    int   state;
    int   steps;

    // The stopped ring reads 1010101 (state 13); state k has moved node
    // (k mod 7) + 1
    function automatic logic [6:0] word_of(input int s);
        logic [6:0] moved;
        for (int node = 0; node < 7; node++)
            moved[node] = (s < 7) ? (node <= s) : (node > s - 7);
        return 7'b1010101 ^ moved;
    endfunction

    // States advance every period / 14 while enabled; ring_clk is high in
    // states 0 to 6, so its rising edge opens state 0
    initial begin
        ring_clk      = 1'b0;
        state         = 13;
        latch_now     = word_of(13);
        first_edge_ns = -1.0;
        forever begin
            @(posedge en);
            start_ns = $realtime;
            steps    = 0;
            while (en) begin
                // Absolute step times, so rounding to the time precision
                // does not accumulate
                steps++;
                #(start_ns + steps * period_ns / 14.0 - $realtime);
                if (!en) break;
                state = (state + 1) % 14;
                latch_now = word_of(state);
                ring_clk  = (state < 7);
                if (state == 0 && first_edge_ns < 0.0) first_edge_ns = $realtime;
            end

            // The stopped ring settles in state 13 with ring_clk low
            state     = 13;
            latch_now = word_of(13);
            ring_clk  = 1'b0;
        end
    end

endmodule
