// Behavioural stand-in for the whole divider (pasco_pmux, pasco_counter, pasco_retime) joined
// with the real divider logic (rtl/pasco_logic.sv), as one d_cosim model, for the development
// deck only. ngspice's d_cosim holds one model instance a run, so the stand-ins and the logic
// share this one. in[7:0] = p7..p0 (the ring's phases), in[8] = rst_n, in[12:9] = M,
// in[31:13] = F; out[0] = fb, out[1] = ck, out[2] = tc, out[6:3] = n, out[9:7] = sel.
// The logic runs in its preset start (M and F on its preset pins) with no reference (its
// ref-domain outputs are not used here) and no PFD pulses.
`include "bh_pmux.v"
`include "bh_counter.v"
`include "bh_retime.v"
module bh_divider_logic(input [31:0] in, output [9:0] out);
  wire [7:0] p = in[7:0];
  wire rst_n = in[8];
  wire [3:0] m = in[12:9];
  wire [18:0] f = in[31:13];
  wire [0:0] ck, tc;
  wire [1:0] fbq;
  wire [20:0] lo;
  bh_pmux u_pmux(.in({rst_n, tc[0], lo[6:4], p}), .out(ck));
  bh_counter u_cnt(.in({rst_n, lo[3:0], ck[0]}), .out(tc));
  bh_retime u_ret(.in({tc[0], ck[0]}), .out(fbq));
  pasco_logic u_logic(.in({m, f, 1'b1, 1'b0, 1'b0, rst_n, fbq[0], 1'b0}), .out(lo));
  assign out = {lo[6:4], lo[3:0], tc[0], ck[0], fbq[0]};
endmodule
