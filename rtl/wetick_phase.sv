// ============================================================================
// wetick_phase.sv  latch word to fine phase decoder
// ============================================================================

`timescale 1ns / 1ps

module wetick_phase #(
    parameter int OFFSET = 0
) (
    input  logic [7:1] word,
    output logic [3:0] phase
);

    // Ring state of a word
    // Even nodes are inverted so that a ring state reads as a run of ones
    // from node 1 (states 0 to 6) or a run of zeros (states 7 to 13).
    function automatic logic [6:0] state_word(input int state);
        logic [6:0] normal;
        for (int node = 0; node < 7; node++) begin
            if (state < 7) normal[node] = (node <= state);
            else           normal[node] = (node > state - 7);
        end
        return normal ^ 7'b0101010;
    endfunction

    function automatic int distance(input logic [6:0] a, input logic [6:0] b);
        int total;
        total = 0;
        for (int bit_index = 0; bit_index < 7; bit_index++)
            total += (a[bit_index] != b[bit_index]);
        return total;
    endfunction

    // Nearest state
    // A latch caught mid-swing gives a word outside the 14 states, and the
    // first state at the least distance is taken.
    always_comb begin
        int best_state;
        int best_distance;
        int here;
        best_state    = 0;
        best_distance = 8;
        for (int state = 0; state < 14; state++) begin
            here = distance(word, state_word(state));
            if (here < best_distance) begin
                best_distance = here;
                best_state    = state;
            end
        end
        phase = 4'((best_state - OFFSET + 14) % 14);
    end

endmodule
