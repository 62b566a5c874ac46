`timescale 1ns / 1ps
`default_nettype none
// pasco_mash: third-order MASH 1-1-1 delta-sigma modulator, 16-bit accumulators.
//
// Input x (0 .. 2^16-1) is the fine fractional word F[15:0]; output y (-3 .. +4, signed)
// is the number of extra eighths of a VCO period that the divider adds in one reference
// cycle, with mean x / 2^16.
//
// Each stage k is an accumulator of 16 bits with register a_k. At each rising clock edge
// (cycle index t) the stages are chained combinationally, the sum of each stage feeding
// the next in the same cycle, as in the standard MASH 1-1-1 (the error-cancelling
// form):
//     {c1[t], s1[t]} = a1 + x        s1 is the first stage's error
//     {c2[t], s2[t]} = a2 + s1[t]    s2 is the second stage's error
//     {c3[t], s3[t]} = a3 + s2[t]
//     a1 <= s1[t];  a2 <= s2[t];  a3 <= s3[t]
// and the carries are recombined with one-cycle delays (primes) so that the first two
// stages' quantisation errors cancel:
//     y[t] = c1[t] + (c2[t] - c2[t-1]) + (c3[t] - 2*c3[t-1] + c3[t-2])
// In z terms, with Q = 2^16: Q*Y = X - (1 - z^-1)^3 * S3, so the error is the third
// stage's residue, third-order shaped. c1 is 0..1, the second term -1..+1 and the third
// -2..+2, so y spans -3..+4.
//
// Sequence length. From an all-zero state an input with few low-order bits set cycles
// through few states: x = 32768 repeats every 4 cycles, 16384 every 8, 40000 every 2048,
// and the short cycle puts strong spurs in the divider's phase. The first accumulator is
// therefore reset to 1, an odd value (the usual remedy for a MASH of this kind): from it
// the state settles within a few cycles onto a cycle of 2^17 states for every input tried
// (tests/logic/test_mash.cpp measures it for 20 inputs, from 0 and 1 to 65535), and the
// mean over that cycle is still x / 2^16 exactly. The cost is a one-off offset of one
// part in 2^16 of an eighth in the first stage's phase, and a zero-mean output at x = 0
// (with the seed, x = 0 still makes the later stages carry): integer mode holds the
// modulator cleared (clr) for an output of exactly zero.
//
// The output is registered: y takes y[t] at edge t, so it changes just after each edge.
// Active-low asynchronous reset, and the synchronous clear clr (held high: the modulator
// stays in that state, y = 0), put every register in its start state: a1 = 1, every other
// accumulator, carry delay and y at 0.
module pasco_mash (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              clr,
    input  logic [15:0]       x,
    output logic signed [3:0] y
);
    localparam logic [15:0] A1_SEED = 16'd1;  // odd: the long cycle (see above)

    logic [15:0] a1, a2, a3;         // accumulator registers
    logic        c2_d, c3_d, c3_dd;  // delayed carries: c2[t-1], c3[t-1], c3[t-2]

    logic [15:0] s1, s2, s3;
    logic        c1, c2, c3;
    logic signed [3:0] y_next;

    always_comb begin
        {c1, s1} = {1'b0, a1} + {1'b0, x};
        {c2, s2} = {1'b0, a2} + {1'b0, s1};
        {c3, s3} = {1'b0, a3} + {1'b0, s2};
        y_next = $signed({3'b000, c1})
               + $signed({3'b000, c2}) - $signed({3'b000, c2_d})
               + $signed({3'b000, c3}) - $signed({2'b00, c3_d, 1'b0}) + $signed({3'b000, c3_dd});
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            a1    <= A1_SEED;
            a2    <= '0;
            a3    <= '0;
            c2_d  <= 1'b0;
            c3_d  <= 1'b0;
            c3_dd <= 1'b0;
            y     <= '0;
        end else if (clr) begin
            a1    <= A1_SEED;
            a2    <= '0;
            a3    <= '0;
            c2_d  <= 1'b0;
            c3_d  <= 1'b0;
            c3_dd <= 1'b0;
            y     <= '0;
        end else begin
            a1    <= s1;
            a2    <= s2;
            a3    <= s3;
            c2_d  <= c2;
            c3_d  <= c3;
            c3_dd <= c3_d;
            y     <= y_next;
        end
    end
endmodule
`default_nettype wire
