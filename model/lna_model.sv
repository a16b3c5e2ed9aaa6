// Real-number model of the keawideband LNA, set by a parameter file from the transistor benches.
`timescale 1ps/1fs

module lna_model #(
    parameter string PARAMETERS = "lna_model.par"  // empty: the testbench calls read_parameters
) (
    input  logic       pd,
    input  logic [2:0] trim,
    input  logic       lp,
    input  real        in_amplitude,
    input  real        in_frequency,
    output real        out_amplitude,
    output real        out_frequency,
    output real        noise_density,
    output logic       ready
);

    localparam int  RANGES = 2;
    localparam int  CODES = 8;
    localparam int  MAX_POINTS = 64;
    localparam int  MAX_FIELDS = 8;
    localparam int  MAX_ANCHORS = 2;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0 = 290.0;
    localparam real R0 = 50.0;
    localparam real ANCHOR_SPREAD_DB = 0.1;       // least gate gain between two compression anchors

    localparam int FULL = 0;
    localparam int LOW_POWER = 1;

    localparam int GAIN = 0;
    localparam int NF = 1;
    localparam int GATE = 2;
    localparam int KINDS = 3;

    // PARAMETERS
    string parameter_file;
    real   wake_ns;
    int    picked_code [0:RANGES-1];
    int    anchors [0:RANGES-1];
    real   anchor_ghz [0:RANGES-1][0:MAX_ANCHORS-1];
    real   anchor_a1 [0:RANGES-1][0:MAX_ANCHORS-1];
    real   anchor_a3 [0:RANGES-1][0:MAX_ANCHORS-1];
    real   anchor_level_db [0:RANGES-1][0:MAX_ANCHORS-1];  // output scale V = sqrt(a1^3 / a3) in dBV
    real   anchor_gain_db [0:RANGES-1][0:MAX_ANCHORS-1];   // S21 of the picked code
    real   anchor_gate_db [0:RANGES-1][0:MAX_ANCHORS-1];   // gate gain of the picked code
    int    low_anchor [0:RANGES-1];                        // by gate gain
    int    high_anchor [0:RANGES-1];
    real   output_level_db [0:RANGES-1];                   // the larger anchor scale
    int    gain_points;
    real   gain_ghz [0:MAX_POINTS-1];
    real   gain_db [0:RANGES-1][0:CODES-1][0:MAX_POINTS-1];
    int    nf_points;
    real   nf_ghz [0:MAX_POINTS-1];
    real   nf_db [0:RANGES-1][0:CODES-1][0:MAX_POINTS-1];
    int    gate_points;
    real   gate_ghz [0:MAX_POINTS-1];
    real   gate_db [0:RANGES-1][0:CODES-1][0:MAX_POINTS-1];
    bit    loaded = 1'b0;

    // FILE READING STATE
    int    line_number;
    string line_text;
    string fields [0:MAX_FIELDS-1];
    int    field_count;
    int    wake_line;
    int    code_line [0:RANGES-1];
    int    anchor_line [0:RANGES-1][0:MAX_ANCHORS-1];
    string anchor_text [0:RANGES-1][0:MAX_ANCHORS-1];
    int    point_count [0:KINDS-1][0:RANGES-1][0:CODES-1];
    real   point_ghz [0:KINDS-1][0:RANGES-1][0:CODES-1][0:MAX_POINTS-1];
    real   point_db [0:KINDS-1][0:RANGES-1][0:CODES-1][0:MAX_POINTS-1];
    int    point_line [0:KINDS-1][0:RANGES-1][0:CODES-1][0:MAX_POINTS-1];
    string point_text [0:KINDS-1][0:RANGES-1][0:CODES-1][0:MAX_POINTS-1];

    real   nan_value;

    function automatic string range_name(input int range);
        return range == FULL ? "full" : "lp";
    endfunction

    // TEXT HELPERS
    // Carriage return is given by its code because SystemVerilog has no \r escape.
    function automatic bit is_blank(input byte character);
        return character == " " || character == "\t" || character == "\n" || character == 8'd13;
    endfunction

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic string stripped(input string text);
        int first = 0;
        int last = text.len() - 1;
        while (first <= last && is_blank(text[first]))
            first++;
        while (last >= first && is_blank(text[last]))
            last--;
        if (first > last)
            return "";
        return text.substr(first, last);
    endfunction

    // Decimal numbers only, so nan, inf and hexadecimal never reach $sscanf.
    function automatic bit is_number(input string text);
        int i = 0;
        int digits = 0;
        int exponent_digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-"))
            i++;
        while (i < text.len() && is_digit(text[i])) begin
            i++;
            digits++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                digits++;
            end
        end
        if (digits == 0)
            return 1'b0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-"))
                i++;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                exponent_digits++;
            end
            if (exponent_digits == 0)
                return 1'b0;
        end
        return i == text.len();
    endfunction

    task automatic split(input string text);
        int i = 0;
        int first;
        field_count = 0;
        while (i < text.len()) begin
            while (i < text.len() && is_blank(text[i]))
                i++;
            if (i < text.len()) begin
                first = i;
                while (i < text.len() && !is_blank(text[i]))
                    i++;
                if (field_count < MAX_FIELDS)
                    fields[field_count] = text.substr(first, i - 1);
                field_count++;
            end
        end
    endtask

    // FILE ERRORS
    task automatic garbled(input string reason);
        $fatal(1, "lna_model: parameter file %s line %0d is garbled: %s (%s)",
               parameter_file, line_number, line_text, reason);
    endtask

    task automatic garbled_at(input int number, input string text, input string reason);
        line_number = number;
        line_text = text;
        garbled(reason);
    endtask

    task automatic expect_fields(input int count);
        if (field_count != count)
            garbled($sformatf("%0d fields where %s takes %0d", field_count, fields[0], count));
    endtask

    task automatic read_number(input int index, output real value);
        string text = fields[index];
        int count;
        if (!is_number(text))
            garbled($sformatf("%s is not a number", text));
        count = $sscanf(text, "%f", value);
        if (count != 1 || value != value || value - value != 0.0)
            garbled($sformatf("%s is not a finite number", text));
    endtask

    task automatic read_code(input int index, output int code);
        real value;
        read_number(index, value);
        if (value != $floor(value))
            garbled($sformatf("code %s is not a whole number", fields[index]));
        if (value < 0.0 || value > CODES - 1)
            garbled($sformatf("code %s, outside 0 to %0d", fields[index], CODES - 1));
        code = int'(value);
    endtask

    task automatic read_range(input int index, output int range);
        if (fields[index] == "full")
            range = FULL;
        else if (fields[index] == "lp")
            range = LOW_POWER;
        else
            garbled($sformatf("range %s is not full or lp", fields[index]));
    endtask

    // RECORDS
    task automatic read_wake;
        expect_fields(2);
        if (wake_line != 0)
            garbled($sformatf("wake_ns given twice, first on line %0d", wake_line));
        wake_line = line_number;
        read_number(1, wake_ns);
        if (wake_ns <= 0.0)
            garbled("wake_ns must be above 0");
    endtask

    task automatic read_picked_code;
        int range;
        int code;
        expect_fields(3);
        read_range(1, range);
        if (code_line[range] != 0)
            garbled($sformatf("code of range %s given twice, first on line %0d", fields[1], code_line[range]));
        code_line[range] = line_number;
        read_code(2, code);
        picked_code[range] = code;
    endtask

    task automatic read_anchor;
        int  range;
        int  count;
        real ghz;
        real a1;
        real a3;
        expect_fields(5);
        read_range(1, range);
        read_number(2, ghz);
        read_number(3, a1);
        read_number(4, a3);
        count = anchors[range];

        if (ghz <= 0.0)
            garbled("frequency must be above 0");
        if (a1 <= 0.0)
            garbled("a1 must be above 0");
        if (a3 <= 0.0)
            garbled("a3 must be above 0");
        for (int i = 0; i < count; i++)
            if (anchor_ghz[range][i] == ghz)
                garbled($sformatf("compression of range %s at %g GHz given twice, first on line %0d",
                                  fields[1], ghz, anchor_line[range][i]));
        if (count == MAX_ANCHORS)
            garbled($sformatf("more than %0d compression lines for range %s", MAX_ANCHORS, fields[1]));

        anchor_ghz[range][count] = ghz;
        anchor_a1[range][count] = a1;
        anchor_a3[range][count] = a3;
        anchor_level_db[range][count] = 10.0 * $log10(a1 ** 3 / a3);
        anchor_line[range][count] = line_number;
        anchor_text[range][count] = line_text;
        anchors[range] = count + 1;
    endtask

    task automatic read_point(input int kind);
        int  range;
        int  code;
        int  count;
        real ghz;
        real db;
        expect_fields(5);
        read_range(1, range);
        read_code(2, code);
        read_number(3, ghz);
        read_number(4, db);
        count = point_count[kind][range][code];

        if (ghz <= 0.0)
            garbled("frequency must be above 0");
        if (kind == NF && db < 0.0)
            garbled("noise figure below 0 dB");
        if (count > 0 && ghz <= point_ghz[kind][range][code][count - 1])
            garbled($sformatf("%g GHz does not rise from %g GHz on line %0d", ghz,
                              point_ghz[kind][range][code][count - 1], point_line[kind][range][code][count - 1]));
        if (count == MAX_POINTS)
            garbled($sformatf("more than %0d %s points for range %s code %0d", MAX_POINTS, fields[0], fields[1], code));

        point_ghz[kind][range][code][count] = ghz;
        point_db[kind][range][code][count] = db;
        point_line[kind][range][code][count] = line_number;
        point_text[kind][range][code][count] = line_text;
        point_count[kind][range][code] = count + 1;
    endtask

    // Comment and blank lines carry no record.
    task automatic read_record(input string text);
        string key;
        line_text = stripped(text);
        if (line_text.len() != 0 && line_text[0] != "#") begin
            split(line_text);
            key = fields[0];

            if (key == "wake_ns")
                read_wake();
            else if (key == "code")
                read_picked_code();
            else if (key == "compression")
                read_anchor();
            else if (key == "gain")
                read_point(GAIN);
            else if (key == "nf")
                read_point(NF);
            else if (key == "gate")
                read_point(GATE);
            else
                garbled($sformatf("unknown key %s", key));
        end
    endtask

    // TABLE CHECKS
    // Every code of both ranges is held to the grid of the full range's code 0,
    // and the line named is that of the table that differs.
    task automatic check_grid(input int kind, input string name);
        int  count = point_count[kind][FULL][0];
        int  other;
        int  last;
        real step;

        for (int range = 0; range < RANGES; range++)
            for (int code = 0; code < CODES; code++)
                if (point_count[kind][range][code] == 0)
                    $fatal(1, "lna_model: parameter file %s has no %s line for range %s code %0d",
                           parameter_file, name, range_name(range), code);

        for (int range = 0; range < RANGES; range++)
            for (int code = 0; code < CODES; code++) begin
                other = point_count[kind][range][code];
                for (int i = 0; i < count && i < other; i++) begin
                    step = point_ghz[kind][range][code][i] - point_ghz[kind][FULL][0][i];
                    if (step > 1.0e-9 || step < -1.0e-9)
                        garbled_at(point_line[kind][range][code][i], point_text[kind][range][code][i],
                                   $sformatf("%s grid of range %s code %0d differs from range full code 0 at point %0d",
                                             name, range_name(range), code, i + 1));
                end
                if (other != count) begin
                    last = other < count ? other - 1 : count;
                    garbled_at(point_line[kind][range][code][last], point_text[kind][range][code][last],
                               $sformatf("range %s code %0d has %0d %s points, range full code 0 has %0d",
                                         range_name(range), code, other, name, count));
                end
            end

        if (count < 2)
            $fatal(1, "lna_model: parameter file %s has %0d %s point per code, at least 2 are needed",
                   parameter_file, count, name);
    endtask

    // The anchors' gains come from the tables at the range's picked code, so the
    // model compresses exactly as measured at each anchor.
    task automatic place_anchors(input int range);
        int  low;
        int  high;
        real spread;
        output_level_db[range] = anchor_level_db[range][0];
        for (int i = 0; i < anchors[range]; i++) begin
            anchor_gain_db[range][i] = gain_at(range, picked_code[range], anchor_ghz[range][i]);
            anchor_gate_db[range][i] = gate_at(range, picked_code[range], anchor_ghz[range][i]);
            if (anchor_level_db[range][i] > output_level_db[range])
                output_level_db[range] = anchor_level_db[range][i];
        end
        low = 0;
        high = 0;
        if (anchors[range] == 2) begin
            if (anchor_gate_db[range][1] < anchor_gate_db[range][0])
                low = 1;
            high = 1 - low;
            spread = anchor_gate_db[range][high] - anchor_gate_db[range][low];
            if (spread < ANCHOR_SPREAD_DB)
                garbled_at(anchor_line[range][1], anchor_text[range][1],
                           $sformatf("the gate gains of code %0d at %g and %g GHz are %.4f dB apart, at least %g dB are needed",
                                     picked_code[range], anchor_ghz[range][0], anchor_ghz[range][1], spread,
                                     ANCHOR_SPREAD_DB));
        end
        low_anchor[range] = low;
        high_anchor[range] = high;
    endtask

    // READING
    // Icarus 12 reads a line only into a vector, never into a string.
    reg [8*1024-1:0] line_buffer;

    task automatic read_parameters(input string file);
        int    descriptor;
        string text;

        parameter_file = file;
        descriptor = $fopen(file, "r");
        if (descriptor == 0)
            $fatal(1, "lna_model: cannot open parameter file %s", file);

        wake_line = 0;
        for (int range = 0; range < RANGES; range++) begin
            code_line[range] = 0;
            anchors[range] = 0;
            for (int kind = 0; kind < KINDS; kind++)
                for (int code = 0; code < CODES; code++)
                    point_count[kind][range][code] = 0;
        end

        line_number = 0;
        while ($fgets(line_buffer, descriptor) > 0) begin
            line_number++;
            text = $sformatf("%0s", line_buffer);
            line_buffer = 0;
            read_record(text);
        end
        $fclose(descriptor);

        if (wake_line == 0)
            $fatal(1, "lna_model: parameter file %s has no line for wake_ns", parameter_file);
        for (int range = 0; range < RANGES; range++) begin
            if (code_line[range] == 0)
                $fatal(1, "lna_model: parameter file %s has no code line for range %s", parameter_file,
                       range_name(range));
            if (anchors[range] == 0)
                $fatal(1, "lna_model: parameter file %s has no compression line for range %s", parameter_file,
                       range_name(range));
        end
        check_grid(GAIN, "gain");
        check_grid(NF, "nf");
        check_grid(GATE, "gate");

        gain_points = point_count[GAIN][FULL][0];
        nf_points = point_count[NF][FULL][0];
        gate_points = point_count[GATE][FULL][0];
        for (int i = 0; i < gain_points; i++)
            gain_ghz[i] = point_ghz[GAIN][FULL][0][i];
        for (int i = 0; i < nf_points; i++)
            nf_ghz[i] = point_ghz[NF][FULL][0][i];
        for (int i = 0; i < gate_points; i++)
            gate_ghz[i] = point_ghz[GATE][FULL][0][i];
        for (int range = 0; range < RANGES; range++)
            for (int code = 0; code < CODES; code++) begin
                for (int i = 0; i < gain_points; i++)
                    gain_db[range][code][i] = point_db[GAIN][range][code][i];
                for (int i = 0; i < nf_points; i++)
                    nf_db[range][code][i] = point_db[NF][range][code][i];
                for (int i = 0; i < gate_points; i++)
                    gate_db[range][code][i] = point_db[GATE][range][code][i];
            end

        for (int range = 0; range < RANGES; range++)
            place_anchors(range);
        loaded = 1'b1;
    endtask

    initial begin
        nan_value = $bitstoreal(64'h7ff8_0000_0000_0000);
        if (PARAMETERS != "")
            read_parameters(PARAMETERS);
    end

    // TABLE LOOKUP
    function automatic real between(input real ghz, input real ghz_low, input real ghz_high,
                                    input real db_low, input real db_high);
        return db_low + (db_high - db_low) * (ghz - ghz_low) / (ghz_high - ghz_low);
    endfunction

    function automatic real gain_at(input int range, input int code, input real ghz);
        int i = 0;
        if (ghz <= gain_ghz[0])
            return gain_db[range][code][0];
        if (ghz >= gain_ghz[gain_points - 1])
            return gain_db[range][code][gain_points - 1];
        while (gain_ghz[i + 1] < ghz)
            i++;
        return between(ghz, gain_ghz[i], gain_ghz[i + 1], gain_db[range][code][i], gain_db[range][code][i + 1]);
    endfunction

    function automatic real nf_at(input int range, input int code, input real ghz);
        int i = 0;
        if (ghz <= nf_ghz[0])
            return nf_db[range][code][0];
        if (ghz >= nf_ghz[nf_points - 1])
            return nf_db[range][code][nf_points - 1];
        while (nf_ghz[i + 1] < ghz)
            i++;
        return between(ghz, nf_ghz[i], nf_ghz[i + 1], nf_db[range][code][i], nf_db[range][code][i + 1]);
    endfunction

    function automatic real gate_at(input int range, input int code, input real ghz);
        int i = 0;
        if (ghz <= gate_ghz[0])
            return gate_db[range][code][0];
        if (ghz >= gate_ghz[gate_points - 1])
            return gate_db[range][code][gate_points - 1];
        while (gate_ghz[i + 1] < ghz)
            i++;
        return between(ghz, gate_ghz[i], gate_ghz[i + 1], gate_db[range][code][i], gate_db[range][code][i + 1]);
    endfunction

    // COMPRESSION LEVEL
    // Two limits, in dBV of input amplitude, and the earlier one holds. The
    // output stage compresses at the larger anchor scale V_max whatever the
    // frequency. M2's gate limit follows its gate gain H between the anchors,
    // ordered by H, and is held at the nearer anchor outside them:
    //   X = min(V_max - G, X_low + (X_high - X_low) * clamp((H - H_low) / (H_high - H_low), 0, 1))
    // with X_k = V_k - G_k at each anchor and G the S21 in dB. The output scale
    // is then V = X + G, and both anchors are met exactly.
    function automatic real level_db(input int range, input int code, input real ghz);
        int  low = low_anchor[range];
        int  high = high_anchor[range];
        real gain = gain_at(range, code, ghz);
        real low_input;
        real high_input;
        real share;
        real gate_limit;
        real output_limit = output_level_db[range] - gain;
        if (anchors[range] == 1)
            return output_limit + gain;
        low_input = anchor_level_db[range][low] - anchor_gain_db[range][low];
        high_input = anchor_level_db[range][high] - anchor_gain_db[range][high];
        share = (gate_at(range, code, ghz) - anchor_gate_db[range][low])
                / (anchor_gate_db[range][high] - anchor_gate_db[range][low]);
        share = share < 0.0 ? 0.0 : share > 1.0 ? 1.0 : share;
        gate_limit = low_input + (high_input - low_input) * share;
        return (gate_limit < output_limit ? gate_limit : output_limit) + gain;
    endfunction

    // OUTPUT CUBIC
    // y = V c(w) with w = g x / V and c(w) = w - w^3, held at its peak beyond
    // w = 1 / sqrt(3). At an anchor this is a1 u - a3 u^3 with u = g x / a1.
    function automatic real compressed(input real linear_out, input real scale);
        real w = linear_out / scale;
        real turn = 1.0 / $sqrt(3.0);
        w = w > turn ? turn : w < -turn ? -turn : w;
        return scale * (w - w ** 3);
    endfunction

    // WAKE-UP
    // Every PD change starts a new generation, so a delay that ends after PD has
    // moved again is ignored rather than cancelled.
    int wake_generation = 0;
    int wake_token = 0;
    bit awake = 1'b0;

    initial begin
        wait (loaded);
        forever begin
            wake_generation++;
            awake = 1'b0;
            if (pd === 1'b0)
                wake_token <= #(wake_ns * 1ns) wake_generation;
            @(pd);
        end
    end

    always @(wake_token)
        if (wake_token == wake_generation && pd === 1'b0)
            awake = 1'b1;

    // OUTPUTS
    always @(pd or trim or lp or in_amplitude or in_frequency or awake) begin
        int  range;
        int  code;
        real ghz;
        real gain;
        real scale;
        real factor;

        out_frequency = in_frequency;

        // $isunknown of a concatenation stays true in Icarus 13 after the pins
        // return to 0 or 1, so the reduction XOR flags X and Z instead.
        if (^{pd, trim, lp} === 1'bx) begin
            out_amplitude = nan_value;
            noise_density = nan_value;
            ready = 1'bx;
        end else if (pd || !awake) begin
            out_amplitude = 0.0;
            noise_density = 0.0;
            ready = 1'b0;
        end else begin
            range = lp ? LOW_POWER : FULL;
            code = trim;
            ghz = in_frequency / 1.0e9;

            gain = 10.0 ** (gain_at(range, code, ghz) / 20.0);
            scale = 10.0 ** (level_db(range, code, ghz) / 20.0);
            out_amplitude = compressed(gain * in_amplitude, scale);

            factor = 10.0 ** (nf_at(range, code, ghz) / 10.0);
            noise_density = $sqrt(4.0 * BOLTZMANN * T0 * R0 * (factor - 1.0));

            ready = 1'b1;
        end
    end

endmodule
