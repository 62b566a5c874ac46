// Tests of pasco_core's clock-domain crossings (Verilated, top pasco_core, --public-flat-rw to
// read the fb domain's registers), with ref_clk at 250 MHz and fb_clk from a clock unrelated
// to it: its frequency is set by the case (and, in the band search, by the band through a
// behavioural ring: f(b) = 5 GHz / (1 + 0.06 b), fb = f / N_F), with a slow fixed-seed drift
// of its period (+-0.5 %) so that the edges wander through every phase of the reference.
//
// (Cases whose fb is a free-running clock use CTRL's band and trim override: no search and no
// gain measurement, which a free-running fb would fail.)
//  X1. Ratio word, ref -> fb, in spread mode (N_F 10.0, depth 327, the triangle running once
//      locked): every word that the fb domain takes (pasco_wordsync's output) is one of the
//      last 64 that the ref side held (word_x), never a mix of two, and each word_x value,
//      held for its 8 cycles, reaches the fb domain within 6 fb edges; the words taken reach
//      the triangle's bottom (5216720, M = 9) and its top.
//  X2. Integer mode, ref -> fb: after CTRL's mode is set to integer the MASH is held cleared
//      (its first accumulator at the seed, y = 0) within 4 fb edges of the next tick, and K
//      read from n and sel is 8M + Fi; back to fractional, it runs again.
//  X3. fb's edge count, fb -> ref: at every reference edge the ref side's count (after its
//      synchroniser) lies between the true count 3 reference cycles earlier and the true
//      count now, and never goes backwards.
//  X4. div_rstb, ref -> fb: when the sequencer drops div_rstb (a restart) the fb domain is in
//      reset at once, with fb stopped (n = floor(N_F), sel = 0); after div_rstb rises it
//      leaves reset at the second fb edge.
//  X5. The band search and the gain through the real crossing, with test_seq's fake of the
//      analog side (the ring's frequency also rising with vctrl, the hold and the forced-up
//      level): N_F 12.8, the search ends on c = 9 and takes band 10, Delta (read from CAL) is
//      above DELTA_MIN, the loop closes; with a ring too fast for every band (50 GHz) it ends in
//      cal_fail with band 15, div_rstb and pfd_rstb low and vc_hold high.
//  X7. pfd_rstb through the core: high with div_rstb low for exactly the forced step's 1250
//      cycles, low at every other edge before the close, and high with div_rstb on the close's
//      edge.
//  X8. The start word: a word written during the forced-up step (12.8 -> 13.125) does not
//      reach the fb domain before RUN (word_x and the fb domain's word stay 12.8, and n stays 12
//      while the counter is in reset); it reaches the fb domain within 14 fb edges of RUN (a tick's 8 cycles, then the
//      synchroniser's edges).
//  X9. The mode and the ratio word cross as one: 16 changes of both in one write sequence
//      (F_LO, WORD_HI, CTRL on three successive edges, at every phase of the tick), integer
//      10.375 and fractional 12.8 in turn: every pair (mode, word) that the fb domain takes is
//      one that the ref side held, and every division is its pair's: K = 8M + Fi exactly in
//      integer mode, within 8M + Fi - 3 .. + 4 in fractional (with two synchronisers the mode
//      arrived one or two edges before the word: integer at 12.8's word).
//  X6. up and dn: with both low the lock detector locks after closing; a dn held high for
//      4 reference cycles drops lock and sets lol (STATUS bit 1).
//  X10. The LDO's restart through the core: the behavioural ring latched (fb still) until
//      ldo_en has been low for 54 cycles (216 ns, its start-up timer re-armed), a cold start by
//      CMD's restart: the search counts no fb edge, SEQ reads state 13 and ldo_en = 0 (SEQ bit
//      6) for RESTART_OFF = 64 cycles, fst rises again with ldo_en for 36 cycles, the second
//      search takes band 10 and the loop closes and runs, cal_fail never set; pasco_core's
//      CAL_FAIL_BOUND (4017) and RESTART_OFF are pasco_seq's.
//  X11. The word that a search after RELOCK's time-out holds, at each of the tick's 8 phases:
//      spread at N_F 10.0, depth 327 (A = 26160, the triangle's first step A div 500 = 52), a
//      cold start with the behavioural ring (F0 = 5 GHz * 10 / 12.8: band 10), then 3000 + k
//      cycles of RUN (k = 0..7: the triangle near 9.963 on its way down), then dn held high
//      until RELOCK times out (2048 cycles), so that the time-out falls at a phase of the tick
//      that moves with k (all 8 seen). The triangle stands still in RELOCK, mid-ramp; from the
//      first tick after the time-out to RUN (search, gain measurement, close, lock wait) word_x
//      is the programmed word 10.0 at every reference edge, and the fb domain's word at every
//      fb edge from 24 reference cycles after the time-out; the search takes band 10, passes
//      the forced-up step and locks. At RUN the word starts at 10.0 and then falls only by the
//      triangle's steps: its first change is the first step (52 down), and every change in the
//      60 ticks after RUN is 52 or 53 down.
//
// The preset pins (preset_i high, the ratio word on preset_w_i = {M, F}: the C++ model's preset
// start), fb alone, no reference. The fb domain leaves reset on the second fb edge after rst_n
// rises (pasco_rstsync), so after edges 1 and 2 the pair is still the reset pair (n =
// floor(N_F), sel = 0); the pair after edge t >= 3 was computed with y = 0 at t = 3 (the MASH's
// reset value) and with the MASH's y[t-4] after that (y[0] is the MASH's first output, at
// edge 3).
//  P1. After reset, and after the first two fb edges: n = floor(N_F), sel = 0, for several
//      M; the ports (M = 10, F = 7*2^16: after edge 3, K = 87, {sel, n} = 0x7A).
//  P2. The first 70000 pairs equal those built from the independent MASH reference and
//      K = 8M + Fi + y, for several (M, F) inside the specification, some with nonzero
//      F[18:16].
//  P3. Over one whole period of the MASH's state (found by reading its registers, from the
//      state 2^17 edges after reset) the mean division K/8, K = 8n + dsel read from the
//      outputs, equals N_F = M + F/(8*2^16) exactly: Q*sum(K) == P*(Q*(8M+Fi) + x).
//  P4. For N_F over 9.95..14, and for words outside it (M = 0, 9, 15), n stays within 9..14.
// (These were test_logic's L1 to L4 while the d_cosim wrapper carried the preset pins; the
// wrapper now carries the register port, and test_logic tests the registers' path.)
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <deque>
#include <functional>
#include <memory>
#include <random>
#include <vector>

#include "Vpasco_core.h"
#include "Vpasco_core_pasco_core.h"
#include "Vpasco_core_pasco_seq.h"
#include "check.h"
#include "divider_expect.h"
#include "mash_reference.h"
#include "verilated.h"

using pasco_test::check;
static constexpr int64_t Q = 65536;
// CTRL's band override and trim override: the loop closed after the LDO's wait with no search
// and no gain measurement (the cases whose fb is a free-running clock)
static constexpr int kOvr = (1 << 3) | (1 << 4);

namespace {

struct Sim {
    std::unique_ptr<VerilatedContext> ctx{new VerilatedContext};
    std::unique_ptr<Vpasco_core> top{new Vpasco_core{ctx.get()}};
    std::mt19937 rng{20261219u};  // fixed seed
    double t = 0, t_ref = 1e-9, t_fb = 1.37e-9, t_fb_fall = -1;
    double fb_hz = 259.3e6;       // a free-running fb (used when ring is false)
    bool ring = false;            // fb from the behavioural ring and band instead
    double ring_f0 = 5e9, nf = 12.8;
    // the analog fake of test_seq: f = ring_f0 / (1 + 0.06 b) * (1 + kv (v - 0.335)); vc_hold
    // pulls v to 0.335 V, or with the PFD's up on (pfd_rstb high a cycle, div_rstb low) to
    // 0.335 + Icp(trim) * 13.8 kohm, Icp(t) = 0.209 uA (8.42 + t) (the pump's trim DAC, a base of
    // 8 units: spice/pasco_cp.sp), tau 1 us; else v floats
    double kv = 1.4, v = 0.335;
    bool pfd_prev = false;
    double drift = 0;
    long ref_edges = 0, fb_edges = 0;
    bool up = false, dn = false;
    // hooks run after each edge
    std::function<void()> on_ref, on_fb;

    auto* r() { return top->pasco_core; }
    void eval() {
        top->pfd_up = up;
        top->pfd_dn = dn;
        top->eval();
    }
    void reset() {
        top->ref_clk = 0;
        top->fb_clk = 0;
        top->preset_i = 0;
        top->preset_w_i = 0;
        top->reg_we = 0;
        top->rst_n = 1;
        eval();
        top->rst_n = 0;
        eval();
        top->rst_n = 1;
        eval();
        run_ref(4);  // the ref domain leaves reset at its second edge: writes after that
    }
    double fb_period() {
        double f = ring ? ring_f0 / (1 + 0.06 * top->band) * (1 + kv * (v - 0.335)) / nf : fb_hz;
        drift += (double(rng() % 2001) - 1000.0) * 1e-6;  // a slow random walk of the period
        if (drift > 5e-3) drift = 5e-3;
        if (drift < -5e-3) drift = -5e-3;
        return (1 + drift) / f;
    }
    bool latched = false;         // the ring still (X10): no fb edge
    bool fb_running() const { return (top->div_rstb || top->preset_i) && !latched; }
    // advances to the next event; returns 1 for a ref rising edge, 2 for an fb rising edge
    int step() {
        double t_ref_fall = t_ref - 2e-9;
        double next = t_ref;
        int kind = 1;
        if (t_ref_fall > t && t_ref_fall < next) { next = t_ref_fall; kind = 3; }
        if (fb_running() && t_fb < next) { next = t_fb; kind = 2; }
        if (t_fb_fall > t && t_fb_fall < next) { next = t_fb_fall; kind = 4; }
        t = next;
        if (kind == 1) {
            top->ref_clk = 1;
            eval();
            const bool up_on = top->pfd_rstb && pfd_prev && !top->div_rstb;
            pfd_prev = top->pfd_rstb;
            if (top->vc_hold) {
                const double tgt = 0.335 + (up_on ? 0.209e-6 * (8.42 + top->trim) * 13.8e3 : 0.0);
                v += (tgt - v) * (1 - std::exp(-4e-9 / 1e-6));
            }
            t_ref += 4e-9;
            ++ref_edges;
            if (on_ref) on_ref();
        } else if (kind == 3) {
            top->ref_clk = 0;
            eval();
        } else if (kind == 2) {
            top->fb_clk = 1;
            eval();
            t_fb_fall = t + 0.3e-9;
            t_fb = t + fb_period();
            ++fb_edges;
            if (on_fb) on_fb();
        } else {
            top->fb_clk = 0;
            t_fb_fall = -1;
            eval();
        }
        if (!fb_running() && t_fb < t) t_fb = t + fb_period();  // fb idle while the divider is in reset
        return kind;
    }
    void run_ref(long cycles) {
        long e0 = ref_edges;
        while (ref_edges - e0 < cycles) step();
    }
    void wr(int a, int v) {
        // set up the write while ref is low, taken at the next rising edge
        while (step() != 3) {}
        top->reg_we = 1;
        top->reg_addr = a;
        top->reg_wdata = v;
        eval();
        while (step() != 1) {}
        top->reg_we = 0;
        eval();
    }
    int rd(int a) {
        top->reg_addr = a;
        eval();
        return top->reg_rdata;
    }
    int state() { return rd(7) & 0xF; }
    void run_until_state(int s, long limit) {
        long e0 = ref_edges;
        while (state() != s && ref_edges - e0 < limit) {
            step();
        }
    }
};

enum { S_RUN = 8, S_FAIL = 10, S_LOCKWAIT = 7 };

struct PinDut {
    std::unique_ptr<VerilatedContext> ctx{new VerilatedContext};
    std::unique_ptr<Vpasco_core> top{new Vpasco_core{ctx.get()}};
    uint32_t m = 9, f = 0;

    void drive(int fb, int rst_n) {
        top->fb_clk = fb & 1;
        top->rst_n = rst_n & 1;
        top->preset_i = 1;
        top->preset_w_i = (f & 0x7FFFF) | (m & 0xF) << 19;
        top->eval();
    }
    void reset(uint32_t m_, uint32_t f_) {
        m = m_;
        f = f_;
        drive(0, 1);
        drive(0, 0);
        drive(0, 1);
    }
    void edge() {
        drive(1, 1);
        drive(0, 1);
    }
    int n() const { return top->n; }
    int sel() const { return top->sel; }
    struct St {
        uint32_t a1, a2, a3, c2d, c3d, c3dd;
        bool operator==(const St& o) const {
            return a1 == o.a1 && a2 == o.a2 && a3 == o.a3 && c2d == o.c2d && c3d == o.c3d && c3dd == o.c3dd;
        }
    };
    St mash_state() const {
        auto* r = top->pasco_core;
        return {r->u_mash__DOT__a1, r->u_mash__DOT__a2,
                r->u_mash__DOT__a3,
                r->u_mash__DOT__c2_d,
                r->u_mash__DOT__c3_d,
                r->u_mash__DOT__c3_dd};
    }
};

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);

    // ---- X1: the ratio word in spread mode ---------------------------------------------------
    std::setvbuf(stdout, nullptr, _IONBF, 0);
    {
        Sim s;
        s.reset();
        s.wr(0, kOvr | 1);             // fractional, band and trim override (no search, no gain: fb free-running)
        s.wr(2, 0);
        s.wr(1, 10 << 3);               // N_F 10.0
        s.wr(5, 1);                     // restart with these
        s.run_until_state(S_RUN, 20000);
        bool ran = s.state() == S_RUN;
        s.wr(0, kOvr | 2);             // spread
        std::deque<uint32_t> held;      // word_x values, in order
        std::vector<uint32_t> taken;    // the fb domain's words, in order
        uint32_t last_x = s.r()->word_x, last_q = s.r()->w_fb;
        held.push_back(last_x);
        long order_bad = 0, fb_since_change = 0, late = 0;
        bool pending = false;
        s.on_ref = [&]() {
            uint32_t x = s.r()->word_x;
            if (x != last_x) {
                if (pending) ++late;   // the previous value never reached the fb domain
                held.push_back(x);
                if (held.size() > 64) held.pop_front();
                last_x = x;
                pending = true;
                fb_since_change = 0;
            }
        };
        s.on_fb = [&]() {
            uint32_t q = s.r()->w_fb;
            if (q != last_q) {
                taken.push_back(q);
                // q must be a held value, newer than the previous taken one
                bool found = false;
                for (uint32_t h : held) found |= h == q;
                if (!found) ++order_bad;
                last_q = q;
            }
            if (q == last_x) pending = false;
            if (pending && ++fb_since_change > 6) {
                ++late;
                pending = false;
            }
        };
        s.run_ref(3 * 8000);
        uint32_t lo = 0xFFFFFFFF, hi = 0;
        for (uint32_t q : taken) {
            lo = q < lo ? q : lo;
            hi = q > hi ? q : hi;
        }
        bool ok = ran && order_bad == 0 && late == 0 && taken.size() > 2500 && lo == 5216720 && hi == (10u << 19);
        check(ok, "X1: ran %d, %zu words taken, %ld not held, %ld late, range %u..%u", ran, taken.size(), order_bad,
              late, lo, hi);
        std::printf("X1: spread at N_F 10.0, fb at 259.3 MHz +-0.5 %%: %zu words taken by fb, %ld not held on the ref "
                    "side, %ld late; range %u..%u (bottom M = %u) [%s]\n", taken.size(), order_bad, late, lo, hi,
                    lo >> 19, ok ? "ok" : "FAIL");
    }
    // ---- X2: integer mode --------------------------------------------------------------------
    {
        Sim s;
        s.reset();
        s.wr(0, kOvr | 1);
        s.wr(2, 26214);
        s.wr(1, (12 << 3) | 6);         // 12.8
        s.wr(5, 1);
        s.run_until_state(S_RUN, 20000);
        s.wr(0, kOvr | 0);             // integer
        s.run_ref(2);
        long fb0 = s.fb_edges;
        long fb_at_clear = -1;
        while (s.fb_edges - fb0 < 20 && s.ref_edges < 1000000) {
            s.step();
            if (fb_at_clear < 0 && s.r()->int_fb) fb_at_clear = s.fb_edges - fb0;
        }
        bool cleared = s.r()->u_mash__DOT__a1 == 1 && s.r()->u_mash__DOT__a2 == 0 &&
                       s.r()->y == 0;
        // K from the outputs over 100 divisions: 8*12 + 6 = 102 each
        int kbad = 0, sel_prev = s.top->sel;
        s.on_fb = [&]() {
            int k = 8 * s.top->n + ((s.top->sel - sel_prev) % 8 + 8) % 8;
            sel_prev = s.top->sel;
            kbad += k != 102;
        };
        long e0 = s.fb_edges;
        while (s.fb_edges - e0 < 100 && s.ref_edges < 1000000) s.step();
        s.on_fb = nullptr;
        s.wr(0, kOvr | 1);             // fractional again
        s.run_ref(40);
        bool runs = s.r()->u_mash__DOT__a1 != 1;
        bool ok = fb_at_clear > 0 && fb_at_clear <= 4 + 3 && cleared && kbad == 0 && runs;
        check(ok, "X2: int_fb after %ld fb edges, cleared %d, %d wrong K, runs again %d", fb_at_clear, cleared, kbad,
              runs);
        std::printf("X2: integer mode reached fb %ld fb edges after the write's tick window; MASH cleared, K = 102 for "
                    "100 divisions; fractional runs again [%s]\n", fb_at_clear, ok ? "ok" : "FAIL");
    }
    // ---- X3: fb's count ----------------------------------------------------------------------
    {
        Sim s;
        s.reset();
        s.wr(0, kOvr | 1);
        s.wr(5, 1);
        s.run_until_state(S_LOCKWAIT, 20000);
        std::deque<long> hist;
        long bad = 0, back = 0, prev = -1, samples = 0;
        long base = -1;
        s.on_ref = [&]() {
            long fbc = long(s.r()->fb_count);
            long truth = long(s.r()->fb_bin_q);
            hist.push_back(truth);
            if (hist.size() > 4) hist.pop_front();
            if (hist.size() == 4) {
                if (fbc < hist.front() % 4096 && !(hist.back() % 4096 < hist.front() % 4096)) ++bad;
                if (fbc > hist.back() % 4096 && !(hist.back() % 4096 < hist.front() % 4096)) ++bad;
                if (prev >= 0 && fbc < prev && !(prev > 4000 && fbc < 100)) ++back;
                ++samples;
            }
            prev = fbc;
            (void)base;
        };
        s.run_ref(30000);
        bool ok = bad == 0 && back == 0 && samples > 29000;
        check(ok, "X3: %ld samples outside the window, %ld backwards, of %ld", bad, back, samples);
        std::printf("X3: fb's Gray count read on ref: %ld samples, %ld outside [true count 3 cycles ago, now], %ld "
                    "backwards [%s]\n", samples, bad, back, ok ? "ok" : "FAIL");
    }
    // ---- X4: div_rstb ------------------------------------------------------------------------
    {
        Sim s;
        s.reset();
        s.wr(0, kOvr | 1);
        s.wr(2, 26214);
        s.wr(1, (12 << 3) | 6);
        s.wr(5, 1);
        s.run_until_state(S_RUN, 20000);
        s.wr(5, 1);                     // restart: div_rstb falls
        s.run_ref(1);
        bool in_reset = !s.top->div_rstb && !s.r()->rst_fb_n && s.top->n == 12 && s.top->sel == 0;
        s.run_until_state(S_LOCKWAIT, 20000);
        long fb0 = s.fb_edges, rel = -1;
        while (s.fb_edges - fb0 < 5 && s.ref_edges < 1000000) {
            s.step();
            if (rel < 0 && s.r()->rst_fb_n) rel = s.fb_edges - fb0;
        }
        bool ok = in_reset && rel == 2;
        check(ok, "X4: in reset %d, released at fb edge %ld (2)", in_reset, rel);
        std::printf("X4: div_rstb low: the fb domain in reset at once (n 12, sel 0); released at fb edge %ld after "
                    "div_rstb rises [%s]\n", rel, ok ? "ok" : "FAIL");
    }
    // ---- X5, X7, X8: the band search, the gain, pfd_rstb, the start word ------------------------
    for (int q = 0; q < 2; ++q) {
        Sim s;
        s.ring = true;
        s.ring_f0 = q == 0 ? 5e9 : 50e9;
        s.reset();
        s.wr(2, 26214);
        s.wr(1, (12 << 3) | 6);         // 12.8
        s.wr(5, 1);                     // restart: cold start with this word
        // X7 and X8 along the way: at every reference edge the levels, and the word in the fb
        // domain after a write during the forced-up step
        long pfd_only = 0, pfd_early = 0, apart = 0, n_leak = 0, w_leak = 0, ref_n = 0;
        bool wrote = false, in_run = false;
        const uint32_t w_old = (12u << 19) | 419430u, w_new = (13u << 19) | (1u << 16);  // 12.8, 13.125
        long fb_after_run = -1, fb_at_run = 0;
        int prev_state = -1;
        s.on_ref = [&]() {
            auto* c = s.top->pasco_core;
            const int st = int(c->seq_state);
            const bool pr = s.top->pfd_rstb, dr = s.top->div_rstb;
            if (st == 12) pfd_only += pr && !dr;               // the forced-up step
            if (st >= 1 && st <= 6 && st != 12) pfd_early += pr;
            if (st == 7 && prev_state == 6) apart += !(pr && dr); // both up on the close's edge
            if (wrote && !in_run) {
                if (!dr) { ++ref_n; n_leak += s.top->n != 12; }   // the counter in reset: n of 12.8
                w_leak += c->w_fb != w_old || c->word_x != w_old;
            }
            if (st == 8 && !in_run && wrote) { in_run = true; fb_at_run = s.fb_edges; }
            if (in_run && fb_after_run < 0 && c->w_fb == w_new) fb_after_run = s.fb_edges - fb_at_run;
            prev_state = st;
        };
        if (q == 0) {
            s.run_until_state(12, 20000);              // the forced-up step (FORCE)
            s.run_ref(100);
            s.wr(2, 1u << 16 & 0xFFFF);
            s.wr(1, (13 << 3) | 1);                     // 13.125, during the forced step
            wrote = true;
        }
        s.run_until_state(q == 0 ? S_LOCKWAIT : S_FAIL, 20000);
        const int band_closed = s.top->band;
        const bool closed = s.state() == S_LOCKWAIT && !s.top->vc_hold && s.top->div_rstb && s.top->pfd_rstb;
        const int delta = int(int16_t(s.rd(8)));
        if (q == 0) s.run_until_state(S_RUN, 2000);
        s.run_ref(200);
        s.on_ref = nullptr;
        bool ok = q == 0 ? (closed && band_closed == 10 && delta > 8 && s.state() == S_RUN)
                         : (s.state() == S_FAIL && s.top->band == 15 && s.top->cal_fail && !s.top->div_rstb &&
                            !s.top->pfd_rstb && s.top->vc_hold && ((s.rd(6) >> 2) & 1));
        check(ok, "X5 %s: state %d band %d (10) cal_fail %d, Delta %d", q ? "too fast" : "5 GHz", s.state(),
              band_closed, s.top->cal_fail, delta);
        std::printf("X5: band search and gain through the crossing, ring %s: state %d, band %d, Delta %d (CAL), "
                    "trim %d, cal_fail %d [%s]\n", q ? "too fast (50 GHz)" : "5 GHz/(1+0.06b)", s.state(), band_closed,
                    delta, s.top->trim, s.top->cal_fail, ok ? "ok" : "FAIL");
        if (q == 0) {
            const bool ok7 = pfd_only == 1250 && pfd_early == 0 && apart == 0;
            check(ok7, "X7: pfd_rstb high with div_rstb low %ld cycles (1250), high before the close %ld (0), apart "
                       "at the close %ld (0)", pfd_only, pfd_early, apart);
            std::printf("X7: pfd_rstb: high with div_rstb low for the forced step's %ld cycles, low elsewhere before "
                        "the close, rising with div_rstb at the close [%s]\n", pfd_only, ok7 ? "ok" : "FAIL");
            const bool ok8 = ref_n > 1000 && n_leak == 0 && w_leak == 0 && fb_after_run >= 0 && fb_after_run <= 14;
            check(ok8, "X8: a write during the forced step: n off 12 in %ld of %ld cycles in reset, the word moved "
                       "before RUN %ld times, the new word at fb %ld edges after RUN", n_leak, ref_n, w_leak,
                  fb_after_run);
            std::printf("X8: a word written during the forced step (12.8 -> 13.125): n stays 12 through the counter's "
                        "reset (%ld cycles), the fb domain keeps 12.8 to RUN; the new word reaches it %ld fb edges "
                        "after RUN [%s]\n", ref_n, fb_after_run, ok8 ? "ok" : "FAIL");
        }
    }
    // ---- X10: the LDO's restart ------------------------------------------------------------
    {
        const bool consts = long(Vpasco_core_pasco_core::CAL_FAIL_BOUND) == long(Vpasco_core_pasco_seq::FAIL_BOUND) &&
                            long(Vpasco_core_pasco_core::RESTART_OFF) == long(Vpasco_core_pasco_seq::RESTART_OFF) &&
                            long(Vpasco_core_pasco_core::CAL_FAIL_BOUND) == 4017 &&
                            long(Vpasco_core_pasco_core::RETRY_CLOSE) == 6185;
        check(consts, "X10: CAL_FAIL_BOUND %ld, pasco_seq's FAIL_BOUND %ld, RESTART_OFF %ld and %ld, RETRY_CLOSE %ld",
              long(Vpasco_core_pasco_core::CAL_FAIL_BOUND), long(Vpasco_core_pasco_seq::FAIL_BOUND),
              long(Vpasco_core_pasco_core::RESTART_OFF), long(Vpasco_core_pasco_seq::RESTART_OFF),
              long(Vpasco_core_pasco_core::RETRY_CLOSE));
        Sim s;
        s.ring = true;
        s.latched = true;
        s.reset();
        s.wr(2, 26214);
        s.wr(1, (12 << 3) | 6);         // 12.8
        s.wr(5, 1);                     // restart: a cold start
        long low = 0, low_seq = 0, st13 = 0, fst_after = 0, fails = 0, falls = 0, fb_latched = 0;
        bool en_prev = true, rose = false;
        s.on_ref = [&]() {
            const bool en = s.top->ldo_en;
            const int seq = s.rd(7);
            if (en_prev && !en) ++falls;
            if (!en) { ++low; low_seq += ((seq >> 6) & 1) == 0; st13 += (seq & 0xF) == 13; }
            if (!en_prev && en && low >= 54) { s.latched = false; rose = true; }
            if (rose && s.top->fst) ++fst_after;
            fails += s.top->cal_fail;
            en_prev = en;
        };
        s.on_fb = [&]() { fb_latched += s.latched; };
        s.run_until_state(S_LOCKWAIT, 12000);
        const int band = s.top->band;
        const bool closed = s.state() == S_LOCKWAIT && s.top->div_rstb && s.top->pfd_rstb && !s.top->vc_hold;
        s.run_until_state(S_RUN, 2000);
        s.on_ref = nullptr;
        s.on_fb = nullptr;
        const bool ok = consts && closed && s.state() == S_RUN && band == 10 && falls == 1 && low == 64 &&
                        low_seq == 64 && st13 == 64 && fst_after == 36 && fails == 0 && fb_latched == 0;
        check(ok, "X10: closed %d band %d, state %d, ldo_en fell %ld times, low %ld (SEQ bit 6 low %ld, state 13 %ld), "
                  "fst after %ld, cal_fail %ld, fb edges while latched %ld", closed, band, s.state(), falls, low, low_seq,
              st13, fst_after, fails, fb_latched);
        std::printf("X10: a ring latched at its first start: ldo_en low %ld cycles (SEQ state 13), fst again %ld cycles, "
                    "the second search takes band %d, the loop closes and runs, no cal_fail [%s]\n", low, fst_after, band,
                    ok ? "ok" : "FAIL");
    }
    // ---- X11: the word that a search after RELOCK's time-out holds ----------------------------
    {
        const uint32_t w = 10u << 19, dep = 327;
        const uint32_t a = uint32_t((uint64_t(w) * dep) >> 16);  // 26160
        const uint32_t step1 = a / 500;                           // 52, the first step (no carry yet)
        bool phase_seen[8] = {};
        int bad_cases = 0;
        for (int k = 0; k < 8; ++k) {
            Sim s;
            s.ring = true;
            s.ring_f0 = 5e9 * 10.0 / 12.8;  // band 10 at N_F 10.0, as X5's ring at 12.8
            s.nf = 10.0;
            s.reset();
            s.wr(3, int(dep));
            s.wr(2, 0);
            s.wr(1, 10 << 3);               // N_F 10.0
            s.wr(0, 2);                     // spread; the band searched and the gain measured
            s.wr(5, 1);                     // restart: a cold start
            s.run_until_state(S_RUN, 20000);
            const bool ran = s.state() == S_RUN;
            s.run_ref(3000 + k);            // the triangle on its way down
            // lock lost (dn high), and kept lost until RELOCK times out into a new search
            long t_out = -1;                // reference cycles since the time-out
            int phase = -1, prev_state = s.state();
            uint32_t held_relock = 0, at_run = 0, prev_x = 0;
            long x_off = 0, fb_off = 0, fb_checked = 0, run_cycles = -1, changes = 0, bad_steps = 0;
            long first_change = -1;
            bool saw_force = false, saw_lockwait = false;
            s.dn = true;
            s.on_ref = [&]() {
                auto* c = s.r();
                const int st = int(c->seq_state);
                if (st == 9) held_relock = c->word_tri;       // the triangle, standing still
                if (prev_state == 9 && st != 9 && t_out < 0) {
                    // the time-out's edge: run has fallen; the crossing's next edge takes
                    // word_tri if the tick is high now (pre_q == 7)
                    t_out = 0;
                    phase = int(c->pre_q);
                    s.dn = false;
                } else if (t_out >= 0) {
                    ++t_out;
                }
                if (t_out >= 0 && run_cycles < 0) {
                    if (st == 12) saw_force = true;
                    if (st == S_LOCKWAIT) saw_lockwait = true;
                    if (t_out > 8 && c->word_x != w) ++x_off;  // after the interval's first tick
                    if (st == S_RUN) { run_cycles = 0; at_run = c->word_x; prev_x = at_run; }
                } else if (run_cycles >= 0 && run_cycles < 60 * 8) {
                    ++run_cycles;
                    const uint32_t x = c->word_x;
                    if (x != prev_x) {
                        const int64_t dx = int64_t(prev_x) - int64_t(x);  // a step down
                        if (changes == 0) first_change = dx;
                        ++changes;
                        bad_steps += !(dx == int64_t(step1) || dx == int64_t(step1) + 1);
                        prev_x = x;
                    }
                }
                prev_state = st;
            };
            s.on_fb = [&]() {
                if (t_out > 24 && run_cycles < 0) {
                    ++fb_checked;
                    fb_off += s.r()->w_fb != w;
                }
            };
            s.run_until_state(2, 2200);     // RELOCK's time-out into a new search (SET)
            const bool timed_out = t_out >= 0;
            s.run_until_state(S_RUN, 8000);
            const int band = s.top->band;
            s.run_ref(60 * 8 + 8);
            s.on_ref = nullptr;
            s.on_fb = nullptr;
            if (phase >= 0 && phase < 8) phase_seen[phase] = true;
            const bool ok = ran && timed_out && held_relock != w && held_relock > w - a && saw_force &&
                            saw_lockwait && band == 10 && run_cycles >= 60 * 8 && x_off == 0 && fb_checked > 1000 &&
                            fb_off == 0 && at_run == w && first_change == int64_t(step1) && changes >= 50 &&
                            bad_steps == 0;
            bad_cases += !ok;
            check(ok, "X11 k=%d: ran %d, timed out %d at tick phase %d, RELOCK's word %u, forced step %d, lock wait %d, "
                      "band %d; word_x off 10.0 in %ld cycles, the fb word off in %ld of %ld fb edges; at RUN %u, first "
                      "change %ld (%u), %ld changes, %ld not a step", k, ran, timed_out, phase, held_relock, saw_force,
                  saw_lockwait, band, x_off, fb_off, fb_checked, at_run, first_change, step1, changes, bad_steps);
            std::printf("X11: k=%d, time-out at tick phase %d (pre_q in the cycle after it; 7: a tick in that cycle): "
                        "RELOCK held %u (N_F %.5f); search to RUN: word_x off %u (10.0) in %ld cycles, fb's word off in "
                        "%ld of %ld edges; at RUN %u, first step %ld down, %ld steps of %u or %u in 60 ticks, %ld other "
                        "[%s]\n", k, phase, held_relock, held_relock / 524288.0, w, x_off, fb_off, fb_checked, at_run,
                        first_change, changes, step1, step1 + 1, bad_steps, ok ? "ok" : "FAIL");
        }
        int phases = 0;
        for (bool p : phase_seen) phases += p;
        check(phases == 8 && bad_cases == 0, "X11: %d of 8 tick phases at the time-out, %d cases failed", phases,
              bad_cases);
        std::printf("X11: RELOCK's time-out at %d of 8 tick phases, the search's word 10.0 at every one: %d cases "
                    "failed [%s]\n", phases, bad_cases, phases == 8 && bad_cases == 0 ? "ok" : "FAIL");
    }
    // ---- X9: the mode and the word together --------------------------------------------------
    {
        Sim s;
        s.reset();
        s.wr(0, kOvr | 1);
        s.wr(2, 26214);
        s.wr(1, (12 << 3) | 6);         // 12.8 fractional
        s.wr(5, 1);
        s.run_until_state(S_RUN, 20000);
        // the ref side's held pairs and the fb side's, and every division against its pair
        std::deque<uint64_t> held;
        auto pair_of = [](bool i, uint32_t w) { return (uint64_t(i) << 23) | w; };
        held.push_back(pair_of(s.top->pasco_core->int_mode_x, s.top->pasco_core->word_x));
        long not_held = 0, bad_k = 0, divisions = 0, mode_changes = 0;
        s.on_ref = [&]() {
            const uint64_t p = pair_of(s.top->pasco_core->int_mode_x, s.top->pasco_core->word_x);
            if (p != held.back()) { held.push_back(p); if (held.size() > 16) held.pop_front(); }
        };
        uint64_t prev = pair_of(s.top->pasco_core->int_fb, s.top->pasco_core->w_fb);
        int sel_prev = s.top->sel;
        bool prev_int = s.top->pasco_core->int_fb;
        s.on_fb = [&]() {
            // the division that this edge set was computed from the pair before the edge
            const uint32_t w = uint32_t(prev & 0x7FFFFF);
            const bool is_int = (prev >> 23) & 1;
            const int k = 8 * s.top->n + ((s.top->sel - sel_prev) % 8 + 8) % 8;
            sel_prev = s.top->sel;
            const int base = int(w >> 16);
            bad_k += is_int ? k != base : (k < base - 3 || k > base + 4);
            ++divisions;
            const uint64_t now = pair_of(s.top->pasco_core->int_fb, s.top->pasco_core->w_fb);
            bool found = false;
            for (uint64_t h : held) found |= h == now;
            not_held += !found;
            if (((now >> 23) & 1) != prev_int) ++mode_changes;
            prev_int = (now >> 23) & 1;
            prev = now;
        };
        for (int k = 0; k < 16; ++k) {
            s.run_ref(k % 8 + 100);
            if (k % 2 == 0) {           // to integer at 10.375: F_LO, WORD_HI, CTRL on three edges
                s.wr(2, 0);
                s.wr(1, (10 << 3) | 3);
                s.wr(0, kOvr | 0);
            } else {                    // back to fractional at 12.8
                s.wr(2, 26214);
                s.wr(1, (12 << 3) | 6);
                s.wr(0, kOvr | 1);
            }
        }
        s.run_ref(100);
        s.on_ref = nullptr;
        s.on_fb = nullptr;
        const bool ok = not_held == 0 && bad_k == 0 && mode_changes == 16 && divisions > 1500 && s.state() == S_RUN;
        check(ok, "X9: %ld divisions, %ld pairs not held on the ref side, %ld divisions off their pair's K, %ld mode "
                  "changes (16)", divisions, not_held, bad_k, mode_changes);
        std::printf("X9: 16 changes of mode and word together (integer 10.375 <-> fractional 12.8, at 8 phases of the "
                    "tick): %ld divisions, every pair one that the ref side held (%ld not), every K its pair's (%ld "
                    "off) [%s]\n", divisions, not_held, bad_k, ok ? "ok" : "FAIL");
    }
    // ---- X6: up and dn -----------------------------------------------------------------------
    {
        Sim s;
        s.reset();
        s.wr(0, kOvr | 1);
        s.wr(5, 1);
        s.run_until_state(S_RUN, 20000);
        bool locked = s.top->lock && !s.top->lol;
        s.dn = true;
        s.run_ref(4);
        s.dn = false;
        s.run_ref(3);
        bool lost = !s.top->lock && s.top->lol && ((s.rd(6) >> 1) & 1);
        bool ok = locked && lost;
        check(ok, "X6: locked %d, lost %d", locked, lost);
        std::printf("X6: lock after closing with up, dn low; dn high 4 cycles: lock drops, lol set [%s]\n",
                    ok ? "ok" : "FAIL");
    }
    // ---- P1 to P4: the preset pins ---------------------------------------------------------
    {
    PinDut d;
    // ---- P1 ------------------------------------------------------------------------------
    for (uint32_t m : {10u, 11u, 14u}) {
        d.reset(m, m == 14 ? 0u : 5u * 65536u + 12345u);
        bool ok = d.n() == int(m) && d.sel() == 0;
        d.edge();
        ok = ok && d.n() == int(m) && d.sel() == 0;
        d.edge();
        ok = ok && d.n() == int(m) && d.sel() == 0;
        check(ok, "P1: M=%u: the pair after reset and two edges is n=%d sel=%d, expected n=%u sel=0", m, d.n(),
              d.sel(), m);
        std::printf("P1: M=%2u: after reset and edges 1, 2: n=%d sel=%d [%s]\n", m, d.n(), d.sel(), ok ? "ok" : "FAIL");
    }
    // Field positions: M = 10, F = 7*2^16 (y stays 0 at edge 3): K = 87, n = 10 in out[3:0],
    // sel = 7 in out[6:4]: {sel, n} = 0x7A.
    d.reset(10, 7u * 65536u);
    d.edge();
    d.edge();
    d.edge();
    check(((d.top->sel << 4 | d.top->n)) == 0x7A, "P1: M=10 F=7*2^16, after edge 3 {sel, n}=0x%02x, expected 0x7A",
          (d.top->sel << 4 | d.top->n));
    std::printf("P1: M=10 F=7*2^16 after edge 3: {sel, n}=0x%02x (expected 0x7A)\n", (d.top->sel << 4 | d.top->n));

    // ---- P2 ------------------------------------------------------------------------------
    using Case = pasco_ref::DividerCase;
    const auto& cases = pasco_ref::kDividerCases;
    for (const Case& c : cases) {
        const uint32_t fi = c.f >> 16, x = c.f & 0xFFFF;
        const int edges = 70000;
        d.reset(c.m, c.f);
        const int mism = pasco_ref::divider_mismatches(
            "P2", c.m, c.f, edges, [&] { d.edge(); }, [&] { return int(d.n()); }, [&] { return int(d.sel()); });
        check(mism == 0, "P2 M=%u F=%u: %d of %d pairs differ from the reference", c.m, c.f, mism, edges);
        std::printf("P2: M=%2u F=%6u (Fi=%u x=%5u): %d pairs against the reference, mismatches %d\n", c.m, c.f, fi, x,
                    edges, mism);
    }

    // ---- P3 ------------------------------------------------------------------------------
    std::printf("P3: mean of K/8 over one whole period of the MASH state equals N_F exactly\n");
    for (const Case& c : cases) {
        const int64_t fi = c.f >> 16, x = c.f & 0xFFFF;
        d.reset(c.m, c.f);
        for (int i = 0; i < (1 << 17); ++i) d.edge();
        // The pair after edge e was computed from the MASH output of edge e-1, so the state
        // read after an edge belongs with the K of the next edge.
        const PinDut::St start = d.mash_state();
        int sel_prev = d.sel();
        int64_t period = 0, sum_k = 0;
        const int64_t limit = int64_t(1) << 20;
        for (int64_t e = 1; e <= limit; ++e) {
            d.edge();
            sum_k += 8 * d.n() + ((d.sel() - sel_prev) % 8 + 8) % 8;
            sel_prev = d.sel();
            if (d.mash_state() == start) {
                period = e;
                break;
            }
        }
        check(period > 0, "P3 M=%u F=%u: no period found within %lld edges", c.m, c.f, (long long)limit);
        const int64_t want = period * (Q * (8 * int64_t(c.m) + fi) + x);
        const bool ok = period > 0 && Q * sum_k == want;
        check(ok, "P3 M=%u F=%u: period %lld, Q*sum(K)=%lld, expected %lld", c.m, c.f, (long long)period,
              (long long)(Q * sum_k), (long long)want);
        const double nf = c.m + double(c.f) / (8.0 * Q);
        std::printf("  M=%2u F=%6u: period %7lld, sum(K) = %9lld, mean K/8 = %.10f, N_F = %.10f [%s]\n", c.m, c.f,
                    (long long)period, (long long)sum_k, period ? double(sum_k) / (8.0 * period) : 0.0, nf,
                    ok ? "ok" : "FAIL");
    }

    // ---- P4 ------------------------------------------------------------------------------
    {
        int nmin = 99, nmax = -99, points = 0;
        std::vector<std::pair<uint32_t, uint32_t>> words;
        for (int i = 0; i <= 400; ++i) {
            double nf = 9.95 + (14.0 - 9.95) * i / 400.0;
            int64_t code = std::llround(nf * 8.0 * Q);  // 8Q * N_F = 8Q*M + F
            if (code < 5216666) code = 5216666;
            if (code > 7340032) code = 7340032;
            words.push_back({uint32_t(code / (8 * Q)), uint32_t(code % (8 * Q))});
        }
        const std::pair<uint32_t, uint32_t> outside[] = {{0, 0}, {9, 0}, {9, 7u << 16}, {15, 0x7FFFF}, {14, 1}};
        for (auto w : outside) words.push_back(w);
        for (auto w : words) {
            d.reset(w.first, w.second);
            for (int t = 0; t < 20000; ++t) {
                d.edge();
                nmin = d.n() < nmin ? d.n() : nmin;
                nmax = d.n() > nmax ? d.n() : nmax;
            }
            ++points;
        }
        check(nmin >= 9 && nmax <= 14, "P4: n ranged %d..%d, outside 9..14", nmin, nmax);
        std::printf("P4: %d words (N_F 9.95..14 and 5 outside), 20000 edges each: n %d..%d\n", points, nmin, nmax);
    }

    }
    return pasco_test::finish("test_core");
}
