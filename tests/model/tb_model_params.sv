// ============================================================================
// tb_model_params.sv  parameter reader alone, values printed
// ============================================================================

`timescale 1ns / 1fs

module tb_model_params;

    wetick_model_params reader ();

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params");
        reader.load(path);
        $display("corner %s", reader.corner);
        for (int level = 1; level <= 7; level++)
            $display("level %0d tap %0.4f rise %0.2f %0.2f fall %0.2f %0.2f hysteresis %0.3f offset %0.3f",
                     level, reader.tap_v[level], reader.d0_ns[level][1], reader.k_slope[level][1],
                     reader.d0_ns[level][0], reader.k_slope[level][0], reader.hysteresis_mv[level],
                     reader.offset_mv[level]);
        $display("evt %0.3f %0.3f", reader.evt_ns, reader.evt_width_ns);
        for (int c = 0; c < 32; c++) begin
            if (reader.have_freq[c]) $display("freq %0d %0.4f", c, reader.freq_mhz[c]);
            if (reader.have_start[c])
                $display("start %0d %0.3f %0.3f", c, reader.first_ns[c], reader.second_ns[c]);
        end
        for (int index = 0; index < 14; index++)
            $display("phase %0d %0.6f", index, reader.phase_start[index]);
        $finish;
    end

endmodule
