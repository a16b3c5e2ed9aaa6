// Self-checking testbench of the LNA model, for any valid parameter file.
`timescale 1ps/1fs

module lna_model_tb;

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0 = 290.0;
    localparam real R0 = 50.0;
    localparam real SMALL_DBM = -60.0;                // small-signal reference of the 1 dB search
    localparam real FIGURE_DBM = -30.0;
    localparam real GAIN_TOLERANCE = 1.0e-6;          // dB

    logic       pd;
    logic [2:0] trim;
    logic       lp;
    real        in_amplitude;
    real        in_frequency;
    real        out_amplitude;
    real        out_frequency;
    real        noise_density;
    logic       ready;

    lna_model #(.PARAMETERS("")) u_model (
        .pd            (pd),
        .trim          (trim),
        .lp            (lp),
        .in_amplitude  (in_amplitude),
        .in_frequency  (in_frequency),
        .out_amplitude (out_amplitude),
        .out_frequency (out_frequency),
        .noise_density (noise_density),
        .ready         (ready)
    );

    string parameter_file;
    int    checks_passed = 0;
    bit    pd_fallen = 1'b0;
    real   ready_rise = -1.0;
    real   small_amplitude;

    always @(posedge ready)
        ready_rise = $realtime;

    // UNITS
    function automatic real amplitude_of(input real dbm);
        return $sqrt(2.0 * R0 * 1.0e-3 * 10.0 ** (dbm / 10.0));
    endfunction

    function automatic real dbm_of(input real amplitude);
        return 10.0 * $log10(amplitude ** 2 / (2.0 * R0) / 1.0e-3);
    endfunction

    function automatic real nf_of(input real density);
        return 10.0 * $log10(1.0 + density ** 2 / (4.0 * BOLTZMANN * T0 * R0));
    endfunction

    function automatic string range_name(input int range);
        return range == 0 ? "full" : "lp";
    endfunction

    // CHECKS
    task automatic check(input bit ok, input string name, input string detail);
        if (!ok)
            $fatal(1, "lna_model_tb: check '%s' failed: %s", name, detail);
        checks_passed++;
    endtask

    task automatic check_near(input string name, input real value, input real expected, input real tolerance);
        check(value - expected <= tolerance && expected - value <= tolerance, name,
              $sformatf("%.9g against %.9g, tolerance %.3g", value, expected, tolerance));
    endtask

    task automatic check_off(input string name);
        check(out_amplitude == 0.0 && noise_density == 0.0 && ready === 1'b0, name,
              $sformatf("out %g V, noise %g V/sqrt(Hz), ready %b at %.3f ns",
                        out_amplitude, noise_density, ready, $realtime / 1.0e3));
    endtask

    task automatic check_on(input string name);
        check(out_amplitude > 0.0 && ready === 1'b1, name,
              $sformatf("out %g V, ready %b at %.3f ns", out_amplitude, ready, $realtime / 1.0e3));
    endtask

    task automatic check_unknown(input string name);
        check(out_amplitude != out_amplitude && noise_density != noise_density && ready === 1'bx, name,
              $sformatf("out %g V, noise %g V/sqrt(Hz), ready %b", out_amplitude, noise_density, ready));
    endtask

    // STIMULUS
    task automatic drive(input int range, input int code, input real ghz, input real amplitude);
        lp = range;
        trim = code;
        in_frequency = ghz * 1.0e9;
        in_amplitude = amplitude;
        #1;
        if (pd_fallen) begin
            check(out_amplitude == out_amplitude && noise_density == noise_density
                  && out_frequency == out_frequency, "outputs are numbers",
                  $sformatf("out %g V, noise %g V/sqrt(Hz), frequency %g Hz at range %s code %0d, %g GHz, %g V",
                            out_amplitude, noise_density, out_frequency, range_name(range), code, ghz, amplitude));
            check(ready === 1'b0 || ready === 1'b1, "ready is known",
                  $sformatf("ready %b at range %s code %0d, %g GHz", ready, range_name(range), code, ghz));
        end
        check(out_frequency == in_frequency, "output frequency follows the input",
              $sformatf("%g Hz against %g Hz", out_frequency, in_frequency));
    endtask

    task automatic measure_gain(input int range, input int code, input real ghz, input real amplitude,
                                output real gain_db);
        drive(range, code, ghz, amplitude);
        gain_db = 20.0 * $log10(out_amplitude / amplitude);
    endtask

    task automatic measure_nf(input int range, input int code, input real ghz, output real nf_db);
        drive(range, code, ghz, small_amplitude);
        nf_db = nf_of(noise_density);
    endtask

    // 1 DB COMPRESSION
    // The gain falls steadily with input power, through the cubic and then the
    // held output, so the point is bracketed in 10 dB steps and then bisected.
    task automatic find_ip1db(input int range, input int code, input real ghz, output real dbm);
        real small_db;
        real gain;
        real low;
        real high;
        real middle;

        measure_gain(range, code, ghz, amplitude_of(SMALL_DBM), small_db);
        high = SMALL_DBM;
        gain = small_db;
        while (gain > small_db - 1.0) begin
            high += 10.0;
            if (high > 100.0)
                $fatal(1, "lna_model_tb: no 1 dB compression up to 100 dBm at range %s code %0d, %g GHz",
                       range_name(range), code, ghz);
            measure_gain(range, code, ghz, amplitude_of(high), gain);
        end
        low = high - 10.0;

        repeat (50) begin
            middle = (low + high) / 2.0;
            measure_gain(range, code, ghz, amplitude_of(middle), gain);
            if (gain > small_db - 1.0)
                low = middle;
            else
                high = middle;
        end
        dbm = (low + high) / 2.0;
    endtask

    // Output scale V that the model applies, from one drive at w = g x / V near
    // 0.03 of the lowest anchor scale, through y = g x (1 - w^2).
    task automatic measure_scale(input int range, input int code, input real ghz, output real scale);
        real gain;
        real linear_out;
        real lowest = u_model.anchor_level_db[range][0];
        for (int i = 1; i < u_model.anchors[range]; i++)
            if (u_model.anchor_level_db[range][i] < lowest)
                lowest = u_model.anchor_level_db[range][i];
        gain = 10.0 ** (u_model.gain_at(range, code, ghz) / 20.0);
        linear_out = 0.03 * 10.0 ** (lowest / 20.0);
        drive(range, code, ghz, linear_out / gain);
        scale = linear_out / $sqrt(1.0 - out_amplitude / linear_out);
    endtask

    // RANGE CHECKS
    // Table, code order and compression of one range at its picked code.
    task automatic check_range(input int range);
        int    picked = u_model.picked_code[range];
        string name = range_name(range);
        real   gain;
        real   expected;
        real   previous;
        real   nf;
        real   ghz;
        real   g;
        real   a1;
        real   a3;
        real   u;
        real   scale;
        real   x_turn;
        real   out_turn;
        real   top_dbm;
        real   pin;
        real   scale_db;
        real   input_level;
        real   low_input;
        real   high_input;

        // GAIN ON THE GRID
        for (int i = 0; i < u_model.gain_points; i++) begin
            measure_gain(range, picked, u_model.gain_ghz[i], small_amplitude, gain);
            check_near($sformatf("%s gain at %g GHz", name, u_model.gain_ghz[i]), gain,
                       u_model.gain_db[range][picked][i], GAIN_TOLERANCE);
        end
        for (int i = 0; i + 1 < u_model.gain_points; i++) begin
            measure_gain(range, picked, (u_model.gain_ghz[i] + u_model.gain_ghz[i + 1]) / 2.0, small_amplitude, gain);
            expected = (u_model.gain_db[range][picked][i] + u_model.gain_db[range][picked][i + 1]) / 2.0;
            check_near($sformatf("%s gain midway from %g GHz", name, u_model.gain_ghz[i]), gain, expected,
                       GAIN_TOLERANCE);
        end
        measure_gain(range, picked, u_model.gain_ghz[0] / 2.0, small_amplitude, gain);
        check_near($sformatf("%s gain held below the grid", name), gain, u_model.gain_db[range][picked][0],
                   GAIN_TOLERANCE);
        measure_gain(range, picked, u_model.gain_ghz[u_model.gain_points - 1] + 1.0, small_amplitude, gain);
        check_near($sformatf("%s gain held above the grid", name), gain,
                   u_model.gain_db[range][picked][u_model.gain_points - 1], GAIN_TOLERANCE);

        // NOISE ON THE GRID
        for (int i = 0; i < u_model.nf_points; i++) begin
            measure_nf(range, picked, u_model.nf_ghz[i], nf);
            check_near($sformatf("%s noise figure at %g GHz", name, u_model.nf_ghz[i]), nf,
                       u_model.nf_db[range][picked][i], GAIN_TOLERANCE);
        end

        // GAIN AGAINST CODE
        measure_gain(range, 0, 6.0, small_amplitude, previous);
        for (int code = 1; code < 8; code++) begin
            measure_gain(range, code, 6.0, small_amplitude, gain);
            check(gain > previous, $sformatf("%s gain at 6 GHz rises with code", name),
                  $sformatf("%.6f dB at code %0d, %.6f dB at code %0d", previous, code - 1, gain, code));
            previous = gain;
        end

        // COMPRESSION AT THE ANCHORS
        // At its own frequency and the picked code each anchor is the cubic
        // a1 u - a3 u^3 with u = g x / a1, whatever the other anchor says.
        for (int i = 0; i < u_model.anchors[range]; i++) begin
            ghz = u_model.anchor_ghz[range][i];
            a1 = u_model.anchor_a1[range][i];
            a3 = u_model.anchor_a3[range][i];
            g = 10.0 ** (u_model.gain_at(range, picked, ghz) / 20.0);
            u = 0.3 * $sqrt(a1 / (3.0 * a3));
            drive(range, picked, ghz, u * a1 / g);
            check_near($sformatf("%s output at %g GHz is the anchor's cubic", name, ghz), out_amplitude,
                       a1 * u - a3 * u ** 3, 1.0e-9 * out_amplitude);

            u = $sqrt(a1 / (3.0 * a3));
            x_turn = u * a1 / g;
            drive(range, picked, ghz, x_turn);
            out_turn = out_amplitude;
            check_near($sformatf("%s output at the turning point at %g GHz is 2/3 a1 u_t", name, ghz), out_turn,
                       2.0 / 3.0 * a1 * u, 1.0e-9 * out_turn);
            drive(range, picked, ghz, 2.0 * x_turn);
            check_near($sformatf("%s output held at twice the turning point at %g GHz", name, ghz), out_amplitude,
                       out_turn, 1.0e-12 * out_turn);
            drive(range, picked, ghz, 10.0 * x_turn);
            check_near($sformatf("%s output held at ten times the turning point at %g GHz", name, ghz),
                       out_amplitude, out_turn, 1.0e-12 * out_turn);

            top_dbm = dbm_of(20.0 * x_turn);
            drive(range, picked, ghz, amplitude_of(SMALL_DBM));
            previous = out_amplitude;
            for (int step = 1; step <= 200; step++) begin
                pin = SMALL_DBM + (top_dbm - SMALL_DBM) * step / 200.0;
                drive(range, picked, ghz, amplitude_of(pin));
                check(out_amplitude >= previous * (1.0 - 1.0e-12),
                      $sformatf("%s output never falls as the input rises at %g GHz", name, ghz),
                      $sformatf("%g V at %.3f dBm after %g V", out_amplitude, pin, previous));
                previous = out_amplitude;
            end
        end

        // COMPRESSION BETWEEN THE ANCHORS
        // At any code the output never compresses later than the larger anchor
        // scale. With two anchors the input level stays between the anchors'
        // input levels except where that output limit holds, and with one the
        // output compresses at its scale everywhere.
        low_input = u_model.anchor_level_db[range][0] - u_model.anchor_gain_db[range][0];
        high_input = low_input;
        for (int i = 1; i < u_model.anchors[range]; i++) begin
            input_level = u_model.anchor_level_db[range][i] - u_model.anchor_gain_db[range][i];
            low_input = input_level < low_input ? input_level : low_input;
            high_input = input_level > high_input ? input_level : high_input;
        end
        for (int code = 0; code < 8; code++)
            for (int i = 0; i < u_model.gain_points; i++) begin
                measure_scale(range, code, u_model.gain_ghz[i], scale);
                scale_db = 20.0 * $log10(scale);
                input_level = scale_db - u_model.gain_db[range][code][i];
                check(scale_db <= u_model.output_level_db[range] + 1.0e-6,
                      $sformatf("%s output compresses no later than the larger anchor scale", name),
                      $sformatf("%.6f dBV at code %0d, %g GHz, against %.6f dBV", scale_db, code,
                                u_model.gain_ghz[i], u_model.output_level_db[range]));
                check(u_model.anchors[range] == 2 || scale_db >= u_model.output_level_db[range] - 1.0e-6,
                      $sformatf("%s output compresses at the one anchor's scale", name),
                      $sformatf("%.6f dBV at code %0d, %g GHz, against %.6f dBV", scale_db, code,
                                u_model.gain_ghz[i], u_model.output_level_db[range]));
                check(u_model.anchors[range] == 1 || input_level <= high_input + 1.0e-6,
                      $sformatf("%s input compresses no later than the later anchor", name),
                      $sformatf("%.6f dBV at code %0d, %g GHz, against %.6f dBV", input_level, code,
                                u_model.gain_ghz[i], high_input));
                check(input_level >= low_input - 1.0e-6 || scale_db >= u_model.output_level_db[range] - 1.0e-6,
                      $sformatf("%s input compresses earlier than both anchors only at the output limit", name),
                      $sformatf("%.6f dBV in, %.6f dBV out at code %0d, %g GHz, anchors from %.6f dBV in",
                                input_level, scale_db, code, u_model.gain_ghz[i], low_input));
            end
    endtask

    // SEQUENCE
    initial begin
        real wake_ps;
        real margin;
        real fall;
        real wake_ns_measured;
        real largest_db;
        real lowest_level_db;
        real gain;
        real other;
        real ip1db;
        real scale;
        real s21_6g [0:1];
        real nf_6g [0:1];
        real ip1db_6g [0:1];
        real peak_ghz [0:1];
        real ip1db_peak [0:1];
        real gain_plus10;
        real pin;

        // ARGUMENTS
        if (!$value$plusargs("parameters=%s", parameter_file))
            $fatal(1, "lna_model_tb: no parameter file, give +parameters=PATH");
        u_model.read_parameters(parameter_file);

        wake_ps = u_model.wake_ns * 1.0e3;
        margin = wake_ps > 4.0 ? 1.0 : wake_ps / 4.0;

        // An input this far under the lowest anchor scale leaves the cubic term below 1e-9 dB.
        largest_db = u_model.gain_db[0][0][0];
        lowest_level_db = u_model.anchor_level_db[0][0];
        for (int range = 0; range < 2; range++) begin
            for (int code = 0; code < 8; code++)
                for (int i = 0; i < u_model.gain_points; i++)
                    if (u_model.gain_db[range][code][i] > largest_db)
                        largest_db = u_model.gain_db[range][code][i];
            for (int i = 0; i < u_model.anchors[range]; i++)
                if (u_model.anchor_level_db[range][i] < lowest_level_db)
                    lowest_level_db = u_model.anchor_level_db[range][i];
        end
        small_amplitude = 1.0e-5 * 10.0 ** ((lowest_level_db - largest_db) / 20.0) / $sqrt(3.0);

        // POWER-DOWN FROM THE START
        pd = 1'b1;
        drive(0, u_model.picked_code[0], 6.0, amplitude_of(FIGURE_DBM));
        check_off("off while PD is high from the start");
        #(2.0 * wake_ps);
        check_off("off while PD stays high");

        // UNKNOWN PINS
        pd = 1'bx;
        #1;
        check_unknown("PD at X gives NaN and ready X");
        pd = 1'b1;
        trim = 3'b0z1;
        #1;
        check_unknown("trim at Z gives NaN and ready X");
        trim = u_model.picked_code[0];
        lp = 1'bx;
        #1;
        check_unknown("LP at X gives NaN and ready X");
        lp = 1'b0;
        #1;
        check_off("off again with PD high and the pins known");

        // WAKE-UP
        pd = 1'b0;
        pd_fallen = 1'b1;
        fall = $realtime;
        #(wake_ps - margin);
        check_off("off just before the wake delay");
        #(2.0 * margin);
        check_on("on just after the wake delay");
        wake_ns_measured = (ready_rise - fall) / 1.0e3;
        check_near("ready rises wake_ns after PD falls", wake_ns_measured, u_model.wake_ns, 1.0e-6);

        // PD PULSE WHILE ON
        pd = 1'b1;
        #0.001;
        check_off("off at once when PD rises");
        #(wake_ps / 2.0);
        check_off("off while PD is high again");
        pd = 1'b0;
        fall = $realtime;
        #(wake_ps - margin);
        check_off("off just before the delay after the next fall");
        #(2.0 * margin);
        check_on("on just after the delay after the next fall");
        check_near("ready rises wake_ns after the next fall", (ready_rise - fall) / 1.0e3, u_model.wake_ns, 1.0e-6);

        // PD PULSE DURING THE DELAY
        pd = 1'b1;
        #(wake_ps / 4.0);
        pd = 1'b0;
        #(wake_ps / 2.0);
        pd = 1'b1;
        #(wake_ps / 4.0);
        pd = 1'b0;
        fall = $realtime;
        #(wake_ps / 4.0 + margin);
        check_off("a fall before a PD pulse does not wake the model");
        #(wake_ps - wake_ps / 4.0 - 2.0 * margin);
        check_off("off just before the delay after the pulse");
        #(2.0 * margin);
        check_on("on just after the delay after the pulse");
        check_near("ready rises wake_ns after the pulse", (ready_rise - fall) / 1.0e3, u_model.wake_ns, 1.0e-6);

        // UNKNOWN PINS WHILE ON
        trim = 3'b1x0;
        #1;
        check_unknown("trim at X gives NaN and ready X");
        drive(0, u_model.picked_code[0], 6.0, small_amplitude);
        check_on("on again with trim known");
        lp = 1'bz;
        #1;
        check_unknown("LP at Z gives NaN and ready X");
        drive(1, u_model.picked_code[1], 6.0, small_amplitude);
        check_on("on again with LP known");

        // BOTH RANGES
        check_range(0);
        check_range(1);

        // The pin alone switches the table, at one code and frequency.
        measure_gain(0, u_model.picked_code[1], u_model.gain_ghz[0], small_amplitude, gain);
        measure_gain(1, u_model.picked_code[1], u_model.gain_ghz[0], small_amplitude, other);
        check_near("LP low reads the full range's table", gain, u_model.gain_db[0][u_model.picked_code[1]][0],
                   GAIN_TOLERANCE);
        check_near("LP high reads the low-power table", other, u_model.gain_db[1][u_model.picked_code[1]][0],
                   GAIN_TOLERANCE);

        // KNOWN ANSWERS
        // tests/cases/model_known.par picks code 2 in the full range and code 5 in
        // LP, and wakes in 62.5 ns. Full-range gain is base + 0.5 code dB with base
        // 10, 14, 16, 12, 8 dB at 3, 5, 7, 9, 11 GHz, and LP is 3 dB under it. NF is
        // base + 0.1 code dB with base 3.8, 2.8, 3.8, 5.8 dB at 2, 4, 8, 12 GHz, and
        // LP is 0.5 dB over it. The gate gain is base + 0.2 code dB with base 12, 14,
        // 20, 8, 6 dB, and LP is 2 dB under it.
        // Each compression line sets V = sqrt(a1^3 / a3) at its frequency: full
        // 1 V at 6 GHz (S21 16 dB, gate 17.4 dB) and 0.5 V at 7 GHz (17 dB, 20.4
        // dB), LP 0.5 V at 6 GHz (14.5 dB, 16 dB) and 0.25 V at 7 GHz (15.5 dB, 19
        // dB). The input levels X = V - G are -16 and -23.0206 dBV in the full range,
        // -20.5206 and -27.5412 dBV in LP. With y = g x (1 - (g x / V)^2) and the
        // -60 dBm reference, P-1dB solves 1 - r = 10^(-1/20) (1 - r_ref).
        //   full code 2, 6 GHz, -30 dBm: 16 + 20 log10(1 - 0.00398107) = 15.965352 dB
        //   full code 2, 6 GHz: P-1dB -15.635603 dBm; 7 GHz (V 0.5): -22.655631 dBm
        //   full code 2, 6.5 GHz: gate 18.9 dB, halfway, X -19.5103 dBV, V 0.70711:
        //     -19.145727 dBm
        //   full code 2, 3.1 GHz: gate 12.5 dB, under 17.4 dB, so X = -16 dBV as at
        //     6 GHz (V = 10^(-4.8 / 20) = 0.57544): -15.635603 dBm
        //   full code 6, 7 GHz: gate 21.2 dB, over 20.4 dB, so X = -23.0206 dBV:
        //     -22.655631 dBm
        //   full code 7, 5 GHz: 17.5 dB, gate 15.4 dB; the output limit 0 - 17.5
        //     holds under the gate's -16, so V = 1: -17.135545 dBm
        //   lp code 5, 6 GHz, -30 dBm: 14.401523 dB; P-1dB -20.155943 dBm
        //   lp code 5, 7 GHz: -27.174925 dBm; 6.5 GHz (V 0.35355): -23.665744 dBm
        //   NF 3 dB: sqrt(4 k 290 50 (10^0.3 - 1)) = 8.927388e-10 V/sqrt(Hz)
        if ($test$plusargs("known")) begin
            check(u_model.picked_code[0] == 2, "known picked code, full", $sformatf("code %0d against 2",
                  u_model.picked_code[0]));
            check(u_model.picked_code[1] == 5, "known picked code, lp", $sformatf("code %0d against 5",
                  u_model.picked_code[1]));
            check_near("known wake delay", wake_ns_measured, 62.5, 1.0e-6);
            measure_gain(0, 2, 7.0, small_amplitude, gain);
            check_near("known gain, full code 2 at 7 GHz", gain, 17.0, 1.0e-6);
            measure_gain(0, 2, 6.0, small_amplitude, gain);
            check_near("known gain, full code 2 at 6 GHz", gain, 16.0, 1.0e-6);
            measure_gain(0, 6, 5.0, small_amplitude, gain);
            check_near("known gain, full code 6 at 5 GHz", gain, 17.0, 1.0e-6);
            measure_gain(0, 6, 9.5, small_amplitude, gain);
            check_near("known gain, full code 6 at 9.5 GHz", gain, 14.0, 1.0e-6);
            measure_gain(0, 2, 2.0, small_amplitude, gain);
            check_near("known gain, full code 2 held at 2 GHz", gain, 11.0, 1.0e-6);
            measure_gain(0, 2, 12.0, small_amplitude, gain);
            check_near("known gain, full code 2 held at 12 GHz", gain, 9.0, 1.0e-6);
            measure_gain(1, 5, 7.0, small_amplitude, gain);
            check_near("known gain, lp code 5 at 7 GHz", gain, 15.5, 1.0e-6);
            measure_gain(1, 5, 9.5, small_amplitude, gain);
            check_near("known gain, lp code 5 at 9.5 GHz", gain, 10.5, 1.0e-6);
            measure_gain(1, 2, 3.0, small_amplitude, gain);
            check_near("known gain, lp code 2 at 3 GHz", gain, 8.0, 1.0e-6);

            measure_gain(0, 2, 6.0, amplitude_of(-30.0), gain);
            check_near("known gain, full code 2 at 6 GHz and -30 dBm", gain, 15.965352, 1.0e-5);
            measure_gain(1, 5, 6.0, amplitude_of(-30.0), gain);
            check_near("known gain, lp code 5 at 6 GHz and -30 dBm", gain, 14.401523, 1.0e-5);

            measure_scale(0, 2, 6.0, scale);
            check_near("known scale, full code 2 at 6 GHz", scale, 1.0, 1.0e-6);
            measure_scale(0, 2, 7.0, scale);
            check_near("known scale, full code 2 at 7 GHz", scale, 0.5, 1.0e-6);
            measure_scale(0, 2, 6.5, scale);
            check_near("known scale, full code 2 at 6.5 GHz", scale, 0.70710678, 1.0e-6);
            measure_scale(1, 5, 6.5, scale);
            check_near("known scale, lp code 5 at 6.5 GHz", scale, 0.35355339, 1.0e-6);
            measure_scale(0, 2, 3.1, scale);
            check_near("known scale, full code 2 at 3.1 GHz", scale, 0.57543994, 1.0e-6);
            measure_scale(0, 7, 5.0, scale);
            check_near("known scale, full code 7 at 5 GHz", scale, 1.0, 1.0e-6);

            find_ip1db(0, 2, 6.0, ip1db);
            check_near("known input P-1dB, full code 2 at 6 GHz", ip1db, -15.635603, 1.0e-5);
            find_ip1db(0, 2, 7.0, ip1db);
            check_near("known input P-1dB, full code 2 at 7 GHz", ip1db, -22.655631, 1.0e-5);
            find_ip1db(0, 2, 6.5, ip1db);
            check_near("known input P-1dB, full code 2 at 6.5 GHz", ip1db, -19.145727, 1.0e-5);
            find_ip1db(0, 2, 3.1, ip1db);
            check_near("known input P-1dB, full code 2 at 3.1 GHz", ip1db, -15.635603, 1.0e-5);
            find_ip1db(0, 6, 7.0, ip1db);
            check_near("known input P-1dB, full code 6 at 7 GHz", ip1db, -22.655631, 1.0e-5);
            find_ip1db(0, 7, 5.0, ip1db);
            check_near("known input P-1dB, full code 7 at 5 GHz", ip1db, -17.135545, 1.0e-5);
            find_ip1db(1, 5, 6.0, ip1db);
            check_near("known input P-1dB, lp code 5 at 6 GHz", ip1db, -20.155943, 1.0e-5);
            find_ip1db(1, 5, 7.0, ip1db);
            check_near("known input P-1dB, lp code 5 at 7 GHz", ip1db, -27.174925, 1.0e-5);
            find_ip1db(1, 5, 6.5, ip1db);
            check_near("known input P-1dB, lp code 5 at 6.5 GHz", ip1db, -23.665744, 1.0e-5);

            drive(0, 2, 4.0, small_amplitude);
            check_near("known noise density, full code 2 at 4 GHz", noise_density, 8.927388e-10, 1.0e-15);
            check_near("known noise figure, full code 2 at 4 GHz", nf_of(noise_density), 3.0, 1.0e-6);
            measure_nf(1, 5, 6.0, gain);
            check_near("known noise figure, lp code 5 at 6 GHz", gain, 4.3, 1.0e-6);
        end

        // FIGURES
        // The peak is the anchor with the higher gain.
        for (int range = 0; range < 2; range++) begin
            measure_gain(range, u_model.picked_code[range], 6.0, amplitude_of(FIGURE_DBM), s21_6g[range]);
            measure_nf(range, u_model.picked_code[range], 6.0, nf_6g[range]);
            find_ip1db(range, u_model.picked_code[range], 6.0, ip1db_6g[range]);
            peak_ghz[range] = u_model.anchor_ghz[range][u_model.high_anchor[range]];
            find_ip1db(range, u_model.picked_code[range], peak_ghz[range], ip1db_peak[range]);
        end
        measure_gain(0, u_model.picked_code[0], 6.0, amplitude_of(ip1db_6g[0] + 10.0), gain_plus10);

        // RECORDS
        if ($test$plusargs("records")) begin
            for (int range = 0; range < 2; range++) begin
                for (int step = 0; step <= 80; step++) begin
                    pin = -40.0 + 0.5 * step;
                    drive(range, u_model.picked_code[range], 6.0, amplitude_of(pin));
                    $display("p1db_curve%s %.6f %.6f %.6f", range ? "_lp" : "", pin, dbm_of(out_amplitude),
                             dbm_of(out_amplitude) - pin);
                end
                for (int step = 0; step <= 75; step++) begin
                    find_ip1db(range, u_model.picked_code[range], (31 + step) / 10.0, ip1db);
                    $display("ip1db_sweep%s %.6f %.6f", range ? "_lp" : "", (31 + step) / 10.0, ip1db);
                end
            end
        end

        $display("s21_6g_model_db = %.6f", s21_6g[0]);
        $display("nf_6g_model_db = %.6f", nf_6g[0]);
        $display("ip1db_model_dbm = %.6f", ip1db_6g[0]);
        $display("wake_model_ns = %.6f", wake_ns_measured);
        $display("gain_p1db_plus10_model_db = %.6f", gain_plus10);
        $display("peak_model_ghz = %.6f", peak_ghz[0]);
        $display("ip1db_peak_model_dbm = %.6f", ip1db_peak[0]);
        $display("s21_6g_lp_model_db = %.6f", s21_6g[1]);
        $display("nf_6g_lp_model_db = %.6f", nf_6g[1]);
        $display("ip1db_lp_model_dbm = %.6f", ip1db_6g[1]);
        $display("peak_lp_model_ghz = %.6f", peak_ghz[1]);
        $display("ip1db_peak_lp_model_dbm = %.6f", ip1db_peak[1]);
        $display("checks_passed = %0d", checks_passed);
        $finish;
    end

endmodule
