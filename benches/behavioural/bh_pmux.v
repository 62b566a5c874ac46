// Behavioural stand-in for pasco_pmux under ngspice's d_cosim, for the development deck only.
// in[7:0] = p7..p0 (phases), in[10:8] = sel, in[11] = ld, in[12] = rst_n; out[0] = ck.
// It follows docs/architecture.md: one-hot enables, en_i set on the rising edge of
// p((i+5) mod 8) from (ptr == i); ptr steps by one on each ck rising edge while it differs
// from the target; the target takes sel on the ck rising edge at which ld is high.
module bh_pmux(input [12:0] in, output [0:0] out);
  wire [7:0] p = in[7:0];
  wire [2:0] sel = in[10:8];
  wire ld = in[11];
  wire rst_n = in[12];
  reg [7:0] en;
  reg [2:0] ptr, target;
  wire ck = |(p & en);
  assign out[0] = ck;
  always @(posedge ck or negedge rst_n)
    if (!rst_n) begin ptr <= 3'd0; target <= 3'd0; end
    else begin
      if (ptr != target) ptr <= ptr + 3'd1;
      if (ld) target <= sel;
    end
  genvar i;
  generate for (i = 0; i < 8; i = i + 1) begin : g_en
    always @(posedge p[(i+5)%8] or negedge rst_n)
      if (!rst_n) en[i] <= (i == 0);
      else en[i] <= (ptr == i);
  end endgenerate
endmodule
