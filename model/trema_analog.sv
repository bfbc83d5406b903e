// TREMA analog macro, real-number model

`timescale 1ns / 1ps

module trema_analog (
    input  real        vdd,
    input  real        temp,
    input  logic [3:0] trim,
    input  logic       test_en,
    input  logic [1:0] sel,
    output real        vref,
    output real        pad,
    output logic       pad_z
);

    // Model settings, not fitted
    localparam real reference_temp = 27.0;
    localparam real step_ns = 10.0;
    localparam real step_s = step_ns * 1.0e-9;
    localparam int untrimmed_code = 8;
    localparam real pi = 3.141592653589793;

    // Fitted parameters, in the order of the parameter file
    localparam int parameter_count = 19;
    string parameter_names [parameter_count];
    real parameter_values [parameter_count];
    bit parameter_found [parameter_count];

    real supply_v;
    real vref_v, vref_tc1, vref_tc2;
    real vbe1_v, vbe1_tc1, vbe1_tc2;
    real vb_v, vb_tc1, vb_tc2;
    real vbe2_v, vbe2_tc1, vbe2_tc2;
    real trim_step;
    real supply_gain, supply_zero_hz;
    real startup_vdd_v, startup_delay_s, startup_tau_s;

    // Node values, readable by a bench
    real vbe1, vb, vbe2;

    // State of the start-up and the supply path
    bit loaded;
    real powered_s, envelope, supply_term, vdd_last;

    function automatic int parameter_index(input string name);
        for (int index = 0; index < parameter_count; index++)
            if (parameter_names[index] == name) return index;
        return -1;
    endfunction

    // Split a line into words, up to a comment
    string words [$];

    function automatic void split_words(input string line);
        string word;
        byte character;
        words.delete();
        word = "";
        for (int position = 0; position <= line.len(); position++) begin
            character = position < line.len() ? line[position] : 8'h20;
            if (character == "#") character = 8'h0a;
            if (character == " " || character == 8'h09 || character == 8'h0a || character == 8'h0d) begin
                if (word.len() > 0) words.push_back(word);
                word = "";
                if (character == 8'h0a) break;
            end else
                word = {word, string'(character)};
        end
    endfunction

    // Accept a plain decimal number with an optional exponent
    function automatic bit is_number(input string word);
        int position, digits;
        position = 0;
        digits = 0;
        if (position < word.len() && (word[position] == "+" || word[position] == "-")) position++;
        while (position < word.len() && word[position] >= "0" && word[position] <= "9") begin
            position++;
            digits++;
        end
        if (position < word.len() && word[position] == ".") begin
            position++;
            while (position < word.len() && word[position] >= "0" && word[position] <= "9") begin
                position++;
                digits++;
            end
        end
        if (digits == 0) return 0;
        if (position < word.len() && (word[position] == "e" || word[position] == "E")) begin
            position++;
            digits = 0;
            if (position < word.len() && (word[position] == "+" || word[position] == "-")) position++;
            while (position < word.len() && word[position] >= "0" && word[position] <= "9") begin
                position++;
                digits++;
            end
            if (digits == 0) return 0;
        end
        return position == word.len();
    endfunction

    function automatic bit is_finite(input real value);
        return value == value && value < 1.0e300 && value > -1.0e300;
    endfunction

    // Read the parameter file
    initial begin
        string path, line;
        int file, index, line_number;
        real value;

        loaded = 0;
        powered_s = 0.0;
        envelope = 0.0;
        supply_term = 0.0;
        vdd_last = 0.0;

        parameter_names = '{
            "supply_v",
            "vref_v", "vref_tc1", "vref_tc2",
            "vbe1_v", "vbe1_tc1", "vbe1_tc2",
            "vb_v", "vb_tc1", "vb_tc2",
            "vbe2_v", "vbe2_tc1", "vbe2_tc2",
            "trim_step",
            "supply_gain", "supply_zero_hz",
            "startup_vdd_v", "startup_delay_s", "startup_tau_s"};

        if (!$value$plusargs("trema_params=%s", path))
            $fatal(1, "trema_analog: no +trema_params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "trema_analog: cannot open parameter file %s", path);

        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            split_words(line);
            if (words.size() == 0) continue;
            if (words.size() != 2 || !is_number(words[1])
                    || $sscanf(words[1], "%f", value) != 1 || !is_finite(value))
                $fatal(1, "trema_analog: %s line %0d is not 'name value'", path, line_number);
            index = parameter_index(words[0]);
            if (index < 0)
                $fatal(1, "trema_analog: %s line %0d: unknown parameter %s", path, line_number, words[0]);
            if (parameter_found[index])
                $fatal(1, "trema_analog: %s line %0d: %s given twice", path, line_number, words[0]);
            parameter_values[index] = value;
            parameter_found[index] = 1;
        end
        $fclose(file);

        for (index = 0; index < parameter_count; index++)
            if (!parameter_found[index])
                $fatal(1, "trema_analog: %s gives no %s", path, parameter_names[index]);

        supply_v = parameter_values[0];
        vref_v = parameter_values[1];
        vref_tc1 = parameter_values[2];
        vref_tc2 = parameter_values[3];
        vbe1_v = parameter_values[4];
        vbe1_tc1 = parameter_values[5];
        vbe1_tc2 = parameter_values[6];
        vb_v = parameter_values[7];
        vb_tc1 = parameter_values[8];
        vb_tc2 = parameter_values[9];
        vbe2_v = parameter_values[10];
        vbe2_tc1 = parameter_values[11];
        vbe2_tc2 = parameter_values[12];
        trim_step = parameter_values[13];
        supply_gain = parameter_values[14];
        supply_zero_hz = parameter_values[15];
        startup_vdd_v = parameter_values[16];
        startup_delay_s = parameter_values[17];
        startup_tau_s = parameter_values[18];

        if (supply_zero_hz <= 0.0 || startup_tau_s <= 0.0 || startup_delay_s < 0.0)
            $fatal(1, "trema_analog: %s: supply_zero_hz and startup_tau_s must be positive, startup_delay_s not negative", path);
        loaded = 1;
    end

    // Advance the start-up and the supply path by one step
    // The supply zero acts on the slope of vdd over one step, so it holds
    // for supply edges slower than the loop (a few us and up), not for steps.
    always #(step_ns) begin
        if (loaded) begin
            if (vdd < startup_vdd_v) begin
                powered_s = 0.0;
                envelope = 0.0;
            end else begin
                powered_s = powered_s + step_s;
                if (powered_s > startup_delay_s)
                    envelope = 1.0 - $exp(-(powered_s - startup_delay_s) / startup_tau_s);
            end
            supply_term = supply_gain * ((vdd - supply_v)
                + (vdd - vdd_last) / step_s / (2.0 * pi * supply_zero_hz));
            vdd_last = vdd;
        end
    end

    // Evaluate the nodes
    always @* begin
        real offset, scale;
        offset = temp - reference_temp;
        scale = 1.0 + trim_step * ($itor(trim) - untrimmed_code);

        vref = envelope * scale * (vref_v + vref_tc1 * offset + vref_tc2 * offset * offset
            + supply_term);
        vbe1 = envelope * (vbe1_v + vbe1_tc1 * offset + vbe1_tc2 * offset * offset);
        vb = envelope * (vb_v + vb_tc1 * offset + vb_tc2 * offset * offset);
        vbe2 = envelope * (vbe2_v + vbe2_tc1 * offset + vbe2_tc2 * offset * offset);

        pad_z = !test_en;
        if (!test_en)
            pad = 0.0;
        else
            case (sel)
                2'd0: pad = vref;
                2'd1: pad = vbe1;
                2'd2: pad = vb;
                default: pad = vbe2;
            endcase
    end

endmodule
