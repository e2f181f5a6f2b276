// Kowsig real-number model
`timescale 1ns/1ps

module kowsig_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic [2:0] level,
    input  logic       fsel,
    input  logic [3:0] delay,
    input  logic [5:0] trim,
    output logic       bs
);

    // Parameters, ideal loop by default
    real vin_dc_v            = 0.0;
    real tone_amplitude_v    = 0.0;
    real tone_frequency_hz   = 0.0;
    real offset_mv           = 0.0;
    real trim_step_up_mv     = 0.5;
    real trim_step_down_mv   = 0.5;
    real noise_seed          = 1.0;
    real noise_on            = 0.0;
    real vref_v              = 1.0;
    real clock_hz            = 2.56e6;
    real integ1_gain         = 0.5;
    real integ2_gain         = 0.5;
    real integ2_dac_gain     = 0.5;
    real ota1_gain_0_db      = 200.0;
    real ota1_gain_04_db     = 200.0;
    real ota1_gain_08_db     = 200.0;
    real ota2_gain_0_db      = 200.0;
    real ota2_gain_04_db     = 200.0;
    real ota2_gain_08_db     = 200.0;
    real integ1_tau_ns       = 0.0;
    real integ1_slew_v_us    = 0.0;
    real integ2_tau_ns       = 0.0;
    real integ2_slew_v_us    = 0.0;
    real phase2_ns           = 185.0;
    real comparator_offset_mv = 0.0;
    real noise_ph1_uv        = 0.0;
    real noise_ph2_uv        = 0.0;
    real start_v1_v          = 0.0;
    real start_v2_v          = 0.0;
    real start_bit           = 0.0;

    // Loop state, differential volts
    real v1, v2;
    logic y;
    longint unsigned rng;
    longint clocks;

    // Trace and forced-bit files
    integer trace_file;
    integer drive_file;

    // Set one named parameter, or stop on an unknown name
    function automatic void set_parameter(input string name, input real value);
        case (name)
            "vin_dc_v":             vin_dc_v = value;
            "tone_amplitude_v":     tone_amplitude_v = value;
            "tone_frequency_hz":    tone_frequency_hz = value;
            "offset_mv":            offset_mv = value;
            "trim_step_up_mv":      trim_step_up_mv = value;
            "trim_step_down_mv":    trim_step_down_mv = value;
            "noise_seed":           noise_seed = value;
            "noise_on":             noise_on = value;
            "vref_v":               vref_v = value;
            "clock_hz":             clock_hz = value;
            "integ1_gain":          integ1_gain = value;
            "integ2_gain":          integ2_gain = value;
            "integ2_dac_gain":      integ2_dac_gain = value;
            "ota1_gain_0_db":       ota1_gain_0_db = value;
            "ota1_gain_04_db":      ota1_gain_04_db = value;
            "ota1_gain_08_db":      ota1_gain_08_db = value;
            "ota2_gain_0_db":       ota2_gain_0_db = value;
            "ota2_gain_04_db":      ota2_gain_04_db = value;
            "ota2_gain_08_db":      ota2_gain_08_db = value;
            "integ1_tau_ns":        integ1_tau_ns = value;
            "integ1_slew_v_us":     integ1_slew_v_us = value;
            "integ2_tau_ns":        integ2_tau_ns = value;
            "integ2_slew_v_us":     integ2_slew_v_us = value;
            "phase2_ns":            phase2_ns = value;
            "comparator_offset_mv": comparator_offset_mv = value;
            "noise_ph1_uv":         noise_ph1_uv = value;
            "noise_ph2_uv":         noise_ph2_uv = value;
            "start_v1_v":           start_v1_v = value;
            "start_v2_v":           start_v2_v = value;
            "start_bit":            start_bit = value;
            default: $fatal(1, "kowsig_model: unknown parameter '%s'", name);
        endcase
    endfunction

    // Split a line into its words
    function automatic int words(input string line, output string first, output string second, output string third);
        int count = 0;
        int start = -1;
        string word;
        first = "";
        second = "";
        third = "";
        for (int i = 0; i <= line.len(); i++) begin
            byte c = (i < line.len()) ? line.getc(i) : 8'h20;
            if (c == "#") c = 8'h00;
            if (c == 8'h20 || c == 8'h09 || c == 8'h0a || c == 8'h0d || c == 8'h00) begin
                if (start >= 0) begin
                    word = line.substr(start, i - 1);
                    if (count == 0) first = word;
                    else if (count == 1) second = word;
                    else third = word;
                    count++;
                    start = -1;
                end
                if (c == 8'h00) break;
            end else if (start < 0) begin
                start = i;
            end
        end
        return count;
    endfunction

    // Check that a word is a plain decimal number
    function automatic bit is_number(input string word);
        int digits = 0;
        for (int i = 0; i < word.len(); i++) begin
            byte c = word.getc(i);
            if (c >= "0" && c <= "9") digits++;
            else if (!(c == "-" || c == "+" || c == "." || c == "e" || c == "E")) return 0;
        end
        return digits > 0;
    endfunction

    // Read the parameter file named by +params
    task automatic read_parameters();
        string path, line, name, value, extra;
        integer handle;
        int count;
        int number = 0;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "kowsig_model: no +params=FILE");
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "kowsig_model: cannot read %s", path);
        while ($fgets(line, handle) > 0) begin
            number++;
            count = words(line, name, value, extra);
            if (count == 0) continue;
            if (count != 2 || !is_number(value))
                $fatal(1, "kowsig_model: line %0d of %s is not 'name value'", number, path);
            set_parameter(name, value.atoreal());
        end
        $fclose(handle);
    endtask

    // Draw a normal sample from a seeded xorshift generator
    function automatic real uniform();
        rng = rng ^ (rng << 13);
        rng = rng ^ (rng >> 7);
        rng = rng ^ (rng << 17);
        return (real'(rng >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real normal();
        real a = uniform();
        real b = uniform();
        return $sqrt(-2.0 * $ln(a)) * $cos(6.283185307179586 * b);
    endfunction

    // Open-loop OTA gain at a differential output, from the gain at 0, 0.4 and 0.8 V a side
    function automatic real ota_gain(input real output_v, input real g0, input real g04, input real g08);
        real side = (output_v < 0.0 ? -output_v : output_v) / 2.0;
        real db;
        if (side <= 0.4) db = g0 + (g04 - g0) * side / 0.4;
        else db = g04 + (g08 - g04) * (side - 0.4) / 0.4;
        return 10.0 ** (db / 20.0);
    endfunction

    // One integrating phase of a finite-gain SC integrator

    // Charge at the summing node, which sits at -vout/A: the new output solves
    // vout = old + a*drive - (1 + a)*vout/A(vout) + old/A(old), so the leak is
    // about a/A a clock. Two fixed-point passes settle A at the new swing.
    function automatic real integrate(input real old, input real drive, input real a,
                                      input real g0, input real g04, input real g08);
        real gain_old = ota_gain(old, g0, g04, g08);
        real target = old + a * drive;
        for (int pass = 0; pass < 2; pass++) begin
            real gain_new = ota_gain(target, g0, g04, g08);
            target = (old * (1.0 + 1.0 / gain_old) + a * drive) / (1.0 + (1.0 + a) / gain_new);
        end
        return target;
    endfunction

    // Incomplete settling, slewing first where the step asks more than the slew rate
    function automatic real settle(input real old, input real target, input real tau_ns, input real slew_v_us);
        real step = target - old;
        real size = step < 0.0 ? -step : step;
        real sign = step < 0.0 ? -1.0 : 1.0;
        real linear_limit, slewing_ns;
        if (tau_ns <= 0.0) return target;
        if (slew_v_us <= 0.0) return target - step * $exp(-phase2_ns / tau_ns);
        linear_limit = slew_v_us * 1e-3 * tau_ns;
        if (size <= linear_limit) return target - step * $exp(-phase2_ns / tau_ns);
        slewing_ns = (size - linear_limit) / (slew_v_us * 1e-3);
        if (slewing_ns >= phase2_ns) return old + sign * slew_v_us * 1e-3 * phase2_ns;
        return target - sign * linear_limit * $exp(-(phase2_ns - slewing_ns) / tau_ns);
    endfunction

    // Input-referred trim shift, sign and magnitude
    function automatic real trim_v(input logic [5:0] code);
        real magnitude = real'(code[4:0]);
        return (code[5] ? -magnitude * trim_step_down_mv : magnitude * trim_step_up_mv) * 1e-3;
    endfunction

    // Stimulus generator in the test-mode path
    logic stim_a, stim_b;
    stimgen generator (
        .clk(clk), .rst_n(rst_n), .test_en(test_en), .level(level), .fsel(fsel), .delay(delay),
        .stim_a(stim_a), .stim_b(stim_b)
    );

    // Read parameters and open the optional files
    initial begin
        string path;
        read_parameters();
        rng = 64'h9e3779b97f4a7c15 ^ longint'(noise_seed);
        if (rng == 0) rng = 1;
        for (int i = 0; i < 8; i++) void'(uniform());
        v1 = start_v1_v;
        v2 = start_v2_v;
        y = start_bit > 0.5;
        bs = y;
        clocks = 0;
        trace_file = 0;
        drive_file = 0;
        if ($value$plusargs("trace=%s", path)) begin
            trace_file = $fopen(path, "w");
            if (trace_file == 0) $fatal(1, "kowsig_model: cannot write %s", path);
        end
        if ($value$plusargs("drive=%s", path)) begin
            drive_file = $fopen(path, "r");
            if (drive_file == 0) $fatal(1, "kowsig_model: cannot read %s", path);
        end
    end

    // One modulator clock: PH1 samples, PH2 integrates, the strobe decides

    // The rising edge of clk ends PH2. stim_a and stim_b are read before the
    // generator's own update at this edge, because they were launched at the
    // previous rising edge and sampled at the falling edge between.
    always @(posedge clk) begin
        real input_v, feedback, noise, v1_new, v2_new, t;
        integer forced, got;
        t = real'(clocks) / clock_hz;

        // equivalent input of the sampling phase
        if (test_en)
            input_v = ((stim_a ? 1.0 : -1.0) + (stim_b ? 1.0 : -1.0)) / 2.0 * vref_v;
        else
            input_v = vin_dc_v + tone_amplitude_v * $sin(6.283185307179586 * tone_frequency_hz * t);
        noise = 0.0;
        if (noise_on > 0.5)
            noise = (noise_ph1_uv * normal() + noise_ph2_uv * normal()) * 1e-6;
        input_v = input_v + offset_mv * 1e-3 + trim_v(trim) + noise;

        // DAC level held from the last strobe, or the forced bit
        if (drive_file != 0) begin
            got = $fscanf(drive_file, "%d", forced);
            if (got != 1) $fatal(1, "kowsig_model: forced bits ran out after %0d clocks", clocks);
            y = forced != 0;
        end
        feedback = y ? vref_v : -vref_v;

        // integrate, integrator 2 taking integrator 1's held output
        v1_new = integrate(v1, input_v - feedback, integ1_gain, ota1_gain_0_db, ota1_gain_04_db, ota1_gain_08_db);
        v1_new = settle(v1, v1_new, integ1_tau_ns, integ1_slew_v_us);
        v2_new = integrate(v2, v1 * integ2_gain / integ2_dac_gain - feedback, integ2_dac_gain,
                           ota2_gain_0_db, ota2_gain_04_db, ota2_gain_08_db);
        v2_new = settle(v2, v2_new, integ2_tau_ns, integ2_slew_v_us);
        v1 = v1_new;
        v2 = v2_new;

        // strobe at the end of PH2, held for the next PH2
        y = (v2 + comparator_offset_mv * 1e-3) > 0.0;
        bs <= y;
        clocks = clocks + 1;
        if (trace_file != 0) $fwrite(trace_file, "%0d %0d %.9f %.9f %0d %0d\n", clocks, y, v1, v2, stim_a, stim_b);
    end

    final begin
        if (trace_file != 0) $fclose(trace_file);
        if (drive_file != 0) $fclose(drive_file);
    end

endmodule
