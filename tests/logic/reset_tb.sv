`timescale 1ns / 1ps
// Reset test of pasco_logic in Icarus Verilog (four-state): with every input driven, reset
// is asserted and released and the 250 MHz clock runs; every output bit that is X or Z at
// any sampling point from the reset's assertion to the end is counted once.
//
// It prints, for the bench script to read:
//     reset_tb: unknown_before_reset = <bits unknown before reset, for information>
//     reset_tb: values_after_reset n=<n> sel=<sel> (expected n=M, sel=0)
//     reset_tb: unknown_bits = <count>
//     reset_tb: sequence_mismatches = <count>
//     reset_tb: finished
// The sequence check compares (n, sel) after each of the first 15 edges with the values
// that the C++ tests and the d_cosim smoke deck expect for M = 11, F = 7*2^16 + 40000:
// it guards against a four-state simulator reading the RTL differently from Verilator.
// With +float_f the fractional word F is left undriven (Z), which must show as unknown
// output bits: the bench's self-test uses it to prove that unknown bits are counted.
module reset_tb;
    localparam int M_VAL = 11;
    localparam int F_VAL = 7 * 65536 + 40000;
    // (n, sel) after edges 1..15, K = 95 + y with the MASH's y for x = 40000, one hex digit
    // an edge, edge 1 first: n = 11 11 12 11 11 12 12 11 12 11 12 11 12 11 12,
    // sel = 7 6 7 6 5 5 5 4 4 3 4 2 3 1 2
    localparam logic [59:0] EXP_N   = 60'hBBCBBCCBCBCBCBC;
    localparam logic [59:0] EXP_SEL = 60'h767655544342312;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [3:0]  m = 4'(M_VAL);
    logic [18:0] f = 19'(F_VAL);
    logic [6:0]  out;
    logic [6:0]  unknown_mask = '0;
    int          n_before = 0;
    int          count;
    int          mismatches = 0;
    int          edge_no = 0;
    bit          float_f;

    wire [24:0] in = {f, m, rst_n, clk};

    pasco_logic dut (.in(in), .out(out));

    function automatic logic [6:0] unknown(input logic [6:0] v);
        logic [6:0] u;
        for (int i = 0; i < 7; i++) u[i] = (v[i] === 1'bx) || (v[i] === 1'bz);
        return u;
    endfunction

    function automatic int ones(input logic [6:0] v);
        int c = 0;
        for (int i = 0; i < 7; i++) c += (v[i] === 1'b1) ? 1 : 0;
        return c;
    endfunction

    initial begin
        float_f = $test$plusargs("float_f");
        if (float_f) f = 'z;
        #3;
        n_before = ones(unknown(out));
        $display("reset_tb: unknown_before_reset = %0d", n_before);
        rst_n = 1'b0;                       // assert reset (asynchronous)
        #1 unknown_mask |= unknown(out);
        #6 unknown_mask |= unknown(out);
        rst_n = 1'b1;                       // release, clock still low
        #1 unknown_mask |= unknown(out);
        $display("reset_tb: values_after_reset n=%0d sel=%0d (expected n=%0d, sel=0)", out[3:0], out[6:4], M_VAL);
        repeat (40) begin                   // 250 MHz: 2 ns high, 2 ns low
            #1 clk = 1'b1;
            #0.5 unknown_mask |= unknown(out);
            edge_no++;
            if (edge_no <= 15 && (out[3:0] !== EXP_N[4*(15-edge_no) +: 4] ||
                                  out[6:4] !== EXP_SEL[4*(15-edge_no) +: 3])) begin
                mismatches++;
                $display("reset_tb: edge %0d: n=%0d sel=%0d, expected n=%0d sel=%0d", edge_no, out[3:0], out[6:4],
                         EXP_N[4*(15-edge_no) +: 4], EXP_SEL[4*(15-edge_no) +: 3]);
            end
            #1.5 unknown_mask |= unknown(out);
            clk = 1'b0;
            #1 unknown_mask |= unknown(out);
        end
        count = ones(unknown_mask);
        $display("reset_tb: unknown_bits = %0d", count);
        $display("reset_tb: sequence_mismatches = %0d", mismatches);
        $display("reset_tb: finished");
        $finish;
    end
endmodule
