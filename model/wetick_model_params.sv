// ============================================================================
// wetick_model_params.sv  reader of the model's parameter file
// ============================================================================

`timescale 1ns / 1fs

module wetick_model_params;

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
    bit    have_tap      [1:7];
    bit    have_delay    [1:7][0:1];
    bit    have_hyst     [1:7];
    bit    have_offset   [1:7];
    bit    have_freq     [0:31];
    bit    have_start    [0:31];
    bit    have_phase    [0:13];
    bit    have_evt;
    bit    have_corner;

    string path;
    int    line_number;
    string words [0:7];
    int    count;
    string key;

    // ------------------------------------------------------------------------
    // Fields
    // ------------------------------------------------------------------------

    // Words of a line, with a '#' comment cut off
    function automatic void split(input string line);
        string word;
        byte   letter;
        count = 0;
        word = "";
        for (int index = 0; index < line.len(); index++) begin
            letter = line[index];
            if (letter == "#") break;
            // Space, tab, line feed or carriage return
            if (letter == 8'd32 || letter == 8'd9 || letter == 8'd10 || letter == 8'd13) begin
                if (word.len() > 0) keep(word);
                word = "";
            end else begin
                word = {word, line.substr(index, index)};
            end
        end
        if (word.len() > 0) keep(word);
    endfunction

    // No line takes more than five fields, so extra words are only counted
    function automatic void keep(input string word);
        if (count < 8) words[count] = word;
        count++;
    endfunction

    function automatic bit is_digit(input byte letter);
        return letter >= "0" && letter <= "9";
    endfunction

    // Decimal number: sign, digits with at most one point, optional exponent
    function automatic bit is_number(input string text);
        int  index;
        int  digits;
        index  = 0;
        digits = 0;
        if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
        while (index < text.len() && is_digit(text[index])) begin
            index++;
            digits++;
        end
        if (index < text.len() && text[index] == ".") begin
            index++;
            while (index < text.len() && is_digit(text[index])) begin
                index++;
                digits++;
            end
        end
        if (digits == 0) return 1'b0;
        if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
            index++;
            if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
            digits = 0;
            while (index < text.len() && is_digit(text[index])) begin
                index++;
                digits++;
            end
            if (digits == 0) return 1'b0;
        end
        return index == text.len();
    endfunction

    function automatic bit is_integer(input string text);
        if (text.len() == 0) return 1'b0;
        for (int index = 0; index < text.len(); index++)
            if (!is_digit(text[index])) return 1'b0;
        return 1'b1;
    endfunction

    function automatic void fail(input string message);
        if (line_number > 0)
            $fatal(1, "model parameters %s:%0d: %s", path, line_number, message);
        $fatal(1, "model parameters %s: %s", path, message);
    endfunction

    function automatic void expect_words(input int wanted);
        if (count != wanted)
            fail($sformatf("'%s' takes %0d fields, found %0d", words[0], wanted - 1, count - 1));
    endfunction

    // Fields are copied to a plain string first, because Icarus fails on a
    // method called on an array element
    function automatic real number(input int index);
        string text;
        text = words[index];
        if (!is_number(text))
            fail($sformatf("field '%s' is not a number", text));
        return text.atoreal();
    endfunction

    function automatic int whole(input int index, input int low, input int high);
        int    value;
        string text;
        text = words[index];
        if (!is_integer(text))
            fail($sformatf("field '%s' is not a whole number", text));
        value = text.atoi();
        if (value < low || value > high)
            fail($sformatf("%0d lies outside %0d to %0d", value, low, high));
        return value;
    endfunction

    function automatic void repeated(input bit seen);
        if (seen) fail($sformatf("second '%s' line for the same item", words[0]));
    endfunction

    // ------------------------------------------------------------------------
    // File
    // ------------------------------------------------------------------------

    task automatic load(input string file_path);
        int    handle;
        string line;
        bit    header;
        int    level;
        int    dir;
        int    c;
        int    index;

        path   = file_path;
        header = 1'b0;
        line_number = 0;
        for (int k = 1; k <= 7; k++) begin
            offset_mv[k] = 0.0;
            have_tap[k] = 0;
            have_hyst[k] = 0;
            have_offset[k] = 0;
            have_delay[k][0] = 0;
            have_delay[k][1] = 0;
        end
        for (int k = 0; k < 32; k++) begin
            have_freq[k]  = 0;
            have_start[k] = 0;
        end
        for (int k = 0; k < 14; k++) have_phase[k] = 0;
        have_evt    = 0;
        have_corner = 0;
        corner      = "";

        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "model parameters: cannot open %s", path);
        while ($fgets(line, handle) > 0) begin
            line_number++;
            split(line);
            if (count == 0) continue;

            if (!header) begin
                if (words[0] != "wetick_model_params" || count != 2 || words[1] != "1")
                    fail("the first line must be 'wetick_model_params 1'");
                header = 1'b1;
                continue;
            end

            key = words[0];
            if (key == "corner") begin
                expect_words(2);
                repeated(have_corner);
                have_corner = 1'b1;
                corner = words[1];
            end else if (key == "tap") begin
                expect_words(3);
                level = whole(1, 1, 7);
                repeated(have_tap[level]);
                have_tap[level] = 1'b1;
                tap_v[level] = number(2);
            end else if (key == "delay") begin
                expect_words(5);
                level = whole(1, 1, 7);
                dir   = whole(2, 0, 1);
                repeated(have_delay[level][dir]);
                have_delay[level][dir] = 1'b1;
                d0_ns[level][dir]   = number(3);
                k_slope[level][dir] = number(4);
            end else if (key == "hysteresis") begin
                expect_words(3);
                level = whole(1, 1, 7);
                repeated(have_hyst[level]);
                have_hyst[level] = 1'b1;
                hysteresis_mv[level] = number(2);
                if (hysteresis_mv[level] < 0.0) fail("negative hysteresis");
            end else if (key == "evt") begin
                expect_words(3);
                repeated(have_evt);
                have_evt = 1'b1;
                evt_ns       = number(1);
                evt_width_ns = number(2);
                if (evt_ns <= 0.0 || evt_width_ns <= 0.0) fail("evt times must be positive");
            end else if (key == "freq") begin
                expect_words(3);
                c = whole(1, 0, 31);
                repeated(have_freq[c]);
                have_freq[c] = 1'b1;
                freq_mhz[c] = number(2);
                if (freq_mhz[c] <= 0.0) fail("frequency must be positive");
            end else if (key == "start") begin
                expect_words(4);
                c = whole(1, 0, 31);
                repeated(have_start[c]);
                have_start[c] = 1'b1;
                first_ns[c]  = number(2);
                second_ns[c] = number(3);
                if (first_ns[c] <= 0.0 || second_ns[c] <= first_ns[c])
                    fail("start needs 0 < first < second");
            end else if (key == "phase") begin
                expect_words(3);
                index = whole(1, 0, 13);
                repeated(have_phase[index]);
                have_phase[index] = 1'b1;
                phase_start[index] = number(2);
            end else if (key == "offset") begin
                expect_words(3);
                level = whole(1, 1, 7);
                repeated(have_offset[level]);
                have_offset[level] = 1'b1;
                offset_mv[level] = number(2);
            end else begin
                fail($sformatf("unknown key '%s'", words[0]));
            end
        end
        $fclose(handle);

        // Completeness
        line_number = 0;
        if (!header) fail("empty file");
        for (int k = 1; k <= 7; k++) begin
            if (!have_tap[k])      fail($sformatf("no tap line for level %0d", k));
            if (!have_delay[k][1]) fail($sformatf("no rising delay line for level %0d", k));
            if (!have_delay[k][0]) fail($sformatf("no falling delay line for level %0d", k));
            if (!have_hyst[k])     fail($sformatf("no hysteresis line for level %0d", k));
        end
        if (!have_evt) fail("no evt line");
        for (int k = 0; k < 14; k++)
            if (!have_phase[k]) fail($sformatf("no phase line for phase %0d", k));
        for (int k = 1; k < 14; k++)
            if (phase_start[k] <= phase_start[k - 1])
                fail($sformatf("phase %0d does not start after phase %0d", k, k - 1));
        if (phase_start[13] - phase_start[0] >= 1.0)
            fail("the 14 phases span a period or more");
        c = 0;
        for (int k = 0; k < 32; k++) c += have_freq[k];
        if (c == 0) fail("no freq line");
        c = 0;
        for (int k = 0; k < 32; k++) c += have_start[k];
        if (c == 0) fail("no start line");
    endtask

endmodule
