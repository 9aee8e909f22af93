// ============================================================================
// wetick_phase.sv  latch word to fine phase decoder
// ============================================================================

`timescale 1ns / 1ps

module wetick_phase (
    input  logic [7:1] word,
    output logic [3:0] phase
);

    // Word of each phase
    // The stopped ring reads 1010101 (q7 to q1), which is phase 13. From
    // there node 1 moves first, just after ring_clk rises, and phase k has
    // moved node (k mod 7) + 1.
    function automatic logic [6:0] phase_word(input int index);
        logic [6:0] moved;
        for (int node = 0; node < 7; node++) begin
            if (index < 7) moved[node] = (node <= index);
            else           moved[node] = (node > index - 7);
        end
        return 7'b1010101 ^ moved;
    endfunction

    function automatic int distance(input logic [6:0] a, input logic [6:0] b);
        int total;
        total = 0;
        for (int bit_index = 0; bit_index < 7; bit_index++)
            total += (a[bit_index] != b[bit_index]);
        return total;
    endfunction

    // Nearest phase
    // A latch caught mid-swing gives a word outside the 14 states, and the
    // first phase at the least distance is taken.
    always_comb begin
        int best_phase;
        int best_distance;
        int here;
        best_phase    = 0;
        best_distance = 8;
        for (int index = 0; index < 14; index++) begin
            here = distance(word, phase_word(index));
            if (here < best_distance) begin
                best_distance = here;
                best_phase    = index;
            end
        end
        phase = 4'(best_phase);
    end

endmodule
