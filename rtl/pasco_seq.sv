`timescale 1ns / 1ps
`default_nettype none
// pasco_seq: the start-up sequencer, ref domain.
//
// Fast start of the bias: fst rises with ldo_en (on the same reference edge) and falls
// FST_CYCLES edges later, so it is high for FST_CYCLES reference periods after ldo_en rises:
// the bias (spice/pasco_bias.sp) shorts its 53 kHz reference filter while fst is high, and
// needs it for at least 128 ns (32 cycles) after en rises for its core to settle under the
// pump's load; the default, 36 cycles (144 ns), leaves four cycles for en's and fst's paths
// to the bias. ldo_en rises once after each reset (in IDLE) and stays high (a restart leaves
// it on, so fst does not rise again then).
//
// Cold start (the default after reset, and after a restart command):
//   LDO      ldo_en high (bias and LDO), the divider and PFD held in reset (div_rstb low),
//            vctrl held at mid-window (vc_hold high); wait LDO_WAIT reference cycles. The LDO
//            alone starts in about 11 ns (bench ldo), but its reference comes through the
//            bias's vref filter, which is being slowed to 100 kHz or lower against noise:
//            a 100 kHz pole has a time constant of 1.6 us, so the default, 1250 cycles
//            (5 us, three time constants), allows for microseconds; a slower filter needs a
//            larger LDO_WAIT.
//   search   the band by successive approximation, code bit 3 first, with vc_hold high and
//            the divider running (div_rstb high): for each trial code, SETTLE cycles for the
//            ring and the count to settle, then fb's rising edges are counted over WINDOW
//            reference cycles (the count runs on fb in the fb domain, Gray-coded, and is
//            read here through a synchroniser: pasco_core). More than WINDOW edges means the
//            ring runs faster than N_F * f_ref at mid-window, so the bit stays set (a higher
//            code is a lower frequency); otherwise it is cleared. Then the chosen code is
//            counted once more. WINDOW = 256 resolves 0.4 %, against bands 3 to 6 % apart (tt:
//            3.2 to 5.7 %, spice/pasco_vco.sp).
//            The search counts at the hold voltage, the middle of the control window, but the
//            loop may still lock on code 15 below it (or on code 0 above it). Over the pump's
//            own window band 15 reaches 16.5 % below its frequency at the hold level at tt,
//            14 % at ss_hot and 18 % at ff_cold (the model bench's ring tables, bench model at
//            each corner, with the junctions: band 15 at the hold level and at the window's
//            low end); at ff_cold (-40 C) N_F = 9.95 (2.4875 GHz) counts code 15 15.7 % fast.
//            So code 15 counted fast by no more than REACH edges (48 of 256: 18.75 %, above
//            the largest of those reaches), or code 0 slow by no more, is taken and the loop
//            closed on it; the lock wait then tells whether it reached (FAIL at its timeout if
//            not).
//            A search that cannot succeed: code 15 fast by more than REACH edges, or code 0 slow
//            by more (a dead ring counts no edges: slow); the search then ends in FAIL after
//            its five counts, 5 * (SETTLE + WINDOW + 1) + 2 cycles at most. A target just
//            beyond the end band's reach ends in FAIL at the lock wait's timeout.
//            With band override set (CTRL) the search is skipped and the band is OVR's.
//   trim     the pump's trim from the table (pasco_trim_table: by band and M), or OVR's
//            with trim override set.
//   close    div_rstb low for CLOSE_RST cycles (the divider, its logic and the PFD start
//            afresh), then vc_hold low and div_rstb high on the same reference edge: the
//            loop is closed with the divider released by the reference, a known phase.
//   lock     wait for the lock detector; LOCK_TIMEOUT cycles without lock end in FAIL.
//   run      locked: running high (the triangle runs in spread mode). If lock drops, the
//            loop has RELOCK_WAIT cycles to lock again on its own; if it does not, the
//            sequencer searches the band again (LDO left on) and closes the loop anew.
// FAIL: cal_fail high, ldo_en high, vc_hold high (vctrl at mid-window), div_rstb low (the
// divider and PFD in reset, the pump idle), the band at the code where the search ended
// (0 or 15) and the trim at the table's for it; it stays there until a restart command.
//
// Preset start: with preset_pin high (a strap) the sequencer goes at its release straight
// to PRESET: ldo_en high, the band from OVR, then trim (OVR's with trim override set, else
// the table's) and close as above, the loop closed 11 cycles after the release; then lock
// and run. The pin is read at the release only: a later restart follows CTRL. A restart with
// preset (CTRL) set does the same after the LDO's wait.
// Start from an operating point: with op_start high (a strap, tied low in a chip) the analog
// part is taken as already up at its operating point, the loop filter at a preset and the
// PFD and divider in reset, as in a transistor deck that starts from the operating point of
// its analog part (benches/lib/loop_deck.sh). From reset, and until the loop first closes,
// the outputs stay at that point's levels: ldo_en high, fst low (it never rises under the
// strap: the bias is already settled), vc_hold low (the filter keeps its preset rather than
// being pulled to mid-window) and div_rstb low; band and trim follow OVR while the sequencer
// waits (from 0, their reset values, to OVR's a cycle after the reset's release, and to a new
// OVR a cycle after its write). The sequencer waits in IDLE for software: a restart
// with preset (CTRL) set then goes to PRESET at once (the LDO's wait is skipped: the LDO is
// up), and on to trim and close as above, the close without its CLOSE_RST cycles of div_rstb
// low (the divider and the PFD have been in reset since reset), so the loop closes 4 cycles
// after the restart's cycle, the divider released on a reference edge; a restart without
// preset is a cold start (the LDO's wait, the search, the close's full hold). With preset_pin high as well, preset_pin's start is
// taken. After the first close every output follows the sequencer as without the strap.
// Timing of a cold start from the release to the loop's closing: 1 + LDO_WAIT + the search's
// 5 * (SETTLE + WINDOW + 1) + 1 + CLOSE_RST = 2625 cycles (10.5 us) with the defaults; the lock
// detector then needs LOCK_CYCLES clean samples after the loop has pulled in.
module pasco_seq #(
    parameter int LDO_WAIT     = 1250,
    parameter int SETTLE       = 16,
    parameter int WINDOW       = 256,
    parameter int CLOSE_RST    = 8,
    parameter int LOCK_TIMEOUT = 2500,
    parameter int RELOCK_WAIT  = 2048,
    parameter int FST_CYCLES   = 36,
    parameter int REACH        = 48
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        preset_pin,
    input  logic        op_start,      // the start from an operating point (above); a strap
    input  logic        preset_reg,
    input  logic        band_ovr,
    input  logic        trim_ovr,
    input  logic [3:0]  ovr_band,
    input  logic [3:0]  ovr_trim,
    input  logic [3:0]  table_trim,    // pasco_trim_table's trim for band_o and the ratio's M
    input  logic        restart,
    input  logic        lock,
    input  logic [11:0] fb_count,      // fb's rising edges, modulo 4096, read in the ref domain
    output logic        ldo_en,
    output logic        fst,           // the bias's fast start (above)
    output logic        vc_hold,
    output logic        div_rstb,
    output logic [3:0]  band_o,
    output logic [3:0]  trim_o,
    output logic        cal_fail,
    output logic        running,
    output logic        lockdet_en,
    output logic [3:0]  state_o
);
    typedef enum logic [3:0] {
        S_IDLE = 4'd0, S_LDO = 4'd1, S_SET = 4'd2, S_SETTLE = 4'd3, S_COUNT = 4'd4,
        S_TRIM = 4'd5, S_CLOSE = 4'd6, S_LOCKWAIT = 4'd7, S_RUN = 4'd8, S_RELOCK = 4'd9,
        S_FAIL = 4'd10, S_PRESET = 4'd11
    } state_t;

    localparam int TW = $clog2(LDO_WAIT + LOCK_TIMEOUT + RELOCK_WAIT + WINDOW + 2);

    state_t      st_q;
    logic [TW-1:0] t_q;         // cycles in the state
    logic [3:0]  band_q, trim_q;
    logic [3:0]  acc_q;         // the search's settled bits
    logic [1:0]  bit_q;         // the bit on trial (3 down to 0)
    logic        verify_q;      // counting the chosen code
    logic [11:0] c0_q;          // fb_count at the window's start
    logic        ldo_q, hold_q, rstb_q, fail_q;
    logic        closed_q;      // the loop has closed once since reset (op_start's levels end)

    logic        fst_q, ldo_rise;
    logic [$clog2(FST_CYCLES + 1) - 1:0] fst_t_q;

    logic [11:0] edges;
    logic        fast;
    assign edges = fb_count - c0_q;
    assign fast  = edges > 12'(WINDOW);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st_q     <= S_IDLE;
            t_q      <= '0;
            band_q   <= 4'd0;
            trim_q   <= 4'd0;
            acc_q    <= 4'd0;
            bit_q    <= 2'd3;
            verify_q <= 1'b0;
            c0_q     <= '0;
            ldo_q    <= 1'b0;
            hold_q   <= 1'b1;
            rstb_q   <= 1'b0;
            fail_q   <= 1'b0;
            closed_q <= 1'b0;
        end else if (restart) begin
            // from an operating point (op_start) the LDO is up: a preset restart skips its wait
            if (op_start && preset_reg) st_q <= S_PRESET;
            else                        st_q <= S_LDO;
            t_q    <= '0;
            ldo_q  <= 1'b1;
            hold_q <= 1'b1;
            rstb_q <= 1'b0;
            fail_q <= 1'b0;
        end else begin
            t_q <= t_q + 1'b1;
            case (st_q)
                S_IDLE: begin
                    t_q   <= '0;
                    ldo_q <= 1'b1;
                    if (preset_pin)    st_q <= S_PRESET;
                    else if (!op_start) st_q <= S_LDO;
                    else begin      // from an operating point: wait for software's restart
                        band_q <= ovr_band;
                        trim_q <= ovr_trim;
                    end
                end
                S_LDO: if (32'(t_q) >= LDO_WAIT - 1) begin
                    t_q <= '0;
                    if (preset_reg) begin
                        st_q <= S_PRESET;
                    end else if (band_ovr) begin
                        band_q <= ovr_band;
                        st_q   <= S_TRIM;
                    end else begin
                        acc_q    <= 4'd0;
                        bit_q    <= 2'd3;
                        verify_q <= 1'b0;
                        st_q     <= S_SET;
                    end
                end
                S_SET: begin        // the trial code, the divider running, vctrl held
                    band_q <= verify_q ? acc_q : (acc_q | (4'd1 << bit_q));
                    rstb_q <= 1'b1;
                    hold_q <= 1'b1;
                    t_q    <= '0;
                    st_q   <= S_SETTLE;
                end
                S_SETTLE: if (32'(t_q) >= SETTLE - 1) begin
                    c0_q <= fb_count;
                    t_q  <= '0;
                    st_q <= S_COUNT;
                end
                S_COUNT: if (32'(t_q) >= WINDOW - 1) begin
                    t_q <= '0;
                    if (!verify_q) begin
                        if (fast) acc_q <= band_q;              // keep the bit
                        if (bit_q == 2'd0) verify_q <= 1'b1;
                        else               bit_q <= bit_q - 2'd1;
                        st_q <= S_SET;
                    end else if ((band_q == 4'd15 && edges > 12'(WINDOW + REACH)) ||
                                 (band_q == 4'd0 && edges < 12'(WINDOW - REACH))) begin
                        rstb_q <= 1'b0;                         // no band reaches the target
                        fail_q <= 1'b1;
                        st_q   <= S_FAIL;
                    end else begin
                        st_q <= S_TRIM;
                    end
                end
                S_TRIM: begin
                    trim_q <= trim_ovr ? ovr_trim : table_trim;
                    rstb_q <= 1'b0;
                    t_q    <= '0;
                    st_q   <= S_CLOSE;
                end
                // the close's hold of div_rstb (CLOSE_RST cycles) starts the divider and the PFD
                // afresh after a search; from an operating point they have been held in reset
                // since reset, so the first close releases them on its first cycle
                S_CLOSE: if (32'(t_q) >= CLOSE_RST - 1 || (op_start && !closed_q)) begin
                    rstb_q   <= 1'b1;
                    hold_q   <= 1'b0;
                    closed_q <= 1'b1;
                    t_q    <= '0;
                    st_q   <= S_LOCKWAIT;
                end
                S_PRESET: begin     // the override band, then trim and close as after a search
                    band_q <= ovr_band;
                    ldo_q  <= 1'b1;
                    st_q   <= S_TRIM;
                end
                S_LOCKWAIT: begin
                    if (lock) begin
                        t_q  <= '0;
                        st_q <= S_RUN;
                    end else if (32'(t_q) >= LOCK_TIMEOUT - 1) begin
                        rstb_q <= 1'b0;
                        hold_q <= 1'b1;
                        fail_q <= 1'b1;
                        st_q   <= S_FAIL;
                    end
                end
                S_RUN: begin
                    t_q <= '0;
                    if (!lock) st_q <= S_RELOCK;
                end
                S_RELOCK: begin
                    if (lock) begin
                        t_q  <= '0;
                        st_q <= S_RUN;
                    end else if (32'(t_q) >= RELOCK_WAIT - 1) begin
                        acc_q    <= 4'd0;      // search again: vctrl held, LDO left on
                        bit_q    <= 2'd3;
                        verify_q <= 1'b0;
                        hold_q   <= 1'b1;
                        t_q      <= '0;
                        if (band_ovr) st_q <= S_TRIM;
                        else          st_q <= S_SET;
                    end
                end
                S_FAIL: t_q <= '0;
                default: st_q <= S_IDLE;
            endcase
        end
    end

    // fst: high from the edge at which ldo_en rises (ldo_q is set in IDLE, or by a restart,
    // and cleared only by the reset) for FST_CYCLES reference periods
    // (never under op_start: the bias is already up and settled)
    assign ldo_rise = !ldo_q && !op_start && (restart || st_q == S_IDLE);
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fst_q   <= 1'b0;
            fst_t_q <= '0;
        end else if (ldo_rise) begin
            fst_q   <= 1'b1;
            fst_t_q <= '0;
        end else if (fst_q) begin
            if (32'(fst_t_q) >= FST_CYCLES - 1) fst_q <= 1'b0;
            fst_t_q <= fst_t_q + 1'b1;
        end
    end

    assign ldo_en     = ldo_q || op_start;
    assign fst        = fst_q;
    assign vc_hold    = hold_q && !(op_start && !closed_q);
    assign div_rstb   = rstb_q;
    assign band_o     = band_q;
    assign trim_o     = (st_q == S_FAIL) ? table_trim : trim_q;
    assign cal_fail   = fail_q;
    assign running    = (st_q == S_RUN);
    assign lockdet_en = (st_q == S_LOCKWAIT) || (st_q == S_RUN) || (st_q == S_RELOCK);
    assign state_o    = st_q;
endmodule
`default_nettype wire
