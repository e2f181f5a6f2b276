// Stimulus generator testbench
`timescale 1ns/1ps

module stimgen_check;

    localparam real PERIOD = 390.625;
    localparam real PI     = 3.14159265358979;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_en = 1'b0;
    logic [2:0] level = 3'd0;
    logic       fsel = 1'b0;
    logic [3:0] delay = 4'd0;
    logic       stim_a, stim_b;

    stimgen dut (.*);

    always #(PERIOD / 2) clk = !clk;

    int failures = 0;
    int reported = 0;

    // Count a miss, printing the first few
    function automatic void miss(input string text);
        failures++;
        if (reported < 20) begin
            $display("stimgen_check: FAIL %s", text);
            reported++;
        end
    endfunction

    // Reference tones, built from the sine itself

    // The resonator runs in units of 2^-19 and the modulator in 2^-16 of full scale
    localparam longint RESONATOR_ONE = 64'd524288;
    localparam longint MODULATOR_ONE = 64'd65536;

    longint tone [2][8][1024];
    int     tone_length [2];

    // Divide and round half up, whatever the sign
    function automatic longint round_div(input longint value, input longint divisor);
        longint shifted, quotient;
        shifted  = value + divisor / 2;
        quotient = shifted / divisor;
        if (shifted < 0 && quotient * divisor != shifted) quotient -= 1;
        return quotient;
    endfunction

    function automatic longint nearest(input real value);
        return longint'($floor(value + 0.5));
    endfunction

    // Run the two-integrator recursion over one period of each tone and level
    task automatic build_tones();
        for (int f = 0; f < 2; f++) begin
            int     length;
            longint k, c, s;
            length = f ? 256 : 1024;
            tone_length[f] = length;
            k = nearest(2.0 * $sin(PI / length) * RESONATOR_ONE);
            for (int code = 0; code < 8; code++) begin
                c = (code == 0) ? 0 : nearest($pow(10.0, -3.0 * code / 20.0) * $cos(PI / length) * RESONATOR_ONE);
                s = 0;
                for (int n = 0; n < length; n++) begin
                    tone[f][code][n] = (code == 0) ? 0 : round_div(s, RESONATOR_ONE / MODULATOR_ONE);
                    c = c - round_div(s * k, RESONATOR_ONE);
                    s = s + round_div(c * k, RESONATOR_ONE);
                end
            end
        end
    endtask

    // Reference modulator and delay line

    longint ref_e1, ref_e2, ref_w1, ref_w2;
    logic   [2:0] ref_level;
    logic         ref_fsel;
    int           ref_clock;
    logic   [15:0] ref_history;
    logic          expect_a, expect_b;

    function automatic void clear_modulator();
        ref_e1 = 0;
        ref_e2 = 0;
        ref_w1 = 0;
        ref_w2 = 0;
    endfunction

    // Error feedback with NTF (1 - (2 - 2^-12) z^-1 + z^-2) / (1 - 1.25 z^-1 + 0.5 z^-2)
    function automatic logic modulate(input longint u);
        longint w, y, e;
        logic   decision;
        w = -round_div(3 * ref_e1, 4) + round_div(ref_e1, 4096) + round_div(ref_e2, 2)
            + ref_w1 + round_div(ref_w1, 4) - round_div(ref_w2, 2);
        y = u + w;
        decision = (y >= 0);
        e = (decision ? MODULATOR_ONE : -MODULATOR_ONE) - y;
        ref_e2 = ref_e1;
        ref_e1 = e;
        ref_w2 = ref_w1;
        ref_w1 = w;
        return decision;
    endfunction

    function automatic void reset_reference();
        clear_modulator();
        ref_level   = 3'd0;
        ref_fsel    = 1'b0;
        ref_clock   = 0;
        ref_history = '0;
        expect_a    = 1'b0;
        expect_b    = 1'b0;
    endfunction

    // Advance the reference by one rising edge with the pins as they are
    function automatic void step_reference();
        logic changed;
        logic a;
        changed   = (level != ref_level) || (fsel != ref_fsel);
        ref_level = level;
        ref_fsel  = fsel;
        if (!test_en || changed) begin
            a = 1'b0;
            ref_clock = 0;
            clear_modulator();
        end else begin
            a = modulate(tone[ref_fsel][ref_level][ref_clock % tone_length[ref_fsel]]);

            // clear with the tone restart, and every 256 clocks when idle
            if (ref_clock % tone_length[ref_fsel] == tone_length[ref_fsel] - 1) clear_modulator();
            if (ref_level == 3'd0 && ref_clock % 256 == 255) clear_modulator();
            ref_clock++;
        end
        if (!test_en) ref_history = '0;
        else ref_history = {ref_history[14:0], a};
        expect_a = a;
        expect_b = ref_history[delay];
    endfunction

    // Compare at every rising edge

    logic reference_on = 1'b0;
    int   compared = 0;
    always @(posedge clk) if (rst_n && reference_on) begin
        step_reference();
        #(PERIOD / 4);
        compared++;
        if (stim_a !== expect_a || stim_b !== expect_b)
            miss($sformatf("clock %0d: stim_a %b stim_b %b, reference %b %b (level %0d fsel %0d delay %0d)",
                           compared, stim_a, stim_b, expect_a, expect_b, level, fsel, delay));
    end

    // Outputs may change only with a rising clock edge or a reset

    realtime last_rise = -1.0;
    always @(posedge clk) last_rise = $realtime;
    always @(stim_a or stim_b) if (rst_n && $realtime > 0 && $realtime != last_rise)
        miss($sformatf("output changed at %.3f ns, not on a rising edge", $realtime));

    // Record the outputs seen at each sampling edge

    int bits_a [$];
    int bits_b [$];
    always @(negedge clk) if (rst_n) begin
        bits_a.push_back(stim_a ? 1 : -1);
        bits_b.push_back(stim_b ? 1 : -1);
    end

    // Draw from a fixed seed
    int seed = 17;
    function automatic int pick(input int count);
        return $unsigned($random(seed)) % count;
    endfunction

    // Change pins between edges, as the tester does
    task automatic set_pins(input logic enable, input logic [2:0] code, input logic tone_select, input logic [3:0] steps);
        @(negedge clk);
        #1;
        test_en = enable;
        level   = code;
        fsel    = tone_select;
        delay   = steps;
    endtask

    task automatic run(input int clocks);
        bits_a.delete();
        bits_b.delete();
        repeat (clocks) @(negedge clk);
        #1;
    endtask

    // Fit a sine of the given period over the last whole periods
    task automatic fit(input int period, input int periods, output real amplitude, output real mean);
        real s, c, m;
        int  first;
        s = 0.0;
        c = 0.0;
        m = 0.0;
        first = bits_a.size() - period * periods;
        for (int i = 0; i < period * periods; i++) begin
            s += bits_a[first + i] * $sin(2.0 * PI * i / period);
            c += bits_a[first + i] * $cos(2.0 * PI * i / period);
            m += bits_a[first + i];
        end
        amplitude = 2.0 * $sqrt(s * s + c * c) / (period * periods);
        mean = m / (period * periods);
    endtask

    task automatic expect_near(input string name, input real value, input real target, input real tolerance);
        $display("stimgen_check: %s = %.5f (target %.5f, tolerance %.5f)", name, value, target, tolerance);
        if (value > target + tolerance || value < target - tolerance) miss(name);
    endtask

    // Check STIM_B against STIM_A itself, independent of the reference
    task automatic check_delayed(input int steps);
        int wrong;
        wrong = 0;
        for (int i = steps; i < bits_a.size(); i++) if (bits_b[i] != bits_a[i - steps]) wrong++;
        if (wrong != 0) miss($sformatf("delay %0d: %0d bits of stim_b are not stim_a delayed", steps, wrong));
    endtask

    // Check that STIM_A repeats once a tone period over the last three periods
    task automatic check_periodic(input int length);
        int wrong;
        wrong = 0;
        for (int i = bits_a.size() - 3 * length; i < bits_a.size(); i++) if (bits_a[i] != bits_a[i - length]) wrong++;
        if (wrong != 0) miss($sformatf("%0d bits of stim_a differ from one tone period before", wrong));
    endtask

    initial begin
        real amplitude, mean;
        int  sum, length;

        $display("stimgen_check: building reference tones");
        build_tones();
        reset_reference();

        // Release reset into a -6 dBFS low tone
        level   = 3'd2;
        fsel    = 1'b0;
        delay   = 4'd7;
        test_en = 1'b1;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        reference_on = 1'b1;
        run(4200);
        fit(1024, 4, amplitude, mean);
        expect_near("amplitude_after_reset", amplitude, 0.50119, 0.003);

        // Step through every level of both tones without a reset
        for (int f = 0; f < 2; f++) begin
            length = f ? 256 : 1024;
            for (int code = 1; code < 8; code++) begin
                $display("stimgen_check: level %0d, fsel %0d", code, f);
                set_pins(1'b1, 3'(code), 1'(f), 4'(3 + code));
                run(length * 5);
                fit(length, 4, amplitude, mean);
                expect_near($sformatf("amplitude_%0d_%0d", f, code), amplitude, $pow(10.0, -3.0 * code / 20.0), 0.003);
                expect_near($sformatf("mean_%0d_%0d", f, code), mean, 0.0, 0.003);
                check_delayed(3 + code);
                check_periodic(length);
            end
        end

        // Idle pattern from each tone, every 256-clock block summing to zero
        for (int f = 0; f < 2; f++) begin
            $display("stimgen_check: idle after fsel %0d", f);
            set_pins(1'b1, 3'd4, 1'(f), 4'd7);
            run(700);
            set_pins(1'b1, 3'd0, 1'(f), 4'd7);
            run(2049);
            for (int block = 0; block < 8; block++) begin
                sum = 0;
                for (int i = 1 + 256 * block; i < 257 + 256 * block; i++) sum += bits_a[i];
                if (sum != 0) miss($sformatf("idle block %0d after fsel %0d sums to %0d", block, f, sum));
            end
            fit(256, 8, amplitude, mean);
            expect_near($sformatf("idle_mean_%0d", f), mean, 0.0, 0.0);
        end

        // Every delay, changed while a tone runs
        $display("stimgen_check: every delay");
        set_pins(1'b1, 3'd3, 1'b1, 4'd0);
        for (int steps = 0; steps < 16; steps++) begin
            set_pins(1'b1, 3'd3, 1'b1, 4'(steps));
            run(300);
            check_delayed(steps);
        end
        for (int steps = 15; steps >= 0; steps -= 3) begin
            set_pins(1'b1, 3'd1, 1'b0, 4'(steps));
            run(97);
            check_delayed(steps);
        end

        // Disable and enable again
        $display("stimgen_check: test_en low and high");
        set_pins(1'b0, 3'd2, 1'b0, 4'd7);
        run(40);
        foreach (bits_a[i]) if (bits_a[i] != -1 || bits_b[i] != -1) begin
            miss("outputs not low while disabled");
            break;
        end
        set_pins(1'b1, 3'd2, 1'b0, 4'd7);
        run(1100);

        // Random level, tone, idle and delay changes, some a clock apart
        $display("stimgen_check: random changes");
        for (int change = 0; change < 120; change++) begin
            set_pins(pick(16) != 0, 3'(pick(8)), 1'(pick(2)), 4'(pick(16)));
            run((pick(4) == 0) ? 1 + pick(3) : 20 + pick(400));
        end

        // Reset in the middle of a tone
        $display("stimgen_check: reset during a tone");
        set_pins(1'b1, 3'd1, 1'b1, 4'd5);
        run(333);
        #(PERIOD / 8);
        rst_n = 1'b0;
        #1;
        if (stim_a !== 1'b0 || stim_b !== 1'b0) miss("outputs not low in reset");
        reset_reference();
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        run(1500);
        check_delayed(5);

        $display("stimgen_check: %0d clocks compared with the reference", compared);
        if (compared < 50000) miss("too few clocks compared");
        $display("stimgen_check: failures = %0d", failures);
        $finish;
    end

endmodule
