// Tests of pasco_core's clock-domain crossings (Verilated, top pasco_core, --public-flat-rw to
// read the fb domain's registers), with ref_clk at 250 MHz and fb_clk from a clock unrelated
// to it: its frequency is set by the case (and, in the band search, by the band through a
// behavioural ring: f(b) = 5 GHz / (1 + 0.06 b), fb = f / N_F), with a slow fixed-seed drift
// of its period (+-0.5 %) so that the edges wander through every phase of the reference.
//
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
//  X5. The band search through the real crossing: N_F 12.8, the search picks band 9 (as in
//      test_seq's worked case) and closes; with a ring too fast for every band (50 GHz) it
//      ends in cal_fail with band 15, div_rstb low and vc_hold high.
//  X6. up and dn: with both low the lock detector locks after closing; a dn held high for
//      4 reference cycles drops lock and sets lol (STATUS bit 1).
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <deque>
#include <functional>
#include <memory>
#include <random>
#include <vector>

#include "Vpasco_core.h"
#include "Vpasco_core___024root.h"
#include "check.h"
#include "verilated.h"

using pasco_test::check;

namespace {

struct Sim {
    std::unique_ptr<VerilatedContext> ctx{new VerilatedContext};
    std::unique_ptr<Vpasco_core> top{new Vpasco_core{ctx.get()}};
    std::mt19937 rng{20261219u};  // fixed seed
    double t = 0, t_ref = 1e-9, t_fb = 1.37e-9, t_fb_fall = -1;
    double fb_hz = 259.3e6;       // a free-running fb (used when ring is false)
    bool ring = false;            // fb from the behavioural ring and band instead
    double ring_f0 = 5e9, nf = 12.8;
    double drift = 0;
    long ref_edges = 0, fb_edges = 0;
    bool up = false, dn = false;
    // hooks run after each edge
    std::function<void()> on_ref, on_fb;

    auto* r() { return top->rootp; }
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
        double f = ring ? ring_f0 / (1 + 0.06 * top->band) / nf : fb_hz;
        drift += (double(rng() % 2001) - 1000.0) * 1e-6;  // a slow random walk of the period
        if (drift > 5e-3) drift = 5e-3;
        if (drift < -5e-3) drift = -5e-3;
        return (1 + drift) / f;
    }
    bool fb_running() const { return top->div_rstb || top->preset_i; }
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

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);

    // ---- X1: the ratio word in spread mode ---------------------------------------------------
    std::setvbuf(stdout, nullptr, _IONBF, 0);
    {
        Sim s;
        s.reset();
        s.wr(0, 1 | (1 << 3));          // fractional, band override (no search: fb is free-running)
        s.wr(2, 0);
        s.wr(1, 10 << 3);               // N_F 10.0
        s.wr(5, 1);                     // restart with these
        s.run_until_state(S_RUN, 20000);
        bool ran = s.state() == S_RUN;
        s.wr(0, 2 | (1 << 3));          // spread
        std::deque<uint32_t> held;      // word_x values, in order
        std::vector<uint32_t> taken;    // the fb domain's words, in order
        uint32_t last_x = s.r()->pasco_core__DOT__word_x, last_q = s.r()->pasco_core__DOT__w_fb;
        held.push_back(last_x);
        long order_bad = 0, fb_since_change = 0, late = 0;
        bool pending = false;
        s.on_ref = [&]() {
            uint32_t x = s.r()->pasco_core__DOT__word_x;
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
            uint32_t q = s.r()->pasco_core__DOT__w_fb;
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
        s.wr(0, 1 | (1 << 3));
        s.wr(2, 26214);
        s.wr(1, (12 << 3) | 6);         // 12.8
        s.wr(5, 1);
        s.run_until_state(S_RUN, 20000);
        s.wr(0, 0 | (1 << 3));          // integer
        s.run_ref(2);
        long fb0 = s.fb_edges;
        long fb_at_clear = -1;
        while (s.fb_edges - fb0 < 20 && s.ref_edges < 1000000) {
            s.step();
            if (fb_at_clear < 0 && s.r()->pasco_core__DOT__int_fb) fb_at_clear = s.fb_edges - fb0;
        }
        bool cleared = s.r()->pasco_core__DOT__u_mash__DOT__a1 == 1 && s.r()->pasco_core__DOT__u_mash__DOT__a2 == 0 &&
                       s.r()->pasco_core__DOT__y == 0;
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
        s.wr(0, 1 | (1 << 3));          // fractional again
        s.run_ref(40);
        bool runs = s.r()->pasco_core__DOT__u_mash__DOT__a1 != 1;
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
        s.wr(0, 1 | (1 << 3));
        s.wr(5, 1);
        s.run_until_state(S_LOCKWAIT, 20000);
        std::deque<long> hist;
        long bad = 0, back = 0, prev = -1, samples = 0;
        long base = -1;
        s.on_ref = [&]() {
            long fbc = long(s.r()->pasco_core__DOT__fb_count);
            long truth = long(s.r()->pasco_core__DOT__fb_bin_q);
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
        s.wr(0, 1 | (1 << 3));
        s.wr(2, 26214);
        s.wr(1, (12 << 3) | 6);
        s.wr(5, 1);
        s.run_until_state(S_RUN, 20000);
        s.wr(5, 1);                     // restart: div_rstb falls
        s.run_ref(1);
        bool in_reset = !s.top->div_rstb && !s.r()->pasco_core__DOT__rst_fb_n && s.top->n == 12 && s.top->sel == 0;
        s.run_until_state(S_LOCKWAIT, 20000);
        long fb0 = s.fb_edges, rel = -1;
        while (s.fb_edges - fb0 < 5 && s.ref_edges < 1000000) {
            s.step();
            if (rel < 0 && s.r()->pasco_core__DOT__rst_fb_n) rel = s.fb_edges - fb0;
        }
        bool ok = in_reset && rel == 2;
        check(ok, "X4: in reset %d, released at fb edge %ld (2)", in_reset, rel);
        std::printf("X4: div_rstb low: the fb domain in reset at once (n 12, sel 0); released at fb edge %ld after "
                    "div_rstb rises [%s]\n", rel, ok ? "ok" : "FAIL");
    }
    // ---- X5: the band search -----------------------------------------------------------------
    for (int q = 0; q < 2; ++q) {
        Sim s;
        s.ring = true;
        s.ring_f0 = q == 0 ? 5e9 : 50e9;
        s.reset();
        s.wr(2, 26214);
        s.wr(1, (12 << 3) | 6);         // 12.8
        s.wr(5, 1);                     // restart: cold start with this word
        s.run_until_state(q == 0 ? S_LOCKWAIT : S_FAIL, 20000);
        bool ok = q == 0 ? (s.state() == S_LOCKWAIT && s.top->band == 9 && !s.top->vc_hold && s.top->div_rstb)
                         : (s.state() == S_FAIL && s.top->band == 15 && s.top->cal_fail && !s.top->div_rstb &&
                            s.top->vc_hold && ((s.rd(6) >> 2) & 1));
        check(ok, "X5 %s: state %d band %d cal_fail %d", q ? "too fast" : "5 GHz", s.state(), s.top->band,
              s.top->cal_fail);
        std::printf("X5: band search through the crossing, ring %s: state %d, band %d, cal_fail %d [%s]\n",
                    q ? "too fast (50 GHz)" : "5 GHz/(1+0.06b)", s.state(), s.top->band, s.top->cal_fail,
                    ok ? "ok" : "FAIL");
    }
    // ---- X6: up and dn -----------------------------------------------------------------------
    {
        Sim s;
        s.reset();
        s.wr(0, 1 | (1 << 3));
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
    return pasco_test::finish("test_core");
}
