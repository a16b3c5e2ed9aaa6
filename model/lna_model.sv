// Real-number model of the keawideband LNA, set by a parameter file from the transistor benches.
`timescale 1ps/1fs

module lna_model #(
    parameter string PARAMETERS = "lna_model.par"  // empty: the testbench calls read_parameters
) (
    input  logic       pd,
    input  logic [2:0] trim,
    input  real        in_amplitude,
    input  real        in_frequency,
    output real        out_amplitude,
    output real        out_frequency,
    output real        noise_density,
    output logic       ready
);

    localparam int  CODES = 8;
    localparam int  MAX_POINTS = 64;
    localparam int  MAX_FIELDS = 8;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0 = 290.0;
    localparam real R0 = 50.0;

    localparam int GAIN = 0;
    localparam int NF = 1;

    localparam int CODE = 0;
    localparam int WAKE = 1;
    localparam int A1 = 2;
    localparam int A3 = 3;

    // PARAMETERS
    string parameter_file;
    int    picked_code;
    real   wake_ns;
    real   a1;
    real   a3;
    real   u_turn;                                // input of the cubic's peak, 6 GHz-equivalent
    int    gain_points;
    real   gain_ghz [0:MAX_POINTS-1];
    real   gain_db [0:CODES-1][0:MAX_POINTS-1];
    int    nf_points;
    real   nf_ghz [0:MAX_POINTS-1];
    real   nf_db [0:CODES-1][0:MAX_POINTS-1];
    bit    loaded = 1'b0;

    // FILE READING STATE
    int    line_number;
    string line_text;
    string fields [0:MAX_FIELDS-1];
    int    field_count;
    int    scalar_line [0:3];
    int    point_count [0:1][0:CODES-1];
    real   point_ghz [0:1][0:CODES-1][0:MAX_POINTS-1];
    real   point_db [0:1][0:CODES-1][0:MAX_POINTS-1];
    int    point_line [0:1][0:CODES-1][0:MAX_POINTS-1];
    string point_text [0:1][0:CODES-1][0:MAX_POINTS-1];

    real   nan_value;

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

    // RECORDS
    task automatic read_scalar(input int index);
        expect_fields(2);
        if (scalar_line[index] != 0)
            garbled($sformatf("%s given twice, first on line %0d", fields[0], scalar_line[index]));
        scalar_line[index] = line_number;

        case (index)
            CODE:
                read_code(1, picked_code);
            WAKE: begin
                read_number(1, wake_ns);
                if (wake_ns <= 0.0)
                    garbled("wake_ns must be above 0");
            end
            A1: begin
                read_number(1, a1);
                if (a1 <= 0.0)
                    garbled("a1 must be above 0");
            end
            A3: begin
                read_number(1, a3);
                if (a3 < 0.0)
                    garbled("a3 must not be negative");
            end
        endcase
    endtask

    task automatic read_point(input int kind);
        int  code;
        int  count;
        real ghz;
        real db;
        expect_fields(4);
        read_code(1, code);
        read_number(2, ghz);
        read_number(3, db);
        count = point_count[kind][code];

        if (ghz <= 0.0)
            garbled("frequency must be above 0");
        if (kind == NF && db < 0.0)
            garbled("noise figure below 0 dB");
        if (count > 0 && ghz <= point_ghz[kind][code][count - 1])
            garbled($sformatf("%g GHz does not rise from %g GHz on line %0d", ghz,
                              point_ghz[kind][code][count - 1], point_line[kind][code][count - 1]));
        if (count == MAX_POINTS)
            garbled($sformatf("more than %0d %s points for code %0d", MAX_POINTS, fields[0], code));

        point_ghz[kind][code][count] = ghz;
        point_db[kind][code][count] = db;
        point_line[kind][code][count] = line_number;
        point_text[kind][code][count] = line_text;
        point_count[kind][code] = count + 1;
    endtask

    // Comment and blank lines carry no record.
    task automatic read_record(input string text);
        string key;
        line_text = stripped(text);
        if (line_text.len() != 0 && line_text[0] != "#") begin
            split(line_text);
            key = fields[0];

            if (key == "code")
                read_scalar(CODE);
            else if (key == "wake_ns")
                read_scalar(WAKE);
            else if (key == "a1")
                read_scalar(A1);
            else if (key == "a3")
                read_scalar(A3);
            else if (key == "gain")
                read_point(GAIN);
            else if (key == "nf")
                read_point(NF);
            else
                garbled($sformatf("unknown key %s", key));
        end
    endtask

    // TABLE CHECKS
    // Every code is held to the grid of code 0, and the line named is that of the code that differs.
    task automatic check_grid(input int kind, input string name);
        int  count = point_count[kind][0];
        int  other;
        int  last;
        real step;

        for (int code = 0; code < CODES; code++)
            if (point_count[kind][code] == 0)
                $fatal(1, "lna_model: parameter file %s has no %s line for code %0d", parameter_file, name, code);

        for (int code = 1; code < CODES; code++) begin
            other = point_count[kind][code];
            for (int i = 0; i < count && i < other; i++) begin
                step = point_ghz[kind][code][i] - point_ghz[kind][0][i];
                if (step > 1.0e-9 || step < -1.0e-9)
                    garbled_at(point_line[kind][code][i], point_text[kind][code][i],
                               $sformatf("%s grid of code %0d differs from code 0 at point %0d", name, code, i + 1));
            end
            if (other != count) begin
                last = other < count ? other - 1 : count;
                garbled_at(point_line[kind][code][last], point_text[kind][code][last],
                           $sformatf("code %0d has %0d %s points, code 0 has %0d", code, other, name, count));
            end
        end

        if (count < 2)
            $fatal(1, "lna_model: parameter file %s has %0d %s point per code, at least 2 are needed",
                   parameter_file, count, name);
    endtask

    task automatic check_scalar(input int index, input string name);
        if (scalar_line[index] == 0)
            $fatal(1, "lna_model: parameter file %s has no line for %s", parameter_file, name);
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

        for (int index = 0; index < 4; index++)
            scalar_line[index] = 0;
        for (int kind = GAIN; kind <= NF; kind++)
            for (int code = 0; code < CODES; code++)
                point_count[kind][code] = 0;

        line_number = 0;
        while ($fgets(line_buffer, descriptor) > 0) begin
            line_number++;
            text = $sformatf("%0s", line_buffer);
            line_buffer = 0;
            read_record(text);
        end
        $fclose(descriptor);

        check_scalar(CODE, "code");
        check_scalar(WAKE, "wake_ns");
        check_scalar(A1, "a1");
        check_scalar(A3, "a3");
        check_grid(GAIN, "gain");
        check_grid(NF, "nf");

        gain_points = point_count[GAIN][0];
        nf_points = point_count[NF][0];
        for (int i = 0; i < gain_points; i++)
            gain_ghz[i] = point_ghz[GAIN][0][i];
        for (int i = 0; i < nf_points; i++)
            nf_ghz[i] = point_ghz[NF][0][i];
        for (int code = 0; code < CODES; code++) begin
            for (int i = 0; i < gain_points; i++)
                gain_db[code][i] = point_db[GAIN][code][i];
            for (int i = 0; i < nf_points; i++)
                nf_db[code][i] = point_db[NF][code][i];
        end

        u_turn = a3 > 0.0 ? $sqrt(a1 / (3.0 * a3)) : 0.0;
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

    function automatic real gain_at(input int code, input real ghz);
        int i = 0;
        if (ghz <= gain_ghz[0])
            return gain_db[code][0];
        if (ghz >= gain_ghz[gain_points - 1])
            return gain_db[code][gain_points - 1];
        while (gain_ghz[i + 1] < ghz)
            i++;
        return between(ghz, gain_ghz[i], gain_ghz[i + 1], gain_db[code][i], gain_db[code][i + 1]);
    endfunction

    function automatic real nf_at(input int code, input real ghz);
        int i = 0;
        if (ghz <= nf_ghz[0])
            return nf_db[code][0];
        if (ghz >= nf_ghz[nf_points - 1])
            return nf_db[code][nf_points - 1];
        while (nf_ghz[i + 1] < ghz)
            i++;
        return between(ghz, nf_ghz[i], nf_ghz[i + 1], nf_db[code][i], nf_db[code][i + 1]);
    endfunction

    // OUTPUT STAGE CUBIC
    function automatic real cubic(input real u);
        real held;
        if (a3 == 0.0)
            return a1 * u;
        held = u > u_turn ? u_turn : u < -u_turn ? -u_turn : u;
        return a1 * held - a3 * held ** 3;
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
    always @(pd or trim or in_amplitude or in_frequency or awake) begin
        int  code;
        real ghz;
        real gain;
        real factor;

        out_frequency = in_frequency;

        // $isunknown of a concatenation stays true in Icarus 13 after the pins
        // return to 0 or 1, so the reduction XOR flags X and Z instead.
        if (^{pd, trim} === 1'bx) begin
            out_amplitude = nan_value;
            noise_density = nan_value;
            ready = 1'bx;
        end else if (pd || !awake) begin
            out_amplitude = 0.0;
            noise_density = 0.0;
            ready = 1'b0;
        end else begin
            code = trim;
            ghz = in_frequency / 1.0e9;

            gain = 10.0 ** (gain_at(code, ghz) / 20.0);
            out_amplitude = cubic(gain * in_amplitude / a1);

            factor = 10.0 ** (nf_at(code, ghz) / 10.0);
            noise_density = $sqrt(4.0 * BOLTZMANN * T0 * R0 * (factor - 1.0));

            ready = 1'b1;
        end
    end

endmodule
