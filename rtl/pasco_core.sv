`timescale 1ns / 1ps
`default_nettype none
// pasco_core: Pasco's logic with named ports (docs/architecture.md, "The logic").
//
// Two clock domains:
//   fb   (fb_clk, the divider's output): the ratio word's crossing (pasco_wordsync),
//        pasco_mash and pasco_divctl, which give the counter's n and the mux's sel for each
//        division, and a Gray-coded count of fb's edges for the band search;
//   ref  (ref_clk, 250 MHz): registers (pasco_regs), sequencer (pasco_seq, with the trim
//        table pasco_trim_table), lock detector (pasco_lockdet), triangle (pasco_triangle).
// rst_n is asserted asynchronously and released synchronously in each domain
// (pasco_rstsync). The fb domain is also held in reset while div_rstb is low (the counter
// is then in reset and fb does not run), so the MASH starts afresh with the divider.
//
// Crossings (each in docs/architecture.md, "Crossings"):
//   ratio word  ref -> fb: word_x, a ref register that changes only at a tick (one
//               reference cycle in 8), taken by pasco_wordsync on fb when two samples agree;
//   mode        ref -> fb: integer mode, a level, through pasco_sync;
//   div_rstb    ref -> fb: asserts the fb domain's reset; pasco_rstsync releases it on fb;
//   fb count    fb -> ref: a 12-bit Gray counter of fb's edges, through pasco_sync (one bit
//               changes an edge, so a sample is the count before or after an edge), then
//               turned to binary;
//   up, dn      PFD -> ref: sampled in pasco_lockdet through two falling-edge flops.
//
// Preset start (ports added at the end of the agreed list: preset_i, preset_w_i). With
// preset_i high the fb domain takes its ratio word from the pins preset_w_i = {M, F}
// (N_F = preset_w_i / 2^19) rather than from the registers, in fractional mode, and its
// reset follows rst_n alone: the transistor loop bench starts this way, with the loop
// closed from its release and no reference running before it (benches/lib/loop_deck.sh).
// The sequencer then closes the loop at once on OVR's band and the trim (pasco_seq). The
// ref domain reads the registers' M for the trim table, not the pins'. preset_i is a
// static strap (tied low in a chip); the pins may change while running (a step of F), and
// reach the fb domain through pasco_wordsync.
//
// Start from an operating point (a port added at the end: op_start_i, a static strap tied
// low in a chip). A transistor deck that starts from the operating point of its analog part
// (benches/lib/loop_deck.sh) has the bias and LDO up, the loop filter at a preset and the PFD
// and divider in reset at t = 0. With op_start_i high (and preset_i low) the logic holds
// those levels from reset (ldo_en high, fst low, vc_hold low, div_rstb low, band and trim
// OVR's) and waits for software: the registers are written as in a chip (the ratio word, OVR,
// CTRL with preset and trim override, then CMD's restart), and the sequencer closes the loop
// 4 reference cycles after the restart reaches it, releasing div_rstb on a reference edge
// (pasco_seq). Everything else is the chip's logic: the fb domain's word comes from the
// registers through the crossing, its reset from div_rstb, the lock detector reads pfd_up
// and pfd_dn. The wrapper pasco_logic starts this way.
//
// Fast start (a port added after the preset pins: fst): the bias's fast-start input
// (spice/pasco_bias.sp's last port), a flop of pasco_seq in the ref domain: high from the
// reference edge at which ldo_en rises for 36 reference periods (144 ns; the bias needs at
// least 128 ns), then low.
module pasco_core (
    input  logic        ref_clk,
    input  logic        fb_clk,
    input  logic        rst_n,
    input  logic        pfd_up,
    input  logic        pfd_dn,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic        ldo_en,
    output logic [3:0]  band,
    output logic [3:0]  trim,
    output logic        vc_hold,
    output logic        div_rstb,
    output logic [3:0]  n,
    output logic [2:0]  sel,
    output logic        lock,
    output logic        lol,
    output logic        cal_fail,
    // added at the end: the preset start
    input  logic        preset_i,
    input  logic [22:0] preset_w_i,
    // added at the end: the bias's fast start (pasco_seq)
    output logic        fst,
    // added at the end: the start from an operating point (pasco_seq), a strap
    input  logic        op_start_i
);
    localparam logic [1:0] MODE_INT = 2'd0, MODE_SPREAD = 2'd2;

    // ---- ref domain --------------------------------------------------------------------
    logic        rst_ref_n;
    logic [2:0]  pre_q;       // the tick: one cycle in 8
    logic        tick;
    logic [1:0]  mode;
    logic        preset_reg, band_ovr, trim_ovr, restart, clear;
    logic [22:0] word, word_tri;
    logic [8:0]  depth;
    logic [3:0]  ovr_band, ovr_trim, table_trim, seq_state;
    logic        running, lockdet_en, seq_div_rstb;
    logic [22:0] word_x;      // the ratio word toward the fb domain
    logic        int_mode_x;  // integer mode toward the fb domain
    logic [11:0] fb_gray_r, fb_count;
    logic [11:0] fb_gray_f;   // fb's edge count, Gray-coded, in the fb domain (below)
    /* verilator lint_off UNUSEDSIGNAL */
    logic [15:0] tri_depth_unused;
    /* verilator lint_on UNUSEDSIGNAL */

    pasco_rstsync u_rst_ref (.clk(ref_clk), .arst_n(rst_n), .rst_n_o(rst_ref_n));

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) pre_q <= 3'd0;
        else            pre_q <= pre_q + 3'd1;
    end
    assign tick = (pre_q == 3'd7);

    pasco_regs u_regs (
        .clk         (ref_clk),
        .rst_n       (rst_ref_n),
        .reg_we      (reg_we),
        .reg_addr    (reg_addr),
        .reg_wdata   (reg_wdata),
        .reg_rdata   (reg_rdata),
        .mode_o      (mode),
        .preset_o    (preset_reg),
        .band_ovr_o  (band_ovr),
        .trim_ovr_o  (trim_ovr),
        .word_o      (word),
        .depth_o     (depth),
        .ovr_band_o  (ovr_band),
        .ovr_trim_o  (ovr_trim),
        .restart_o   (restart),
        .clear_o     (clear),
        .lock_i      (lock),
        .lol_i       (lol),
        .cal_fail_i  (cal_fail),
        .running_i   (running),
        .band_i      (band),
        .trim_i      (trim),
        .seq_state_i (seq_state),
        .vc_hold_i   (vc_hold),
        .div_rstb_i  (div_rstb),
        .ldo_en_i    (ldo_en)
    );

    pasco_trim_table u_trim (.band(band), .m(word[22:19]), .trim(table_trim));

    // fb's edge count, Gray-coded in the fb domain (below), read here
    pasco_sync #(.W(12)) u_gsync (.clk(ref_clk), .d(fb_gray_f), .q(fb_gray_r));
    // Gray to binary: bit i is the parity of the Gray bits from i up
    always_comb begin
        for (int i = 0; i < 12; i++) fb_count[i] = ^(fb_gray_r >> i);
    end

    pasco_seq u_seq (
        .clk        (ref_clk),
        .rst_n      (rst_ref_n),
        .preset_pin (preset_i),
        .op_start   (op_start_i),
        .preset_reg (preset_reg),
        .band_ovr   (band_ovr),
        .trim_ovr   (trim_ovr),
        .ovr_band   (ovr_band),
        .ovr_trim   (ovr_trim),
        .table_trim (table_trim),
        .restart    (restart),
        .lock       (lock),
        .fb_count   (fb_count),
        .ldo_en     (ldo_en),
        .fst        (fst),
        .vc_hold    (vc_hold),
        .div_rstb   (seq_div_rstb),
        .band_o     (band),
        .trim_o     (trim),
        .cal_fail   (cal_fail),
        .running    (running),
        .lockdet_en (lockdet_en),
        .state_o    (seq_state)
    );
    assign div_rstb = seq_div_rstb;   // a flop of pasco_seq: synchronous to ref_clk

    pasco_lockdet u_lockdet (
        .clk   (ref_clk),
        .rst_n (rst_ref_n),
        .en    (lockdet_en),
        .up    (pfd_up),
        .dn    (pfd_dn),
        .clear (clear | restart),
        .lock  (lock),
        .lol   (lol)
    );

    pasco_triangle u_tri (
        .clk     (ref_clk),
        .rst_n   (rst_ref_n),
        .run     (mode == MODE_SPREAD && running),
        .tick    (tick),
        .w       (word),
        .d       (depth),
        .w_o     (word_tri),
        .depth_o (tri_depth_unused)
    );

    // the crossing's source registers: they change only at a tick
    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            word_x     <= 23'(12) << 19;
            int_mode_x <= 1'b0;
        end else if (tick) begin
            word_x     <= word_tri;
            int_mode_x <= (mode == MODE_INT);
        end
    end

    // ---- fb domain ---------------------------------------------------------------------
    logic              arst_fb_n, rst_fb_n;
    logic [22:0]       w_src, w_fb;
    logic              int_src, int_fb;
    logic [15:0]       x;
    logic signed [3:0] y;
    logic [11:0]       fb_bin_q;

    // In preset mode the divider runs from rst_n alone; otherwise from div_rstb's release.
    assign arst_fb_n = rst_n & (preset_i | seq_div_rstb);
    pasco_rstsync u_rst_fb (.clk(fb_clk), .arst_n(arst_fb_n), .rst_n_o(rst_fb_n));

    assign w_src   = preset_i ? preset_w_i : word_x;
    assign int_src = preset_i ? 1'b0 : int_mode_x;

    pasco_wordsync #(.W(23)) u_wsync (.clk(fb_clk), .rst_n(rst_fb_n), .d(w_src), .q(w_fb));
    pasco_sync #(.W(1)) u_isync (.clk(fb_clk), .d(int_src), .q(int_fb));

    pasco_mash u_mash (
        .clk   (fb_clk),
        .rst_n (rst_fb_n),
        .clr   (int_fb),
        .x     (x),
        .y     (y)
    );

    pasco_divctl u_divctl (
        .clk   (fb_clk),
        .rst_n (rst_fb_n),
        .w     (w_fb),
        .w0    (w_src),
        .y     (y),
        .x_o   (x),
        .n     (n),
        .sel   (sel)
    );

    // fb's edge count for the band search: binary, and its Gray code registered so that one
    // bit changes an edge
    always_ff @(posedge fb_clk or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            fb_bin_q  <= '0;
            fb_gray_f <= '0;
        end else begin
            fb_bin_q  <= fb_bin_q + 12'd1;
            fb_gray_f <= (fb_bin_q + 12'd1) ^ ((fb_bin_q + 12'd1) >> 1);
        end
    end
endmodule
`default_nettype wire
