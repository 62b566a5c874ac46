`timescale 1ns / 1ps
`default_nettype none
// pasco_seq: the start-up sequencer, ref domain: the LDO's start, the band search, the
// LDO's restart when the ring did not run, the measurement of the loop's gain and the pump's
// trim from it, the loop's close, lock and relock.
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
// cycles for en's and fst's paths to the bias. ldo_en rises after each reset (in IDLE), and
// again at the end of the LDO's restart (below), and fst with it each time; a restart command
// leaves ldo_en on, so fst does not rise then.
//
// Cold start (after reset, and after a restart command). Cycles are reference cycles (4 ns).
//   LDO      ldo_en high, div_rstb and pfd_rstb low (the counter, the fb domain and the PFD in
//            reset), vc_hold high; LDO_WAIT = 1250 cycles (5 us). vref and vreg need far less:
//            fst shorts the bias's filter for its first 36 cycles, and both are within 1 mV of
//            their final values 11 to 27 cycles after en and within 0.05 mV at the wait's end
//            (transistors, bias, LDO, the pump's hold and the filter, the ring's current as the
//            ldo bench's load: docs/notes/seq-ldo-wait-vref.md). The wait is the hold's: it must
//            be at least HOLD_SETTLE (below), and from a power-up vctrl starts at 0 V, so at the
//            wait's end it is still 1 mV short of Vh at tt and 4.9 mV at ss_hot (the same runs),
//            about 0.6 % of the ring's frequency against the search's 0.8 % resolution.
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
//            pump's window: down to 0.15 V band 15 falls 17 % below its frequency at Vh at tt,
//            15 % at ss_hot and 20 % at ff_cold (the model bench's ring tables), and at ff_cold
//            (-40 C) N_F = 9.95 counts code 15 5.1 % fast (its trim is then corrected for
//            the lock below Vh: reach, below). So code 15 counted fast by no more
//            than REACH = 24 edges of 128 (18.75 %), or code 0 slow by no more, is taken;
//            beyond that the search ends in FAIL (a dead ring counts no edges: slow; a search
//            that counted no fb edge at all restarts the LDO once first: restart, below). Whether
//            code 0 is fast is not known from the trials (they count codes 8, 4 or 12, ..., 1
//            at the least), so a SAR that ends on 0 counts code 0 once more; the other codes
//            were each counted in their own trial.
//            With band override (CTRL) the search is skipped and the band is OVR's.
//   restart  A search whose every count (the four trials and code 0's) saw no fb edge at all
//            found a ring that did not run: the ring has no latched state by design (its
//            latch and skew inverters outvote the main loop's, spice/pasco_vco.sp), so this is
//            the safety net for a die whose ring did not start for another cause (a supply
//            that came up wrong, a fault).
//            Such a search does not end in FAIL the first time in a start: the
//            sequencer restarts the LDO (state OFF, 13): ldo_en (the LDO's and the bias's en)
//            low for RESTART_OFF = 64 cycles (256 ns), vc_hold high, div_rstb and pfd_rstb low,
//            band 0 as at power-up, cal_fail low; then ldo_en high again with fst (FST_CYCLES),
//            the LDO's wait (LDO_WAIT) and the search again, as from reset. Only a second
//            search with no fb edge in the same start ends in FAIL. A search that counted an
//            edge anywhere (a slow ring, or one that ran a little) fails as it did: a restart
//            would not make it faster. A start is reset's release, a restart command, or the
//            search after a loss of lock: the restart is cleared by a restart command and when
//            the loop locks (LOCKWAIT to RUN), so a ring that latches after lock gets its own.
//            A restart command in OFF keeps ldo_en low to the off-time's end (it clears
//            cal_fail and the restart's use, and the LDO's wait follows as after any restart).
//            Under op_start ldo_en stays high (the strap) and fst low: the states run the same.
//            Why 256 ns (a calculation from the blocks' values, no simulation): with en low
//            the LDO's pass device is off (its gate pulled to vdd) and its en-low switch
//            (Nvoff, 2 fins, gate at vdd) discharges Cout, 120 pF (144 pF at ss_hot): at
//            about 20 uA a fin, the kit's slow device at 0.55 V of gate drive, 40 uA takes
//            vreg from 0.55 V to 0.1 V in 1.6 ns, and the switch in triode (about 4.8 kohm)
//            takes it on to 1 mV in 3.1 ns more (0.68 ns time constant): vreg is at vss within
//            5 ns (the ring, latched or running, draws current too, and only speeds it). The
//            ring's nodes go with it: its starving node vsn through the footers, its band
//            nodes through their switches to vreg or vss. 256 ns is fifty times that fall: the
//            restart powers the ring up from rest as at power-up.
//            The bias: en low holds vbn at vss and vbp at vdd (0.2 pF each: within a few ns),
//            its start-up node low; its divider's foot opens, so r rises to vdd, and vref
//            follows through Rf Cf (4.25 us at tt, 6.1 at ss_hot, 2.7 at ff_cold) by under
//            10 % of vdd - vref (about 6 mV) over 256 ns. fst then shorts Rf again for
//            FST_CYCLES, and vref joins r as at power-up; the LDO's wait that follows (LDO_WAIT)
//            covers vref's and the hold's settling as in a cold start. A longer off-time buys
//            nothing here: vref's 2.7 to 6.1 us are covered by fst, not by the wait with en low.
//            The cost is the off-time alone (0.26 us) beside the second LDO wait and search:
//            a start that needs the restart closes the loop at RETRY_CLOSE (below).
//   N0       at the band taken, vctrl held at Vh, the PFD in reset: SETTLE cycles, then fb's
//            edges over GAIN_WIN = 512 cycles.
//   forced   div_rstb low (the counter in reset: fb low), pfd_rstb high, trim GAIN_TRIM = 12,
//   up       vc_hold high. The PFD's up rises at the next reference edge and stays high (no fb
//            edge resets it), so the pump pushes Icp(GAIN_TRIM) into the hold: vctrl settles to
//            V1 = Vh + Icp(GAIN_TRIM) * Rh. GAIN_SETTLE = 1250 cycles (5 us: five of the hold's
//            time constants at tt, 3.4 at ss_hot, where V1 is then about 3 % short of its end).
//            Why trim 12: the ring's frequency against vctrl bends (its gain falls above about
//            0.4 V), so the gain measured over the chord Vh .. V1 is the gain at the lock point
//            only if the chord is short and sits where the loop locks; the band taken is c + 1,
//            which locks just above Vh. Trim 12's chord, Icp(12) * Rh, is 57 mV at tt, 82 at
//            ss_hot and 47 at ff_cold (bench pump: 4.2 uA and the hold's 13.8, 18.0 and 10.6
//            kohm). The model's bandwidth runs (bench model, bw_m<M>_chord_gain_ratio: the gain
//            at the lock point over the chord's) read 0.97 to 1.03 at M = 9 to 14 at every
//            corner, but where band 15 locks below Vh (reach, below).
//   N1       pfd_rstb low and vc_hold low on the same edge (vctrl floats at V1 on C1 and C2,
//            the pump idle), div_rstb high; SETTLE cycles, then fb's edges over GAIN_WIN.
//   trim     Delta = N1 - N0 = GAIN_WIN * Icp(GAIN_TRIM) * Rh * (Kvco / N) / f_ref, the product
//            that sets the bandwidth, with the corner's resistors, pump and ring in it. The trim
//            is pasco_gain_table's for Delta (generated by tools/gen_gain_table.py:
//            t = round((a + GAIN_TRIM) K / Delta - a), held to 0..15, a = 8.42 the pump's trim-0
//            current in units of its step, K = 30.7 the Delta at which GAIN_TRIM itself is the
//            right trim, tuned on the model at tt; the table is generated for GAIN_WIN and
//            GAIN_TRIM and fails to elaborate with any other). A step of the trim is 1 / (a + t)
//            of the pump's current, 8.8 to 5.0 % at the trims 2 to 11 that the loop takes, so
//            rounding holds the bandwidth within 4.4 % of the rule's. The model's bandwidth runs
//            (bench model, on the parameter files that CI's run of it writes) give the figures
//            and the corners' spread that the rule leaves: the hold's Rh over R1 moves with the
//            corner, since the hold's switches add their on-resistance (docs/notes/
//            seq-trim-step.md). A Delta under DELTA_MIN = 8 counts ends in FAIL: a dead pump
//            or hold gives 0 (each count +-1), a pump pushing the wrong way a negative one, and
//            at Delta = 8 even trim 15 would give (a + 15) / (a + 12) * 8 / K = 0.30 of the
//            target bandwidth, under the bandwidth row's floor (3 of about 4 MHz).
//            With trim override (CTRL) N0, the forced step and N1 are skipped and the trim is
//            OVR's; vctrl then stays held at Vh until the close.
//   reach    When the search runs out of bands (code 15 fast at Vh, band 15 taken by the
//            REACH rule) the loop locks BELOW Vh, on the ring's starved end, where its gain
//            falls, outside the chord that Delta measures. The sequencer knows how far: N0 at
//            band 15 with vctrl at Vh counts D0 = N0 - GAIN_WIN > 0 edges over the target's
//            GAIN_WIN, a share D0 / GAIN_WIN of the frequency. In that case, and only then,
//            the table reads
//                Delta_eff = Delta (1 - BETA D0 / GAIN_WIN),  BETA = REACH_BETA_NUM /
//                REACH_BETA_DEN = 7 / 2 = 3.5,
//            exactly in integers as Delta - ((Delta D0 NUM) >> SH), 2^SH = GAIN_WIN DEN
//            (Delta - ((Delta D0 7) >> 10) with the defaults; GAIN_WIN DEN must be a power of
//            two, and BETA under GAIN_WIN / D0's bound, both checked at elaboration), D0 held
//            to 0 .. REACH / WINDOW of GAIN_WIN (96: the reach's own bound), never negative.
//            A smaller Delta_eff takes a larger trim: the pump's current rises by the gain's
//            loss. The DELTA_MIN check reads the raw Delta, and so does CAL (delta_o): the
//            16-bit CAL register has no free field for Delta_eff (its bits 15:12 carry the
//            sign), so Delta_eff is not exposed. Why 3.5 (the model's bandwidth runs on the
//            ring tables of CI's model bench): at ff_cold, N_F = 9.95 and 10, band 15 at Vh
//            runs 5.1 and 4.5 % above the target (D0 about 26 and 23) and the gain at the lock
//            over the chord's is 0.81 and 0.83, a loss of 3.7 and 3.6 times the share; with
//            the ring 3 % faster (bw_ring_1p03) the shares are 8.2 and 7.7 %. BETA = 3.5 gives
//            4.16 and 4.03 MHz there (3.70 and 3.97 with the faster ring), 4 gave 4.35 and 4.03
//            (4.25 and 4.33), and no correction 3.58 and 3.60 (3.08 and 3.23).
//            With override, or band 0 (no code fast) or c + 1, Delta is used as it is.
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
// restart command (which is a new start, with a restart of the LDO of its own).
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
// and the decision: 1831 cycles (code 15 too fast) or 1976 (code 0 too slow, the ring running:
// an edge counted). A search with no fb edge restarts the LDO at cycle 1976 (ldo_en low from
// that edge for 64 cycles, high again at 2040), and a ring that still does not run ends in
// FAIL after the second LDO_WAIT and search: 1976 + RESTART_OFF + LDO_WAIT + 5 * 145 = 4015.
// The bound, FAIL_BOUND here and CAL_FAIL_BOUND in pasco_core,
//     2 * (1 + LDO_WAIT + 5 * (1 + SETTLE + WINDOW)) - 1 + RESTART_OFF + 2 = 4017
// is two cycles above the longest. A ring that runs after the restart closes the loop at
//     RETRY_CLOSE = 1976 + RESTART_OFF + (4146 - 1) = 6185 cycles (24.74 us; 6330, 25.32 us,
// when the second SAR ends on code 0), past the cold-start row's 20 us: the restart is a
// recovery, not a start that the row judges. A Delta too small ends in FAIL at the TRIM
// state, 4138 (or 4283) cycles after the release.
//
// Preset start: with preset_pin high (a strap) the sequencer goes at its release straight to
// PRESET: ldo_en high, the band from OVR, then trim (OVR's with trim override set, else the
// trim of the last gain measurement since reset, TRIM_RESET = 6 before any: tt's design point)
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
// write in the interval reaches the fb domain once the sequencer is in RUN. After RELOCK's
// time-out that word is the un-spread one at every phase of the tick (pasco_triangle's output
// is the programmed word from the cycle in which running and relock_o fall; test_core X11).
module pasco_seq #(
    parameter int LDO_WAIT     = 1250,
    parameter int HOLD_SETTLE  = 1250,
    parameter int SETTLE       = 16,
    parameter int WINDOW       = 128,
    parameter int REACH        = 24,
    parameter int GAIN_WIN     = 512,
    parameter int GAIN_SETTLE  = 1250,
    parameter int GAIN_TRIM    = 12,
    parameter int DELTA_MIN    = 8,
    parameter int TRIM_RESET   = 6,
    parameter int CLOSE_RST    = 8,
    parameter int LOCK_TIMEOUT = 2500,
    parameter int RELOCK_WAIT  = 2048,
    parameter int FST_CYCLES   = 36,
    parameter int RESTART_OFF  = 64,     // the LDO's restart: ldo_en low this many cycles (above)
    parameter int REACH_BETA_NUM = 7,    // BETA = NUM / DEN = 3.5, the reach's gain loss
    parameter int REACH_BETA_DEN = 2     // (above: reach); GAIN_WIN * DEN a power of two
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
        S_FAIL = 4'd10, S_PRESET = 4'd11, S_FORCE = 4'd12, S_OFF = 4'd13
    } state_t;
    // what the count in SETTLE and COUNT is for
    typedef enum logic [1:0] {
        P_TRIAL = 2'd0, P_CODE0 = 2'd1, P_N0 = 2'd2, P_N1 = 2'd3
    } phase_t;

    localparam int TW = $clog2(LDO_WAIT + LOCK_TIMEOUT + RELOCK_WAIT + WINDOW + GAIN_WIN +
                               GAIN_SETTLE + SETTLE + RESTART_OFF + 2);
    // a search that cannot succeed ends in FAIL within this many cycles of the ref domain's
    // release (above: the bound): a dead ring's search, the LDO's restart, a second search
    /* verilator lint_off UNUSEDPARAM */
    localparam int FAIL_BOUND /*verilator public*/ = 2 * (1 + LDO_WAIT + 5 * (1 + SETTLE + WINDOW)) - 1 +
                                                     RESTART_OFF + 2;
    /* verilator lint_on UNUSEDPARAM */
    if (RESTART_OFF < 1) begin : g_restart_off_check
        $error("pasco_seq: RESTART_OFF must be at least one cycle");
    end
    localparam int HW = $clog2(HOLD_SETTLE + 1);
    // the reach's correction (above: reach): D0 = N0 - GAIN_WIN held to 0 .. D0_MAX, the
    // reach's own bound REACH / WINDOW of GAIN_WIN; Delta_eff = Delta - ((Delta D0 NUM) >> SH),
    // 2^SH = GAIN_WIN * DEN
    localparam int D0_MAX = (REACH * GAIN_WIN) / WINDOW;            // 96
    localparam int D0W    = $clog2(D0_MAX + 1);                     // 7
    localparam int BD0W   = $clog2(D0_MAX * REACH_BETA_NUM + 1);    // 10: D0 NUM <= 672
    localparam int SH     = $clog2(GAIN_WIN * REACH_BETA_DEN);      // 10
    if ((1 << SH) != GAIN_WIN * REACH_BETA_DEN) begin : g_beta_den_check
        $error("pasco_seq: GAIN_WIN * REACH_BETA_DEN must be a power of two");
    end
    if (REACH_BETA_NUM * D0_MAX >= REACH_BETA_DEN * GAIN_WIN) begin : g_beta_check
        // at the reach's bound BETA D0 / GAIN_WIN must stay under 1: Delta_eff >= 0
        $error("pasco_seq: REACH_BETA_NUM / REACH_BETA_DEN too large for the reach");
    end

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
    logic          reach_q;     // the band is band 15 taken by the reach (code 15 fast at Vh)
    logic          seen_q;      // this search has counted an fb edge (the ring runs)
    logic          retry_q;     // this start has used its one restart of the LDO

    logic        fst_q, ldo_rise;
    logic [$clog2(FST_CYCLES + 1) - 1:0] fst_t_q;

    logic [11:0] edges;
    logic [12:0] delta_n;       // N1 - N0 at the end of N1's window
    logic        fast, hold_ok, count_end, no_edge;
    logic [3:0]  trial_code, acc_next, table_trim;
    logic [11:0] table_delta;   // Delta_eff, the table's input (above: reach)
    logic [11:0] delta_pos;     // Delta, 0 for a negative one
    logic [12:0] d0_raw;        // N0 - GAIN_WIN, signed
    logic [D0W-1:0]  d0;        // D0, held to 0 .. D0_MAX; 0 outside the reach
    logic [BD0W-1:0] bd0;       // D0 * REACH_BETA_NUM
    logic [11+BD0W:0] prod;     // Delta * D0 * REACH_BETA_NUM
    logic [11:0] corr;          // (Delta * D0 * NUM) >> SH, under Delta

    assign edges       = fb_count - c0_q;
    assign fast        = edges > 12'(WINDOW);
    assign hold_ok     = 32'(hs_q) >= HOLD_SETTLE - 1;
    assign count_end   = (ph_q == P_N0 || ph_q == P_N1) ? (32'(t_q) >= GAIN_WIN - 1)
                                                        : (32'(t_q) >= WINDOW - 1);
    assign no_edge     = !seen_q && edges == 12'd0;     // no fb edge in any count of the search
    assign trial_code  = acc_q | (4'd1 << bit_q);
    assign acc_next    = fast ? band_q : acc_q;
    assign delta_n     = {1'b0, edges} - {1'b0, n0_q};
    assign delta_pos   = delta_q[12] ? 12'd0 : delta_q[11:0];
    assign d0_raw      = {1'b0, n0_q} - 13'(GAIN_WIN);
    assign d0          = !reach_q || d0_raw[12] ? '0
                       : (d0_raw > 13'(D0_MAX)) ? D0W'(D0_MAX) : d0_raw[D0W-1:0];
    assign bd0         = BD0W'(d0) * BD0W'(REACH_BETA_NUM);
    assign prod        = (12+BD0W)'(delta_pos) * (12+BD0W)'(bd0);
    assign corr        = 12'(prod >> SH);
    assign table_delta = delta_pos - corr;

    pasco_gain_table #(.GAIN_WIN(GAIN_WIN), .T0(GAIN_TRIM)) u_table (.delta(table_delta), .trim(table_trim));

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
            reach_q    <= 1'b0;
            seen_q     <= 1'b0;
            retry_q    <= 1'b0;
        end else if (restart) begin
            retry_q <= 1'b0;        // a new start: its own restart of the LDO
            fail_q  <= 1'b0;
            if (st_q == S_OFF) begin
                // in the LDO's restart the off-time runs to its end (the ring's nodes come to
                // rest), then the LDO's wait as after any restart
                t_q <= t_q + 1'b1;
                if (32'(t_q) >= RESTART_OFF - 1) begin
                    ldo_q <= 1'b1;
                    t_q   <= '0;
                    st_q  <= S_LDO;
                end
            end else begin
                // from an operating point (op_start) the LDO is up: a preset restart skips its wait
                if (op_start && preset_reg) st_q <= S_PRESET;
                else                        st_q <= S_LDO;
                t_q    <= '0;
                ldo_q  <= 1'b1;
                hold_q <= 1'b1;
                rstb_q <= 1'b0;
                pfd_q  <= 1'b0;
            end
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
                        band_q  <= ovr_band;
                        reach_q <= 1'b0;            // OVR's band: not the reach
                        if (trim_ovr) begin
                            st_q <= S_TRIM;
                        end else begin              // N0 at OVR's band
                            ph_q   <= P_N0;
                            rstb_q <= 1'b1;
                            st_q   <= S_SETTLE;
                        end
                    end else begin
                        acc_q  <= 4'd0;
                        bit_q  <= 2'd3;
                        seen_q <= 1'b0;
                        ph_q   <= P_TRIAL;
                        st_q   <= S_SET;
                    end
                end
                S_SET: begin        // the trial code, the divider running, vctrl held, PFD reset
                    band_q <= (ph_q == P_CODE0) ? 4'd0 : trial_code;
                    reach_q <= 1'b0;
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
                            if (edges != 12'd0) seen_q <= 1'b1;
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
                                    band_q  <= 4'd15;
                                    reach_q <= 1'b1;    // the lock lies below Vh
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
                            if (!fast && edges < 12'(WINDOW - REACH) && no_edge && !retry_q) begin
                                // no fb edge in the whole search: the ring did not run (dead,
                                // or latched); restart the LDO once (above: the LDO's restart)
                                retry_q <= 1'b1;
                                ldo_q   <= 1'b0;
                                rstb_q  <= 1'b0;
                                pfd_q   <= 1'b0;
                                hold_q  <= 1'b1;
                                band_q  <= 4'd0;                // as at power-up
                                st_q    <= S_OFF;
                            end else if (!fast && edges < 12'(WINDOW - REACH)) begin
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
                // the LDO's restart: ldo_en low (the LDO and the bias off: vreg pulled to vss,
                // the ring's nodes coming to rest), vc_hold high, both resets low, band 0
                S_OFF: if (32'(t_q) >= RESTART_OFF - 1) begin
                    ldo_q <= 1'b1;                      // fst rises with it (below)
                    t_q   <= '0;
                    st_q  <= S_LDO;
                end
                S_LOCKWAIT: begin
                    if (lock) begin
                        t_q     <= '0;
                        retry_q <= 1'b0;    // a start that locked: a later search has its own
                        st_q    <= S_RUN;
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
                        seen_q <= 1'b0;
                        ph_q   <= P_TRIAL;
                        hold_q <= 1'b1;
                        pfd_q  <= 1'b0;
                        t_q    <= '0;
                        if (!band_ovr) begin
                            st_q <= S_SET;
                        end else begin
                            band_q  <= ovr_band;
                            reach_q <= 1'b0;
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
    assign ldo_rise = !ldo_q && !op_start &&
                      ((restart && st_q != S_OFF) || st_q == S_IDLE ||
                       (st_q == S_OFF && 32'(t_q) >= RESTART_OFF - 1));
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
