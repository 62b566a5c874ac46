// Behavioural stand-in for pasco_retime under d_cosim, for the development deck only.
// in[0] = ck, in[1] = d; out[0] = q, out[1] = qb.
module bh_retime(input [1:0] in, output [1:0] out);
  reg q;
  assign out[0] = q;
  assign out[1] = ~q;
  always @(posedge in[0]) q <= in[1];
endmodule
