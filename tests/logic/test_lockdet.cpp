// Known-answer tests of pasco_lockdet (Verilated, top pasco_lockdet, default parameters:
// LOCK_CYCLES 128, LOL_K 4, LOL_N 16: lock lost at 4 unclean samples among the last 16), driven on a time grid of 10 ps: the reference at 250 MHz
// (rising edge at 0 of each 4 ns period, falling at 2 ns) and PFD pulses placed as a phase
// error e would place them (reset delay 70 ps): e > 0 (the reference leads): up from 0 to
// e + 70 ps; e < 0 (fb leads): dn from e to 70 ps (e.g. -0.5 ns: dn from 3.5 ns of the
// previous period).
//
//  D1. e = +0.3 ns every cycle: lock rises after exactly 128 clean samples (in period 130:
//      each sample is counted two periods after its falling edge), lol stays low.
//  D2. Locked, then e = +2.5 ns (up still high at the falling edge) for one, two and three
//      cycles: lock stays (three unclean samples of sixteen); for four: lock falls, lol rises;
//      e = -2.5 ns (dn high at the falling edge): the same; e = +1.8 and -1.8 ns (inside the
//      window) never drop lock. (Under the rule before this one, two unclean in a row, two
//      cycles dropped lock; these cases moved with the rule.)
//  D4. Patterns: every other sample unclean (+2.5 ns on alternate cycles) drops lock, within
//      7 samples of the first unclean one; an isolated unclean sample every 8 cycles (two in
//      any 16) never drops it over 400 cycles; three unclean in a row, then 13 clean, over and
//      over (three in every 16) never drops it; four spread over 16 (cycles 0, 5, 10, 15)
//      drop it.
//  D3. Relock: after the loss, 128 clean cycles raise lock again with lol still high;
//      clear drops lol; en low drops lock and holds it low, and leaves lol.
//  Self-test: a window check given an up pulse ending after the falling edge must call the
//  cycle unclean (the test's own pulse placement).
#include <cstdint>
#include <cstdio>
#include <memory>
#include <string>
#include <vector>

#include "Vpasco_lockdet.h"
#include "check.h"
#include "verilated.h"

using pasco_test::check;

namespace {

struct Dut {
    std::unique_ptr<VerilatedContext> ctx{new VerilatedContext};
    std::unique_ptr<Vpasco_lockdet> top{new Vpasco_lockdet{ctx.get()}};
    double prev_e = 0.3e-9;

    void reset() {
        top->clk = 0;
        top->en = 1;
        top->up = 0;
        top->dn = 0;
        top->clear = 0;
        top->rst_n = 1;   // a falling edge of rst_n, whatever the model's initial value
        top->eval();
        top->rst_n = 0;
        top->eval();
        top->rst_n = 1;
        top->eval();
    }
    // one reference period with phase error e (s); up/dn per the header, dn of a negative e
    // reaching back into this period from the next reference edge
    void period(double e, double next_e) {
        const double rd = 70e-12;
        for (int i = 0; i < 400; ++i) {
            double t = i * 10e-12;
            int clk = t < 2e-9 ? 1 : 0;
            int up = (e > 0 && t < e + rd) ? 1 : 0;
            int dn = (e < 0 && t < rd) ? 1 : 0;                       // this edge's dn tail
            if (next_e < 0 && t >= 4e-9 + next_e) dn = 1;             // the next edge's dn head
            top->clk = clk;
            top->up = up;
            top->dn = dn;
            top->eval();
        }
        prev_e = e;
    }
    void run(double e, int cycles) {
        for (int i = 0; i < cycles; ++i) period(e, e);
    }
};

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    Dut d;

    // ---- D1 ---------------------------------------------------------------------------------
    d.reset();
    int lock_at = -1;
    for (int c = 1; c <= 200; ++c) {
        d.period(0.3e-9, 0.3e-9);
        if (lock_at < 0 && d.top->lock) lock_at = c;
    }
    // the sample of period c's falling edge is counted at the rising edge that starts period
    // c + 2 (two falling-edge flops, then the rising-edge logic), so the 128th clean sample,
    // period 128's, raises lock at the start of period 130
    check(lock_at == 130, "D1: lock rose in period %d, expected 130 (128 clean samples + the sampling delay)",
          lock_at);
    check(!d.top->lol, "D1: lol high");
    std::printf("D1: e = +0.3 ns: lock after %d periods (128 clean samples), lol %d\n", lock_at, d.top->lol);

    // ---- D2 ---------------------------------------------------------------------------------
    struct Hit {
        double e;
        int cycles;
        bool drops;
    };
    const Hit hits[] = {{2.5e-9, 1, false}, {2.5e-9, 2, false}, {2.5e-9, 3, false}, {2.5e-9, 4, true},
                        {-2.5e-9, 3, false}, {-2.5e-9, 4, true}, {1.8e-9, 50, false}, {-1.8e-9, 50, false}};
    for (const Hit& h : hits) {
        d.reset();
        d.run(0.2e-9, 199);
        d.period(0.2e-9, h.e);  // a dn that leads the next reference edge starts in this period
        bool was = d.top->lock;
        for (int i = 0; i < h.cycles; ++i) d.period(h.e, i + 1 < h.cycles ? h.e : 0.2e-9);
        d.run(0.2e-9, 3);
        bool dropped = !d.top->lock;
        check(was && dropped == h.drops && d.top->lol == h.drops,
              "D2: e = %+.1f ns for %d cycles: lock %d -> %d, lol %d; expected a drop: %d", h.e * 1e9, h.cycles, was,
              d.top->lock, d.top->lol, h.drops);
        std::printf("D2: e = %+.1f ns for %2d cycles: lock %d -> %d, lol %d [%s]\n", h.e * 1e9, h.cycles, was,
                    d.top->lock, d.top->lol, (dropped == h.drops && d.top->lol == h.drops) ? "ok" : "FAIL");
    }

    // ---- D3 ---------------------------------------------------------------------------------
    {
        d.reset();
        d.run(0.2e-9, 200);
        d.run(3e-9, 6);   // the fourth unclean sample is counted in the sixth period
        bool lost = !d.top->lock && d.top->lol;
        int relock_at = -1;
        for (int c = 1; c <= 200; ++c) {
            d.period(0.2e-9, 0.2e-9);
            if (relock_at < 0 && d.top->lock) relock_at = c;
        }
        check(lost && relock_at > 0 && relock_at == 130 && d.top->lol,
              "D3: lost %d, relock after %d periods, lol %d", lost, relock_at, d.top->lol);
        d.top->clear = 1;
        d.period(0.2e-9, 0.2e-9);
        d.top->clear = 0;
        d.period(0.2e-9, 0.2e-9);
        check(!d.top->lol && d.top->lock, "D3: after clear lol=%d lock=%d, expected 0, 1", d.top->lol, d.top->lock);
        d.run(3e-9, 8);  // lose it again: lol set
        d.run(0.2e-9, 200);
        d.top->en = 0;
        d.run(0.2e-9, 2);
        check(!d.top->lock && d.top->lol, "D3: en low: lock=%d lol=%d, expected 0, 1", d.top->lock, d.top->lol);
        d.run(0.2e-9, 300);
        check(!d.top->lock, "D3: lock rose with en low");
        std::printf("D3: relock after %d periods with lol kept; clear and en: %s\n", relock_at,
                    pasco_test::failures() == 0 ? "ok" : "FAIL");
    }
    // ---- D4 ---------------------------------------------------------------------------------
    {
        struct Pat { const char* what; int period; std::vector<int> bad_at; int cycles; bool drops; int within; };
        const Pat pats[] = {{"every other sample", 2, {0}, 40, true, 7},
                            {"one in every 8", 8, {0}, 400, false, 0},
                            {"three in a row in every 16", 16, {0, 1, 2}, 400, false, 0},
                            {"four spread over 16", 16, {0, 5, 10, 15}, 16, true, 16}};
        for (const Pat& pt : pats) {
            d.reset();
            d.run(0.2e-9, 200);
            const bool was = d.top->lock;
            int first = -1, drop_at = -1;
            for (int c = 0; c < pt.cycles + 3; ++c) {
                bool bad = false;
                if (c < pt.cycles)
                    for (int b : pt.bad_at) bad |= (c % pt.period) == b;
                if (bad && first < 0) first = c;
                d.period(bad ? 2.5e-9 : 0.2e-9, 0.2e-9);
                if (drop_at < 0 && !d.top->lock) drop_at = c;
            }
            // a sample counts two periods after its own: the drop at c means sample c - 2
            const int samples = drop_at >= 0 ? drop_at - 2 - first + 1 : -1;
            const bool dropped = drop_at >= 0;
            const bool ok = was && dropped == pt.drops && d.top->lol == pt.drops && (!pt.drops || samples <= pt.within);
            check(ok, "D4: %s: dropped %d (expected %d) after %d samples, lol %d", pt.what, dropped, pt.drops, samples,
                  d.top->lol);
            std::printf("D4: %-28s lock %s%s [%s]\n", pt.what, dropped ? "dropped" : "held",
                        dropped ? (" within " + std::to_string(samples) + " samples of the first unclean one").c_str() : "",
                        ok ? "ok" : "FAIL");
        }
    }
    // ---- Self-test ------------------------------------------------------------------------------
    {
        // the test's pulse for e = +2.5 ns must be high at the falling edge (2 ns) and that for
        // +1.8 ns low
        auto up_at_fall = [](double e) { return e > 0 && 2e-9 < e + 70e-12; };
        check(up_at_fall(2.5e-9) && !up_at_fall(1.8e-9), "self-test: the pulse placement is wrong");
    }
    return pasco_test::finish("test_lockdet");
}
