`timescale 1ns / 1ps
`default_nettype none
// pasco_divctl: the divider's pair (n, sel) for each reference cycle, in the fb domain.
//
// The ratio word w = {M, F} (23 bits: M = w[22:19], F = w[18:0]) gives N_F = w / 2^19.
// First the word is clamped to the specification's span of N_F, 9.95 to 14:
//     wc = min(max(w, W_MIN), W_MAX),  W_MIN = ceil(9.95 * 2^19) = 5216666, W_MAX = 14 * 2^19
// so that no word, whatever reaches this block (a register not written yet, a preset pin
// left open), can ask the counter for a count outside its range. The register block flags
// a word outside the span and keeps it from coming here; the clamp is the last guard.
//
// Each cycle the divider must span K eighths of a VCO period,
//     K = wc[22:16] + y = 8*M + Fi + y,
// with Fi = F[18:16] the integer eighths of the fractional word and y (-3..+4) the MASH
// output for the fine fraction x = wc[15:0] (output x_o, to pasco_mash); in integer mode
// (int_mode high) y is taken as 0, so that the division that first takes the integer mode
// also takes the word that came with it (they cross as one word, pasco_core), whatever the
// MASH's register held before its clear reached it. At each rising
// edge of clk (the divider output fb):
//     sel <= (sel + K) mod 8
//     n   <= floor(K / 8)
// so that the next division lasts n*Tvco + ((sel' - sel) mod 8)*Tvco/8 = K*Tvco/8.
// Both outputs are registered and change just after the edge; the counter and the phase
// mux take them at the following fb edge (see the architecture's section on fractional
// division by multiphase switching).
//
// Ranges. wc[22:16] = floor(8 * N_F) spans 79 (N_F = 9.95) to 112 (N_F = 14), and y spans
// -3..+4 whatever the words before, so K spans 76..116 (the instantaneous modulus K/8,
// 9.5 to 14.5) and n spans 9..14, inside the counter's 8..15 (spice/pasco_counter.sp). At
// the top, wc = W_MAX has x = 0 and K reaches 115 at most; 116 is the bound.
//
// Reset (active-low, asynchronous assertion; the caller releases it synchronously to
// clk): sel = 0, and n = floor(N_F) of the start word w0 (clamped the same way) until the
// first edge after the release (a flag selects it until then), so that the divider
// divides by the integer part from reset. w0 is the word's source before the fb domain's
// own copy is loaded; it is held still while the divider starts (pasco_core).
module pasco_divctl #(
    parameter logic [22:0] W_MIN = 23'd5216666,  // ceil(9.95 * 2^19): N_F = 9.9500008
    parameter logic [22:0] W_MAX = 23'd7340032   // 14 * 2^19
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [22:0]       w,      // running ratio word, fb domain
    input  logic              int_mode, // integer mode, taken with w (y read as 0)
    input  logic [22:0]       w0,     // start word: n before the first edge
    input  logic signed [3:0] y,      // MASH output
    output logic [15:0]       x_o,    // fine fraction of the clamped word, to the MASH
    output logic [3:0]        n,
    output logic [2:0]        sel
);
    logic [22:0]       wc;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [22:0]       w0c;      // only its integer part is read
    logic signed [7:0] k;        // K = wc[22:16] + y, 76 .. 116: bit 7 (the sign) stays 0
    /* verilator lint_on UNUSEDSIGNAL */
    logic [3:0]        n_q;
    logic              started;  // 0 from reset to the first edge: n reads w0

    // Continuous assignments rather than always_comb: Icarus warns about constant
    // part-selects inside always_* processes.
    assign wc  = (w < W_MIN)  ? W_MIN : (w > W_MAX)  ? W_MAX : w;
    assign w0c = (w0 < W_MIN) ? W_MIN : (w0 > W_MAX) ? W_MAX : w0;
    assign x_o = wc[15:0];
    assign k   = $signed({1'b0, wc[22:16]}) + (int_mode ? 8'sd0 : 8'(y));  // y sign-extended

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sel     <= 3'd0;
            n_q     <= 4'd0;
            started <= 1'b0;
        end else begin
            sel     <= sel + k[2:0];
            n_q     <= k[6:3];
            started <= 1'b1;
        end
    end

    assign n = started ? n_q : w0c[22:19];
endmodule
`default_nettype wire
