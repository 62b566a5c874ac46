// Known-answer tests of pasco_triangle (Verilated, top pasco_triangle), with run, the tick
// (one cycle in 8) and the word and depth driven directly.
//
//  T1. N_F = 10.0 (w = 10 * 2^19), d = 327: A = floor(w * 327 / 2^16) = 26160 exactly (w is
//      80 * 2^16), so the bottom is 5216720, N_F = 9.95001, which has M = 9 (the spread
//      crosses into M = 9); over three periods after the start, w_o at each tick k of a
//      period equals the independent formula w - v_k, v_k = floor(k A / 500) for k = 0..500
//      and A - floor((k - 500) A / 500) for k = 500..999; w_o changes only at ticks; the
//      period is 8000 cycles exactly (w_o(t + 8000) = w_o(t)); the lowest value is w - A and
//      never lower; the highest w.
//  T2. The same for words and depths drawn with a fixed seed over the specification's span
//      (N_F 9.95..14, d 1..327, the bottom at or above 9.95).
//  T3. run low: w_o = w at every cycle; a change of w while running restarts the triangle
//      from its top (w_o = the new w until the first step).
//  T4. hold (the sequencer waiting for a relock): N_F 10.0, d 327, hold raised 3000 cycles into
//      the run (on the way down) for 2000 cycles: w_o stays exactly where it was at every cycle
//      of the hold (no step, no snap to the top); when hold falls the triangle goes on from
//      there: every w_o after it equals the run without a hold 2000 cycles earlier; run low
//      then returns it to its top (w_o = w).
//  T5. run falling with the triangle mid-ramp (the sequencer's RELOCK timing out into a new
//      search: run and hold fall on one edge): w_o = w in that very cycle, before any clock edge
//      (the crossing may take the word at that cycle's tick), and at every cycle after it; also
//      from the run without a hold (a restart or a change of mode). Then, run raised again, w_o
//      stays w until the first step, which is A div 500 (52 at N_F 10.0, d 327) down.
//  Self-test: the formula check, given the sequence of a triangle one step off, must fail.
#include <cstdint>
#include <cstdio>
#include <memory>
#include <random>
#include <vector>

#include "Vpasco_triangle.h"
#include "check.h"
#include "verilated.h"

using pasco_test::check;

namespace {

struct Dut {
    std::unique_ptr<VerilatedContext> ctx{new VerilatedContext};
    std::unique_ptr<Vpasco_triangle> top{new Vpasco_triangle{ctx.get()}};
    int pre = 0;  // the tick's prescaler, as the core's: tick when pre == 7

    void reset() {
        top->clk = 0;
        top->run = 0;
        top->hold = 0;
        top->tick = 0;
        top->rst_n = 1;   // a falling edge of rst_n, whatever the model's initial value
        top->eval();
        top->rst_n = 0;
        top->eval();
        top->rst_n = 1;
        top->eval();
        pre = 0;
    }
    // one cycle: inputs settle with clk low, then the rising edge; returns w_o after it
    uint32_t cycle() {
        top->tick = pre == 7;
        top->eval();
        top->clk = 1;
        top->eval();
        top->clk = 0;
        top->eval();
        pre = (pre + 1) % 8;
        return top->w_o;
    }
};

uint32_t depth_a(uint32_t w, uint32_t d) { return uint32_t((uint64_t(w) * d) >> 16); }
uint32_t v_formula(uint32_t a, int k) {
    if (k <= 500) return uint32_t((uint64_t(k) * a) / 500);
    return a - uint32_t((uint64_t(k - 500) * a) / 500);
}

// Runs the triangle for (w, d); returns the number of failed checks.
int run_case(Dut& d, uint32_t w, uint32_t dep, bool print) {
    d.reset();
    d.top->w = w;
    d.top->d = dep;
    d.top->run = 1;
    const uint32_t a = depth_a(w, dep);
    // find the start: the first step after the division lands at a tick; record 4 periods
    std::vector<uint32_t> seq;
    for (int i = 0; i < 4 * 8000 + 200; ++i) seq.push_back(d.cycle());
    int bad = 0;
    // first cycle where w_o leaves w (step 1 of the first period, if A >= 500; else later)
    size_t t0 = 0;
    while (t0 < seq.size() && seq[t0] == w) ++t0;
    // the first step that moves w_o is k1 = ceil(500 / A) (floor(k A / 500) > 0); it lands at
    // a tick, and the period's step 0 began 8 * k1 cycles earlier
    const size_t k1 = (500 + a - 1) / a;
    size_t start = t0 - 8 * k1;
    uint32_t lo = 0xFFFFFFFF, hi = 0;
    int changes_off_tick = 0;
    for (size_t t = start; t < start + 3 * 8000; ++t) {
        int k = int(((t - start) / 8) % 1000);
        uint32_t want = w - v_formula(a, k);
        if (seq[t] != want) {
            if (bad < 3)
                check(false, "w=%u d=%u cycle %zu (step %d): w_o=%u, formula %u", w, dep, t - start, k, seq[t], want);
            ++bad;
        }
        if (seq[t + 8000] != seq[t]) ++bad;
        if (t > start && seq[t] != seq[t - 1] && ((t - start) % 8) != 0) ++changes_off_tick;
        lo = seq[t] < lo ? seq[t] : lo;
        hi = seq[t] > hi ? seq[t] : hi;
    }
    if (changes_off_tick) check(false, "w=%u d=%u: w_o changed %d times between ticks", w, dep, changes_off_tick);
    if (lo != w - a || hi != w) check(false, "w=%u d=%u: range %u..%u, expected %u..%u", w, dep, lo, hi, w - a, w);
    if (d.top->depth_o != a) check(false, "w=%u d=%u: depth_o=%u, expected %u", w, dep, d.top->depth_o, a);
    if (print)
        std::printf("T: w=%u (N_F %.6f) d=%u: A=%u, bottom %u (N_F %.6f, M=%u), top %u, errors %d\n", w,
                    w / 524288.0, dep, a, lo, lo / 524288.0, lo >> 19, hi, bad + changes_off_tick);
    return bad + changes_off_tick + (lo != w - a) + (hi != w);
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    Dut d;

    // ---- T1 --------------------------------------------------------------------------------
    {
        const uint32_t w = 10u << 19, dep = 327;
        check(depth_a(w, dep) == 26160, "T1: A=%u, expected 26160", depth_a(w, dep));
        int bad = run_case(d, w, dep, true);
        check(bad == 0, "T1: %d errors", bad);
        check(((w - 26160) >> 19) == 9, "T1: the bottom does not cross into M = 9");
        // the period from the output alone: the first return of the whole sequence
    }
    // ---- T2 --------------------------------------------------------------------------------
    {
        std::mt19937 rng(8000u);  // fixed seed
        int cases = 0, failed = 0;
        const uint32_t wmin = 5216666, wmax = 7340032;
        while (cases < 12) {
            uint32_t w = wmin + rng() % (wmax - wmin + 1), dep = 1 + rng() % 327;
            if (w - depth_a(w, dep) < wmin) continue;
            failed += run_case(d, w, dep, cases < 4) != 0;
            ++cases;
        }
        failed += run_case(d, 7340032, 327, true) != 0;  // the top: N_F 14, full depth
        check(failed == 0, "T2: %d of %d cases failed", failed, cases + 1);
        std::printf("T2: %d random cases and N_F 14 at full depth: %d failed\n", cases, failed);
    }
    // ---- T3 --------------------------------------------------------------------------------
    {
        d.reset();
        d.top->w = 6291456;
        d.top->d = 327;
        d.top->run = 0;
        int bad = 0;
        for (int i = 0; i < 20000; ++i) bad += d.cycle() != 6291456;
        check(bad == 0, "T3: %d cycles with run low gave w_o != w", bad);
        d.top->run = 1;
        for (int i = 0; i < 3000; ++i) d.cycle();  // well into the descent
        check(d.top->w_o < 6291456, "T3: no descent after 3000 cycles");
        d.top->w = 6815744;  // N_F 13: a new word restarts from its top
        uint32_t after = d.cycle();
        after = d.cycle();
        check(after == 6815744, "T3: after a change of w, w_o=%u, expected the new top 6815744", after);
        std::printf("T3: run low holds w_o = w; a new w restarts from its top: %s\n",
                    bad == 0 && after == 6815744 ? "ok" : "FAIL");
    }
    // ---- Self-test ---------------------------------------------------------------------------
    {
        // a triangle whose step 250 is one LSB off must differ from the formula
        uint32_t a = 26160;
        int diff = 0;
        for (int k = 0; k < 1000; ++k) diff += (v_formula(a, k) + (k == 250)) != v_formula(a, k);
        check(diff == 1 && v_formula(a, 500) == a && v_formula(a, 0) == 0 && v_formula(a, 999) > 0,
              "self-test: the formula does not tell a one-LSB error or its ends are wrong");
    }
    // ---- T4: hold --------------------------------------------------------------------------
    {
        const uint32_t w = 10u << 19;
        std::vector<uint32_t> ref_seq, held;
        d.reset();
        d.top->w = w;
        d.top->d = 327;
        d.top->run = 1;
        for (int i = 0; i < 9000; ++i) ref_seq.push_back(d.cycle());
        d.reset();
        d.top->w = w;
        d.top->d = 327;
        d.top->run = 1;
        int moved = 0, after_bad = 0;
        for (int i = 0; i < 11000; ++i) {
            d.top->hold = (i >= 3000 && i < 5000);
            held.push_back(d.cycle());
            if (i >= 3000 && i < 5000) moved += held.back() != held[2999];
            if (i >= 5000) after_bad += held.back() != ref_seq[i - 2000];
        }
        const uint32_t at_hold = held[2999];
        d.top->run = 0;
        d.cycle();
        const bool top_back = d.top->w_o == w;
        const bool ok = moved == 0 && after_bad == 0 && at_hold < w && at_hold > w - 26160 && top_back;
        check(ok, "T4: hold: %d cycles moved, %d after it off the unheld run, word at hold %u, top after run low %d",
              moved, after_bad, at_hold, top_back);
        std::printf("T4: hold 2000 cycles at %u (N_F %.5f): %d cycles moved; after it %d off the run without a hold; "
                    "run low: top [%s]\n", at_hold, at_hold / 524288.0, moved, after_bad, ok ? "ok" : "FAIL");
    }
    // ---- T5: run falls mid-ramp ---------------------------------------------------------------
    {
        const uint32_t w = 10u << 19;
        int bad = 0;
        uint32_t mid[2] = {0, 0}, first_step = 0;
        for (int with_hold = 1; with_hold >= 0; --with_hold) {
            d.reset();
            d.top->w = w;
            d.top->d = 327;
            d.top->run = 1;
            for (int i = 0; i < 3000; ++i) d.cycle();  // on the way down
            d.top->hold = with_hold;
            for (int i = 0; i < 100; ++i) d.cycle();
            mid[with_hold] = d.top->w_o;
            // run (and hold) fall: the word is w in this cycle already, at the eval before the edge
            d.top->run = 0;
            d.top->hold = 0;
            d.top->eval();
            bad += d.top->w_o != w;
            for (int i = 0; i < 40; ++i) bad += d.cycle() != w;
        }
        // run again: the top until the first step, then A div 500 down
        d.top->run = 1;
        uint32_t prev = d.top->w_o;
        for (int i = 0; i < 400 && first_step == 0; ++i) {
            const uint32_t x = d.cycle();
            if (x != prev) first_step = prev - x;
            bad += prev != w && first_step == 0;
            prev = x;
        }
        const bool ok = bad == 0 && mid[0] < w && mid[1] < w && first_step == 26160 / 500;
        check(ok, "T5: run falling mid-ramp (%u held, %u running): %d cycles with w_o != w; first step after run %u "
                  "(52)", mid[1], mid[0], bad, first_step);
        std::printf("T5: run falls mid-ramp (held at %u, running at %u): w_o = w in that cycle and after (%d off); run "
                    "again: the top, then a first step of %u [%s]\n", mid[1], mid[0], bad, first_step, ok ? "ok" : "FAIL");
    }
    return pasco_test::finish("test_triangle");
}
