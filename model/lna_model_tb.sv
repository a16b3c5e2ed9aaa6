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
    real        in_amplitude;
    real        in_frequency;
    real        out_amplitude;
    real        out_frequency;
    real        noise_density;
    logic       ready;

    lna_model #(.PARAMETERS("")) u_model (
        .pd            (pd),
        .trim          (trim),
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
    task automatic drive(input int code, input real ghz, input real amplitude);
        trim = code;
        in_frequency = ghz * 1.0e9;
        in_amplitude = amplitude;
        #1;
        if (pd_fallen) begin
            check(out_amplitude == out_amplitude && noise_density == noise_density
                  && out_frequency == out_frequency, "outputs are numbers",
                  $sformatf("out %g V, noise %g V/sqrt(Hz), frequency %g Hz at code %0d, %g GHz, %g V",
                            out_amplitude, noise_density, out_frequency, code, ghz, amplitude));
            check(ready === 1'b0 || ready === 1'b1, "ready is known",
                  $sformatf("ready %b at code %0d, %g GHz", ready, code, ghz));
        end
        check(out_frequency == in_frequency, "output frequency follows the input",
              $sformatf("%g Hz against %g Hz", out_frequency, in_frequency));
    endtask

    task automatic measure_gain(input int code, input real ghz, input real amplitude, output real gain_db);
        drive(code, ghz, amplitude);
        gain_db = 20.0 * $log10(out_amplitude / amplitude);
    endtask

    task automatic measure_nf(input int code, input real ghz, input real amplitude, output real nf_db);
        drive(code, ghz, amplitude);
        nf_db = nf_of(noise_density);
    endtask

    // 1 DB COMPRESSION
    // The gain falls steadily with input power, through the cubic and then the
    // held output, so the point is bracketed in 10 dB steps and then bisected.
    task automatic find_ip1db(input int code, input real ghz, output real dbm);
        real small_db;
        real gain;
        real low;
        real high;
        real middle;

        if (u_model.a3 == 0.0)
            $fatal(1, "lna_model_tb: a3 is 0 in %s, so the model never compresses and has no P-1dB",
                   parameter_file);

        measure_gain(code, ghz, amplitude_of(SMALL_DBM), small_db);
        high = SMALL_DBM;
        gain = small_db;
        while (gain > small_db - 1.0) begin
            high += 10.0;
            if (high > 100.0)
                $fatal(1, "lna_model_tb: no 1 dB compression up to 100 dBm at code %0d, %g GHz", code, ghz);
            measure_gain(code, ghz, amplitude_of(high), gain);
        end
        low = high - 10.0;

        repeat (50) begin
            middle = (low + high) / 2.0;
            measure_gain(code, ghz, amplitude_of(middle), gain);
            if (gain > small_db - 1.0)
                low = middle;
            else
                high = middle;
        end
        dbm = (low + high) / 2.0;
    endtask

    // SEQUENCE
    initial begin
        int  picked;
        real wake_ps;
        real margin;
        real fall;
        real wake_ns_measured;
        real small_amplitude;
        real largest_db;
        real gain;
        real expected;
        real previous;
        real nf;
        real u_turn;
        real x_turn;
        real out_turn;
        real top_dbm;
        real pin;
        real ip1db;
        real s21_6g;
        real nf_6g;
        real ip1db_6g;
        real gain_plus10;

        // ARGUMENTS
        if (!$value$plusargs("parameters=%s", parameter_file))
            $fatal(1, "lna_model_tb: no parameter file, give +parameters=PATH");
        u_model.read_parameters(parameter_file);

        picked = u_model.picked_code;
        wake_ps = u_model.wake_ns * 1.0e3;
        margin = wake_ps > 4.0 ? 1.0 : wake_ps / 4.0;

        // An input this far under the turning point leaves the cubic term below 1e-9 dB.
        largest_db = u_model.gain_db[0][0];
        for (int code = 0; code < 8; code++)
            for (int i = 0; i < u_model.gain_points; i++)
                if (u_model.gain_db[code][i] > largest_db)
                    largest_db = u_model.gain_db[code][i];
        if (u_model.a3 > 0.0)
            small_amplitude = 1.0e-5 * $sqrt(u_model.a1 / (3.0 * u_model.a3)) * u_model.a1 / 10.0 ** (largest_db / 20.0);
        else
            small_amplitude = 1.0e-6;

        // POWER-DOWN FROM THE START
        pd = 1'b1;
        drive(picked, 6.0, amplitude_of(FIGURE_DBM));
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
        trim = picked;
        #1;
        check_off("off again with PD high and trim known");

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

        // UNKNOWN TRIM WHILE ON
        trim = 3'b1x0;
        #1;
        check_unknown("trim at X gives NaN and ready X");
        drive(picked, 6.0, small_amplitude);
        check_on("on again with trim known");

        // GAIN ON THE GRID
        for (int i = 0; i < u_model.gain_points; i++) begin
            measure_gain(picked, u_model.gain_ghz[i], small_amplitude, gain);
            check_near($sformatf("gain at %g GHz", u_model.gain_ghz[i]), gain,
                       u_model.gain_db[picked][i], GAIN_TOLERANCE);
        end
        for (int i = 0; i + 1 < u_model.gain_points; i++) begin
            measure_gain(picked, (u_model.gain_ghz[i] + u_model.gain_ghz[i + 1]) / 2.0, small_amplitude, gain);
            expected = (u_model.gain_db[picked][i] + u_model.gain_db[picked][i + 1]) / 2.0;
            check_near($sformatf("gain midway from %g GHz", u_model.gain_ghz[i]), gain, expected, GAIN_TOLERANCE);
        end
        measure_gain(picked, u_model.gain_ghz[0] / 2.0, small_amplitude, gain);
        check_near("gain held below the grid", gain, u_model.gain_db[picked][0], GAIN_TOLERANCE);
        measure_gain(picked, u_model.gain_ghz[u_model.gain_points - 1] + 1.0, small_amplitude, gain);
        check_near("gain held above the grid", gain, u_model.gain_db[picked][u_model.gain_points - 1],
                   GAIN_TOLERANCE);

        // NOISE ON THE GRID
        for (int i = 0; i < u_model.nf_points; i++) begin
            measure_nf(picked, u_model.nf_ghz[i], small_amplitude, nf);
            check_near($sformatf("noise figure at %g GHz", u_model.nf_ghz[i]), nf,
                       u_model.nf_db[picked][i], GAIN_TOLERANCE);
        end

        // GAIN AGAINST CODE
        measure_gain(0, 6.0, small_amplitude, previous);
        for (int code = 1; code < 8; code++) begin
            measure_gain(code, 6.0, small_amplitude, gain);
            check(gain > previous, "gain at 6 GHz rises with code",
                  $sformatf("%.6f dB at code %0d, %.6f dB at code %0d", previous, code - 1, gain, code));
            previous = gain;
        end

        // HELD OUTPUT
        measure_gain(picked, 6.0, small_amplitude, gain);
        if (u_model.a3 > 0.0) begin
            u_turn = $sqrt(u_model.a1 / (3.0 * u_model.a3));
            x_turn = u_turn * u_model.a1 / 10.0 ** (gain / 20.0);
            drive(picked, 6.0, x_turn);
            out_turn = out_amplitude;
            check_near("output at the turning point is 2/3 a1 u_t", out_turn, 2.0 / 3.0 * u_model.a1 * u_turn,
                       1.0e-9 * out_turn);
            drive(picked, 6.0, 2.0 * x_turn);
            check_near("output held at twice the turning point", out_amplitude, out_turn, 1.0e-12 * out_turn);
            drive(picked, 6.0, 10.0 * x_turn);
            check_near("output held at ten times the turning point", out_amplitude, out_turn, 1.0e-12 * out_turn);
            top_dbm = dbm_of(20.0 * x_turn);
        end else begin
            top_dbm = 30.0;
        end

        drive(picked, 6.0, amplitude_of(SMALL_DBM));
        previous = out_amplitude;
        for (int step = 1; step <= 400; step++) begin
            pin = SMALL_DBM + (top_dbm - SMALL_DBM) * step / 400.0;
            drive(picked, 6.0, amplitude_of(pin));
            check(out_amplitude >= previous * (1.0 - 1.0e-12), "output never falls as the input rises",
                  $sformatf("%g V at %.3f dBm after %g V", out_amplitude, pin, previous));
            previous = out_amplitude;
        end

        // KNOWN ANSWERS
        // tests/cases/model_known.par picks code 2, wakes in 62.5 ns and has a1 = 5,
        // a3 = 125. Gain is base + 0.5 code dB with base 10, 14, 16, 12, 8 dB at
        // 3, 5, 7, 9, 11 GHz, and NF is base + 0.1 code dB with base 3.8, 2.8, 3.8,
        // 5.8 dB at 2, 4, 8, 12 GHz.
        //   code 2 at 6 GHz: (15 + 17) / 2 = 16 dB
        //   code 6 at 9.5 GHz: 15 + (11 - 15) / 4 = 14 dB
        //   compression: y / (a1 u) = 1 - r with r = (a3 / a1) u^2 = a3 g^2 x^2 / a1^3 = 10^1.6 x^2
        //   -30 dBm: x = 0.01 V, r = 0.00398107, gain 16 + 20 log10(1 - r) = 15.965352 dB
        //   1 dB point: the -60 dBm reference has r = 3.981072e-6, so 1 - r = 10^(-1/20) (1 - 3.981072e-6)
        //     gives r = 0.1087526 and P = 10 log10(10 x^2) = 10 log10(10 r) - 16 = -15.635603 dBm
        //   NF 3 dB: sqrt(4 k 290 50 (10^0.3 - 1)) = sqrt(8.0077642e-19 * 0.9952623) = 8.927388e-10 V/sqrt(Hz)
        if ($test$plusargs("known")) begin
            check(picked == 2, "known picked code", $sformatf("code %0d against 2", picked));
            check_near("known wake delay", wake_ns_measured, 62.5, 1.0e-6);
            measure_gain(2, 7.0, small_amplitude, gain);
            check_near("known gain, code 2 at 7 GHz", gain, 17.0, 1.0e-6);
            measure_gain(2, 6.0, small_amplitude, gain);
            check_near("known gain, code 2 at 6 GHz", gain, 16.0, 1.0e-6);
            measure_gain(6, 5.0, small_amplitude, gain);
            check_near("known gain, code 6 at 5 GHz", gain, 17.0, 1.0e-6);
            measure_gain(6, 9.5, small_amplitude, gain);
            check_near("known gain, code 6 at 9.5 GHz", gain, 14.0, 1.0e-6);
            measure_gain(2, 2.0, small_amplitude, gain);
            check_near("known gain, code 2 held at 2 GHz", gain, 11.0, 1.0e-6);
            measure_gain(2, 12.0, small_amplitude, gain);
            check_near("known gain, code 2 held at 12 GHz", gain, 9.0, 1.0e-6);
            measure_gain(2, 6.0, amplitude_of(-30.0), gain);
            check_near("known gain, code 2 at 6 GHz and -30 dBm", gain, 15.965352, 1.0e-5);
            find_ip1db(2, 6.0, ip1db);
            check_near("known input P-1dB, code 2 at 6 GHz", ip1db, -15.635603, 1.0e-5);
            drive(2, 4.0, small_amplitude);
            check_near("known noise density, code 2 at 4 GHz", noise_density, 8.927388e-10, 1.0e-15);
            check_near("known noise figure, code 2 at 4 GHz", nf_of(noise_density), 3.0, 1.0e-6);
        end

        // FIGURES
        measure_gain(picked, 6.0, amplitude_of(FIGURE_DBM), s21_6g);
        measure_nf(picked, 6.0, small_amplitude, nf_6g);
        find_ip1db(picked, 6.0, ip1db_6g);
        measure_gain(picked, 6.0, amplitude_of(ip1db_6g + 10.0), gain_plus10);

        // RECORDS
        if ($test$plusargs("records")) begin
            for (int step = 0; step <= 80; step++) begin
                pin = -40.0 + 0.5 * step;
                drive(picked, 6.0, amplitude_of(pin));
                $display("p1db_curve %.6f %.6f %.6f", pin, dbm_of(out_amplitude), dbm_of(out_amplitude) - pin);
            end
            for (int step = 0; step <= 75; step++) begin
                find_ip1db(picked, (31 + step) / 10.0, ip1db);
                $display("ip1db_sweep %.6f %.6f", (31 + step) / 10.0, ip1db);
            end
        end

        $display("s21_6g_model_db = %.6f", s21_6g);
        $display("nf_6g_model_db = %.6f", nf_6g);
        $display("ip1db_model_dbm = %.6f", ip1db_6g);
        $display("wake_model_ns = %.6f", wake_ns_measured);
        $display("gain_p1db_plus10_model_db = %.6f", gain_plus10);
        $display("checks_passed = %0d", checks_passed);
        $finish;
    end

endmodule
