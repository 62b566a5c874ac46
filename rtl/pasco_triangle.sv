`timescale 1ns / 1ps
`default_nettype none
// pasco_triangle: the down-spread triangle on the combined ratio word {M, F}, ref domain.
//
// Output w_o = w - v, with v a triangle from 0 (N_F at the programmed word w) to A (the
// bottom, w - A) and back, where the depth is
//     A = floor(w * d / 2^16),    d = DEPTH (pasco_regs), in units of 2^-16 of N_F
// so that A <= w * 0.5 % for every d that the registers pass (d <= 327: 0.499 %). The
// triangle works on the whole 23-bit word, so with M = 10 the spread crosses into M = 9
// (N_F from 10.0 down to 9.95 takes M = 9 with F near its top).
//
// Period. v steps at each tick, one reference cycle in 8 (the core's prescaler; the fb
// domain's crossing takes a new word at most once every 8 cycles, rtl/pasco_wordsync.sv):
// 500 steps down and 500 up, 8000 reference cycles exactly (31.25 kHz at 250 MHz). Each
// step adds (or takes) q = A div 500, and one more when a remainder accumulator r, which
// gains A mod 500 a step, passes 500 (a Bresenham line): after 500 steps v = 500 q +
// (A mod 500) = A exactly and r is 0 again, so the bottom is A exactly, v never passes it,
// and the way up retraces the same steps back to 0 exactly. q and A mod 500 come from a
// 16-cycle restoring division when the triangle starts.
//
// Control. While run is low w_o = w, from the cycle in which run falls (w_o is gated by run
// itself, not by the state that the next edge clears: pasco_core's crossing may take the word
// in that very cycle, at a tick, and then hold it through a whole search), and the triangle
// waits at its top (v = 0 from the next edge). When run rises, or w or d changes while it
// runs, the triangle restarts from its top: w_o = w for the division's 16 cycles and until the
// next tick, which is step 0 of the period; the first step, at the tick after it, is A div 500
// (A mod 500 < 500: no carry yet). The cycle in which w or d changes still gives the old word
// less the old v, a valid word.
// Hold. While run and hold are both high (pasco_core: the sequencer waits for the loop to
// relock after a loss of lock) the triangle stands still: no step, no restart, w_o the word
// where it was, so that a loss of lock does not move the ratio by up to the whole depth in
// one cycle. When hold falls with run still high (the loop relocked) it goes on from there,
// in the same direction, with the same steps (a change of w or d made meanwhile then
// restarts it from its top); when run falls (a new search: run and hold fall on one edge) w_o
// is w in that cycle already, and the triangle returns to its top.
// STEPS (the steps a half period) is at most 511 (the widths of rem_q, r_q and step_q).
module pasco_triangle #(
    parameter int STEPS = 500       // steps a half period: 2 * 8 * STEPS cycles a period
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        hold,       // stand still (above)
    input  logic        tick,       // one cycle in 8: the steps' times
    input  logic [22:0] w,
    input  logic [8:0]  d,
    output logic [22:0] w_o,
    output logic [15:0] depth_o     // A of the running triangle, for the tests
);

    // A = floor(w * d / 2^16): at most 7340032 * 511 / 65536 = 57232, 16 bits
    /* verilator lint_off UNUSEDSIGNAL */
    logic [31:0] prod;              // its low 16 bits are the fraction dropped
    /* verilator lint_on UNUSEDSIGNAL */
    logic [15:0] a_full;
    assign prod   = 32'(w) * 32'(d);
    assign a_full = prod[31:16];

    typedef enum logic [1:0] {T_IDLE, T_DIV, T_WAIT, T_RUN} tstate_t;
    tstate_t     st_q;
    logic [22:0] w_q;          // w and d that the running triangle was started with
    logic [8:0]  d_q;
    logic [15:0] a_q;          // A
    logic [8:0]  rem_q;        // division: partial remainder, then A mod 500 (< 500)
    logic [15:0] quo_q;        // division: quotient bits, then q = A div 500 (<= 114)
    logic [3:0]  bit_q;        // division step, 0..15
    logic [9:0]  step_q;       // 0..999: 0..499 down (v grows), 500..999 up
    logic [15:0] v_q;
    logic [8:0]  r_q;          // Bresenham remainder, 0..499

    logic        restart;
    logic [9:0]  rem_shift;
    logic [9:0]  r_sum;
    logic        carry;
    logic [15:0] dv;

    assign restart   = run && !hold && ((st_q == T_IDLE) || (w != w_q) || (d != d_q));
    assign rem_shift = {rem_q, a_q[4'd15 - bit_q]};
    assign r_sum     = {1'b0, r_q} + {1'b0, rem_q};
    assign carry     = r_sum >= 10'(STEPS);
    assign dv        = quo_q + {15'd0, carry};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st_q   <= T_IDLE;
            w_q    <= '0;
            d_q    <= '0;
            a_q    <= '0;
            rem_q  <= '0;
            quo_q  <= '0;
            bit_q  <= '0;
            step_q <= '0;
            v_q    <= '0;
            r_q    <= '0;
        end else if (!run) begin
            st_q   <= T_IDLE;
            v_q    <= '0;
            r_q    <= '0;
            step_q <= '0;
        end else if (hold) begin
            // stand still: every register keeps its value
        end else if (restart) begin
            st_q   <= T_DIV;
            w_q    <= w;
            d_q    <= d;
            a_q    <= a_full;
            rem_q  <= '0;
            quo_q  <= '0;
            bit_q  <= '0;
            v_q    <= '0;
            r_q    <= '0;
            step_q <= '0;
        end else begin
            case (st_q)
                T_DIV: begin
                    // restoring division of A by STEPS, one quotient bit a cycle, MSB first
                    if (rem_shift >= 10'(STEPS)) begin
                        rem_q <= 9'(rem_shift - 10'(STEPS));
                        quo_q <= {quo_q[14:0], 1'b1};
                    end else begin
                        rem_q <= rem_shift[8:0];
                        quo_q <= {quo_q[14:0], 1'b0};
                    end
                    bit_q <= bit_q + 4'd1;
                    if (bit_q == 4'd15) st_q <= T_WAIT;
                end
                T_WAIT: if (tick) st_q <= T_RUN;
                T_RUN: begin
                    if (tick) begin
                        r_q <= carry ? 9'(r_sum - 10'(STEPS)) : r_sum[8:0];
                        if (step_q < 10'(STEPS)) v_q <= v_q + dv;
                        else                     v_q <= v_q - dv;
                        step_q <= (step_q == 10'(2 * STEPS - 1)) ? 10'd0 : step_q + 10'd1;
                    end
                end
                default: ;
            endcase
        end
    end

    // run low: w (above); the spread word only while run is high
    assign w_o     = (run && st_q == T_RUN) ? w_q - {7'd0, v_q} : w;
    assign depth_o = a_q;
endmodule
`default_nettype wire
