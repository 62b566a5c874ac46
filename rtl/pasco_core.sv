`timescale 1ns / 1ps
`default_nettype none
// pasco_core: Pasco's logic with named ports (docs/architecture.md, "The logic").
//
// Two clock domains:
//   fb   (fb_clk, the divider's output): the ratio word's crossing (pasco_wordsync),
//        pasco_mash and pasco_divctl, which give the counter's n and the mux's sel for each
//        division, and a Gray-coded count of fb's edges for the band search;
//   ref  (ref_clk, 250 MHz): registers (pasco_regs), sequencer (pasco_seq, with the gain
//        measurement's trim table pasco_gain_table), lock detector (pasco_lockdet), triangle
//        (pasco_triangle).
// rst_n is asserted asynchronously and released synchronously in each domain
// (pasco_rstsync). The fb domain is also held in reset while div_rstb is low (the counter
// is then in reset and fb does not run), so the MASH starts afresh with the divider.
//
// Crossings (each in docs/architecture.md, "Crossings"):
//   ratio word  ref -> fb: {int_mode_x, word_x}, the integer mode and the ratio word as one
//   and mode    24-bit word: ref registers that change only at a tick (one reference cycle in
//               8), taken by one pasco_wordsync on fb when two samples agree, so that no
//               division takes a new mode with an old word (or an old mode with a new one
//               that came with it); pasco_divctl reads the MASH's output as 0 in integer mode,
//               from the division that takes it. While the sequencer holds the start word
//               (pasco_seq's word_hold: from the search's start, or the preset's, to RUN) the
//               source registers keep what they took at the interval's first tick, which is
//               the un-spread word: the triangle gives the programmed word from the cycle in
//               which its run falls (RELOCK's time-out drops run with hold on one edge, and
//               the first tick may fall in that very cycle);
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
// least 128 ns), then low. ldo_en rises after reset and again after the sequencer's restart
// of the LDO (pasco_seq: a search that counted no fb edge drops ldo_en for RESTART_OFF = 64
// cycles, once a start; SEQ reads state 13 meanwhile), and fst rises with it each time.
//
// The PFD's own reset (a port added at the end: pfd_rstb), a flop of pasco_seq: low (the PFD
// in reset, the pump idle) from reset through the LDO's wait, the band search, the gain counts
// and the trim; high with div_rstb low in the gain measurement's forced-up step; it rises with
// div_rstb on one reference edge when the loop closes (pasco_seq).
//
// Constants for the C++ model and the logic bench. The localparams below marked
// /*verilator public*/ are the values that the logic uses (passed to its blocks from here);
// a program that Verilates pasco_core with the prefix Vpasco_core reads each as
// Vpasco_core_pasco_core::NAME (#include "Vpasco_core_pasco_core.h"), and the gain table's
// K and a (in thousandths) as Vpasco_core_pasco_gain_table::K_MILLI and A_MILLI
// (#include "Vpasco_core_pasco_gain_table.h"). Nothing else reads them.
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
    input  logic        op_start_i,
    // added at the end: the PFD's own reset (pasco_seq)
    output logic        pfd_rstb
);
    localparam logic [1:0] MODE_INT = 2'd0, MODE_SPREAD = 2'd2;

    // ---- constants (above) ------------------------------------------------------------------
    // (some are read only by the C++ side)
    /* verilator lint_off UNUSEDPARAM */
    // the ratio word's span, N_F 9.95 .. 14 in units of 2^-19: the registers refuse a word
    // outside it and pasco_divctl clamps to it
    localparam int WORD_MIN      /*verilator public*/ = 5216666;  // ceil(9.95 * 2^19)
    localparam int WORD_MAX      /*verilator public*/ = 7340032;  // 14 * 2^19
    // the triangle: TRI_STEPS steps a half period, one a tick of TRI_TICK cycles
    localparam int TRI_TICK      /*verilator public*/ = 8;
    localparam int TRI_STEPS     /*verilator public*/ = 500;
    localparam int TRI_PERIOD    /*verilator public*/ = 2 * TRI_STEPS * TRI_TICK;  // 8000
    localparam int DEPTH_MAX     /*verilator public*/ = 327;      // floor(0.005 * 2^16)
    localparam int DEPTH_RESET   /*verilator public*/ = 327;      // DEPTH's reset value
    // the sequencer (pasco_seq: what each is, and its timing)
    localparam int LDO_WAIT      /*verilator public*/ = 1250;
    localparam int HOLD_SETTLE   /*verilator public*/ = 1250;
    localparam int SETTLE        /*verilator public*/ = 16;
    localparam int WINDOW        /*verilator public*/ = 128;
    localparam int REACH         /*verilator public*/ = 24;
    localparam int GAIN_WIN      /*verilator public*/ = 512;
    localparam int GAIN_SETTLE   /*verilator public*/ = 1250;
    localparam int GAIN_TRIM     /*verilator public*/ = 12;   // tools/gen_gain_table.py checks it (pasco_seq: why 12)
    localparam int DELTA_MIN     /*verilator public*/ = 8;
    localparam int TRIM_RESET    /*verilator public*/ = 6;
    localparam int CLOSE_RST     /*verilator public*/ = 8;
    localparam int LOCK_TIMEOUT  /*verilator public*/ = 2500;
    localparam int RELOCK_WAIT   /*verilator public*/ = 2048;
    localparam int FST_CYCLES    /*verilator public*/ = 36;
    // the LDO's restart after a search that counted no fb edge: ldo_en low for RESTART_OFF
    // cycles (256 ns: pasco_seq gives the discharge that sets it)
    localparam int RESTART_OFF   /*verilator public*/ = 64;
    // the reach's correction of Delta, BETA = NUM / DEN = 3.5 (pasco_seq: reach)
    localparam int REACH_BETA_NUM /*verilator public*/ = 7;
    localparam int REACH_BETA_DEN /*verilator public*/ = 2;
    // a search that cannot succeed ends in FAIL within this many cycles of the ref domain's
    // release: IDLE, the LDO's wait, five counts at most; when no count saw an fb edge, the
    // LDO's restart (RESTART_OFF), its wait again and five counts again; the decision
    // (4017 with the defaults: a ring that never runs ends in FAIL at 4015)
    localparam int CAL_FAIL_BOUND /*verilator public*/ = 2 * (1 + LDO_WAIT + 5 * (1 + SETTLE + WINDOW)) - 1 +
                                                         RESTART_OFF + 2;
    // a cold start's cycles from the ref domain's release to the loop's close: the SAR's four
    // trials (COLD_CLOSE), or five counts when it ends on code 0 (COLD_CLOSE_MAX)
    localparam int COLD_CLOSE    /*verilator public*/ = 1 + LDO_WAIT + 4 * (1 + SETTLE + WINDOW) +
                                                        2 * (SETTLE + GAIN_WIN) + GAIN_SETTLE + 1 + CLOSE_RST;
    localparam int COLD_CLOSE_MAX /*verilator public*/ = COLD_CLOSE + 1 + SETTLE + WINDOW;
    // a start whose first search counted no fb edge and whose ring runs after the LDO's
    // restart: the first search (five counts), RESTART_OFF, then a cold start's cycles from the
    // LDO's wait: closed at RETRY_CLOSE (6185 with the defaults), RETRY_CLOSE_MAX (6330) when the
    // second SAR ends on code 0
    localparam int RETRY_CLOSE   /*verilator public*/ = 1 + LDO_WAIT + 5 * (1 + SETTLE + WINDOW) + RESTART_OFF +
                                                        COLD_CLOSE - 1;
    localparam int RETRY_CLOSE_MAX /*verilator public*/ = RETRY_CLOSE + 1 + SETTLE + WINDOW;
    // CAL_FAIL_BOUND and COLD_CLOSE count the search from the LDO's wait: they hold while the
    // hold's settle (counted from reset, vc_hold high from it) ends within that wait
    if (HOLD_SETTLE > LDO_WAIT) begin : g_hold_settle_check
        $error("pasco_core: HOLD_SETTLE > LDO_WAIT: CAL_FAIL_BOUND and COLD_CLOSE would not hold");
    end
    // the lock detector (pasco_lockdet)
    localparam int LOCK_CYCLES   /*verilator public*/ = 128;
    localparam int LOL_K         /*verilator public*/ = 4;
    localparam int LOL_N         /*verilator public*/ = 16;
    /* verilator lint_on UNUSEDPARAM */

    // ---- ref domain --------------------------------------------------------------------
    logic        rst_ref_n;
    logic [$clog2(TRI_TICK)-1:0] pre_q;   // the tick: one cycle in TRI_TICK (8)
    logic        tick;
    logic [1:0]  mode;
    logic        preset_reg, band_ovr, trim_ovr, restart, clear;
    logic [22:0] word, word_tri;
    logic [8:0]  depth;
    logic [3:0]  ovr_band, ovr_trim, seq_state;
    logic        running, relock, lockdet_en, seq_div_rstb, word_hold;
    logic [11:0] delta;
    logic [22:0] word_x;      // the ratio word toward the fb domain
    logic        int_mode_x;  // integer mode toward the fb domain, with word_x
    logic        frozen_q;    // word_x and int_mode_x hold the start word (word_hold)
    logic [11:0] fb_gray_r, fb_count;
    logic [11:0] fb_gray_f;   // fb's edge count, Gray-coded, in the fb domain (below)
    /* verilator lint_off UNUSEDSIGNAL */
    logic [15:0] tri_depth_unused;
    /* verilator lint_on UNUSEDSIGNAL */

    pasco_rstsync u_rst_ref (.clk(ref_clk), .arst_n(rst_n), .rst_n_o(rst_ref_n));

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) pre_q <= '0;
        else            pre_q <= pre_q + 1'b1;
    end
    assign tick = (32'(pre_q) == TRI_TICK - 1);

    pasco_regs #(
        .W_MIN       (23'(WORD_MIN)),
        .W_MAX       (23'(WORD_MAX)),
        .DEPTH_MAX   (DEPTH_MAX),
        .DEPTH_RESET (DEPTH_RESET)
    ) u_regs (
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
        .pfd_rstb_i  (pfd_rstb),
        .ldo_en_i    (ldo_en),
        .delta_i     (delta)
    );

    // fb's edge count, Gray-coded in the fb domain (below), read here
    pasco_sync #(.W(12)) u_gsync (.clk(ref_clk), .d(fb_gray_f), .q(fb_gray_r));
    // Gray to binary: bit i is the parity of the Gray bits from i up
    always_comb begin
        for (int i = 0; i < 12; i++) fb_count[i] = ^(fb_gray_r >> i);
    end

    pasco_seq #(
        .LDO_WAIT     (LDO_WAIT),
        .HOLD_SETTLE  (HOLD_SETTLE),
        .SETTLE       (SETTLE),
        .WINDOW       (WINDOW),
        .REACH        (REACH),
        .GAIN_WIN     (GAIN_WIN),
        .GAIN_SETTLE  (GAIN_SETTLE),
        .GAIN_TRIM    (GAIN_TRIM),
        .DELTA_MIN    (DELTA_MIN),
        .TRIM_RESET   (TRIM_RESET),
        .CLOSE_RST    (CLOSE_RST),
        .LOCK_TIMEOUT (LOCK_TIMEOUT),
        .RELOCK_WAIT  (RELOCK_WAIT),
        .FST_CYCLES   (FST_CYCLES),
        .RESTART_OFF  (RESTART_OFF),
        .REACH_BETA_NUM (REACH_BETA_NUM),
        .REACH_BETA_DEN (REACH_BETA_DEN)
    ) u_seq (
        .clk        (ref_clk),
        .rst_n      (rst_ref_n),
        .preset_pin (preset_i),
        .op_start   (op_start_i),
        .preset_reg (preset_reg),
        .band_ovr   (band_ovr),
        .trim_ovr   (trim_ovr),
        .ovr_band   (ovr_band),
        .ovr_trim   (ovr_trim),
        .restart    (restart),
        .lock       (lock),
        .fb_count   (fb_count),
        .ldo_en     (ldo_en),
        .fst        (fst),
        .vc_hold    (vc_hold),
        .div_rstb   (seq_div_rstb),
        .pfd_rstb   (pfd_rstb),
        .band_o     (band),
        .trim_o     (trim),
        .cal_fail   (cal_fail),
        .running    (running),
        .lockdet_en (lockdet_en),
        .word_hold  (word_hold),
        .relock_o   (relock),
        .delta_o    (delta),
        .state_o    (seq_state)
    );
    assign div_rstb = seq_div_rstb;   // a flop of pasco_seq: synchronous to ref_clk

    pasco_lockdet #(
        .LOCK_CYCLES (LOCK_CYCLES),
        .LOL_K       (LOL_K),
        .LOL_N       (LOL_N)
    ) u_lockdet (
        .clk   (ref_clk),
        .rst_n (rst_ref_n),
        .en    (lockdet_en),
        .up    (pfd_up),
        .dn    (pfd_dn),
        .clear (clear | restart),
        .lock  (lock),
        .lol   (lol)
    );

    // the triangle runs in spread mode while the loop is locked, and stands still while the
    // sequencer waits for a relock (pasco_triangle's hold); with run low its output is word,
    // in the cycle in which run falls too (a new search after RELOCK's time-out holds word)
    pasco_triangle #(.STEPS(TRI_STEPS)) u_tri (
        .clk     (ref_clk),
        .rst_n   (rst_ref_n),
        .run     (mode == MODE_SPREAD && (running || relock)),
        .hold    (relock),
        .tick    (tick),
        .w       (word),
        .d       (depth),
        .w_o     (word_tri),
        .depth_o (tri_depth_unused)
    );

    // the crossing's source registers: they change only at a tick; while word_hold is high
    // they take the word at its first tick and then keep it (the start word)
    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            word_x     <= 23'(12) << 19;
            int_mode_x <= 1'b0;
            frozen_q   <= 1'b0;
        end else begin
            if (!word_hold) frozen_q <= 1'b0;
            else if (tick)  frozen_q <= 1'b1;
            if (tick && !(word_hold && frozen_q)) begin
                word_x     <= word_tri;
                int_mode_x <= (mode == MODE_INT);
            end
        end
    end

    // ---- fb domain ---------------------------------------------------------------------
    logic              arst_fb_n, rst_fb_n;
    logic [22:0]       w_src, w_fb;
    logic              int_src, int_fb;
    logic [23:0]       wm_fb;        // {int_fb, w_fb}: the mode and the word, as they crossed
    logic [15:0]       x;
    logic signed [3:0] y;
    logic [11:0]       fb_bin_q;

    // In preset mode the divider runs from rst_n alone; otherwise from div_rstb's release.
    assign arst_fb_n = rst_n & (preset_i | seq_div_rstb);
    pasco_rstsync u_rst_fb (.clk(fb_clk), .arst_n(arst_fb_n), .rst_n_o(rst_fb_n));

    assign w_src   = preset_i ? preset_w_i : word_x;
    assign int_src = preset_i ? 1'b0 : int_mode_x;

    // the mode and the word through one synchroniser, taken together
    pasco_wordsync #(.W(24)) u_wsync (.clk(fb_clk), .rst_n(rst_fb_n), .d({int_src, w_src}), .q(wm_fb));
    assign int_fb = wm_fb[23];
    assign w_fb   = wm_fb[22:0];

    pasco_mash u_mash (
        .clk   (fb_clk),
        .rst_n (rst_fb_n),
        .clr   (int_fb),
        .x     (x),
        .y     (y)
    );

    pasco_divctl #(
        .W_MIN (23'(WORD_MIN)),
        .W_MAX (23'(WORD_MAX))
    ) u_divctl (
        .clk      (fb_clk),
        .rst_n    (rst_fb_n),
        .w        (w_fb),
        .int_mode (int_fb),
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
