`timescale 1ns / 1ps
`default_nettype none
// pasco_sync: two-flop synchroniser of a level (or of a toggle) from another clock domain.
// The first flop may go metastable; it has a full period of clk to settle before the
// second samples it. No reset: the flops follow the input from the first edges of clk, so
// that a domain released by pasco_rstsync two edges later already sees the input's level.
module pasco_sync #(
    parameter int W = 1
) (
    input  logic         clk,
    input  logic [W-1:0] d,
    output logic [W-1:0] q
);
    logic [W-1:0] s1, s2;

    always_ff @(posedge clk) begin
        s1 <= d;
        s2 <= s1;
    end

    assign q = s2;
endmodule
`default_nettype wire
