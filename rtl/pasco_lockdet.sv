`timescale 1ns / 1ps
`default_nettype none
// pasco_lockdet: lock and loss-of-lock detector, ref domain.
//
// Window. The PFD's up and dn are sampled at the reference's falling edge, half a period
// (2 ns) after its rising edge. In lock both are short pulses (the PFD's reset delay, about
// 85 ps at tt: spice/pasco_pfd.sp) that start at the reference's rising edge or at fb's, so both are low at
// the falling edge unless the phase error is more than about T_ref/2 less the reset delay
// (1.9 ns, 6 VCO periods at 3.2 GHz) either way: up still high if the reference leads by
// that much, dn high from an fb edge more than that ahead of the reference's next edge. A
// cycle with both low is "clean". The window is coarse: it tells a loop that tracks from
// one that slips cycles or has not pulled in, which is what the sequencer needs; the
// settling figures come from the benches.
//
// Sampling. up and dn are asynchronous to ref_clk: each is sampled on the falling edge by a
// first flop that may go metastable and settles for a full period before a second falling-
// edge flop takes it; the result enters the rising-edge logic half a period later. So the
// sample of a period's falling edge is counted at the rising edge two periods on, and the
// flops reset to "unclean", so that only real samples count.
//
// Lock: LOCK_CYCLES consecutive clean cycles (default 128, 0.51 us: many loop time
// constants at 4 MHz of bandwidth, few enough for the cold start's 20 us) raise lock.
// Loss: LOL_K unclean samples among the last LOL_N (defaults 4 of 16) drop lock and set the
// sticky lol, which clear (from the registers) resets. Why a count in a window and why 4 of
// 16: a loop that tracks gives an unclean sample only when its phase error reaches the
// window's edge (1.9 ns, about 6 VCO periods), which happens alone, in a transient, and a
// sample taken right at the edge may settle either way; so an isolated unclean sample, or
// even three in sixteen, must not drop lock. A loop that slips cycles beats against the
// reference: its phase error crosses the window's edges again and again, at least every
// other sample once it slips by a period in two, so it gives 8 or more unclean samples in 16
// (a pattern that two consecutive ones, the rule before this one, never caught); 4 of 16
// catches every other sample within 7 samples and a steady slip (every sample unclean) within
// 4, so the sequencer learns of a lost loop within 6 reference cycles of its first unclean
// sample (2 of sampling). Relock: the clean count starts again from zero, so lock rises again
// after LOCK_CYCLES clean cycles (the window is clean by then), with lol still set until it
// is cleared. en low (the sequencer not in a closed-loop state) holds lock low, the counts at
// zero and the window clean, and leaves lol alone.
module pasco_lockdet #(
    parameter int LOCK_CYCLES = 128,
    parameter int LOL_K       = 4,
    parameter int LOL_N       = 16
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic up,
    input  logic dn,
    input  logic clear,
    output logic lock,
    output logic lol
);
    logic [1:0] up_s, dn_s;       // falling-edge samples: [0] first flop, [1] settled
    logic       clean;
    logic [$clog2(LOCK_CYCLES + 1) - 1:0] good_q;
    logic [LOL_N-1:0]                     hist_q;   // the last LOL_N samples, 1 unclean
    logic [$clog2(LOL_N + 1) - 1:0]       bad_q;    // the ones in hist_q
    logic [$clog2(LOL_N + 1) - 1:0]       bad_n;
    logic       lock_q, lol_q;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            up_s <= 2'b11;    // unclean until real samples arrive
            dn_s <= 2'b11;
        end else begin
            up_s <= {up_s[0], up};
            dn_s <= {dn_s[0], dn};
        end
    end

    assign clean = !up_s[1] && !dn_s[1];
    // the window's count after this sample: the new sample in, the oldest out
    assign bad_n = bad_q + {{($bits(bad_q) - 1){1'b0}}, !clean} -
                   {{($bits(bad_q) - 1){1'b0}}, hist_q[LOL_N-1]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            good_q <= '0;
            hist_q <= '0;
            bad_q  <= '0;
            lock_q <= 1'b0;
            lol_q  <= 1'b0;
        end else begin
            if (clear) lol_q <= 1'b0;
            if (!en) begin
                good_q <= '0;
                hist_q <= '0;
                bad_q  <= '0;
                lock_q <= 1'b0;
            end else begin
                hist_q <= {hist_q[LOL_N-2:0], !clean};
                bad_q  <= bad_n;
                if (clean) begin
                    if (32'(good_q) < LOCK_CYCLES)      good_q <= good_q + 1'b1;
                    if (32'(good_q) >= LOCK_CYCLES - 1) lock_q <= 1'b1;   // the LOCK_CYCLES-th
                end else begin
                    good_q <= '0;
                    if (lock_q && 32'(bad_n) >= LOL_K) begin
                        lock_q <= 1'b0;
                        lol_q  <= 1'b1;
                    end
                end
            end
        end
    end

    assign lock = lock_q;
    assign lol  = lol_q;
endmodule
`default_nettype wire
