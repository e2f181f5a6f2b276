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

    // Resonator states carry 19 fraction bits, modulator states 16.
    localparam int RF = 19;
    localparam int RW = 21;
    localparam int MF = 16;
    localparam int MW = 20;

    // K = 2 sin(pi/N) in units of 2^-19 for the tones at fs/1024 and fs/256
    localparam logic signed [14:0] K_LOW  = 15'sd3217;
    localparam logic signed [14:0] K_HIGH = 15'sd12868;

    logic signed [RW-1:0] s1, s2;
    logic        [9:0]    count;
    logic        [2:0]    level_q;
    logic                 fsel_q;
    logic signed [MW-1:0] e1, e2, w1, w2;
    logic        [13:0]   line;

    // Initial state A cos(pi/N), with A = -3 dB a level step
    function automatic logic signed [RW-1:0] start_value(input logic [2:0] code, input logic tone);
        case ({tone, code})
            4'b0_001: start_value = 21'sd371166;
            4'b0_010: start_value = 21'sd262765;
            4'b0_011: start_value = 21'sd186024;
            4'b0_100: start_value = 21'sd131695;
            4'b0_101: start_value = 21'sd93233;
            4'b0_110: start_value = 21'sd66004;
            4'b0_111: start_value = 21'sd46727;
            4'b1_001: start_value = 21'sd371140;
            4'b1_010: start_value = 21'sd262747;
            4'b1_011: start_value = 21'sd186010;
            4'b1_100: start_value = 21'sd131685;
            4'b1_101: start_value = 21'sd93226;
            4'b1_110: start_value = 21'sd65999;
            4'b1_111: start_value = 21'sd46724;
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

    // Step the two-integrator resonator, rounding each product
    logic signed [RW+14:0] product1, product2;
    logic signed [RW-1:0]  s1_next, s2_next;
    always_comb begin
        product1 = (fsel_q ? s2 * K_HIGH : s2 * K_LOW) + (RW+15)'(2**(RF-1));
        s1_next  = s1 - RW'(product1 >>> RF);
        product2 = (fsel_q ? s1_next * K_HIGH : s1_next * K_LOW) + (RW+15)'(2**(RF-1));
        s2_next  = s2 + RW'(product2 >>> RF);
    end

    // Shape the error with NTF zeros in band and out-of-band gain 1.45
    // Every shifted term is rounded, because truncation left a DC offset of
    // about 2e-4 of full scale in the output.
    logic signed [RW-1:0]   s2_rounded;
    logic signed [MW+1:0]   e1_x3;
    logic signed [MW-1:0]   u, w, y, e;
    logic                   bit_next, b_next;
    always_comb begin
        s2_rounded = s2 + RW'(2**(RF-MF-1));
        u          = (level_q == 3'd0) ? '0 : MW'(s2_rounded >>> (RF-MF));
        e1_x3      = (MW+2)'(e1) * 3 + 2;
        w          = -MW'(e1_x3 >>> 2) + MW'((e1 + MW'(2048)) >>> 12) + MW'((e2 + MW'(1)) >>> 1)
                     + w1 + MW'((w1 + MW'(2)) >>> 2) - MW'((w2 + MW'(1)) >>> 1);
        y          = u + w;
        bit_next   = (y >= 0);
        e          = (bit_next ? MW'(2**MF) : -MW'(2**MF)) - y;
    end

    // Pick the delayed copy, delay 0 being stim_a itself
    logic [14:0] history;
    assign history = {line, stim_a};
    logic a_next;
    assign a_next  = changed ? 1'b0 : bit_next;
    assign b_next  = (delay == 4'd0) ? a_next : history[delay - 4'd1];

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

            // Clearing the modulator with the tone makes the bitstream periodic,
            // so its shaped error falls on harmonics of the tone.
            if (restart || idle_restart) begin
                e1 <= '0;
                e2 <= '0;
                w1 <= '0;
                w2 <= '0;
            end else begin
                e1 <= e;
                e2 <= e1;
                w1 <= w;
                w2 <= w1;
            end

            // A disabled generator holds both halves low and empties the delay line
            if (!test_en) begin
                stim_a <= 1'b0;
                stim_b <= 1'b0;
                line   <= '0;
            end else begin
                stim_a <= a_next;
                stim_b <= b_next;
                line   <= {line[12:0], stim_a};
            end
        end
    end

endmodule
