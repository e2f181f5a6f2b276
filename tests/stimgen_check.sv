// Stimulus generator spot check
`timescale 1ns/1ps

module stimgen_check;

    localparam int CLOCKS = 4096;
    localparam int DELAY  = 7;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_en = 1'b0;
    logic [2:0] level = 3'd0;
    logic       fsel = 1'b0;
    logic [3:0] delay = 4'd0;
    logic       stim_a, stim_b;

    int   failures = 0;
    int   bits_a [CLOCKS];
    int   bits_b [CLOCKS];

    stimgen dut (.*);

    always #195.3125 clk = !clk;

    // Record both outputs once a clock, just before the launching edge
    task automatic record(input int count);
        for (int i = 0; i < count; i++) begin
            @(negedge clk);
            bits_a[i] = stim_a ? 1 : -1;
            bits_b[i] = stim_b ? 1 : -1;
        end
    endtask

    // Fit offset, sine and cosine over one period starting at first
    task automatic fit(input int first, input int period, output real amplitude, output real mean);
        real s, c, m;
        s = 0.0;
        c = 0.0;
        m = 0.0;
        for (int i = 0; i < period; i++) begin
            s += bits_a[first + i] * $sin(2.0 * 3.14159265358979 * i / period);
            c += bits_a[first + i] * $cos(2.0 * 3.14159265358979 * i / period);
            m += bits_a[first + i];
        end
        amplitude = 2.0 * $sqrt(s * s + c * c) / period;
        mean = m / period;
    endtask

    // Compare with a bound and count a miss
    task automatic expect_near(input string name, input real value, input real target, input real tolerance);
        $display("stimgen_check: %s = %.5f (target %.5f, tolerance %.5f)", name, value, target, tolerance);
        if (value > target + tolerance || value < target - tolerance) begin
            failures++;
            $display("stimgen_check: FAIL %s", name);
        end
    endtask

    initial begin
        real amplitude, mean, total;
        int  wrong;

        // Release reset with a -6 dBFS tone at fs/256
        level = 3'd2;
        fsel = 1'b1;
        delay = 4'(DELAY);
        test_en = 1'b1;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        $display("stimgen_check: %0d clocks at level 2, fsel 1, delay %0d", CLOCKS, DELAY);
        record(CLOCKS);

        // Mean over whole periods after the first
        total = 0.0;
        for (int i = 256; i < CLOCKS; i++) total += bits_a[i];
        expect_near("mean_tone", total / (CLOCKS - 256), 0.0, 0.002);

        // One-period fit of the last whole period
        fit(CLOCKS - 256, 256, amplitude, mean);
        expect_near("amplitude_fs256", amplitude, 0.5, 0.005);

        // Delayed copy
        wrong = 0;
        for (int i = DELAY + 16; i < CLOCKS; i++) if (bits_b[i] != bits_a[i - DELAY]) wrong++;
        $display("stimgen_check: stim_b mismatches = %0d", wrong);
        if (wrong != 0) failures++;

        // Lower tone at -3 dBFS, set without a reset
        $display("stimgen_check: level 1, fsel 0 without reset");
        level = 3'd1;
        fsel = 1'b0;
        record(3072);
        fit(2048, 1024, amplitude, mean);
        expect_near("amplitude_fs1024", amplitude, 0.70795, 0.007);
        expect_near("mean_fs1024", mean, 0.0, 0.002);

        // Idle code
        $display("stimgen_check: idle code");
        level = 3'd0;
        record(1056);
        fit(32, 1024, amplitude, mean);
        expect_near("mean_idle", mean, 0.0, 0.0);
        expect_near("amplitude_idle", amplitude, 0.0, 0.001);

        $display("stimgen_check: failures = %0d", failures);
        $finish;
    end

endmodule
