// Known-answer tests of pasco_seq (Verilated, top pasco_seq with its gain table, default
// parameters: LDO_WAIT 1250, HOLD_SETTLE 1250, SETTLE 16, WINDOW 128, REACH 24, GAIN_WIN 512,
// GAIN_SETTLE 1250, GAIN_TRIM 15, DELTA_MIN 8, TRIM_RESET 9, CLOSE_RST 8, LOCK_TIMEOUT 2500,
// RELOCK_WAIT 2048), around a fake of the analog side written here:
//   ring   f(b, v) = F0 / (1 + 0.06 b) * (1 + KV (v - VH)): a higher code is slower, a higher
//          vctrl faster; with div_rstb high fb's edges accrue at f / (N_F * 250 MHz) a
//          reference cycle, and the count restarts from 0 while div_rstb is low (as the core's
//          Gray count does with the fb domain's reset);
//   hold   vc_hold high pulls vctrl to VH = 0.335 V, or, with the PFD's up on, to
//          V1 = VH + Icp(trim) * RH, RH = 13.8 kohm, Icp(t) = 0.41 uA * (4.19 + t), with a time
//          constant of 250 cycles (1 us); the PFD's up is on from the reference edge after
//          pfd_rstb rose while div_rstb is low (no fb edge resets it); vc_hold low and pfd_rstb
//          low leave vctrl where it is (floating).
// The expected counts come from the fake: N0 = GAIN_WIN f(band, VH) / (N_F f_ref) and N1 the
// same at V1 less its settling (exp(-1249 / 250)), each within 1 edge; the trim is the rule
// trim = round((4.19 + 15) * 28.4 / Delta - 4.19) held to 0..15, worked out here, and each
// case's Delta is placed where every Delta within 2 of it gives the same trim (checked).
//
//  Q1. Cold start, F0 = 5 GHz, N_F 12.8, KV chosen for Delta 76 (trim 3): ldo_en rises at the
//      release; the LDO's 1250 cycles with vc_hold high, div_rstb and pfd_rstb low; the search
//      (four trials, 580 cycles) ends on c = 9 (3.289 GHz, the largest code faster than 3.2)
//      and takes band 10 (c + 1: 3.125 GHz, slow at VH); N0 (528 cycles) at band 10 with vctrl
//      held and the PFD in reset; the forced step (1250 cycles): div_rstb low, pfd_rstb high,
//      vc_hold high, trim 15; N1 (528): pfd_rstb and vc_hold low on one edge, div_rstb high;
//      N0, N1 within 1 of the fake's, Delta = N1 - N0 on delta_o; the trim from the rule; TRIM,
//      then CLOSE_RST's 8 cycles with both resets low, then div_rstb and pfd_rstb high on one
//      edge: closed 4146 cycles after the release. Every cycle's levels are checked against the
//      phase it is in. With lock given, running rises.
//  Q2. More Deltas (trims 15, 6, 1, 0) and a band search on another ring: band, N0, N1 and trim.
//  Q3. A search that cannot succeed, too fast (F0 = 50 GHz): FAIL after 1831 cycles (the fourth
//      trial's end: code 15 beyond the reach) with band 15, cal_fail, ldo_en and vc_hold high,
//      div_rstb and pfd_rstb low, held for 20000 cycles; a restart clears cal_fail and searches
//      again. A dead ring (no fb edges): FAIL after 1976 cycles (code 0 counted itself, too
//      slow), band 0. Both within CAL_FAIL_BOUND = 1978.
//  Q4. The gain's failures: a pump that pushes too little (Delta about 4), none (a dead pump,
//      Delta 0) and a ring whose frequency falls with vctrl (Delta negative: N0 and N1 in the
//      other order) each end in FAIL at the TRIM state (4138 cycles), band kept, vc_hold high,
//      both resets low; the one with Delta 20 just above the bound closes (trim 15).
//  Q5. The preset pin: band from OVR (11), the loop closed 11 cycles after the release (IDLE,
//      PRESET, TRIM, CLOSE's 8), no search and no gain; trim TRIM_RESET = 9 (no measurement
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
       S_FORCE };

constexpr double kVh = 0.335, kRh = 13.8e3, kIu = 0.41e-6, kA = 4.19, kTau = 250.0, kFref = 250e6;
constexpr int kWin = 128, kGainWin = 512, kGainSettle = 1250;
constexpr long kClose = 1 + 1250 + 4 * (1 + 16 + 128) + 2 * (16 + 512) + 1250 + 1 + 8;  // 4146

int rule(double delta) {
    if (delta <= 0) return 15;
    const double t = std::floor((kA + 15) * 28.4 / delta - kA + 0.5);
    return t < 0 ? 0 : t > 15 ? 15 : int(t);
}

struct Plant {
    double f0 = 5e9, nf = 12.8, kv = 1.0, iu = kIu;
    bool dead = false;
    double v = kVh;    // vctrl
    double acc = 0;    // fb edges, fractional
    bool pfd_prev = false;
    double f(int b, double vv) const { return f0 / (1 + 0.06 * b) * (1 + kv * (vv - kVh)); }
    double dv1() const { return iu * (kA + 15) * kRh; }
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
        if (top->vc_hold) {
            const double target = kVh + (up ? p.iu * (kA + top->trim_o) * kRh : 0.0);
            p.v += (target - p.v) * (1 - std::exp(-1.0 / kTau));
        }
        if (top->div_rstb && !p.dead) p.acc += p.f(top->band_o, p.v) / (p.nf * kFref);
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
// the trim is the same for every Delta within 2 of d (the case is well placed)
bool placed(double d) { return rule(d - 2) == rule(d + 2); }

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
            case S_FORCE: ok = h && !r && f && d.top->trim_o == 15; break;
            case S_TRIM: ok = !f; break;       // the divider's reset falls at its end
            case S_CLOSE: ok = !r && !f; break;
            case S_LOCKWAIT: case S_RUN: case S_RELOCK: ok = r && f && !h; break;
            case S_FAIL: ok = h && !r && !f && d.top->cal_fail; break;
            default: break;
        }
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
        d.p.kv = kv_for(d.p, 10, 76);
        const Want w = want(d.p, 10);
        Levels lv;
        d.cycle();  // IDLE -> LDO
        const bool ldo_ok = d.top->ldo_en && d.top->vc_hold && !d.top->div_rstb && !d.top->pfd_rstb && d.st() == S_LDO;
        long t = 1, t_ldo = -1, t_n0 = -1, t_force = -1, t_n1 = -1, t_trim = -1, t_close = -1;
        int band_n0 = -1, hold_in_n1 = 0, n1_cycles = 0;
        int prev = d.st();
        bool in_n1 = false;
        while (d.st() != S_LOCKWAIT && t < 6000) {
            lv.at(d);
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
        for (int i = 0; i < 300; ++i) { lv.at(d); d.cycle(); }
        const bool no_run_yet = d.st() == S_LOCKWAIT && !d.top->running;
        d.lock_in = true;
        const long t_lock = d.until(S_RUN, 10);
        const bool running = d.top->running && d.top->lockdet_en && !d.top->cal_fail;
        const bool counts = std::fabs(n0 - w.n0) <= 1 && std::fabs(n0 + dl - w.n1) <= 1;
        const bool ok = ldo_ok && t_ldo == 1250 && t_n0 == 1250 + 580 && band_n0 == 10 && t_force == t_n0 + 528 &&
                        t_n1 == t_force + 1250 && t_trim == t_n1 + 528 && t_close == t_trim + 1 && t == kClose &&
                        closed && counts && trim == rule(dl) && trim == 3 && lv.bad == 0 && hold_in_n1 == 0 &&
                        n1_cycles == 528 && no_run_yet && t_lock == 1 && running && placed(w.delta);
        check(ok, "Q1: ldo %d; LDO to %ld (1250), search to %ld (1830), band %d (10), N0 to %ld, forced to %ld, N1 to "
                  "%ld, TRIM %ld, closed at %ld (%ld) %d; N0 %d (%.2f), N1 %d (%.2f), Delta %d, trim %d (rule %d, 3); "
                  "%d cycles off their phase's levels, vc_hold high %d cycles of N1; run %d",
              ldo_ok, t_ldo, t_n0, band_n0, t_force, t_n1, t_trim, t_close, t, kClose, closed, n0, w.n0, n0 + dl, w.n1,
              dl, trim, rule(dl), lv.bad, hold_in_n1, running);
        std::printf("Q1: cold start: LDO %ld cycles, search to %ld -> band %d (c + 1), N0 %d (fake %.2f), forced step "
                    "1250, N1 %d (fake %.2f), Delta %d -> trim %d; closed %ld cycles after the release (%ld); levels "
                    "off %d [%s]\n", t_ldo - 1, t_n0, band_n0, n0, w.n0, n0 + dl, w.n1, dl, trim, t, kClose, lv.bad,
                    ok ? "ok" : "FAIL");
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
        const G gs[] = {{5e9, 12.8, 20, 10, 15}, {5e9, 12.8, 53.5, 10, 6}, {5e9, 12.8, 106, 10, 1},
                        {5e9, 12.8, 150, 10, 0}, {4.2e9, 10.3, 60, 11, 5}};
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
                            (g.delta > 117 || placed(w.delta));
            check(ok, "Q2: F0 %.2g N_F %.2f Delta %.1f: closed %ld, band %d (%d), N0 %d (%.2f), N1 %d (%.2f), trim %d (%d)",
                  g.f0, g.nf, g.delta, t, d.top->band_o, g.band, n0, w.n0, n0 + dl, w.n1, d.top->trim_o, g.trim);
            std::printf("Q2: F0 %.1f GHz, N_F %.2f: band %d, N0 %d, N1 %d, Delta %d -> trim %d (%d) [%s]\n", g.f0 * 1e-9,
                        g.nf, d.top->band_o, n0, n0 + dl, dl, d.top->trim_o, g.trim, ok ? "ok" : "FAIL");
        }
        d.p = Plant();
    }
    // ---- Q3 ---------------------------------------------------------------------------------
    for (int q = 0; q < 2; ++q) {
        d.reset();
        d.p.f0 = q == 0 ? 50e9 : 5e9;
        d.p.dead = q == 1;
        d.p.kv = kv_for(d.p, 10, 76);
        Levels lv;
        long t = 0;
        while (d.st() != S_FAIL && t < 20000) { lv.at(d); d.cycle(); ++t; }
        const int want_band = q == 0 ? 15 : 0;
        const long want_t = q == 0 ? 1831 : 1976;
        const bool st = d.top->cal_fail && d.top->band_o == want_band && d.top->ldo_en && d.top->vc_hold &&
                        !d.top->div_rstb && !d.top->pfd_rstb && !d.top->running;
        int left = 0;
        for (int i = 0; i < 20000; ++i) {
            d.cycle();
            left += d.st() != S_FAIL || !d.top->cal_fail || d.top->div_rstb || d.top->pfd_rstb;
        }
        d.p.f0 = 5e9;
        d.p.dead = false;
        d.top->restart = 1;
        d.cycle();
        d.top->restart = 0;
        const bool restarted = !d.top->cal_fail && d.st() == S_LDO;
        const long t2 = d.until(S_FORCE, 5000);
        const bool ok = t == want_t && t <= 1978 && st && lv.bad == 0 && left == 0 && restarted && t2 > 0 &&
                        d.top->band_o == 10;
        check(ok, "Q3 %s: FAIL after %ld cycles (%ld, bound 1978), state ok %d, levels off %d, left it %d, restart %d, "
                  "then band %d", q ? "dead" : "fast", t, want_t, st, lv.bad, left, restarted, d.top->band_o);
        std::printf("Q3: %s: FAIL after %ld cycles (bound 1978): band %d, cal_fail, vc_hold high, both resets low; "
                    "held; a restart searches again -> band %d [%s]\n", q == 0 ? "too fast" : "dead ring", t,
                    want_band, d.top->band_o, ok ? "ok" : "FAIL");
    }
    // ---- Q4 ---------------------------------------------------------------------------------
    {
        struct F { const char* what; double kv_delta; double iu; bool fail; };
        const F fs[] = {{"Delta about 4", 4, kIu, true}, {"a dead pump", 76, 0.0, true},
                        {"vctrl slowing the ring (Delta -40)", -40, kIu, true}, {"Delta 20", 20, kIu, false}};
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
        const int want_trim = trim_ovr ? 13 : 9;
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
            d.p.kv = kv_for(d.p, 11, 76);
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
        d.p.kv = kv_for(d.p, 10, 76);
        d.until(S_LOCKWAIT, 6000);
        const long t = d.until(S_FAIL, 5000);
        const bool ok = t == 2500 && d.top->cal_fail && !d.top->div_rstb && !d.top->pfd_rstb && d.top->vc_hold;
        check(ok, "Q7: lock timeout after %ld cycles (2500)", t);
        std::printf("Q7: no lock: FAIL %ld cycles after closing, the loop opened [%s]\n", t, ok ? "ok" : "FAIL");
    }
    // ---- Q8 ---------------------------------------------------------------------------------
    {
        d.reset();
        d.p.kv = kv_for(d.p, 10, 76);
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
        d.p.kv = kv_for(d.p, 10, 76);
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
            d.p.kv = kv_for(d.p, q.band, 76);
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
    return pasco_test::finish("test_seq");
}
