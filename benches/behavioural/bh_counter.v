// Behavioural stand-in for pasco_counter under d_cosim, for the development deck only.
// in[0] = ck, in[4:1] = n, in[5] = rstb; out[0] = tc. Counts n periods of ck and raises tc
// for the last one; takes n at the edge at which tc is high (the reload edge).
module bh_counter(input [5:0] in, output [0:0] out);
  wire ck = in[0];
  wire [3:0] n = in[4:1];
  wire rstb = in[5];
  reg [3:0] cnt;
  reg tc;
  assign out[0] = tc;
  always @(posedge ck or negedge rstb)
    if (!rstb) begin cnt <= 4'd1; tc <= 1'b0; end
    else if (tc) begin cnt <= n - 4'd1; tc <= (n == 4'd1); end
    else begin cnt <= cnt - 4'd1; tc <= (cnt == 4'd1); end
endmodule
