`timescale 1ns / 1ps
`default_nettype none
// pasco_regs: Pasco's register block, ref domain.
//
// Write port: reg_we, reg_addr, reg_wdata, taken at the rising edge of clk. Read port:
// reg_rdata is combinational from reg_addr (the value of the addressed register in the
// same cycle).
//
// Map (docs/architecture.md, "Registers"):
//   0x0 CTRL     rw  [1:0] mode: 0 integer (MASH cleared and held), 1 fractional, 2 spread
//                    (3 is refused); [2] preset: the next restart closes the loop at once on
//                    the override band and trim; [3] band override: the band from OVR, no
//                    search; [4] trim override: the trim from OVR, not the table.
//                    Reset: fractional, the rest 0.
//   0x1 WORD_HI  rw  [6:0] the ratio word's bits 22:16: [6:3] M, [2:0] F[18:16] (so
//                    WORD_HI = (M << 3) | F[18:16]). A write commits the ratio word
//                    {M, F[18:16], F_LO} as one (so a word is never half-written); reads give
//                    the committed word's bits 22:16. Reset: M = 12, F = 0 (reads 0x60).
//   0x2 F_LO     rw  F[15:0], held until the next write of WORD_HI; reads give the
//                    committed word's.
//   0x3 DEPTH    rw  [8:0] the spread depth d, in units of 2^-16 of N_F (A = N_F*d/2^16).
//                    Reset: 327 (0.499 %; 328 would be 0.5005 %).
//   0x4 OVR      rw  [3:0] band, [7:4] trim, the overrides (and the preset start's codes).
//                    Reset: band 6 and trim 4, codes inside the loop's (the presets at
//                    each corner: benches/loop_presets.txt).
//   0x5 CMD      w   [0] restart the sequencer; [1] clear the sticky flags. Reads 0.
//   0x6 STATUS   r   [0] lock, [1] lol (sticky), [2] cal_fail, [3] err_m, [4] err_nf,
//                    [5] err_depth, [6] err_mode, [7] err_wide (the five sticky), [11:8] band,
//                    [15:12] trim.
//   0x7 SEQ      r   [3:0] the sequencer's state, [4] vc_hold, [5] div_rstb, [6] ldo_en,
//                    [7] running (the sequencer in its closed-loop state), [8] pfd_rstb.
//   0x8 CAL      r   the last gain measurement's Delta = N1 - N0 (pasco_seq), in fb edges,
//                    two's complement sign-extended to 16 bits; 0 before the first.
//   other        r   0.
//
// Values outside the specification. A write to CTRL, WORD_HI or DEPTH that would leave
// any of these untrue is refused whole (every field of the register keeps its value) and
// sets a sticky flag, so no such value reaches the divider:
//   err_m      M in 9..14;
//   err_nf     N_F in 9.95..14 (the word from 5216666 to 7340032 in units of 2^-19); in
//              integer mode the ratio that the divider gives, M + F[18:16]/8; in spread
//              mode also the triangle's bottom, N_F * (1 - d/2^16) with d as written (below),
//              at or above 9.95;
//   err_depth  d at most 327 (0.5 % of N_F at most);
//   err_mode   mode 0, 1 or 2.
// Bits above the fields. A write to CTRL, WORD_HI, DEPTH, OVR or CMD with a bit set above
// its register's fields (CTRL[15:5], WORD_HI[15:7], DEPTH[15:9], OVR[15:8], CMD[15:2]) is
// refused whole in the same way (the register keeps its value; CMD gives no restart and no
// clear) and sets the sticky err_wide; the bits are not dropped. Why refused rather than
// truncated or saturated: truncation turns a request into another value that passes every
// check (M = 28 written as WORD_HI = 28 << 3 would become M = 12, DEPTH 600 would become 88),
// and saturation (M = 14, DEPTH 327) gives a frequency or a depth that software did not ask
// for, with no sign of it but the flag; a refusal leaves the chip as it was, as every other
// out-of-range write does, and software reads why. The value as written (with its high bits)
// is also checked against the fields' limits, so M = 28 sets err_m and err_nf as well (N_F
// would be above 14) and DEPTH 600 sets err_depth; in spread mode the triangle's bottom is
// computed from the depth as written too, so DEPTH 0x264 (612, whose low 9 bits are 100) at
// N_F 9.97 sets err_nf with err_wide and err_depth (100 would pass, bottom 9.955; 612 gives
// 9.877). A written depth always exceeds its low 9 bits and the bottom falls as d grows, so no
// written depth passes the bottom while its low bits would fail it. F_LO has no bits above its
// field.
module pasco_regs #(
    parameter logic [22:0] W_MIN = 23'd5216666,  // ceil(9.95 * 2^19): N_F at least (err_nf)
    parameter logic [22:0] W_MAX = 23'd7340032,  // 14 * 2^19: N_F at most
    parameter int DEPTH_MAX   = 327,   // floor(0.005 * 2^16): d at most (err_depth above)
    parameter int DEPTH_RESET = 327    // DEPTH's reset value (0.499 %; 328 would be 0.5005 %)
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    // configuration
    output logic [1:0]  mode_o,
    output logic        preset_o,
    output logic        band_ovr_o,
    output logic        trim_ovr_o,
    output logic [22:0] word_o,
    output logic [8:0]  depth_o,
    output logic [3:0]  ovr_band_o,
    output logic [3:0]  ovr_trim_o,
    output logic        restart_o,      // one cycle
    output logic        clear_o,        // one cycle
    // status
    input  logic        lock_i,
    input  logic        lol_i,
    input  logic        cal_fail_i,
    input  logic        running_i,
    input  logic [3:0]  band_i,
    input  logic [3:0]  trim_i,
    input  logic [3:0]  seq_state_i,
    input  logic        vc_hold_i,
    input  logic        div_rstb_i,
    input  logic        pfd_rstb_i,
    input  logic        ldo_en_i,
    input  logic [11:0] delta_i         // pasco_seq's last Delta, two's complement
);
    localparam logic [3:0]  A_CTRL = 4'h0, A_WORD_HI = 4'h1, A_F_LO = 4'h2, A_DEPTH = 4'h3,
                            A_OVR = 4'h4, A_CMD = 4'h5, A_STATUS = 4'h6, A_SEQ = 4'h7,
                            A_CAL = 4'h8;
    localparam logic [1:0]  MODE_INT = 2'd0, MODE_FRAC = 2'd1, MODE_SPREAD = 2'd2;
    localparam logic [8:0]  D_MAX = 9'(DEPTH_MAX);

    logic [1:0]  mode_q;
    logic        preset_q, band_ovr_q, trim_ovr_q;
    logic [22:0] word_q;
    logic [15:0] f_lo_q;        // F_LO as written, until WORD_HI commits it
    logic [8:0]  depth_q;
    logic [3:0]  ovr_band_q, ovr_trim_q;
    logic        err_m_q, err_nf_q, err_depth_q, err_mode_q, err_wide_q;

    // ---- the candidate of a write, and its checks ----------------------------------------
    logic [1:0]  c_mode;
    logic [22:0] c_word;
    logic [8:0]  c_depth;
    logic [15:0] c_depth_w;     // d as written: a DEPTH write's 16 bits, high bits and all
    logic [22:0] c_ratio;       // the ratio the divider would give (integer: F[15:0] dropped)
    /* verilator lint_off UNUSEDSIGNAL */
    logic [38:0] c_prod;        // word * d as written; its low 16 bits are the fraction dropped
    /* verilator lint_on UNUSEDSIGNAL */
    logic [22:0] c_bottom;
    logic        bad_m, bad_nf, bad_depth, bad_mode, checked;
    logic        wide, wide_hi;   // bits above the fields (above); WORD_HI's: M above 15

    // continuous assignments rather than always_comb: Icarus does not take constant
    // part-selects inside always_* processes
    logic wr_ctrl, wr_hi, wr_depth, wr_ovr, wr_cmd;
    assign wr_ctrl  = reg_we && (reg_addr == A_CTRL);
    assign wr_hi    = reg_we && (reg_addr == A_WORD_HI);
    assign wr_depth = reg_we && (reg_addr == A_DEPTH);
    assign wr_ovr   = reg_we && (reg_addr == A_OVR);
    assign wr_cmd   = reg_we && (reg_addr == A_CMD);
    assign checked  = wr_ctrl || wr_hi || wr_depth;
    assign wide_hi  = wr_hi && (reg_wdata[15:7] != '0);
    assign wide     = (wr_ctrl && reg_wdata[15:5] != '0) || wide_hi ||
                      (wr_depth && reg_wdata[15:9] != '0) || (wr_ovr && reg_wdata[15:8] != '0) ||
                      (wr_cmd && reg_wdata[15:2] != '0);
    assign c_mode   = wr_ctrl  ? reg_wdata[1:0] : mode_q;
    assign c_word   = wr_hi    ? {reg_wdata[6:0], f_lo_q} : word_q;
    assign c_depth  = wr_depth ? reg_wdata[8:0] : depth_q;
    assign c_depth_w = wr_depth ? reg_wdata : {7'd0, depth_q};

    assign c_ratio   = (c_mode == MODE_INT) ? {c_word[22:16], 16'd0} : c_word;
    // the spread's bottom for the depth as written (a DEPTH write with bits above the field is
    // refused with err_wide and err_depth, and with err_nf too when that depth's bottom is
    // under 9.95, as for any other write); floor(w * d / 2^16) < w for d < 2^16, so the
    // difference does not wrap
    assign c_prod    = 39'(c_word) * 39'(c_depth_w);
    assign c_bottom  = c_word - c_prod[38:16];
    assign bad_m     = (c_word[22:19] < 4'd9) || (c_word[22:19] > 4'd14) || wide_hi;
    assign bad_mode  = (c_mode == 2'd3);
    assign bad_depth = (c_depth > D_MAX) || (wr_depth && reg_wdata[15:9] != '0);
    assign bad_nf    = (c_ratio < W_MIN) || (c_ratio > W_MAX) ||
                       ((c_mode == MODE_SPREAD) && (c_bottom < W_MIN)) || wide_hi;

    logic refuse;
    assign refuse = (checked && (bad_m || bad_mode || bad_depth || bad_nf)) || wide;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode_q      <= MODE_FRAC;
            preset_q    <= 1'b0;
            band_ovr_q  <= 1'b0;
            trim_ovr_q  <= 1'b0;
            word_q      <= 23'(12) << 19;
            f_lo_q      <= '0;
            depth_q     <= 9'(DEPTH_RESET);
            ovr_band_q  <= 4'd6;
            ovr_trim_q  <= 4'd4;
            err_m_q     <= 1'b0;
            err_nf_q    <= 1'b0;
            err_depth_q <= 1'b0;
            err_mode_q  <= 1'b0;
            err_wide_q  <= 1'b0;
            restart_o   <= 1'b0;
            clear_o     <= 1'b0;
        end else begin
            restart_o <= 1'b0;
            clear_o   <= 1'b0;
            // (written "if (refuse) keep, else write" so that an unknown value in a
            // four-state simulation is written, and shows, rather than taken as a refusal)
            if (reg_we) begin
                case (reg_addr)
                    A_CTRL: if (refuse) begin end else begin
                        mode_q     <= reg_wdata[1:0];
                        preset_q   <= reg_wdata[2];
                        band_ovr_q <= reg_wdata[3];
                        trim_ovr_q <= reg_wdata[4];
                    end
                    A_WORD_HI: if (refuse) begin end else word_q <= c_word;
                    A_F_LO:    f_lo_q <= reg_wdata;
                    A_DEPTH:   if (refuse) begin end else depth_q <= reg_wdata[8:0];
                    A_OVR: if (refuse) begin end else begin
                        ovr_band_q <= reg_wdata[3:0];
                        ovr_trim_q <= reg_wdata[7:4];
                    end
                    A_CMD: if (refuse) begin end else begin
                        restart_o <= reg_wdata[0];
                        clear_o   <= reg_wdata[1];
                    end
                    default: ;
                endcase
            end
            // sticky flags: a clear and a refusal in the same cycle cannot meet (one write a cycle)
            if (wr_cmd && reg_wdata[1] && !wide) begin
                err_m_q     <= 1'b0;
                err_nf_q    <= 1'b0;
                err_depth_q <= 1'b0;
                err_mode_q  <= 1'b0;
                err_wide_q  <= 1'b0;
            end else if (refuse) begin
                // the field checks count only for the registers that have them
                err_m_q     <= err_m_q     | (checked && bad_m);
                err_nf_q    <= err_nf_q    | (checked && bad_nf);
                err_depth_q <= err_depth_q | (checked && bad_depth);
                err_mode_q  <= err_mode_q  | (checked && bad_mode);
                err_wide_q  <= err_wide_q  | wide;
            end
        end
    end

    logic [15:0] rd_ctrl, rd_hi, rd_lo, rd_depth, rd_ovr, rd_status, rd_seq, rd_cal;
    assign rd_ctrl   = {11'd0, trim_ovr_q, band_ovr_q, preset_q, mode_q};
    assign rd_hi     = {9'd0, word_q[22:16]};
    assign rd_lo     = word_q[15:0];
    assign rd_depth  = {7'd0, depth_q};
    assign rd_ovr    = {8'd0, ovr_trim_q, ovr_band_q};
    assign rd_status = {trim_i, band_i, err_wide_q, err_mode_q, err_depth_q, err_nf_q, err_m_q,
                        cal_fail_i, lol_i, lock_i};
    assign rd_seq    = {7'd0, pfd_rstb_i, running_i, ldo_en_i, div_rstb_i, vc_hold_i, seq_state_i};
    assign rd_cal    = {{4{delta_i[11]}}, delta_i};

    always_comb begin
        case (reg_addr)
            A_CTRL:    reg_rdata = rd_ctrl;
            A_WORD_HI: reg_rdata = rd_hi;
            A_F_LO:    reg_rdata = rd_lo;
            A_DEPTH:   reg_rdata = rd_depth;
            A_OVR:     reg_rdata = rd_ovr;
            A_STATUS:  reg_rdata = rd_status;
            A_SEQ:     reg_rdata = rd_seq;
            A_CAL:     reg_rdata = rd_cal;
            default:   reg_rdata = 16'd0;
        endcase
    end

    assign mode_o     = mode_q;
    assign preset_o   = preset_q;
    assign band_ovr_o = band_ovr_q;
    assign trim_ovr_o = trim_ovr_q;
    assign word_o     = word_q;
    assign depth_o    = depth_q;
    assign ovr_band_o = ovr_band_q;
    assign ovr_trim_o = ovr_trim_q;
endmodule
`default_nettype wire
