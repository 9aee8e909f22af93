// ============================================================================
// tb_phase.sv  phase decoder over all 128 latch words
// ============================================================================

`timescale 1ns / 1ps

module tb_phase;

    logic [7:1] word;
    logic [3:0] phase;
    logic [7:1] states [0:13];
    int         failures = 0;
    logic [7:1] measured [0:13] = '{7'b1010100, 7'b1010110, 7'b1010010, 7'b1011010,
                                    7'b1001010, 7'b1101010, 7'b0101010, 7'b0101011,
                                    7'b0101001, 7'b0101101, 7'b0100101, 7'b0110101,
                                    7'b0010101, 7'b1010101};

    wetick_phase decoder (
        .word  (word),
        .phase (phase)
    );

    function automatic int distance(input logic [7:1] a, input logic [7:1] b);
        int total = 0;
        for (int node = 1; node <= 7; node++)
            total += (a[node] != b[node]);
        return total;
    endfunction

    initial begin
        logic [7:1] nodes;
        int         least;

        // Ring sequence: the stopped ring reads 1010101 with node 1 about to
        // fall, and one node moves a step in stage order
        nodes = 7'b1010101;
        for (int step = 0; step < 14; step++) begin
            nodes[(step % 7) + 1] = ~nodes[(step % 7) + 1];
            states[step] = nodes;
        end

        for (int value = 0; value < 128; value++) begin
            word = value[6:0];
            #1;
            least = 8;
            for (int state = 0; state < 14; state++)
                if (distance(word, states[state]) < least) least = distance(word, states[state]);
            if (phase > 13 || distance(word, states[phase]) != least) begin
                $display("FAIL word %07b: phase %0d at distance %0d, least %0d", word, phase,
                         (phase > 13) ? 8 : distance(word, states[phase]), least);
                failures++;
            end
        end

        for (int state = 0; state < 14; state++) begin
            word = states[state];
            #1;
            if (phase != state) begin
                $display("FAIL state %0d (word %07b) decoded as %0d", state, word, phase);
                failures++;
            end
        end

        // Words read off the ring at typical, phase 0 first
        foreach (measured[index]) begin
            word = measured[index];
            #1;
            if (phase != index) begin
                $display("FAIL measured word %07b decoded as %0d, expected %0d", word, phase, index);
                failures++;
            end
        end

        if (failures == 0) $display("PASS decoder: 14 ring states exact, 128 words at least distance");
        $display("RESULT %0d", failures);
        $finish;
    end

endmodule
