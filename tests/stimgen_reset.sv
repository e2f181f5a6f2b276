// Stimulus generator reset test
`timescale 1ns/1ps

module stimgen_reset;

    localparam real PERIOD = 390.625;
    localparam int  CLOCKS = 2100;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test_en;
    logic [2:0] level;
    logic       fsel;
    logic [3:0] delay;
    logic       stim_a, stim_b;

    stimgen dut (.*);

    int unknown_outputs = 0;
    int checked = 0;

    // Count every output that is X or Z at a check
    task automatic check(input string where);
        checked++;
        if ((^{stim_a, stim_b}) === 1'bx) begin
            if (unknown_outputs < 10)
                $display("stimgen_reset: unknown output %b%b %s", stim_a, stim_b, where);
            unknown_outputs++;
        end
    endtask

    // Assert reset from power-up with one setting, and run the clock after it
    task automatic power_up(input logic enable, input logic [2:0] code, input logic tone_select, input logic [3:0] steps);
        #1 rst_n = 1'b0;
        test_en = enable;
        level   = code;
        fsel    = tone_select;
        delay   = steps;
        #(PERIOD / 3);
        check($sformatf("in reset, before any clock (level %0d fsel %0d)", code, tone_select));
        repeat (2) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            check("in reset, clocked");
        end
        rst_n = 1'b1;
        for (int i = 0; i < CLOCKS; i++) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 4) check($sformatf("clock %0d after reset (level %0d fsel %0d delay %0d)", i, code, tone_select, steps));
            #(PERIOD / 4) clk = 1'b0;
        end
    endtask

    // Every state register starts unknown, as in a fresh Icarus run, so each
    // setting gets its own run from time zero.
    initial begin
        logic enable;
        logic [2:0] code;
        logic tone_select;
        logic [3:0] steps;
        if (!$value$plusargs("enable=%d", enable)) enable = 1'b1;
        if (!$value$plusargs("level=%d", code)) code = 3'd2;
        if (!$value$plusargs("fsel=%d", tone_select)) tone_select = 1'b0;
        if (!$value$plusargs("delay=%d", steps)) steps = 4'd7;
        $display("stimgen_reset: test_en %0d level %0d fsel %0d delay %0d, %0d clocks after reset", enable, code, tone_select, steps, CLOCKS);
        power_up(enable, code, tone_select, steps);
        $display("stimgen_reset: %0d checks", checked);
        $display("stimgen_reset: unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
