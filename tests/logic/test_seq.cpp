// Known-answer tests of pasco_seq (Verilated, top pasco_seq with its gain table, default
// parameters: LDO_WAIT 1250, HOLD_SETTLE 1250, SETTLE 16, WINDOW 128, REACH 24, GAIN_WIN 512,
// GAIN_SETTLE 1250, GAIN_TRIM 12, DELTA_MIN 8, TRIM_RESET 6, CLOSE_RST 8, LOCK_TIMEOUT 2500,
// RELOCK_WAIT 2048, FST_CYCLES 36, RESTART_OFF 64, REACH_BETA_NUM / DEN 7 / 2), around a fake of
// the analog side written here:
//   ring   f(b, v) = F0 / (1 + 0.06 b) * (1 + KV (v - VH)): a higher code is slower, a higher
//          vctrl faster; with div_rstb high fb's edges accrue at f / (N_F * 250 MHz) a
//          reference cycle, and the count restarts from 0 while div_rstb is low (as the core's
//          Gray count does with the fb domain's reset); a latched ring (latched_starts) is still,
//          no fb edge, at its first latched_starts starts of the LDO, a start counting when
//          ldo_en rises after at least 54 cycles low (216 ns: five of the ring's start-up timer's
//          time constants at ss_hot, 43.2 ns, spice/pasco_vco.sp), or at its first rise;
//   hold   vc_hold high pulls vctrl to VH = 0.335 V, or, with the PFD's up on, to
//          V1 = VH + Icp(trim) * RH, RH = 13.8 kohm, Icp(t) = Iu (a + t), Iu = 0.209 uA and
//          a = 8.42 (the pump's trim DAC, a base of 8 units: spice/pasco_cp.sp; trim 0 1.761 uA
//          at tt), with a time constant of 250 cycles (1 us); the PFD's up is on from the
//          reference edge after pfd_rstb rose while div_rstb is low (no fb edge resets it);
//          vc_hold low and pfd_rstb low leave vctrl where it is (floating).
// The expected counts come from the fake: N0 = GAIN_WIN f(band, VH) / (N_F f_ref) and N1 the
// same at V1 less its settling (exp(-1249 / 250)), each within 1 edge; the trim is the rule
// (tools/gen_gain_table.py) trim = round((a + T0) K / Delta - a) held to 0..15, a = 8.42,
// T0 = GAIN_TRIM = 12, K = 30.7 counts, so (a + T0) K = 20.42 * 30.7 = 626.894, worked out
// here; as thresholds: 15 for Delta <= 27, 14 28, 13 29, 12 30..31, 11 32..33, 10 34, 9 35..37,
// 8 38..39, 7 40..42, 6 43..45, 5 46..48, 4 49..52, 3 53..57, 2 58..63, 1 64..70, 0 from 71.
// Each case's Delta is placed where every Delta within 2 of it gives the same trim (checked).
// That needs a step of 5 counts or more: only trims 15 (Delta 25 and below), 3 (55), 2 (60, 61),
// 1 (66 .. 68) and 0 (73 and above) have one, so every case takes one of those, and no case
// is placed at trims 4 to 14, whose steps are 1 to 4 counts wide. The forced trim GAIN_TRIM =
// 12 gives V1 = VH + Icp(12) RH = 0.335 + 0.209 uA * 20.42 * 13.8 kohm = 0.335 + 58.9 mV.
//
//  Q1. Cold start, F0 = 5 GHz, N_F 12.8, KV chosen for Delta 55 (trim 3: 626.894 / 55 - 8.42 =
//      2.98; 53 .. 57 all give 3): ldo_en rises at the release; the LDO's 1250 cycles with
//      vc_hold high, div_rstb and pfd_rstb low; the search (four trials, 580 cycles) ends on
//      c = 9 (3.289 GHz, the largest code faster than 3.2)
//      and takes band 10 (c + 1: 3.125 GHz, slow at VH); N0 (528 cycles) at band 10 with vctrl
//      held and the PFD in reset; the forced step (1250 cycles): div_rstb low, pfd_rstb high,
//      vc_hold high, trim GAIN_TRIM = 12; N1 (528): pfd_rstb and vc_hold low on one edge, div_rstb high;
//      N0, N1 within 1 of the fake's, Delta = N1 - N0 on delta_o; the trim from the rule; TRIM,
//      then CLOSE_RST's 8 cycles with both resets low, then div_rstb and pfd_rstb high on one
//      edge: closed 4146 cycles after the release. Every cycle's levels are checked against the
//      phase it is in. With lock given, running rises. A ring that runs at once: no restart of
//      the LDO (ldo_en never falls, fst rises once): the sequence as before the restart, to the
//      cycle.
//  Q2. More Deltas (11, 60, 67, 80: trims 15 (626.894 / 11 - 8.42 = 48.6, held to 15), 2
//      (2.03), 1 (0.94) and 0 (-0.58, held to 0)) and a band search on another ring (Delta 55,
//      trim 3): band, N0, N1 and trim.
//  Q3. A search that cannot succeed, too fast (F0 = 50 GHz): FAIL after 1831 cycles (the fourth
//      trial's end: code 15 beyond the reach) with band 15, cal_fail, ldo_en and vc_hold high,
//      div_rstb and pfd_rstb low, held for 20000 cycles; a restart clears cal_fail and searches
//      again. A dead ring (no fb edges): the search's fifth count (code 0) at cycle 1976 saw no
//      edge in the whole search, so the LDO restarts (ldo_en low 64 cycles from cycle 1976),
//      then FAIL after 4015 cycles (1976 + 64 + 1250 + 5 * 145), band 0. A ring that counts one
//      fb edge in the whole search (F0 5.71 MHz: at code 0 1/560 of an edge a cycle, the edge
//      in code 0's window): FAIL after 1976 cycles, no restart. All within the bound
//      CAL_FAIL_BOUND = 2 (1 + 1250 + 5 * 145) - 1 + 64 + 2 = 4017 (pasco_seq's FAIL_BOUND,
//      checked equal), two above the longest (the dead ring's 4015).
//  Q4. The gain's failures: a pump that pushes too little (Delta about 4), none (a dead pump,
//      Delta 0) and a ring whose frequency falls with vctrl (Delta negative: N0 and N1 in the
//      other order) each end in FAIL at the TRIM state (4138 cycles), band kept, vc_hold high,
//      both resets low; the one with Delta 11 just above the bound closes (trim 15).
//  Q5. The preset pin: band from OVR (11), the loop closed 11 cycles after the release (IDLE,
//      PRESET, TRIM, CLOSE's 8), no search and no gain; trim TRIM_RESET = 6 (no measurement
//      yet) or, with trim override, OVR's (13); div_rstb and pfd_rstb rise on one edge.
//  Q6. Band override: no search; N0, forced step and N1 at OVR's band: closed after 3566 cycles,
//      the trim from the rule. Trim override: the search, then TRIM at once (no gain): closed
//      after 1840, vc_hold high and pfd_rstb low until the close, OVR's trim. Both: 1260.
//  Q7. No lock within 2500 cycles of closing: FAIL, the loop opened (both resets low, hold).
//  Q8. Relock: lock dropped in RUN and back within 2048 cycles: RUN again, no search; lock gone
//      longer: vc_hold rises, pfd_rstb falls, div_rstb stays high, and the first count starts
//      exactly HOLD_SETTLE = 1250 cycles after vc_hold rose; band 10 again and closed anew.
//  Q9. A restart with preset (CTRL) set after a measured start: the LDO's wait, then the preset
//      path with the measured trim (3): closed after 1260 cycles.
//  Q10. The bias's fast start: fst low in reset, high from the edge at which ldo_en rises for
//      exactly FST_CYCLES = 36 reference periods, then low through the start and a restart;
//      the same in the preset pin's start.
//  Q11. The end bands' reach (REACH = 24 edges of 128, 18.75 %): code 15 counted 16 % fast at
//      VH is taken (band 15) and the loop closed on it, 24 % fast ends in FAIL; code 0 16 % slow
//      is taken (band 0), 24 % slow ends in FAIL; code 0 fast and code 1 slow takes band 1
//      after the fifth count (closed after 4291 cycles).
//  Q12. The start from an operating point (op_start high, preset_pin low): from reset ldo_en
//      high and fst, vc_hold, div_rstb and pfd_rstb low, band and trim 0; waiting in IDLE, band
//      and trim OVR's; a restart with preset (CTRL) and trim override closes the loop 4 cycles
//      after the restart's cycle, div_rstb and pfd_rstb rising on that one edge, both low until
//      then; after the close vc_hold follows the sequencer (the lock timeout's FAIL raises it).
//      A restart without preset is a cold start (the LDO's wait), fst still low, and its close
//      holds both resets low for 8 cycles.
//  Q13. The reach's correction of Delta (rtl/pasco_seq.sv: reach): when band 15 is taken by the
//      reach, the table reads Delta_eff = Delta - ((Delta D0 7) >> 10), D0 = N0 - GAIN_WIN held
//      to 0..96 (REACH / WINDOW of GAIN_WIN), BETA = NUM / DEN = 7/2, SH = clog2(GAIN_WIN DEN)
//      = clog2(1024) = 10. Known answers on the combinational path (N0, Delta, the reach flag
//      written into the flops):
//        (592, 146, reach): D0 80, 146 * 80 * 7 = 81760, >> 10 = 79 (79 * 1024 = 80896, 864
//          left: the shift truncates, rounding would give 80), Delta_eff 146 - 79 = 67 (trim 1:
//          626.894 / 67 - 8.42 = 0.94);
//        the same without the reach: 146 (trim 0: 4.29 - 8.42 < 0);
//        N0 500 (slow: D0 negative, held at 0) and N0 512 (D0 0): 146;
//        N0 700 (D0 188, held at 96) and N0 608 (D0 96): 146 * 96 * 7 = 98112, >> 10 = 95
//          (95 * 1024 = 97280, 832 left), 146 - 95 = 51;
//        Delta 4095 at N0 608 (D0 96): 4095 * 96 * 7 = 2751840, >> 10 = 2687 (2687 * 1024 =
//          2751488, 352 left), 4095 - 2687 = 1408;
//        a negative Delta (-40): 0.
//      Through the fake: F0 7.03 GHz puts code 15 at VH 15.6 % fast (N0 about 592, 148 edges of
//      128 in a trial: within the reach) and KV a Delta of about 146: band 15, and the trim is
//      the rule's for Delta_eff of the measured N0 and Delta (67 at 592 and 146: trim 1; every
//      N0 within 2 of 592 with every Delta within 2 of 146 gives 64 .. 70, all trim 1, checked;
//      the fake counts N0 593 and Delta 145: 145 * 81 * 7 = 82215, >> 10 = 80, Delta_eff 65),
//      not for
//      Delta (146: trim 0), for BETA doubled (7/1: 146 * 80 * 7 >> 9 = 159, Delta_eff -13: trim
//      15), for its sign swapped (146 + 79 = 225: trim 0) or for D0 taken as GAIN_WIN - N0
//      (negative, held at 0: 146, trim 0), each checked to differ on the measured counts; N0
//      within 1 of 592 and Delta within 1 of 146. Not corrected: the same ring with band
//      override 15 (N0 592, Delta 146, not the reach: trim 0, where the correction would give
//      1), a search ending on c + 1 (band 10, N0 about 500, Delta about 55: trim 3), and band 0
//      with no code fast (code 0 10 % slow, N0 about 461, Delta about 55: trim 3; a correction
//      by |D0| = 512 - 461 = 51 would give 55 - (55 * 51 * 7 >> 10) = 55 - 19 = 36, trim
//      9).
//  Q14. The LDO's restart. A ring latched at its first start (running after the restart): the
//      search counts no fb edge; ldo_en falls at cycle 1976, stays low exactly RESTART_OFF =
//      64 cycles (state OFF: vc_hold high, div_rstb and pfd_rstb low, band 0, cal_fail low)
//      and rises at 2040 with fst, high 36 cycles (two pulses in all, 36 each); the LDO's
//      wait, the search (band 10), N0, the forced step, N1 (trim 3, Q1's Delta 55) and the close at 6185
//      cycles (1976 + 64 + 4146 - 1); lock gives RUN, cal_fail never high; the fake's ring saw
//      two starts. The same with a restart command 10 cycles into the off-time: ldo_en still
//      low 64 cycles, the same close. The ring latching again once locked: lock drops, the
//      relock search (its first count 1250 cycles after vc_hold rose) counts no edge, the LDO
//      restarts once more (the start that locked has its own restart), and the loop closes
//      again 8216 cycles after lock fell (2049 + 1250 + 128 + 4 * 145 + 64 + 4145) on band 10.
//      A ring that never runs: exactly one restart, cal_fail after 4015 cycles (bound 4017),
//      held 20000 cycles with no other fall of ldo_en; a restart command is a new start: one
//      more restart of the LDO, FAIL 4015 cycles after it.
//  Self-test: the fake's Delta for Q1 with twice the window, with band c instead of c + 1, or
//  with N0 and N1 swapped, gives another trim (or a failure), so each of those faults fails Q1.
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <memory>

#include "Vpasco_seq.h"
#include "Vpasco_seq_pasco_seq.h"
#include "check.h"
#include "verilated.h"

using pasco_test::check;

namespace {

enum { S_IDLE = 0, S_LDO, S_SET, S_SETTLE, S_COUNT, S_TRIM, S_CLOSE, S_LOCKWAIT, S_RUN, S_RELOCK, S_FAIL, S_PRESET,
       S_FORCE, S_OFF };

// the pump: Icp(t) = kIu (kA + t) (spice/pasco_cp.sp's trim DAC, a base of 8 units)
constexpr double kVh = 0.335, kRh = 13.8e3, kIu = 0.209e-6, kA = 8.42, kTau = 250.0, kFref = 250e6;
constexpr double kK = 30.7;  // the table's K (counts): tools/gen_gain_table.py
constexpr int kWin = 128, kGainWin = 512, kGainSettle = 1250;
constexpr int kT0 = 12;  // the forced trim of the gain measurement (GAIN_TRIM)
constexpr int kBetaNum = 7, kBetaDen = 2;  // REACH_BETA_NUM / REACH_BETA_DEN
constexpr double kDeltaQ1 = 55;  // Q1's Delta: trim 3 (53..57 all give 3)
constexpr long kClose = 1 + 1250 + 4 * (1 + 16 + 128) + 2 * (16 + 512) + 1250 + 1 + 8;  // 4146
// the LDO's restart (RESTART_OFF = 64 cycles with ldo_en low) after a search with no fb edge
constexpr long kOff = 64;
constexpr long kSearchFail = 1 + 1250 + 5 * (1 + 16 + 128);               // 1976: five counts, then FAIL
constexpr long kDeadFail = kSearchFail + kOff + 1250 + 5 * (1 + 16 + 128);  // 4015: the restart, five more
constexpr long kBound = kDeadFail + 2;                                      // 4017 (CAL_FAIL_BOUND)
constexpr long kRetryClose = kSearchFail + kOff + kClose - 1;               // 6185
// the fake ring's start-up timer re-arms only after ldo_en has been low this long: five of its
// time constants (Rpu Cpu, 43.2 ns at ss_hot: spice/pasco_vco.sp), 216 ns
constexpr long kRearm = 54;

int rule(double delta) {
    if (delta <= 0) return 15;
    const double t = std::floor((kA + kT0) * kK / delta - kA + 0.5);
    return t < 0 ? 0 : t > 15 ? 15 : int(t);
}

struct Plant {
    double f0 = 5e9, nf = 12.8, kv = 1.0, iu = kIu;
    bool dead = false;
    // a latched ring: still (no fb edge) at its first latched_starts starts of the LDO; a start
    // counts when ldo_en rises after at least kRearm cycles low (or at the first rise)
    int latched_starts = 0;
    int starts = 0;
    long ldo_low = kRearm;
    bool ldo_prev = false;
    bool still() const { return dead || starts <= latched_starts; }
    double v = kVh;    // vctrl
    double acc = 0;    // fb edges, fractional
    bool pfd_prev = false;
    double f(int b, double vv) const { return f0 / (1 + 0.06 * b) * (1 + kv * (vv - kVh)); }
    double dv1() const { return iu * (kA + kT0) * kRh; }
};

struct Dut {
    std::unique_ptr<VerilatedContext> ctx{new VerilatedContext};
    std::unique_ptr<Vpasco_seq> top{new Vpasco_seq{ctx.get()}};
    Plant p;
    bool lock_in = false;
    long cyc = 0;

    void reset(bool preset_pin = false, bool op_start = false) {
        top->clk = 0;
        top->preset_pin = preset_pin;
        top->op_start = op_start;
        top->preset_reg = 0;
        top->band_ovr = 0;
        top->trim_ovr = 0;
        top->ovr_band = 11;
        top->ovr_trim = 13;
        top->restart = 0;
        top->lock = 0;
        top->fb_count = 0;
        top->rst_n = 1;
        top->eval();
        top->rst_n = 0;
        top->eval();
        top->rst_n = 1;
        top->eval();
        p.acc = 0;
        p.v = kVh;
        p.pfd_prev = false;
        p.starts = 0;
        p.ldo_low = kRearm;
        p.ldo_prev = false;
        cyc = 0;
        lock_in = false;
        drive();
    }
    void drive() {
        top->lock = lock_in;
        top->fb_count = uint32_t(p.acc) & 0xFFF;
        top->eval();
    }
    void cycle() {
        drive();
        top->clk = 1;
        top->eval();
        top->clk = 0;
        ++cyc;
        // the fake over this reference cycle
        const bool up = top->pfd_rstb && p.pfd_prev && !top->div_rstb;
        p.pfd_prev = top->pfd_rstb;
        const bool en = top->ldo_en;
        if (en && !p.ldo_prev && p.ldo_low >= kRearm) ++p.starts;
        p.ldo_low = en ? 0 : p.ldo_low + 1;
        p.ldo_prev = en;
        if (top->vc_hold) {
            const double target = kVh + (up ? p.iu * (kA + top->trim_o) * kRh : 0.0);
            p.v += (target - p.v) * (1 - std::exp(-1.0 / kTau));
        }
        if (top->div_rstb && !p.still()) p.acc += p.f(top->band_o, p.v) / (p.nf * kFref);
        if (!top->div_rstb) p.acc = 0;
        drive();
    }
    int st() const { return top->state_o; }
    long until(int s, long limit) {
        long c0 = cyc;
        while (cyc - c0 < limit) {
            if (st() == s) return cyc - c0;
            cycle();
        }
        return st() == s ? cyc - c0 : -1;
    }
    int n0() { return int(top->pasco_seq->n0_q); }
    int delta() { int d = int(top->delta_o & 0xFFF); return d >= 2048 ? d - 4096 : d; }
};

// the fake's expected counts for band b
struct Want {
    double n0, n1, delta;
};
Want want(const Plant& p, int b, int gain_win = kGainWin) {
    const double v1 = kVh + p.dv1() * (1 - std::exp(-(kGainSettle - 1) / kTau));
    Want w;
    w.n0 = gain_win * p.f(b, kVh) / (p.nf * kFref);
    w.n1 = gain_win * p.f(b, v1) / (p.nf * kFref);
    w.delta = w.n1 - w.n0;
    return w;
}
// KV for a Delta of d at band b
double kv_for(const Plant& p0, int b, double d) {
    Plant p = p0;
    p.kv = 1.0;
    return d / want(p, b).delta;
}
// Delta_eff, the table's input, as pasco_seq computes it (reach: band 15 taken by the reach),
// with BETA = num / den and D0 held to 0..96: Delta - ((Delta D0 num) >> SH), 2^SH = GAIN_WIN
// den (1024 for den 2: SH 10; 512 for den 1), written as a division by 2^SH, exact for these
// non-negative products; the variants are the faults Q13 must catch
int delta_eff(int n0, int delta, bool reach, int num = kBetaNum, int den = kBetaDen, bool swap_d0 = false,
              int sign = 1) {
    if (delta <= 0) return 0;
    int d0 = swap_d0 ? kGainWin - n0 : n0 - kGainWin;
    if (!reach || d0 < 0) d0 = 0;
    if (d0 > 96) d0 = 96;
    const long corr = (long(delta) * d0 * num) / (long(kGainWin) * den);
    return int(delta - sign * corr);
}
// the trim is the same for every Delta within 2 of d (the case is well placed)
bool placed(double d) { return rule(d - 2) == rule(d + 2); }
// the same for the reach's correction: every N0 within 2 of n0 with every Delta within 2 of d
// gives the same trim for Delta_eff
bool placed_reach(int n0, int d) {
    const int t = rule(delta_eff(n0, d, true));
    for (int i = -2; i <= 2; ++i)
        for (int j = -2; j <= 2; ++j)
            if (rule(delta_eff(n0 + i, d + j, true)) != t) return false;
    return true;
}

// levels by phase: returns true if the outputs are what the state says
struct Levels {
    int bad = 0;
    void at(Dut& d) {
        const int s = d.st();
        const bool h = d.top->vc_hold, r = d.top->div_rstb, f = d.top->pfd_rstb;
        bool ok = true;
        switch (s) {
            case S_IDLE: case S_LDO: ok = h && !r && !f; break;
            case S_SET: ok = h && !f; break;   // the divider released at its end
            case S_SETTLE: case S_COUNT:
                // the search and N0: held, the divider running, the PFD in reset; N1: floating
                ok = r && !f; break;
            case S_FORCE: ok = h && !r && f && d.top->trim_o == kT0; break;
            case S_TRIM: ok = !f; break;       // the divider's reset falls at its end
            case S_CLOSE: ok = !r && !f; break;
            case S_LOCKWAIT: case S_RUN: case S_RELOCK: ok = r && f && !h; break;
            case S_FAIL: ok = h && !r && !f && d.top->cal_fail; break;
            case S_OFF: ok = h && !r && !f && !d.top->ldo_en && !d.top->cal_fail && d.top->band_o == 0; break;
            default: break;
        }
        if (s != S_OFF && s != S_IDLE) ok = ok && d.top->ldo_en;  // the LDO on but in its restart
        bad += !ok;
    }
};

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    Dut d;

    // ---- Q1 ---------------------------------------------------------------------------------
    {
        d.reset();
        d.p.kv = kv_for(d.p, 10, kDeltaQ1);
        const Want w = want(d.p, 10);
        Levels lv;
        d.cycle();  // IDLE -> LDO
        const bool ldo_ok = d.top->ldo_en && d.top->vc_hold && !d.top->div_rstb && !d.top->pfd_rstb && d.st() == S_LDO;
        long t = 1, t_ldo = -1, t_n0 = -1, t_force = -1, t_n1 = -1, t_trim = -1, t_close = -1;
        int band_n0 = -1, hold_in_n1 = 0, n1_cycles = 0, en_falls = 0, fst_rises = 0;
        int prev = d.st();
        bool in_n1 = false, en_prev = d.top->ldo_en, fst_prev = d.top->fst;
        while (d.st() != S_LOCKWAIT && t < 6000) {
            lv.at(d);
            en_falls += en_prev && !d.top->ldo_en;
            fst_rises += !fst_prev && d.top->fst;
            en_prev = d.top->ldo_en;
            fst_prev = d.top->fst;
            if (in_n1) { ++n1_cycles; hold_in_n1 += d.top->vc_hold; }
            d.cycle();
            ++t;
            const int s = d.st();
            if (prev == S_LDO && s == S_SET) t_ldo = t - 1;
            if (prev == S_COUNT && s == S_SETTLE && t_n0 < 0) { t_n0 = t - 1; band_n0 = d.top->band_o; }
            if (prev == S_COUNT && s == S_FORCE) t_force = t - 1;
            if (prev == S_FORCE && s == S_SETTLE) { t_n1 = t - 1; in_n1 = true; }
            if (prev == S_COUNT && s == S_TRIM) { t_trim = t - 1; in_n1 = false; }
            if (prev == S_TRIM && s == S_CLOSE) t_close = t - 1;
            prev = s;
        }
        const bool closed = d.st() == S_LOCKWAIT && d.top->div_rstb && d.top->pfd_rstb && !d.top->vc_hold;
        const int n0 = d.n0(), dl = d.delta(), trim = d.top->trim_o;
        for (int i = 0; i < 300; ++i) { lv.at(d); en_falls += !d.top->ldo_en; d.cycle(); }
        const bool no_run_yet = d.st() == S_LOCKWAIT && !d.top->running;
        d.lock_in = true;
        const long t_lock = d.until(S_RUN, 10);
        const bool running = d.top->running && d.top->lockdet_en && !d.top->cal_fail;
        const bool counts = std::fabs(n0 - w.n0) <= 1 && std::fabs(n0 + dl - w.n1) <= 1;
        const bool ok = ldo_ok && t_ldo == 1250 && t_n0 == 1250 + 580 && band_n0 == 10 && t_force == t_n0 + 528 &&
                        t_n1 == t_force + 1250 && t_trim == t_n1 + 528 && t_close == t_trim + 1 && t == kClose &&
                        closed && counts && trim == rule(dl) && trim == 3 && lv.bad == 0 && hold_in_n1 == 0 &&
                        n1_cycles == 528 && no_run_yet && t_lock == 1 && running && placed(w.delta) &&
                        en_falls == 0 && fst_rises == 0 && d.top->ldo_en;
        check(ok, "Q1: ldo %d; LDO to %ld (1250), search to %ld (1830), band %d (10), N0 to %ld, forced to %ld, N1 to "
                  "%ld, TRIM %ld, closed at %ld (%ld) %d; N0 %d (%.2f), N1 %d (%.2f), Delta %d, trim %d (rule %d, 3); "
                  "%d cycles off their phase's levels, vc_hold high %d cycles of N1; run %d; ldo_en fell %d times "
                  "(0), fst rose again %d times (0)",
              ldo_ok, t_ldo, t_n0, band_n0, t_force, t_n1, t_trim, t_close, t, kClose, closed, n0, w.n0, n0 + dl, w.n1,
              dl, trim, rule(dl), lv.bad, hold_in_n1, running, en_falls, fst_rises);
        std::printf("Q1: cold start: LDO %ld cycles, search to %ld -> band %d (c + 1), N0 %d (fake %.2f), forced step "
                    "1250, N1 %d (fake %.2f), Delta %d -> trim %d; closed %ld cycles after the release (%ld); levels "
                    "off %d; no restart of the LDO (ldo_en fell %d times) [%s]\n", t_ldo - 1, t_n0, band_n0, n0, w.n0,
                    n0 + dl, w.n1, dl, trim, t, kClose, lv.bad, en_falls, ok ? "ok" : "FAIL");
        // self-test: the faults named in the header move the trim
        // (band c = 9 instead of c + 1 fails Q1's band check; its Delta would give the same trim)
        const Want w2 = want(d.p, 10, 2 * kGainWin);
        const bool st = rule(w2.delta) != 3 && -w.delta < 8;
        check(st, "self-test: twice the window (trim %d) or N0 and N1 swapped (Delta %.1f) would pass Q1",
              rule(w2.delta), -w.delta);
    }
    // ---- Q2 ---------------------------------------------------------------------------------
    {
        struct G { double f0, nf, delta; int band, trim; };
        const G gs[] = {{5e9, 12.8, 11, 10, 15}, {5e9, 12.8, 60, 10, 2}, {5e9, 12.8, 67, 10, 1},
                        {5e9, 12.8, 80, 10, 0}, {4.2e9, 10.3, 55, 11, 3}};
        for (const G& g : gs) {
            d.reset();
            d.p.f0 = g.f0;
            d.p.nf = g.nf;
            d.p.kv = kv_for(d.p, g.band, g.delta);
            const Want w = want(d.p, g.band);
            const long t = d.until(S_LOCKWAIT, 6000);
            const int n0 = d.n0(), dl = d.delta();
            const bool ok = t == kClose && d.top->band_o == g.band && std::fabs(n0 - w.n0) <= 1 &&
                            std::fabs(n0 + dl - w.n1) <= 1 && d.top->trim_o == rule(dl) && d.top->trim_o == g.trim &&
                            placed(w.delta);
            check(ok, "Q2: F0 %.2g N_F %.2f Delta %.1f: closed %ld, band %d (%d), N0 %d (%.2f), N1 %d (%.2f), trim %d (%d)",
                  g.f0, g.nf, g.delta, t, d.top->band_o, g.band, n0, w.n0, n0 + dl, w.n1, d.top->trim_o, g.trim);
            std::printf("Q2: F0 %.1f GHz, N_F %.2f: band %d, N0 %d, N1 %d, Delta %d -> trim %d (%d) [%s]\n", g.f0 * 1e-9,
                        g.nf, d.top->band_o, n0, n0 + dl, dl, d.top->trim_o, g.trim, ok ? "ok" : "FAIL");
        }
        d.p = Plant();
    }
    // ---- Q3 ---------------------------------------------------------------------------------
    {
        const bool bound_ok = long(Vpasco_seq_pasco_seq::FAIL_BOUND) == kBound;
        check(bound_ok, "Q3: pasco_seq's FAIL_BOUND %ld, the formula's %ld", long(Vpasco_seq_pasco_seq::FAIL_BOUND), kBound);
    }
    for (int q = 0; q < 3; ++q) {
        // too fast; a dead ring (the LDO's restart, then FAIL); a ring that counts one fb edge
        // in the whole search, in code 0's window (F0 5.71 MHz: 1/560 of an edge a cycle at
        // code 0): it ran, so FAIL without a restart
        d.reset();
        d.p.f0 = q == 0 ? 50e9 : q == 1 ? 5e9 : 12.8 * kFref / 560;
        d.p.dead = q == 1;
        d.p.kv = kv_for(d.p, 10, kDeltaQ1);
        Levels lv;
        long t = 0, t_fall = -1, off = 0;
        int en_falls = 0;
        bool en_prev = true;
        while (d.st() != S_FAIL && t < 20000) {
            lv.at(d);
            d.cycle();
            ++t;
            if (en_prev && !d.top->ldo_en && t > 1) { ++en_falls; if (t_fall < 0) t_fall = t; }
            off += !d.top->ldo_en && t > 1;
            en_prev = d.top->ldo_en;
        }
        const int want_band = q == 0 ? 15 : 0;
        const long want_t = q == 0 ? 1831 : q == 1 ? kDeadFail : kSearchFail;
        const int want_falls = q == 1 ? 1 : 0;
        const bool st = d.top->cal_fail && d.top->band_o == want_band && d.top->ldo_en && d.top->vc_hold &&
                        !d.top->div_rstb && !d.top->pfd_rstb && !d.top->running;
        int left = 0;
        for (int i = 0; i < 20000; ++i) {
            d.cycle();
            left += d.st() != S_FAIL || !d.top->cal_fail || d.top->div_rstb || d.top->pfd_rstb || !d.top->ldo_en;
        }
        d.p.f0 = 5e9;
        d.p.dead = false;
        d.top->restart = 1;
        d.cycle();
        d.top->restart = 0;
        const bool restarted = !d.top->cal_fail && d.st() == S_LDO;
        const long t2 = d.until(S_FORCE, 5000);
        const bool ok = t == want_t && t <= kBound && st && lv.bad == 0 && left == 0 && restarted && t2 > 0 &&
                        d.top->band_o == 10 && en_falls == want_falls &&
                        (q != 1 || (t_fall == kSearchFail && off == kOff));
        const char* what = q == 0 ? "too fast" : q == 1 ? "dead ring" : "one fb edge in the search";
        check(ok, "Q3 %s: FAIL after %ld cycles (%ld, bound %ld), state ok %d, levels off %d, left it %d, restart %d, "
                  "then band %d; ldo_en fell %d times (%d), at %ld (%ld), low %ld cycles (%ld)", what, t, want_t, kBound,
              st, lv.bad, left, restarted, d.top->band_o, en_falls, want_falls, t_fall, kSearchFail, off,
              q == 1 ? kOff : 0L);
        std::printf("Q3: %s: ldo_en fell %d times (low %ld cycles from cycle %ld), FAIL after %ld cycles (bound %ld): "
                    "band %d, cal_fail, vc_hold high, both resets low; held; a restart searches again -> band %d [%s]\n",
                    what, en_falls, off, t_fall, t, kBound, want_band, d.top->band_o, ok ? "ok" : "FAIL");
    }
    // ---- Q4 ---------------------------------------------------------------------------------
    {
        struct F { const char* what; double kv_delta; double iu; bool fail; };
        const F fs[] = {{"Delta about 4", 4, kIu, true}, {"a dead pump", kDeltaQ1, 0.0, true},
                        {"vctrl slowing the ring (Delta -40)", -40, kIu, true}, {"Delta 11", 11, kIu, false}};
        for (const F& f : fs) {
            d.reset();
            d.p.iu = kIu;
            d.p.kv = kv_for(d.p, 10, f.kv_delta);
            d.p.iu = f.iu;
            const long t = d.until(f.fail ? S_FAIL : S_LOCKWAIT, 6000);
            const bool ok = f.fail ? (t == kClose - 8 && d.top->cal_fail && d.top->band_o == 10 && d.top->vc_hold &&
                                      !d.top->div_rstb && !d.top->pfd_rstb && d.delta() < 8)
                                   : (t == kClose && !d.top->cal_fail && d.top->trim_o == 15);
            check(ok, "Q4: %s: %s after %ld cycles, Delta %d, band %d", f.what, f.fail ? "FAIL" : "closed", t,
                  d.delta(), d.top->band_o);
            std::printf("Q4: %s: Delta %d: %s after %ld cycles [%s]\n", f.what, d.delta(),
                        f.fail ? "cal_fail" : "closed", t, ok ? "ok" : "FAIL");
        }
        d.p = Plant();
    }
    // ---- Q5 ---------------------------------------------------------------------------------
    for (int trim_ovr = 0; trim_ovr <= 1; ++trim_ovr) {
        d.reset(true);
        d.top->trim_ovr = trim_ovr;
        int early = 0;
        long t = 0;
        while (d.st() != S_LOCKWAIT && t < 100) { early += d.top->div_rstb || d.top->pfd_rstb; d.cycle(); ++t; }
        const int want_trim = trim_ovr ? 13 : 6;  // TRIM_RESET 6 without a measurement
        const bool ok = t == 11 && early == 0 && d.top->band_o == 11 && d.top->trim_o == want_trim && d.top->div_rstb &&
                        d.top->pfd_rstb && !d.top->vc_hold && d.top->ldo_en;
        check(ok, "Q5: preset pin (trim override %d): closed after %ld cycles (11), band %d trim %d (%d), early %d",
              trim_ovr, t, d.top->band_o, d.top->trim_o, want_trim, early);
        std::printf("Q5: preset pin, trim override %d: closed %ld cycles after the release, band %d, trim %d, both "
                    "resets rising on one edge [%s]\n", trim_ovr, t, d.top->band_o, d.top->trim_o, ok ? "ok" : "FAIL");
    }
    // ---- Q6 ---------------------------------------------------------------------------------
    {
        struct O { int band_ovr, trim_ovr; long t; };
        const O os[] = {{1, 0, 1 + 1250 + 2 * 528 + 1250 + 1 + 8}, {0, 1, 1 + 1250 + 580 + 1 + 8}, {1, 1, 1260}};
        for (const O& o : os) {
            d.reset();
            d.p.kv = kv_for(d.p, 11, kDeltaQ1);
            d.top->band_ovr = o.band_ovr;
            d.top->trim_ovr = o.trim_ovr;
            int off = 0;
            long t = 0;
            bool forced = false;
            while (d.st() != S_LOCKWAIT && t < 6000) {
                forced |= d.st() == S_FORCE;
                if (o.trim_ovr) off += !d.top->vc_hold || d.top->pfd_rstb;
                d.cycle();
                ++t;
            }
            const int want_band = o.band_ovr ? 11 : 10;
            const int want_trim = o.trim_ovr ? 13 : rule(d.delta());
            const bool ok = t == o.t && d.top->band_o == want_band && d.top->trim_o == want_trim && off == 0 &&
                            forced == !o.trim_ovr && (o.trim_ovr || d.top->trim_o == 3);
            check(ok, "Q6: band override %d, trim override %d: closed after %ld (%ld), band %d (%d), trim %d (%d), "
                      "off %d, forced %d", o.band_ovr, o.trim_ovr, t, o.t, d.top->band_o, want_band, d.top->trim_o,
                  want_trim, off, forced);
            std::printf("Q6: band override %d, trim override %d: closed after %ld cycles on band %d, trim %d [%s]\n",
                        o.band_ovr, o.trim_ovr, t, d.top->band_o, d.top->trim_o, ok ? "ok" : "FAIL");
        }
        d.p = Plant();
    }
    // ---- Q7 ---------------------------------------------------------------------------------
    {
        d.reset();
        d.p.kv = kv_for(d.p, 10, kDeltaQ1);
        d.until(S_LOCKWAIT, 6000);
        const long t = d.until(S_FAIL, 5000);
        const bool ok = t == 2500 && d.top->cal_fail && !d.top->div_rstb && !d.top->pfd_rstb && d.top->vc_hold;
        check(ok, "Q7: lock timeout after %ld cycles (2500)", t);
        std::printf("Q7: no lock: FAIL %ld cycles after closing, the loop opened [%s]\n", t, ok ? "ok" : "FAIL");
    }
    // ---- Q8 ---------------------------------------------------------------------------------
    {
        d.reset();
        d.p.kv = kv_for(d.p, 10, kDeltaQ1);
        d.until(S_LOCKWAIT, 6000);
        d.lock_in = true;
        d.until(S_RUN, 10);
        d.lock_in = false;
        for (int i = 0; i < 1000; ++i) d.cycle();
        const bool relock_state = d.st() == S_RELOCK && !d.top->vc_hold && d.top->div_rstb && d.top->pfd_rstb;
        d.lock_in = true;
        d.cycle();
        d.cycle();
        const bool back = d.st() == S_RUN;
        d.lock_in = false;
        long t = 0;
        while (!d.top->vc_hold && t < 5000) { d.cycle(); ++t; }
        const bool research = d.top->vc_hold && !d.top->pfd_rstb && d.top->div_rstb;
        long t_count = 0;
        while (d.st() != S_COUNT && t_count < 5000) { d.cycle(); ++t_count; }
        const long t2 = d.until(S_LOCKWAIT, 8000);
        const bool ok = relock_state && back && t == 2048 + 1 && research && t_count == 1250 && t2 > 0 &&
                        d.top->band_o == 10 && d.top->trim_o == 3;
        check(ok, "Q8: relock %d back %d, vc_hold rose after %ld (2049), research %d, first count %ld after it (1250), "
                  "closed again %ld band %d trim %d", relock_state, back, t, research, t_count, t2, d.top->band_o,
              d.top->trim_o);
        std::printf("Q8: lock back within the wait: RUN again; lock gone 2048 cycles: vc_hold up, pfd_rstb down, the "
                    "first count %ld cycles after the hold rose; closed again on band %d, trim %d [%s]\n", t_count,
                    d.top->band_o, d.top->trim_o, ok ? "ok" : "FAIL");
    }
    // ---- Q9 ---------------------------------------------------------------------------------
    {
        d.reset();
        d.p.kv = kv_for(d.p, 10, kDeltaQ1);
        d.until(S_LOCKWAIT, 6000);
        const int measured = d.top->trim_o;
        d.top->preset_reg = 1;
        d.top->restart = 1;
        d.cycle();
        d.top->restart = 0;
        const long t = d.until(S_LOCKWAIT, 5000);
        const bool ok = t == 1250 + 1 + 1 + 8 && d.top->band_o == 11 && d.top->trim_o == measured && measured == 3;
        check(ok, "Q9: preset register: closed after %ld cycles (1260), band %d, trim %d (measured %d)", t,
              d.top->band_o, d.top->trim_o, measured);
        std::printf("Q9: restart with preset set: the LDO's wait, then closed on band %d after %ld cycles with the "
                    "measured trim %d [%s]\n", d.top->band_o, t, d.top->trim_o, ok ? "ok" : "FAIL");
    }
    // ---- Q10 --------------------------------------------------------------------------------
    for (int preset = 0; preset <= 1; ++preset) {
        d.reset(preset != 0);
        const bool low_in_reset = !d.top->fst && !d.top->ldo_en;
        d.cycle();
        const bool with_ldo = d.top->ldo_en && d.top->fst;
        long high = 0;
        while (d.top->fst && high < 1000) { d.cycle(); ++high; }
        int rose_again = 0;
        for (int i = 0; i < 4000; ++i) {
            d.cycle();
            rose_again += d.top->fst;
            if (i == 2000) { d.top->restart = 1; d.cycle(); d.top->restart = 0; rose_again += d.top->fst; }
        }
        const bool ok = low_in_reset && with_ldo && high == 36 && rose_again == 0 && d.top->ldo_en;
        check(ok, "Q10: preset %d: fst low in reset %d, rose with ldo_en %d, high for %ld periods (36), high again %d",
              preset, low_in_reset, with_ldo, high, rose_again);
        std::printf("Q10: %s: fst rises with ldo_en, high for %ld reference periods (36), then low [%s]\n",
                    preset ? "preset pin" : "cold start", high, ok ? "ok" : "FAIL");
    }
    // ---- Q11 --------------------------------------------------------------------------------
    {
        struct R { const char* what; double f0; int band; bool fail; long t; };
        const double t15 = 3.2e9 * 1.9;  // F0 for which code 15 sits at the target
        const R rs[] = {{"code 15 16 % fast", t15 * 1.16, 15, false, kClose}, {"code 15 24 % fast", t15 * 1.24, 15, true, 1831},
                        {"code 0 16 % slow", 3.2e9 * 0.84, 0, false, kClose + 145},
                        {"code 0 24 % slow", 3.2e9 * 0.76, 0, true, 1976},
                        {"code 0 fast, code 1 slow", 3.2e9 * 1.03, 1, false, kClose + 145}};
        for (const R& q : rs) {
            d.reset();
            d.p.f0 = q.f0;
            d.p.kv = kv_for(d.p, q.band, kDeltaQ1);
            const long t = d.until(q.fail ? S_FAIL : S_LOCKWAIT, 8000);
            const bool ok = t == q.t && d.top->band_o == q.band && d.top->cal_fail == q.fail &&
                            (q.fail ? (!d.top->div_rstb && !d.top->pfd_rstb) : (d.top->div_rstb && d.top->pfd_rstb));
            check(ok, "Q11: %s: %s after %ld cycles (%ld), band %d (%d), cal_fail %d", q.what, q.fail ? "FAIL" : "closed",
                  t, q.t, d.top->band_o, q.band, d.top->cal_fail);
            std::printf("Q11: %s at VH: %s after %ld cycles on band %d [%s]\n", q.what, q.fail ? "FAIL" : "loop closed", t,
                        d.top->band_o, ok ? "ok" : "FAIL");
        }
        d.p = Plant();
    }
    // ---- Q12 --------------------------------------------------------------------------------
    {
        d.reset(false, true);
        const bool at_reset = d.top->ldo_en && !d.top->fst && !d.top->vc_hold && !d.top->div_rstb &&
                              !d.top->pfd_rstb && d.top->band_o == 0 && d.top->trim_o == 0;
        int off = 0, band_off = 0;
        auto levels = [&]() {
            off += !d.top->ldo_en || d.top->fst || d.top->vc_hold || d.top->div_rstb || d.top->pfd_rstb;
        };
        for (int i = 0; i < 50; ++i) {
            d.cycle();
            levels();
            band_off += d.top->band_o != 11 || d.top->trim_o != 13;
        }
        const bool waiting = d.st() == S_IDLE;
        d.top->ovr_band = 6;
        d.top->ovr_trim = 9;
        d.cycle();
        levels();
        const bool followed = d.top->band_o == 6 && d.top->trim_o == 9;
        d.cycle();
        levels();
        d.top->preset_reg = 1;
        d.top->trim_ovr = 1;
        d.top->restart = 1;
        d.cycle();
        levels();
        d.top->restart = 0;
        const bool to_preset = d.st() == S_PRESET;
        long t = 1;
        while (d.st() != S_LOCKWAIT && t < 100) {
            band_off += d.top->band_o != 6;
            d.cycle();
            ++t;
            if (d.st() != S_LOCKWAIT) levels();
        }
        const bool closed = d.top->div_rstb && d.top->pfd_rstb && !d.top->vc_hold && d.top->ldo_en && !d.top->fst &&
                            d.top->band_o == 6 && d.top->trim_o == 9;
        const long t_fail = d.until(S_FAIL, 5000);
        const bool hold_back = d.top->vc_hold && !d.top->div_rstb && !d.top->pfd_rstb;
        d.top->preset_reg = 0;
        d.top->trim_ovr = 0;
        d.top->restart = 1;
        d.cycle();
        d.top->restart = 0;
        const bool cold = d.st() == S_LDO;
        int fst_seen = 0;
        for (int i = 0; i < 1300; ++i) { d.cycle(); fst_seen += d.top->fst; }
        const bool searched = d.st() == S_SET || d.st() == S_SETTLE || d.st() == S_COUNT;
        d.until(S_CLOSE, 6000);
        int both_low = 0;
        long t_close2 = 0;
        while (d.st() == S_CLOSE && t_close2 < 100) { both_low += !d.top->div_rstb && !d.top->pfd_rstb; d.cycle(); ++t_close2; }
        const bool ok = at_reset && off == 0 && band_off == 0 && waiting && followed && to_preset && t == 4 && closed &&
                        t_fail == 2500 && hold_back && cold && fst_seen == 0 && searched && t_close2 == 8 &&
                        both_low == 8 && d.top->div_rstb && d.top->pfd_rstb;
        check(ok, "Q12: op_start: reset levels %d, off-level cycles %d, band off OVR %d, waiting %d, followed %d, "
                  "preset %d, closed %ld cycles after the restart (4) %d, FAIL %ld (2500) hold %d, cold %d fst %d, "
                  "search %d, a later close %ld (8) with both low %d",
              at_reset, off, band_off, waiting, followed, to_preset, t, closed, t_fail, hold_back, cold, fst_seen,
              searched, t_close2, both_low);
        std::printf("Q12: op_start: en high, fst, hold, div_rstb and pfd_rstb low from reset and while waiting; a preset "
                    "restart closes the loop %ld cycles later (4), both resets rising on one edge; a plain restart is "
                    "a cold start, its close holding both resets %ld cycles [%s]\n", t, t_close2, ok ? "ok" : "FAIL");
    }
    // ---- Q13 --------------------------------------------------------------------------------
    {
        // known answers on the combinational path: N0, Delta and the reach flag in the flops
        struct K { int n0, delta; bool reach; int want; };
        // (the arithmetic: the header's Q13)
        const K ks[] = {{592, 146, true, 67}, {592, 146, false, 146}, {500, 146, true, 146}, {512, 146, true, 146},
                        {700, 146, true, 51}, {608, 146, true, 51}, {608, 4095, true, 1408}, {592, -40, true, 0}};
        for (const K& k : ks) {
            d.reset();
            d.top->pasco_seq->n0_q = uint32_t(k.n0);
            d.top->pasco_seq->delta_q = uint32_t(k.delta) & 0x1FFF;
            d.top->pasco_seq->reach_q = k.reach;
            d.top->eval();
            const int got = int(d.top->pasco_seq->table_delta);
            const bool ok = got == k.want && got == delta_eff(k.n0, k.delta, k.reach);
            check(ok, "Q13: N0 %d Delta %d reach %d: Delta_eff %d (%d, the C++ rule %d)", k.n0, k.delta, k.reach, got,
                  k.want, delta_eff(k.n0, k.delta, k.reach));
            std::printf("Q13: N0 %d, Delta %d, reach %d: Delta_eff %d (%d) [%s]\n", k.n0, k.delta, k.reach, got, k.want,
                        ok ? "ok" : "FAIL");
        }
        const bool known = delta_eff(592, 146, true) == 67 && rule(67) == 1 && rule(146) == 0 &&
                           delta_eff(592, 146, true, 7, 1) == -13 && delta_eff(2 * kGainWin - 461, 55, true) == 36 &&
                           rule(36) == 9 && rule(55) == 3;
        check(known, "Q13: the worked case (592, 146) gives %d (67), trim %d (1); uncorrected trim %d (0); BETA "
                     "doubled %d (-13); |D0| 51 on Delta 55 %d (36), trim %d (9) against %d (3)",
              delta_eff(592, 146, true), rule(67), rule(146), delta_eff(592, 146, true, 7, 1),
              delta_eff(2 * kGainWin - 461, 55, true), rule(36), rule(55));
        // through the fake
        struct C { const char* what; double f0; int band_ovr; int band; bool reach; double delta; };
        const double f15 = 592.3 / 512 * 1.9 * 3.2e9;  // F0: N0 about 592 at band 15, 12.8, VH
        const C cs[] = {{"reach: band 15, code 15 15.6 % fast", f15, -1, 15, true, 146},
                        {"band override 15 on the same ring", f15, 15, 15, false, 146},
                        {"c + 1 (band 10)", 5e9, -1, 10, false, 55},
                        {"band 0, no code fast (code 0 10 % slow)", 3.2e9 * 0.90, -1, 0, false, 55}};
        for (const C& c : cs) {
            d.reset();
            d.p.f0 = c.f0;
            d.p.kv = kv_for(d.p, c.band, c.delta);
            if (c.band_ovr >= 0) { d.top->band_ovr = 1; d.top->ovr_band = c.band_ovr; }
            const long t = d.until(S_LOCKWAIT, 8000);
            const int n0 = d.n0(), dl = d.delta(), trim = d.top->trim_o;
            const int de = delta_eff(n0, dl, c.reach);
            const int want = rule(de);
            // the faults that must give another trim on these counts
            // (BETA doubled: 7/1; its sign swapped; D0 as GAIN_WIN - N0; |D0|)
            const int t_raw = rule(dl), t_2b = rule(delta_eff(n0, dl, true, 2 * kBetaNum, kBetaDen)),
                      t_neg = rule(delta_eff(n0, dl, true, kBetaNum, kBetaDen, false, -1)),
                      t_swap = rule(delta_eff(n0, dl, true, kBetaNum, kBetaDen, true)),
                      t_abs = rule(delta_eff(n0 < kGainWin ? 2 * kGainWin - n0 : n0, dl, true));
            bool apart;
            if (c.reach) apart = want != t_raw && want != t_2b && want != t_neg && want != t_swap;
            else apart = c.band_ovr >= 0 ? want != rule(delta_eff(n0, dl, true)) : (c.band != 0 || want != t_abs);
            const bool counts_ok = std::fabs(dl - c.delta) <= 1 &&
                                   (c.reach || c.band_ovr >= 0 ? std::abs(n0 - 592) <= 1 : true);
            // the case's design point is placed: every Delta within 2 (and for the reach every N0
            // within 2 of 592 with it) gives the same trim
            const bool well_placed = c.reach ? placed_reach(592, int(c.delta)) : placed(c.delta);
            const bool ok = t > 0 && d.top->band_o == c.band && d.top->pasco_seq->reach_q == c.reach && trim == want &&
                            int(d.top->pasco_seq->table_delta) == de && apart && counts_ok && well_placed &&
                            (c.reach ? de < dl : de == dl) && (c.band != 0 || n0 < kGainWin);
            check(ok, "Q13: %s: closed %ld, band %d (%d), reach %d, N0 %d, Delta %d, Delta_eff %d (table %d), trim %d "
                      "(%d; uncorrected %d, BETA doubled %d, sign swapped %d, D0 swapped %d, |D0| %d), apart %d, "
                      "placed %d",
                  c.what, t, d.top->band_o, c.band, int(d.top->pasco_seq->reach_q), n0, dl, de,
                  int(d.top->pasco_seq->table_delta), trim, want, t_raw, t_2b, t_neg, t_swap, t_abs, apart,
                  well_placed);
            std::printf("Q13: %s: band %d, N0 %d, Delta %d -> Delta_eff %d -> trim %d (uncorrected %d) [%s]\n", c.what,
                        d.top->band_o, n0, dl, de, trim, t_raw, ok ? "ok" : "FAIL");
        }
        d.p = Plant();
    }
    // ---- Q14 --------------------------------------------------------------------------------
    // The LDO's restart. A trace of one start: every cycle's levels, ldo_en's falls and its low
    // cycles, fst's rises and each pulse's length.
    struct Trace {
        long t = 0, t_fall = -1, t_rise = -1, low = 0, fst_high_after = 0, fst_first = 0;
        int falls = 0, fst_rises = 0, cal_fail = 0;
        bool en_prev = false, fst_prev = false;
        void at(Dut& d) {
            const bool en = d.top->ldo_en, f = d.top->fst;
            if (en_prev && !en) { ++falls; if (t_fall < 0) t_fall = t; }
            if (!en_prev && en && t_fall >= 0 && t_rise < 0) t_rise = t;
            if (!fst_prev && f) ++fst_rises;
            if (f && t_rise < 0) ++fst_first;
            if (f && t_rise >= 0) ++fst_high_after;
            if (!en && t_fall >= 0) ++low;
            cal_fail += d.top->cal_fail;
            en_prev = en;
            fst_prev = f;
        }
    };
    // (a) latched at its first start, running after the restart: one restart, the start as at
    // power-up, then lock; (b) a CMD restart during the off-time: ldo_en still low for 64
    // cycles, the same close; (c) a ring that latches again after the loop has locked: the
    // relock search counts no edge and the LDO restarts again (the start that locked has its
    // own restart), then the loop closes again
    for (int q = 0; q < 2; ++q) {
        d.reset();
        d.p.latched_starts = 1;
        d.p.kv = kv_for(d.p, 10, kDeltaQ1);
        Levels lv;
        Trace tr;
        while (d.st() != S_LOCKWAIT && tr.t < 9000) {
            if (tr.t > 0) lv.at(d);
            tr.at(d);
            if (q == 1 && d.st() == S_OFF && tr.t == kSearchFail + 10) d.top->restart = 1;
            d.cycle();
            d.top->restart = 0;
            ++tr.t;
        }
        const long t_close = tr.t;
        tr.at(d);
        const int band = d.top->band_o, trim = d.top->trim_o;
        const bool closed = d.st() == S_LOCKWAIT && d.top->div_rstb && d.top->pfd_rstb && !d.top->vc_hold;
        d.lock_in = true;
        d.until(S_RUN, 10);
        const bool run = d.st() == S_RUN && d.top->running && !d.top->cal_fail;
        const bool ok = t_close == kRetryClose && closed && run && tr.falls == 1 && tr.t_fall == kSearchFail &&
                        tr.t_rise == kSearchFail + kOff && tr.low == kOff && tr.fst_rises == 2 && tr.fst_first == 36 &&
                        tr.fst_high_after == 36 && tr.cal_fail == 0 && lv.bad == 0 && band == 10 && trim == 3 &&
                        d.p.starts == 2;
        check(ok, "Q14 %s: closed after %ld (%ld) %d, run %d; ldo_en fell %d times (1) at %ld (%ld), rose at %ld (%ld), "
                  "low %ld (%ld); fst rose %d times (2), high %ld and %ld (36); cal_fail %d cycles; levels off %d; "
                  "band %d trim %d; starts %d", q ? "restart in the off-time" : "latched once", t_close, kRetryClose,
              closed, run, tr.falls, tr.t_fall, kSearchFail, tr.t_rise, kSearchFail + kOff, tr.low, kOff, tr.fst_rises,
              tr.fst_first, tr.fst_high_after, tr.cal_fail, lv.bad, band, trim, d.p.starts);
        std::printf("Q14: %s: the search counts no fb edge, ldo_en low %ld cycles from cycle %ld, fst again for %ld "
                    "cycles; closed after %ld cycles (%ld) on band %d, trim %d; lock, no cal_fail [%s]\n",
                    q ? "a ring latched at its first start, CMD restart in the off-time" : "a ring latched at its first start",
                    tr.low, tr.t_fall, tr.fst_high_after, t_close, kRetryClose, band, trim, ok ? "ok" : "FAIL");
        if (q == 0) {
            // (c): the ring latches in RUN (the fake: still until its next start); lock drops
            d.p.latched_starts = d.p.starts;
            d.lock_in = false;
            Trace t2;
            t2.en_prev = true;
            t2.fst_prev = false;
            t2.fst_first = 0;
            long n = 0;
            while (d.st() != S_LOCKWAIT && n < 12000) { t2.at(d); d.cycle(); ++n; ++t2.t; }
            // vc_hold rises 2049 cycles after lock fell (RELOCK's wait), the first count starts
            // HOLD_SETTLE = 1250 later, its window, four more counts, the restart, then as from
            // a cold start's LDO state: 8216
            const long want = 2049 + 1250 + 128 + 4 * (1 + 16 + 128) + kOff + kClose - 1;
            const bool ok2 = d.st() == S_LOCKWAIT && n == want && t2.falls == 1 && t2.low == kOff && t2.fst_rises == 1 &&
                             t2.fst_high_after == 36 && t2.cal_fail == 0 && d.top->band_o == 10 && d.top->trim_o == 3 &&
                             d.p.starts == 3;
            check(ok2, "Q14 relock: closed again after %ld cycles (%ld), ldo_en fell %d times (1), low %ld (%ld), fst %d "
                       "rises, high %ld (36), cal_fail %d, band %d, trim %d, starts %d", n, want, t2.falls, t2.low, kOff,
                  t2.fst_rises, t2.fst_high_after, t2.cal_fail, d.top->band_o, d.top->trim_o, d.p.starts);
            std::printf("Q14: the ring latched after lock: the relock search counts no fb edge, the LDO restarts once "
                        "more, closed again %ld cycles after lock fell (%ld) on band %d [%s]\n", n, want,
                        d.top->band_o, ok2 ? "ok" : "FAIL");
        }
    }
    // (d) a ring that never runs: one restart, FAIL at 4015 within the bound; a CMD restart is a
    // new start, with its own restart of the LDO and FAIL 4015 cycles later again
    {
        d.reset();
        d.p.dead = true;
        Trace tr;
        Levels lv;
        while (d.st() != S_FAIL && tr.t < 9000) { if (tr.t > 0) lv.at(d); tr.at(d); d.cycle(); ++tr.t; }
        const long t_fail = tr.t;
        for (int i = 0; i < 20000; ++i) { tr.at(d); d.cycle(); }
        const bool held = d.st() == S_FAIL && d.top->cal_fail && d.top->ldo_en && d.top->band_o == 0 && d.top->vc_hold &&
                          !d.top->div_rstb && !d.top->pfd_rstb;
        d.top->restart = 1;
        d.cycle();
        d.top->restart = 0;
        Trace t2;
        t2.en_prev = true;
        long n = 1;
        while (d.st() != S_FAIL && n < 9000) { t2.at(d); d.cycle(); ++n; }
        const bool ok = t_fail == kDeadFail && t_fail <= kBound && tr.falls == 1 && tr.low == kOff &&
                        tr.t_fall == kSearchFail && tr.fst_rises == 2 && tr.fst_high_after == 36 && lv.bad == 0 && held &&
                        n == kDeadFail && t2.falls == 1 && t2.low == kOff && t2.fst_rises == 1;
        check(ok, "Q14 dead: FAIL after %ld (%ld, bound %ld), ldo_en fell %d times (1) at %ld, low %ld (%ld), fst rose %d "
                  "(2), held %d; after a CMD restart FAIL after %ld (%ld), ldo_en fell %d, low %ld, fst rose %d",
              t_fail, kDeadFail, kBound, tr.falls, tr.t_fall, tr.low, kOff, tr.fst_rises, held, n, kDeadFail, t2.falls,
              t2.low, t2.fst_rises);
        std::printf("Q14: a ring that never runs: one restart of the LDO (ldo_en low %ld cycles from cycle %ld), "
                    "cal_fail %ld cycles after the release (bound %ld), held; a CMD restart: one more restart, FAIL "
                    "%ld cycles later [%s]\n", tr.low, tr.t_fall, t_fail, kBound, n, ok ? "ok" : "FAIL");
        d.p = Plant();
    }
    return pasco_test::finish("test_seq");
}
