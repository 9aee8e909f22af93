// ============================================================================
// wetick_cosim.sv  logic wrapper for ngspice d_cosim with a record log
// ============================================================================

`timescale 1ns / 1ps

module wetick_cosim (
    input  logic [20:0] pins_in,
    output logic [6:0]  pins_out
);

    logic        clk_ref;
    logic        rst_n;
    logic        cal_load;
    logic [4:0]  cal_code_in;
    logic        ring_clk;
    logic [7:1]  latch_word;
    logic        evt;
    logic [2:0]  level;
    logic        dir;
    logic        ring_en;
    logic [4:0]  code;
    logic        cal_done;
    logic [8:0]  count_pass;
    logic [8:0]  count_fail;
    logic [23:0] rec;
    logic        rec_valid;
    integer      log_file;

    // d_cosim passes one input and one output vector, most significant first
    assign {clk_ref, rst_n, cal_load, cal_code_in, ring_clk, latch_word, evt, level, dir} = pins_in;
    assign pins_out = {ring_en, code, cal_done};

    wetick_logic logic_core (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .cal_load     (cal_load),
        .cal_code_in  (cal_code_in),
        .ring_clk     (ring_clk),
        .latch_word   (latch_word),
        .evt          (evt),
        .level        (level),
        .dir          (dir),
        .rec_ack      (1'b1),
        .ring_en      (ring_en),
        .code         (code),
        .cal_done     (cal_done),
        .count_pass   (count_pass),
        .count_fail   (count_fail),
        .rec          (rec),
        .rec_valid    (rec_valid)
    );

    // Record log
    // Times are in ns of the circuit simulation; the log is read by the
    // event decoder of the channel and calibration benches.
    initial log_file = $fopen("logic.log", "w");

    always @(posedge rst_n) begin
        $fwrite(log_file, "reset_release %0.3f\n", $realtime);
        $fflush(log_file);
    end

    always @(posedge cal_done) begin
        $fwrite(log_file, "cal_done %0.3f code %0d count_pass %0d count_fail %0d\n",
                $realtime, code, count_pass, count_fail);
        $fflush(log_file);
    end

    always @(posedge ring_en) begin
        $fwrite(log_file, "ring_start %0.3f code %0d\n", $realtime, code);
        $fflush(log_file);
    end

    // rec_ack is held high, so every record shown is taken at the next
    // clk_ref rise
    always @(posedge clk_ref)
        if (rec_valid) begin
            $fwrite(log_file, "record %0.3f %06h\n", $realtime, rec);
            $fflush(log_file);
        end

    // Progress in simulated time, read by the benches while ngspice runs
    initial forever begin
        #5000;
        $fwrite(log_file, "time %0.3f\n", $realtime);
        $fflush(log_file);
    end

    always @(posedge evt) begin
        $fwrite(log_file, "evt %0.3f level %0d dir %0d word %07b\n", $realtime, level, dir, latch_word);
        $fflush(log_file);
    end

endmodule
