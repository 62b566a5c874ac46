`timescale 1ns / 1ps
`default_nettype none
// pasco_rstsync: reset synchroniser. Asserts rst_n_o at once (asynchronously) when arst_n
// falls, and releases it synchronously, on the second rising edge of clk after arst_n has
// risen, so that every flop of the domain leaves reset on the same edge, with a full clock
// period for the first stage to settle if the release came close to an edge.
module pasco_rstsync (
    input  logic clk,
    input  logic arst_n,
    output logic rst_n_o
);
    logic [1:0] q;

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) q <= 2'b00;
        else         q <= {q[0], 1'b1};
    end

    assign rst_n_o = q[1];
endmodule
`default_nettype wire
