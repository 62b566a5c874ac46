`timescale 1ns / 1ps
// Reset test of pasco_logic and pasco_core in Icarus Verilog (four-state): with every input
// driven, reset is asserted and released while the reference (250 MHz) and fb run, and every
// output bit that is X or Z at any sampling point from the reset's assertion to the end is
// counted once: all 23 of pasco_logic (n, sel, band, trim, ldo_en inverted, vc_hold, div_rstb,
// lock, lol, cal_fail, fst, pfd_rstb), in the loop deck's start (the op_start strap high,
// software's writes on the register port), and all 39 of a second instance, pasco_core itself
// (reg_rdata as well), in the cold start, sampled every nanosecond for 11.3 us: through the
// LDO's wait, the band search (its fb a free-running 259 MHz clock, 3.7 % faster than the
// target at every band, so the search takes band 15 within its reach), the gain
// measurement's N0 and its forced-up step (where the run ends, state 12), and register writes
// and reads of every address.
//
// It prints, for the bench script to read:
//     reset_tb: unknown_before_reset = <bits unknown before reset, for information>
//     reset_tb: values_at_release n=<n> sel=<sel> (expected n=M, sel=0)
//     reset_tb: unknown_bits = <count>      (both instances)
//     reset_tb: core_state_end = <the cold-start instance's sequencer state at the end>
//     reset_tb: sequence_mismatches = <count>
//     reset_tb: finished
// The run writes M = 11, F = 7*2^16 + 40000 through the wrapper's register port as the loop
// deck does (OVR, F_LO, WORD_HI, CTRL with preset and trim override, CMD's restart, on the
// reference's edges 3 to 7 after the release), and the logic releases the divider itself
// (div_rstb, out[17]). The sequence check compares (n, sel) after each of the first 15 fb
// edges after div_rstb rises with the values that the C++ tests expect: it guards against a
// four-state simulator reading the RTL differently from Verilator.
// With +float_f the write port's data is left undriven (Z), which must show as unknown output
// bits: the bench's self-test uses it to prove that unknown bits are counted.
module reset_tb;
    localparam int M_VAL = 11;
    localparam int F_VAL = 7 * 65536 + 40000;
    localparam int NOUT = 23;
    // (n, sel) after fb edges 1..15, one hex digit an edge, edge 1 first. The fb domain
    // leaves reset at edge 2, so edges 1 and 2 keep the reset pair (11, 0); from edge 3,
    // K = 95 + y with the MASH's y for x = 40000 (y = 0 at edge 3):
    // n = 11 11 11 11 12 11 11 12 12 11 12 11 12 11 12, sel = 0 0 7 6 7 6 5 5 5 4 4 3 4 2 3
    localparam logic [59:0] EXP_N   = 60'hBBBBCBBCCBCBCBC;
    localparam logic [59:0] EXP_SEL = 60'h007676555443423;

    logic        ref_clk = 1'b0;
    logic        fb = 1'b0;
    logic        rst_n = 1'b1;
    logic        up = 1'b0, dn = 1'b0;
    logic        lwe = 1'b0;
    logic [3:0]  laddr = 4'd0;
    logic [15:0] lwdata = 16'd0;
    bit          released = 0;
    logic [NOUT-1:0] out;
    logic [NOUT-1:0] unknown_mask = '0;
    int          n_before = 0;
    int          count;
    int          mismatches = 0;
    int          edge_no = 0;
    bit          float_f;
    bit          done = 0;

    wire [26:0] in = {lwdata, laddr, lwe, 1'b1, dn, up, rst_n, fb, ref_clk};

    pasco_logic dut (.in(in), .out(out));

    // pasco_core in the cold start: its own fb, the register port driven
    localparam int NCORE = 39;
    logic        fb2 = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic [15:0] wdata = 16'd0;
    wire  [NCORE-1:0] cout;
    logic [NCORE-1:0] cunknown_mask = '0;
    pasco_core core (
        .ref_clk(ref_clk), .fb_clk(fb2), .rst_n(rst_n), .pfd_up(1'b0), .pfd_dn(1'b0),
        .reg_we(we), .reg_addr(addr), .reg_wdata(wdata), .reg_rdata(cout[15:0]),
        .ldo_en(cout[16]), .band(cout[20:17]), .trim(cout[24:21]), .vc_hold(cout[25]),
        .div_rstb(cout[26]), .n(cout[30:27]), .sel(cout[33:31]), .lock(cout[34]), .lol(cout[35]),
        .cal_fail(cout[36]), .preset_i(1'b0), .preset_w_i(23'd0), .fst(cout[37]), .op_start_i(1'b0),
        .pfd_rstb(cout[38])
    );
    initial begin
        #0.7;
        forever begin
            fb2 = 1'b1;
            #0.3 fb2 = 1'b0;
            #3.557;
        end
    end
    initial begin
        #3.5;
        forever begin
            #1;
            for (int i = 0; i < NCORE; i++)
                if (cout[i] === 1'bx || cout[i] === 1'bz) cunknown_mask[i] = 1'b1;
        end
    end
    // register traffic after the release: a word, then reads of every address
    initial begin
        #40;
        @(negedge ref_clk) begin we = 1'b1; addr = 4'h2; wdata = 16'd26214; end
        @(negedge ref_clk) begin addr = 4'h1; wdata = 16'((12 << 3) | 6); end
        @(negedge ref_clk) we = 1'b0;
        for (int a = 0; a < 16; a++) @(negedge ref_clk) addr = 4'(a);
    end

    // software's writes on the wrapper's port, as the loop deck makes them: from the third
    // reference edge after rst_n's release (at 10 ns), each set up at the falling edge before
    // it; with +float_f the data are left undriven
    function automatic logic [15:0] wd(input logic [15:0] v);
        return float_f ? 16'bz : v;
    endfunction
    initial begin
        #10.5;
        repeat (2) @(posedge ref_clk);
        @(negedge ref_clk) begin lwe = 1'b1; laddr = 4'h4; lwdata = wd(16'h96); end         // OVR: band 6, trim 9
        @(negedge ref_clk) begin laddr = 4'h2; lwdata = wd(16'(F_VAL & 16'hFFFF)); end      // F_LO
        @(negedge ref_clk) begin laddr = 4'h1; lwdata = wd(16'((M_VAL << 3) | (F_VAL >> 16))); end  // WORD_HI
        @(negedge ref_clk) begin laddr = 4'h0; lwdata = wd(16'h15); end                     // CTRL
        @(negedge ref_clk) begin laddr = 4'h5; lwdata = wd(16'h1); end                      // CMD: restart
        @(negedge ref_clk) begin lwe = 1'b0; laddr = 4'h0; lwdata = wd(16'h0); end
    end

    function automatic logic [NOUT-1:0] unknown(input logic [NOUT-1:0] v);
        logic [NOUT-1:0] u;
        for (int i = 0; i < NOUT; i++) u[i] = (v[i] === 1'bx) || (v[i] === 1'bz);
        return u;
    endfunction

    function automatic int ones(input logic [NOUT-1:0] v);
        int c = 0;
        for (int i = 0; i < NOUT; i++) c += (v[i] === 1'b1) ? 1 : 0;
        return c;
    endfunction

    // the reference: 250 MHz from 0.3 ns, with up pulsed for 50 ps after each rising edge
    initial begin
        #0.3;
        while (!done) begin
            ref_clk = 1'b1;
            up = 1'b1;
            #0.05 up = 1'b0;
            #1.95 ref_clk = 1'b0;
            #2;
        end
    end

    initial begin
        float_f = $test$plusargs("float_f");
        #3;
        n_before = ones(unknown(out));
        $display("reset_tb: unknown_before_reset = %0d", n_before);
        rst_n = 1'b0;                       // assert reset (asynchronous)
        #1 unknown_mask |= unknown(out);
        #6 unknown_mask |= unknown(out);
        rst_n = 1'b1;                       // release, fb still low
        #1 unknown_mask |= unknown(out);
        repeat (2900) begin                 // fb: about 250 MHz, 3.9 ns a period, unrelated to ref
            #1;
            if (!released && out[17] === 1'b1) begin   // div_rstb high before this fb edge
                released = 1;
                $display("reset_tb: values_at_release n=%0d sel=%0d (expected n=%0d, sel=0)", out[3:0], out[6:4], M_VAL);
            end
            fb = 1'b1;
            dn = 1'b1;
            #0.05 dn = 1'b0;
            #0.45 unknown_mask |= unknown(out);
            if (released) edge_no++;
            if (edge_no >= 1 && edge_no <= 15 && (out[3:0] !== EXP_N[4*(15-edge_no) +: 4] ||
                                  out[6:4] !== EXP_SEL[4*(15-edge_no) +: 3])) begin
                mismatches++;
                $display("reset_tb: edge %0d: n=%0d sel=%0d, expected n=%0d sel=%0d", edge_no, out[3:0], out[6:4],
                         EXP_N[4*(15-edge_no) +: 4], EXP_SEL[4*(15-edge_no) +: 3]);
            end
            #1.4 unknown_mask |= unknown(out);
            fb = 1'b0;
            #1 unknown_mask |= unknown(out);
        end
        done = 1;
        count = ones(unknown_mask);
        for (int i = 0; i < NCORE; i++) count += (cunknown_mask[i] === 1'b1) ? 1 : 0;
        $display("reset_tb: unknown_bits = %0d", count);
        $display("reset_tb: core_state_end = %0d", core.u_seq.st_q);
        $display("reset_tb: sequence_mismatches = %0d", mismatches);
        $display("reset_tb: finished");
        $finish;
    end
endmodule
