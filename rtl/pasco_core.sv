`timescale 1ns / 1ps
`default_nettype none
// pasco_core: Pasco's logic with named ports (docs/architecture.md, "The logic").
//
// Two clock domains:
//   fb   (fb_clk, the divider's output): the ratio word's crossing, pasco_mash and
//        pasco_divctl, which give the counter's n and the mux's sel for each division;
//   ref  (ref_clk, 250 MHz): registers, sequencer, lock detector, triangle.
// rst_n is asserted asynchronously and released synchronously in each domain
// (pasco_rstsync). The fb domain is also held in reset while div_rstb is low (the counter
// is then in reset and fb does not run), so the MASH starts afresh with the divider.
//
// Preset start (ports added at the end of the agreed list: preset_i, preset_w_i). With
// preset_i high the fb domain takes its ratio word from the pins preset_w_i = {M, F}
// (N_F = preset_w_i / 2^19) rather than from the registers, in fractional mode, and its
// reset follows rst_n alone: the transistor loop bench starts this way, with the loop
// closed from its release and no reference running before it (benches/lib/loop_deck.sh).
// preset_i is a static strap (tied low in a chip); the pins may change while running (a
// step of F), and reach the fb domain through pasco_wordsync.
//
// The ref domain's blocks (pasco_regs, pasco_seq, pasco_lockdet, pasco_triangle) are not
// built yet: until they are, its outputs are held at fixed levels (ldo_en and div_rstb
// high after the ref domain's release in preset mode, low otherwise; band, trim, vc_hold,
// status and read data low) and the registers' ratio word is 12 * 2^19.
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
    input  logic [22:0] preset_w_i
);
    // ---- ref domain --------------------------------------------------------------------
    logic        rst_ref_n;
    logic        div_rstb_q, ldo_en_q;
    logic [22:0] word_x;      // the ratio word toward the fb domain (ref register)
    logic        int_mode_x;  // integer mode toward the fb domain (ref register)

    pasco_rstsync u_rst_ref (.clk(ref_clk), .arst_n(rst_n), .rst_n_o(rst_ref_n));

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            div_rstb_q <= 1'b0;
            ldo_en_q   <= 1'b0;
        end else begin
            div_rstb_q <= preset_i;
            ldo_en_q   <= preset_i;
        end
    end

    assign word_x     = 23'(12) << 19;
    assign int_mode_x = 1'b0;

    assign reg_rdata = 16'd0;
    assign ldo_en    = ldo_en_q;
    assign band      = 4'd0;
    assign trim      = 4'd0;
    assign vc_hold   = 1'b0;
    assign div_rstb  = div_rstb_q;
    assign lock      = 1'b0;
    assign lol       = 1'b0;
    assign cal_fail  = 1'b0;

    // ---- fb domain ---------------------------------------------------------------------
    logic              arst_fb_n, rst_fb_n;
    logic [22:0]       w_src, w_fb;
    logic              int_src, int_fb;
    logic [15:0]       x;
    logic signed [3:0] y;

    // In preset mode the divider runs from rst_n alone; otherwise from div_rstb's release.
    assign arst_fb_n = rst_n & (preset_i | div_rstb_q);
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

    // reg_we, reg_addr, reg_wdata, pfd_up and pfd_dn are read by the ref domain's blocks
    // (not built yet).
    logic unused_ok;
    assign unused_ok = &{1'b0, reg_we, reg_addr, reg_wdata, pfd_up, pfd_dn};
endmodule
`default_nettype wire
