// Kowsig stimulus generator
`timescale 1ns/1ps

module stimgen (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic [2:0] level,
    input  logic       fsel,
    input  logic [3:0] delay,
    output logic       stim_a,
    output logic       stim_b
);

    // Resonator states carry 18 fraction bits, modulator states 16.
    localparam int RW = 20;
    localparam int SW = 20;

    // K = 2 sin(pi/1024) in units of 2^-18, four times larger for fs/256
    localparam logic signed [11:0] K = 12'sd1608;

    logic signed [RW-1:0] s1, s2;
    logic        [9:0]    count;
    logic        [2:0]    level_q;
    logic                 fsel_q;
    logic signed [SW-1:0] e1, e2, w1, w2;
    logic        [13:0]   line;

    // Initial state A cos(pi/N) for an amplitude of -3 dB per level step
    function automatic logic signed [RW-1:0] start_value(input logic [2:0] code, input logic tone);
        case ({tone, code})
            4'b0_001: start_value = 20'sd185583;
            4'b0_010: start_value = 20'sd131383;
            4'b0_011: start_value = 20'sd93012;
            4'b0_100: start_value = 20'sd65847;
            4'b0_101: start_value = 20'sd46616;
            4'b0_110: start_value = 20'sd33002;
            4'b0_111: start_value = 20'sd23363;
            4'b1_001: start_value = 20'sd185570;
            4'b1_010: start_value = 20'sd131373;
            4'b1_011: start_value = 20'sd93005;
            4'b1_100: start_value = 20'sd65843;
            4'b1_101: start_value = 20'sd46613;
            4'b1_110: start_value = 20'sd32999;
            4'b1_111: start_value = 20'sd23362;
            default:  start_value = '0;
        endcase
    endfunction

    // Restart the tone on a new setting, on a disabled generator, and once a period
    logic restart, changed, period_end;
    assign changed    = (level != level_q) || (fsel != fsel_q);
    assign period_end = fsel_q ? (count == 10'd255) : (count == 10'd1023);
    assign restart    = !test_en || changed || period_end;

    // Restart the idle pattern every 256 clocks, whose sum is then exactly zero
    logic idle_restart;
    assign idle_restart = (level_q == 3'd0) && (count[7:0] == 8'd255);

    // Step the two-integrator resonator
    logic signed [31:0] product1, product2;
    logic signed [RW-1:0] s1_next, s2_next;
    always_comb begin
        product1 = s2 * K;
        s1_next  = s1 - RW'(fsel_q ? (product1 >>> 16) : (product1 >>> 18));
        product2 = s1_next * K;
        s2_next  = s2 + RW'(fsel_q ? (product2 >>> 16) : (product2 >>> 18));
    end

    // Shape the error with NTF zeros in band and out-of-band gain 1.5
    logic signed [SW-1:0] u, w, y, e;
    logic signed [SW+1:0] e1_x3;
    logic                 bit_next, b_next;
    always_comb begin
        u        = (level_q == 3'd0) ? '0 : SW'(s2 >>> 2);
        e1_x3    = -((SW+2)'(e1) * 3);
        w        = SW'(e1_x3 >>> 2) + (e1 >>> 12) + (e2 >>> 1) + w1 + (w1 >>> 2) - (w2 >>> 1);
        y        = u + w;
        bit_next = (y >= 0);
        e        = (bit_next ? SW'(65536) : -SW'(65536)) - y;
    end

    // Pick the delayed copy, delay 0 being stim_a itself
    logic [14:0] history;
    assign history = {line, stim_a};
    assign b_next  = (delay == 4'd0) ? bit_next : history[delay - 4'd1];

    // Update all state on the rising edge, which ends the integrating phase
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s1      <= '0;
            s2      <= '0;
            count   <= '0;
            level_q <= '0;
            fsel_q  <= 1'b0;
            e1      <= '0;
            e2      <= '0;
            w1      <= '0;
            w2      <= '0;
            line    <= '0;
            stim_a  <= 1'b0;
            stim_b  <= 1'b0;
        end else begin
            level_q <= level;
            fsel_q  <= fsel;
            if (restart) begin
                s1    <= start_value(level, fsel);
                s2    <= '0;
                count <= '0;
            end else begin
                s1    <= s1_next;
                s2    <= s2_next;
                count <= count + 10'd1;
            end
            if (!test_en || changed) begin
                e1     <= '0;
                e2     <= '0;
                w1     <= '0;
                w2     <= '0;
                stim_a <= 1'b0;
                stim_b <= 1'b0;
            end else if (idle_restart) begin
                e1     <= '0;
                e2     <= '0;
                w1     <= '0;
                w2     <= '0;
                stim_a <= bit_next;
                stim_b <= b_next;
            end else begin
                e1     <= e;
                e2     <= e1;
                w1     <= w;
                w2     <= w1;
                stim_a <= bit_next;
                stim_b <= b_next;
            end
            line <= {line[12:0], stim_a};
        end
    end

endmodule
