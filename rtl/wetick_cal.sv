// ============================================================================
// wetick_cal.sv  ring DAC code search and time-base start
// ============================================================================

`timescale 1ns / 1ps

module wetick_cal #(
    parameter int WINDOW = 32,
    parameter int TARGET = 128
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        cal_load,
    input  logic [4:0]  cal_code_in,
    input  logic [15:0] count,
    output logic        ring_en,
    output logic        count_clear,
    output logic [4:0]  code,
    output logic        cal_done,
    output logic [8:0]  count_pass,
    output logic [8:0]  count_fail
);

    typedef enum logic [2:0] {
        SYNC,
        LOAD,
        RUN,
        DECIDE,
        START,
        DONE
    } state_t;

    state_t      state;
    logic [1:0]  reset_sync;
    logic [5:0]  window;
    logic [2:0]  bit_index;
    logic [4:0]  trial;
    logic        have_pass;
    logic        have_fail;
    logic [4:0]  code_pass;
    logic [4:0]  code_fail;
    logic [15:0] ring_cycles;
    logic [8:0]  count_sat;
    logic        pass;

    // Reset release
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    // Ring cycles in the window
    // The first ring_clk edge comes about one stage delay after the
    // restart and is counted, so whole cycles are one less than edges.
    assign ring_cycles = (count == 16'd0) ? 16'd0 : count - 16'd1;
    assign count_sat   = (ring_cycles > 16'd511) ? 9'd511 : ring_cycles[8:0];
    assign pass        = (ring_cycles < TARGET);

    // Search
    // The ring is stopped for two reference cycles between windows. The
    // count settles in the first and is read at its end, where the code
    // changes, so the DAC has a full cycle to settle before the restart.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state       <= SYNC;
            ring_en     <= 1'b0;
            count_clear <= 1'b1;
            code        <= 5'd0;
            trial       <= 5'd0;
            window      <= 6'd0;
            bit_index   <= 3'd4;
            cal_done    <= 1'b0;
            have_pass   <= 1'b0;
            have_fail   <= 1'b0;
            code_pass   <= 5'd0;
            code_fail   <= 5'd0;
            count_pass  <= 9'd0;
            count_fail  <= 9'd0;
        end else begin
            case (state)
                SYNC: if (reset_sync[1]) begin
                    if (cal_load) begin
                        code  <= cal_code_in;
                        state <= START;
                    end else begin
                        trial     <= 5'b10000;
                        code      <= 5'b10000;
                        bit_index <= 3'd4;
                        state     <= LOAD;
                    end
                end

                LOAD: begin
                    ring_en     <= 1'b1;
                    count_clear <= 1'b0;
                    window      <= 6'd0;
                    state       <= RUN;
                end

                RUN: begin
                    window <= window + 6'd1;
                    if (window == WINDOW - 1) begin
                        ring_en <= 1'b0;
                        state   <= DECIDE;
                    end
                end

                DECIDE: begin
                    count_clear <= 1'b1;
                    if (pass) begin
                        have_pass  <= 1'b1;
                        code_pass  <= trial;
                        count_pass <= count_sat;
                    end else begin
                        have_fail  <= 1'b1;
                        code_fail  <= trial;
                        count_fail <= count_sat;
                    end

                    if (bit_index == 3'd0) begin
                        code  <= nearer(pass, trial, count_sat);
                        state <= START;
                    end else begin
                        trial     <= next_trial(pass, trial, bit_index);
                        code      <= next_trial(pass, trial, bit_index);
                        bit_index <= bit_index - 3'd1;
                        state     <= LOAD;
                    end
                end

                START: begin
                    ring_en     <= 1'b1;
                    count_clear <= 1'b0;
                    cal_done    <= 1'b1;
                    state       <= DONE;
                end

                default: state <= DONE;
            endcase
        end
    end

    // Next trial: keep the bit on a pass, then try the next lower one
    function automatic logic [4:0] next_trial(input logic ok, input logic [4:0] now,
                                              input logic [2:0] index);
        logic [4:0] kept;
        kept = ok ? now : (now & ~(5'd1 << index));
        return kept | (5'd1 << (index - 3'd1));
    endfunction

    // Final code: the last pass and the last fail are codes c and c + 1,
    // and the one whose count lies nearer the target is kept
    function automatic logic [4:0] nearer(input logic ok, input logic [4:0] now,
                                          input logic [8:0] now_count);
        logic       pass_known;
        logic       fail_known;
        logic [4:0] pass_code;
        logic [4:0] fail_code;
        logic [8:0] pass_count;
        logic [8:0] fail_count;
        pass_known = ok ? 1'b1 : have_pass;
        fail_known = ok ? have_fail : 1'b1;
        pass_code  = ok ? now : code_pass;
        fail_code  = ok ? code_fail : now;
        pass_count = ok ? now_count : count_pass;
        fail_count = ok ? count_fail : now_count;
        if (!pass_known)
            return 5'd0;
        if (!fail_known)
            return pass_code;
        if ((fail_count - TARGET) < (TARGET - pass_count))
            return fail_code;
        return pass_code;
    endfunction

endmodule
