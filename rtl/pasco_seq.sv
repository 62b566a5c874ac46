`timescale 1ns / 1ps
`default_nettype none
// pasco_seq: the start-up sequencer, ref domain: the LDO's start, the band search, the
// measurement of the loop's gain and the pump's trim from it, the loop's close, lock and
// relock.
//
// Why it measures the gain. The loop's bandwidth goes as Icp * R1 * Kvco / N, and each factor
// moves with the corner (the pump's current, the resistors' scale, the ring's gain at its band
// and control voltage). A table by band and M made at one corner cannot follow them; so the
// sequencer measures the product at the chip's own corner, band and ratio, and takes the trim
// from the measurement: the loop is closed with a bandwidth near its design value at every
// corner.
//
// Outputs to the analog part: ldo_en (bias and LDO), fst (the bias's fast start), vc_hold
// (holds vctrl at the hold level Vh through the hold's source resistance Rh), div_rstb (the
// counter's and the fb domain's reset), pfd_rstb (the PFD's own reset: with it low the PFD's
// up and dn are held low and the pump is idle), band, trim.
//
// Fast start of the bias: fst rises with ldo_en (on the same reference edge) and falls
// FST_CYCLES edges later, so it is high for FST_CYCLES reference periods after ldo_en rises:
// the bias (spice/pasco_bias.sp) shorts its reference filter while fst is high, and needs it
// for at least 128 ns (32 cycles) after en rises; the default, 36 cycles (144 ns), leaves four
// cycles for en's and fst's paths to the bias. ldo_en rises once after each reset (in IDLE) and
// stays high (a restart leaves it on, so fst does not rise again then).
//
// Cold start (after reset, and after a restart command). Cycles are reference cycles (4 ns).
//   LDO      ldo_en high, div_rstb and pfd_rstb low (the counter, the fb domain and the PFD in
//            reset), vc_hold high; LDO_WAIT = 1250 cycles (5 us). The LDO alone starts in about
//            11 ns (bench ldo), but its reference comes through the bias's vref filter, slowed
//            to 100 kHz or lower against noise: a 100 kHz pole has a time constant of 1.6 us, so
//            5 us is three of them. The wait also covers the hold's settling (below).
//   hold     No count of the band search or of N0 starts sooner than HOLD_SETTLE = 1250
//   settle   cycles after vc_hold last rose: the hold pulls vctrl to Vh through Rh on the loop
//            filter, a time constant (Rh + R1) * C1 of about 1.0 us at tt and 1.46 us at
//            ss_hot, so 5 us is over three of them at the slowest. In a cold start the LDO's
//            wait covers it; after a loss of lock the first trial's settle waits for it.
//   search   the band by successive approximation, code bit 3 first, vctrl held at Vh
//            (vc_hold high, pfd_rstb low: the pump idle), the divider running (div_rstb high):
//            for each trial code, SETTLE = 16 cycles for the ring and the count to settle,
//            then fb's rising edges are counted over WINDOW = 128 cycles (the count runs on fb,
//            Gray-coded, read here through a synchroniser: pasco_core). More than WINDOW edges
//            means the ring runs faster than N_F * f_ref at Vh, and the bit stays set (a higher
//            code is a lower frequency). The SAR ends on c, the largest code that counts fast
//            at Vh. 128 cycles resolve 0.8 % against bands 3 to 6 % apart.
//            The band taken is c + 1, slow at Vh, so that the loop locks ABOVE Vh, inside the
//            chord Vh .. V1 over which the gain is measured (below). The ends: c = 15 (code 15
//            fast) takes band 15, and no code fast takes band 0; the loop may still lock on
//            band 15 below Vh, or on band 0 above it, as far as the band's reach over the
//            pump's window: band 15 reaches 16.5 % below its frequency at Vh at tt, 14 % at
//            ss_hot and 18 % at ff_cold (the model bench's ring tables), and at ff_cold
//            (-40 C) N_F = 9.95 counts code 15 15.7 % fast. So code 15 counted fast by no more
//            than REACH = 24 edges of 128 (18.75 %), or code 0 slow by no more, is taken;
//            beyond that the search ends in FAIL (a dead ring counts no edges: slow). Whether
//            code 0 is fast is not known from the trials (they count codes 8, 4 or 12, ..., 1
//            at the least), so a SAR that ends on 0 counts code 0 once more; the other codes
//            were each counted in their own trial.
//            With band override (CTRL) the search is skipped and the band is OVR's.
//   N0       at the band taken, vctrl held at Vh, the PFD in reset: SETTLE cycles, then fb's
//            edges over GAIN_WIN = 512 cycles.
//   forced   div_rstb low (the counter in reset: fb low), pfd_rstb high, trim GAIN_TRIM = 15,
//   up       vc_hold high. The PFD's up rises at the next reference edge and stays high (no fb
//            edge resets it), so the pump pushes Icp(15) into the hold: vctrl settles to
//            V1 = Vh + Icp(15) * Rh. GAIN_SETTLE = 1250 cycles (5 us, over three of the hold's
//            time constants at ss_hot).
//   N1       pfd_rstb low and vc_hold low on the same edge (vctrl floats at V1 on C1 and C2,
//            the pump idle), div_rstb high; SETTLE cycles, then fb's edges over GAIN_WIN.
//   trim     Delta = N1 - N0 = GAIN_WIN * Icp(15) * Rh * (Kvco / N) / f_ref, the product that
//            sets the bandwidth, with the corner's resistors, pump and ring in it. The trim is
//            pasco_gain_table's for Delta (generated by tools/gen_gain_table.py:
//            t = round((a + 15) K / Delta - a), held to 0..15, K the design's Delta at trim 15).
//            A Delta under DELTA_MIN = 8 counts ends in FAIL: a dead pump or hold gives 0 (each
//            count +-1), a pump pushing the wrong way a negative one, and 8 is under a third of
//            K (28.4), where even trim 15 would leave the bandwidth under a third of its target.
//            With trim override (CTRL) N0, the forced step and N1 are skipped and the trim is
//            OVR's; vctrl then stays held at Vh until the close.
//   close    div_rstb and pfd_rstb low for CLOSE_RST = 8 cycles, then vc_hold low (already low
//            after N1) and div_rstb and pfd_rstb high on one reference edge: the loop closes
//            from wherever vctrl is (V1 after N1), with the divider and the PFD released by the
//            reference, a known phase.
//   lock     wait for the lock detector; LOCK_TIMEOUT = 2500 cycles without lock end in FAIL.
//   run      locked: running high (the triangle runs in spread mode). If lock drops, the loop
//            has RELOCK_WAIT = 2048 cycles to lock again on its own; if it does not, vc_hold
//            rises, pfd_rstb falls (the divider keeps running), and the band is searched and
//            the gain measured again (the hold's settle before the first count), then the
//            close.
// FAIL: cal_fail high, ldo_en high, vc_hold high (vctrl at Vh), div_rstb and pfd_rstb low (the
// divider and the PFD in reset, the pump idle), the band where the search ended (0 or 15, or
// the band taken when Delta was too small), the trim as it was; it stays there until a
// restart command.
//
// Timing of a cold start with the defaults, from the ref domain's release to the loop's close:
//     1 (IDLE) + LDO_WAIT 1250 + four trials 4 * (1 + SETTLE + WINDOW) = 580
//     + N0 (SETTLE + GAIN_WIN) 528 + the forced step GAIN_SETTLE 1250 + N1 528
//     + 1 (TRIM) + CLOSE_RST 8 = 4146 cycles (16.584 us),
// and 145 more (4291, 17.164 us) when the SAR ends on code 0 (its fifth count). The lock flag
// then needs LOCK_CYCLES = 128 clean samples (0.52 us with its two cycles of sampling) after
// the loop has pulled in from V1 to its lock point. The specification's cold-start row is
// 20 us from the release to the lock flag: this leaves 2.9 us (2.3 us after a fifth count)
// for the pull-in. A search that cannot succeed ends in FAIL after 1 + LDO_WAIT + the trials
// and the decision: 1831 cycles (code 15 too fast) or 1976 (code 0 too slow); the bound
// CAL_FAIL_BOUND = 1 + LDO_WAIT + 5 * (1 + SETTLE + WINDOW) + 2 = 1978 (as before: two cycles
// above the longest). A Delta too small ends in FAIL at the TRIM state, 4138 (or 4283) cycles
// after the release.
//
// Preset start: with preset_pin high (a strap) the sequencer goes at its release straight to
// PRESET: ldo_en high, the band from OVR, then trim (OVR's with trim override set, else the
// trim of the last gain measurement since reset, TRIM_RESET = 9 before any: tt's design point)
// and close as above, the loop closed 11 cycles after the release; then lock and run. No
// gain is measured. The pin is read at the release only: a later restart follows CTRL. A
// restart with preset (CTRL) set does the same after the LDO's wait.
// Start from an operating point: with op_start high (a strap, tied low in a chip) the analog
// part is taken as already up at its operating point, the loop filter at a preset and the
// PFD and divider in reset, as in a transistor deck that starts from the operating point of
// its analog part (benches/lib/loop_deck.sh). From reset, and until the loop first closes,
// the outputs stay at that point's levels: ldo_en high, fst low (it never rises under the
// strap: the bias is already settled), vc_hold low (the filter keeps its preset rather than
// being pulled to Vh), div_rstb and pfd_rstb low; band and trim follow OVR while the
// sequencer waits (from 0, their reset values, to OVR's a cycle after the reset's release, and
// to a new OVR a cycle after its write). The sequencer waits in IDLE for software: a restart
// with preset (CTRL) set then goes to PRESET at once (the LDO's wait is skipped: the LDO is
// up), and on to trim and close as above, the close without its CLOSE_RST cycles of reset
// (the divider and the PFD have been in reset since reset), so div_rstb and pfd_rstb rise
// together 4 cycles after the restart's cycle, on a reference edge; a restart without preset
// is a cold start (the LDO's wait, the search, the gain, the close's full hold). With
// preset_pin high as well, preset_pin's start is taken. After the first close every output
// follows the sequencer as without the strap.
//
// The start word. From the start of the search (SET), or of the preset's PRESET, through the
// close and the lock wait, word_hold is high: pasco_core's crossing then keeps the ratio word
// and the mode that it took at the first tick of that interval (within 8 cycles of its start,
// before any count), so that the band, the gain and the lock are all for one word; a register
// write in the interval reaches the fb domain once the sequencer is in RUN.
module pasco_seq #(
    parameter int LDO_WAIT     = 1250,
    parameter int HOLD_SETTLE  = 1250,
    parameter int SETTLE       = 16,
    parameter int WINDOW       = 128,
    parameter int REACH        = 24,
    parameter int GAIN_WIN     = 512,
    parameter int GAIN_SETTLE  = 1250,
    parameter int GAIN_TRIM    = 15,
    parameter int DELTA_MIN    = 8,
    parameter int TRIM_RESET   = 9,
    parameter int CLOSE_RST    = 8,
    parameter int LOCK_TIMEOUT = 2500,
    parameter int RELOCK_WAIT  = 2048,
    parameter int FST_CYCLES   = 36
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
    input  logic        restart,
    input  logic        lock,
    input  logic [11:0] fb_count,      // fb's rising edges, modulo 4096, read in the ref domain
    output logic        ldo_en,
    output logic        fst,           // the bias's fast start (above)
    output logic        vc_hold,
    output logic        div_rstb,
    output logic        pfd_rstb,      // the PFD's own reset (above)
    output logic [3:0]  band_o,
    output logic [3:0]  trim_o,
    output logic        cal_fail,
    output logic        running,
    output logic        lockdet_en,
    output logic        word_hold,     // the start word is frozen (above)
    output logic        relock_o,      // the sequencer waits for the loop to relock (RELOCK)
    output logic [11:0] delta_o,       // the last gain measurement's Delta, two's complement
    output logic [3:0]  state_o
);
    typedef enum logic [3:0] {
        S_IDLE = 4'd0, S_LDO = 4'd1, S_SET = 4'd2, S_SETTLE = 4'd3, S_COUNT = 4'd4,
        S_TRIM = 4'd5, S_CLOSE = 4'd6, S_LOCKWAIT = 4'd7, S_RUN = 4'd8, S_RELOCK = 4'd9,
        S_FAIL = 4'd10, S_PRESET = 4'd11, S_FORCE = 4'd12
    } state_t;
    // what the count in SETTLE and COUNT is for
    typedef enum logic [1:0] {
        P_TRIAL = 2'd0, P_CODE0 = 2'd1, P_N0 = 2'd2, P_N1 = 2'd3
    } phase_t;

    localparam int TW = $clog2(LDO_WAIT + LOCK_TIMEOUT + RELOCK_WAIT + WINDOW + GAIN_WIN +
                               GAIN_SETTLE + SETTLE + 2);
    localparam int HW = $clog2(HOLD_SETTLE + 1);

    state_t        st_q;
    phase_t        ph_q;
    logic [TW-1:0] t_q;         // cycles in the state
    logic [HW-1:0] hs_q;        // cycles since vc_hold (hold_q) last rose, held at HOLD_SETTLE
    logic [3:0]    band_q, trim_q, cal_trim_q;
    logic [3:0]    acc_q;       // the search's settled bits
    logic [1:0]    bit_q;       // the bit on trial (3 down to 0)
    logic [11:0]   c0_q;        // fb_count at the window's start
    logic [11:0]   n0_q;        // N0
    logic [12:0]   delta_q;     // N1 - N0, signed
    logic          ldo_q, hold_q, rstb_q, pfd_q, fail_q;
    logic          closed_q;    // the loop has closed once since reset (op_start's levels end)

    logic        fst_q, ldo_rise;
    logic [$clog2(FST_CYCLES + 1) - 1:0] fst_t_q;

    logic [11:0] edges;
    logic [12:0] delta_n;       // N1 - N0 at the end of N1's window
    logic        fast, hold_ok, count_end;
    logic [3:0]  trial_code, acc_next, table_trim;
    logic [11:0] table_delta;

    assign edges       = fb_count - c0_q;
    assign fast        = edges > 12'(WINDOW);
    assign hold_ok     = 32'(hs_q) >= HOLD_SETTLE - 1;
    assign count_end   = (ph_q == P_N0 || ph_q == P_N1) ? (32'(t_q) >= GAIN_WIN - 1)
                                                        : (32'(t_q) >= WINDOW - 1);
    assign trial_code  = acc_q | (4'd1 << bit_q);
    assign acc_next    = fast ? band_q : acc_q;
    assign delta_n     = {1'b0, edges} - {1'b0, n0_q};
    assign table_delta = delta_q[12] ? 12'd0 : delta_q[11:0];

    pasco_gain_table u_table (.delta(table_delta), .trim(table_trim));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) hs_q <= '0;
        else if (!hold_q) hs_q <= '0;
        else if (32'(hs_q) < HOLD_SETTLE) hs_q <= hs_q + 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st_q       <= S_IDLE;
            ph_q       <= P_TRIAL;
            t_q        <= '0;
            band_q     <= 4'd0;
            trim_q     <= 4'd0;
            cal_trim_q <= 4'(TRIM_RESET);
            acc_q      <= 4'd0;
            bit_q      <= 2'd3;
            c0_q       <= '0;
            n0_q       <= '0;
            delta_q    <= '0;
            ldo_q      <= 1'b0;
            hold_q     <= 1'b1;
            rstb_q     <= 1'b0;
            pfd_q      <= 1'b0;
            fail_q     <= 1'b0;
            closed_q   <= 1'b0;
        end else if (restart) begin
            // from an operating point (op_start) the LDO is up: a preset restart skips its wait
            if (op_start && preset_reg) st_q <= S_PRESET;
            else                        st_q <= S_LDO;
            t_q    <= '0;
            ldo_q  <= 1'b1;
            hold_q <= 1'b1;
            rstb_q <= 1'b0;
            pfd_q  <= 1'b0;
            fail_q <= 1'b0;
        end else begin
            t_q <= t_q + 1'b1;
            case (st_q)
                S_IDLE: begin
                    t_q   <= '0;
                    ldo_q <= 1'b1;
                    if (preset_pin)     st_q <= S_PRESET;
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
                        if (trim_ovr) begin
                            st_q <= S_TRIM;
                        end else begin              // N0 at OVR's band
                            ph_q   <= P_N0;
                            rstb_q <= 1'b1;
                            st_q   <= S_SETTLE;
                        end
                    end else begin
                        acc_q <= 4'd0;
                        bit_q <= 2'd3;
                        ph_q  <= P_TRIAL;
                        st_q  <= S_SET;
                    end
                end
                S_SET: begin        // the trial code, the divider running, vctrl held, PFD reset
                    band_q <= (ph_q == P_CODE0) ? 4'd0 : trial_code;
                    rstb_q <= 1'b1;
                    pfd_q  <= 1'b0;
                    hold_q <= 1'b1;
                    t_q    <= '0;
                    st_q   <= S_SETTLE;
                end
                // the settle before each count; the search's and N0's counts also wait for the
                // hold's settle (HOLD_SETTLE cycles after vc_hold rose)
                S_SETTLE: if (32'(t_q) >= SETTLE - 1 && (ph_q == P_N1 || hold_ok)) begin
                    c0_q <= fb_count;
                    t_q  <= '0;
                    st_q <= S_COUNT;
                end
                S_COUNT: if (count_end) begin
                    t_q <= '0;
                    case (ph_q)
                        P_TRIAL: begin
                            acc_q <= acc_next;
                            if (bit_q != 2'd0) begin
                                bit_q <= bit_q - 2'd1;
                                st_q  <= S_SET;
                            end else if (acc_next == 4'd15) begin
                                // code 15 counted fast in this trial: band 15 within the reach
                                if (edges > 12'(WINDOW + REACH)) begin
                                    rstb_q <= 1'b0;             // no band reaches the target
                                    fail_q <= 1'b1;
                                    st_q   <= S_FAIL;
                                end else begin
                                    band_q <= 4'd15;
                                    ph_q   <= P_N0;
                                    if (trim_ovr) st_q <= S_TRIM; else st_q <= S_SETTLE;
                                end
                            end else if (acc_next == 4'd0) begin
                                ph_q <= P_CODE0;                // count code 0 itself
                                st_q <= S_SET;
                            end else begin
                                band_q <= acc_next + 4'd1;      // c + 1: slow at Vh
                                ph_q   <= P_N0;
                                if (trim_ovr) st_q <= S_TRIM; else st_q <= S_SETTLE;
                            end
                        end
                        P_CODE0: begin
                            if (!fast && edges < 12'(WINDOW - REACH)) begin
                                rstb_q <= 1'b0;                 // no band reaches the target
                                fail_q <= 1'b1;
                                st_q   <= S_FAIL;
                            end else begin
                                band_q <= fast ? 4'd1 : 4'd0;
                                ph_q   <= P_N0;
                                if (trim_ovr) st_q <= S_TRIM; else st_q <= S_SETTLE;
                            end
                        end
                        P_N0: begin                             // the forced-up step
                            n0_q   <= edges;
                            rstb_q <= 1'b0;
                            pfd_q  <= 1'b1;
                            hold_q <= 1'b1;
                            trim_q <= 4'(GAIN_TRIM);
                            st_q   <= S_FORCE;
                        end
                        default: begin                          // P_N1
                            delta_q <= delta_n;
                            st_q    <= S_TRIM;
                        end
                    endcase
                end
                S_FORCE: if (32'(t_q) >= GAIN_SETTLE - 1) begin
                    pfd_q  <= 1'b0;     // vctrl floats at V1, the pump idle
                    hold_q <= 1'b0;
                    rstb_q <= 1'b1;
                    ph_q   <= P_N1;
                    t_q    <= '0;
                    st_q   <= S_SETTLE;
                end
                S_TRIM: begin
                    t_q    <= '0;
                    rstb_q <= 1'b0;
                    pfd_q  <= 1'b0;
                    if (trim_ovr) begin
                        trim_q <= ovr_trim;
                        st_q   <= S_CLOSE;
                    end else if (ph_q == P_N1) begin
                        if ($signed(delta_q) < 13'(DELTA_MIN)) begin
                            hold_q <= 1'b1;                     // the pump or the ring is dead
                            fail_q <= 1'b1;
                            st_q   <= S_FAIL;
                        end else begin
                            trim_q     <= table_trim;
                            cal_trim_q <= table_trim;
                            st_q       <= S_CLOSE;
                        end
                    end else begin
                        trim_q <= cal_trim_q;                   // a preset: the last measured
                        st_q   <= S_CLOSE;
                    end
                end
                // the close's hold of div_rstb and pfd_rstb (CLOSE_RST cycles) starts the
                // divider and the PFD afresh; from an operating point they have been held in
                // reset since reset, so the first close releases them on its first cycle
                S_CLOSE: if (32'(t_q) >= CLOSE_RST - 1 || (op_start && !closed_q)) begin
                    rstb_q   <= 1'b1;
                    pfd_q    <= 1'b1;
                    hold_q   <= 1'b0;
                    closed_q <= 1'b1;
                    t_q      <= '0;
                    st_q     <= S_LOCKWAIT;
                end
                S_PRESET: begin     // the override band, then trim and close as after a search
                    band_q <= ovr_band;
                    ldo_q  <= 1'b1;
                    ph_q   <= P_TRIAL;
                    st_q   <= S_TRIM;
                end
                S_LOCKWAIT: begin
                    if (lock) begin
                        t_q  <= '0;
                        st_q <= S_RUN;
                    end else if (32'(t_q) >= LOCK_TIMEOUT - 1) begin
                        rstb_q <= 1'b0;
                        pfd_q  <= 1'b0;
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
                        // search again: vctrl held, the PFD in reset, the divider running, the
                        // LDO left on; the first count waits for the hold's settle
                        acc_q  <= 4'd0;
                        bit_q  <= 2'd3;
                        ph_q   <= P_TRIAL;
                        hold_q <= 1'b1;
                        pfd_q  <= 1'b0;
                        t_q    <= '0;
                        if (!band_ovr) begin
                            st_q <= S_SET;
                        end else begin
                            band_q <= ovr_band;
                            if (trim_ovr) begin
                                st_q <= S_TRIM;
                            end else begin
                                ph_q <= P_N0;
                                st_q <= S_SETTLE;
                            end
                        end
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
    assign pfd_rstb   = pfd_q;
    assign band_o     = band_q;
    assign trim_o     = trim_q;
    assign cal_fail   = fail_q;
    assign running    = (st_q == S_RUN);
    assign relock_o   = (st_q == S_RELOCK);
    assign lockdet_en = (st_q == S_LOCKWAIT) || (st_q == S_RUN) || (st_q == S_RELOCK);
    assign word_hold  = (st_q == S_SET) || (st_q == S_SETTLE) || (st_q == S_COUNT) ||
                        (st_q == S_FORCE) || (st_q == S_TRIM) || (st_q == S_CLOSE) ||
                        (st_q == S_LOCKWAIT) || (st_q == S_PRESET);
    assign delta_o    = delta_q[11:0];
    assign state_o    = st_q;
endmodule
`default_nettype wire
