`timescale 1ns / 1ps
`default_nettype none
// pasco_wordsync: a multi-bit word from another clock domain (or from static pins) into the
// clk domain, taken only when it has been seen equal on two successive samples.
//
// d is sampled at every rising edge (s1, which may go metastable, then s2 and s3, each a
// full period later). The output q takes s2 when s2 == s3: two samples one period apart
// agree, so s2 is a value that d held across a whole period, never a mix of old and new
// bits caught while d changed (a mix would have to be seen at two edges in a row). The
// source must hold each value for at least three periods of clk: the ref domain changes
// the ratio word at most once every eight reference cycles (pasco_core), and pins change
// only at the bench's stated times. Latency: q follows a change of d within four edges.
//
// From the domain's reset (rst_n, its synchronised reset) to the first edge after the
// release, q loads s1 at every edge, so that the domain starts from the source's value (the
// source is held still while the divider starts). The data registers have no reset: they
// follow d from the first edges, two before the domain leaves reset; only run_q, which
// says that the domain has passed its first edge, has one.
module pasco_wordsync #(
    parameter int W = 23
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [W-1:0] d,
    output logic [W-1:0] q
);
    logic [W-1:0] s1, s2, s3;
    logic         run_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) run_q <= 1'b0;
        else        run_q <= 1'b1;
    end

    always_ff @(posedge clk) begin
        s1 <= d;
        s2 <= s1;
        s3 <= s2;
        if (!run_q)        q <= s1;
        else if (s2 == s3) q <= s2;
    end
endmodule
`default_nettype wire
