// Known-answer tests of pasco_mash (Verilated, top pasco_mash, built with --public-flat-rw
// so that the accumulators can be read to find the modulator's period).
//
//  1a. Over 2^16 cycles after reset the output sum equals N*x/2^16 up to the telescoped
//      end terms of the differenced stages and the seed: Q*sum - N*x = seed -
//      (r3[N-1] - 2 r3[N-2] + r3[N-3]), inside (-2Q + 1, 2Q + 1).
//  1b. The sequence is long: from the state 2^17 cycles after reset (past the few cycles
//      in which the seed's start settles), the state (accumulators and carry delays)
//      comes back after exactly 2^17 cycles, for every input tried, and the mean over
//      that period equals x/2^16 exactly: sum * Q == P * x. From an all-zero state the
//      same inputs would repeat in 4 (x = 32768), 8 (16384) and 2048 (40000) cycles.
//  1c. The seed: right after reset the first accumulator holds 1 and the rest 0; typed
//      answers that only the seed gives: x = 0 puts out +1, -2, +1 at cycles 361..363 and
//      0 at every other cycle up to 400 (worked out from the sums: with x = 0 the second
//      stage's residue is t+1, so S3[t] = (t+1)(t+2)/2 first passes 2^16 at t = 361 and
//      next at t = 511); x = 32768 leaves its period-4 pattern (0, 2, -1, 1) at cycle 256.
//  2.  The output never leaves -3..+4, over long runs for many x, and both ends are reached.
//  3.  The first 32 outputs, and the first 70000, equal the independent reference
//      (mash_reference.cpp), whose own answers are typed in below.
//  4.  Integer mode: with clr high the output is 0 and the state is the reset state at
//      every edge; after clr falls the outputs equal the reference from reset.
//  Checker self-tests: the same checks, given a corrupted sequence, must report failure.
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <memory>
#include <random>
#include <stdexcept>
#include <vector>

#include "Vpasco_mash.h"
#include "Vpasco_mash___024root.h"
#include "check.h"
#include "mash_reference.h"
#include "verilated.h"

using pasco_test::check;
static constexpr int64_t Q = 65536;
static constexpr int64_t kPeriod = int64_t(1) << 17;

namespace {

struct State {
    uint32_t a1, a2, a3, c2d, c3d, c3dd;
    bool operator==(const State& o) const {
        return a1 == o.a1 && a2 == o.a2 && a3 == o.a3 && c2d == o.c2d && c3d == o.c3d && c3dd == o.c3dd;
    }
};

struct Dut {
    std::unique_ptr<VerilatedContext> ctx{new VerilatedContext};
    std::unique_ptr<Vpasco_mash> top{new Vpasco_mash{ctx.get()}};

    int y() const { return (top->y & 0x8) ? int(top->y) - 16 : int(top->y); }

    // Reset with clk low, then release; x is applied before the release.
    void reset(uint32_t x) {
        top->x = x;
        top->clr = 0;
        top->clk = 0;
        top->rst_n = 1;
        top->eval();
        top->rst_n = 0;
        top->eval();
        top->rst_n = 1;
        top->eval();
    }
    // One rising edge then the falling edge; returns y after the rising edge.
    int cycle() {
        top->clk = 1;
        top->eval();
        int v = y();
        top->clk = 0;
        top->eval();
        return v;
    }
    State state() const {
        auto* r = top->rootp;
        return {r->pasco_mash__DOT__a1, r->pasco_mash__DOT__a2, r->pasco_mash__DOT__a3,
                r->pasco_mash__DOT__c2_d, r->pasco_mash__DOT__c3_d, r->pasco_mash__DOT__c3_dd};
    }
};

const State kResetState{1, 0, 0, 0, 0, 0};

// Check 1a on a sequence from reset: Q sum - N x inside (-2Q + seed, 2Q + seed).
bool telescoped_ok(const std::vector<int>& ys, int64_t x, int64_t* dev_q) {
    int64_t s = 0;
    for (int v : ys) s += v;
    *dev_q = Q * s - int64_t(ys.size()) * x;
    return *dev_q > -2 * Q + pasco_ref::kSeed && *dev_q < 2 * Q + pasco_ref::kSeed;
}
// Check 1b on one period: Q sum == P x.
bool exact_mean_ok(const std::vector<int>& ys, int64_t x) {
    int64_t s = 0;
    for (int v : ys) s += v;
    return Q * s == int64_t(ys.size()) * x;
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    Dut d;

    // ---- 1a and 1b ---------------------------------------------------------------------
    std::printf("1a: Q*sum - N*x over N = 2^16 cycles from reset inside (-2Q+1, 2Q+1)\n");
    std::printf("1b: period of the state from 2^17 cycles after reset is 2^17; mean over it x/2^16 exactly\n");
    const uint32_t xs1[] = {0, 1, 2, 3, 4, 7, 256, 1024, 4096, 8192, 12345, 16384,
                            26214, 32768, 40000, 49152, 50001, 60000, 65534, 65535};
    for (uint32_t x : xs1) {
        d.reset(x);
        check(d.y() == 0, "x=%u: y=%d right after reset, expected 0", x, d.y());
        std::vector<int> ys;
        ys.reserve(size_t(kPeriod));
        for (int i = 0; i < (1 << 16); ++i) ys.push_back(d.cycle());
        int64_t dev_q = 0;
        bool ok_a = telescoped_ok(ys, x, &dev_q);
        int64_t s = 0;
        for (int v : ys) s += v;
        check(ok_a, "1a x=%u: sum=%lld over N=%zu, expected %.6f within 2", x, (long long)s, ys.size(),
              double(ys.size()) * x / Q);
        // Period: from the state 2^17 cycles after reset, run until it comes back.
        for (int64_t i = int64_t(ys.size()); i < kPeriod; ++i) d.cycle();
        const State start = d.state();
        ys.clear();
        int64_t period = 0;
        const int64_t limit = int64_t(1) << 20;
        for (int64_t i = 1; i <= limit; ++i) {
            ys.push_back(d.cycle());
            if (d.state() == start) {
                period = i;
                break;
            }
        }
        int64_t sp = 0;
        for (int v : ys) sp += v;
        bool ok_b = period == kPeriod && exact_mean_ok(ys, x);
        check(period == kPeriod, "1b x=%u: period %lld, expected 2^17 = %lld", x, (long long)period,
              (long long)kPeriod);
        check(period > 0 && exact_mean_ok(ys, x), "1b x=%u: period %lld, sum %lld, Q*sum=%lld but P*x=%lld", x,
              (long long)period, (long long)sp, (long long)(Q * sp), (long long)(period * x));
        std::printf("  x=%5u  1a: sum=%7lld expected %11.4f dev=%+.4f [%s]   "
                    "1b: period=%7lld (=%.4g*2^17) sum=%7lld mean=%.10f x/Q=%.10f [%s]\n",
                    x, (long long)s, 65536.0 * x / Q, double(dev_q) / Q, ok_a ? "ok" : "FAIL",
                    (long long)period, double(period) / kPeriod, (long long)sp,
                    period ? double(sp) / period : 0.0, double(x) / Q, ok_b ? "ok" : "FAIL");
    }

    // ---- 1c: the seed --------------------------------------------------------------------
    {
        d.reset(12345);
        check(d.state() == kResetState, "1c: after reset a1=%u a2=%u a3=%u, expected 1, 0, 0", d.state().a1,
              d.state().a2, d.state().a3);
        d.reset(0);
        int bad = 0;
        for (int t = 0; t < 400; ++t) {
            int v = d.cycle();
            int e = t == 361 ? 1 : t == 362 ? -2 : t == 363 ? 1 : 0;
            bad += v != e;
        }
        check(bad == 0, "1c x=0: %d of the first 400 outputs differ from +1, -2, +1 at 361..363 and 0 elsewhere",
              bad);
        // x = 32768: outputs 254..269, typed from the reference (the zero state would give
        // 0, 2, -1, 1 repeating: -1, 1, 0, 2, -1, 1, ...)
        const int ka[16] = {-1, 1, 1, -1, 2, 0, 1, -1, 2, 0, 1, -1, 2, 0, 1, -1};
        d.reset(32768);
        bad = 0;
        for (int t = 0; t < 270; ++t) {
            int v = d.cycle();
            if (t < 256) bad += v != (const int[4]){0, 2, -1, 1}[t % 4];
            if (t >= 254) bad += v != ka[t - 254];
        }
        check(bad == 0, "1c x=32768: %d outputs differ from the period-4 pattern before 256 and the typed 254..269",
              bad);
        std::printf("1c: seed a1 = 1 after reset; x=0 and x=32768 known answers checked\n");
    }

    // ---- 2: output range -----------------------------------------------------------------
    {
        std::vector<uint32_t> xs = {0, 65535, 1, 32768, 65534, 2, 16384, 49152};
        std::mt19937 rng(20261218u);  // fixed seed
        for (int i = 0; i < 56; ++i) xs.push_back(rng() & 0xFFFF);
        int gmin = 99, gmax = -99;
        long long cycles = 0, out_of_range = 0;
        for (uint32_t x : xs) {
            d.reset(x);
            for (int i = 0; i < (1 << 17); ++i) {
                int v = d.cycle();
                if (v < -3 || v > 4) {
                    if (out_of_range < 5) check(false, "2 x=%u cycle %d: y=%d outside -3..+4", x, i, v);
                    ++out_of_range;
                }
                gmin = v < gmin ? v : gmin;
                gmax = v > gmax ? v : gmax;
                ++cycles;
            }
        }
        check(out_of_range == 0, "2: %lld outputs outside -3..+4", out_of_range);
        check(gmin == -3 && gmax == 4, "2: observed range %d..%d, expected both ends -3 and +4 reached", gmin, gmax);
        std::printf("2: %zu inputs x %d cycles = %lld outputs, observed range %d..%+d, outside -3..+4: %lld\n",
                    xs.size(), 1 << 17, cycles, gmin, gmax, out_of_range);
    }

    // ---- 3: against the independent reference ----------------------------------------------
    {
        // Typed answers of the reference, first 32 outputs (the seed shows only later: 1c).
        // x = 32768: the residues run 32769,1 / 32769,32770,3,4 / 32769,3,6,10 with carries
        // c1 = 0,1,0,1, c2 = 0,0,1,0, c3 = 0,1,0,0, so y = 0,2,-1,1 repeating.
        const int ka_32768[4] = {0, 2, -1, 1};
        const int ka_12345[32] = {0, 0, 1, 0, 0, 0, 0, 1, 0, -1, 1, 1, -1, 1, 0, -1,
                                  2, -1, 1, 0, -1, 2, -1, 0, 1, 1, -2, 1, 1, 0, -1, 2};
        std::vector<int> r32768 = pasco_ref::mash_reference(32768, 300);
        std::vector<int> r12345 = pasco_ref::mash_reference(12345, 32);
        std::vector<int> r0 = pasco_ref::mash_reference(0, 400);
        int bad = 0;
        for (int t = 0; t < 32; ++t) bad += r32768[t] != ka_32768[t % 4];
        check(bad == 0, "3: reference for x=32768 differs from the worked answer in %d places", bad);
        bad = 0;
        for (int t = 0; t < 32; ++t) bad += r12345[t] != ka_12345[t];
        check(bad == 0, "3: reference for x=12345 differs from the typed answer in %d places", bad);
        bad = 0;
        for (int t = 0; t < 400; ++t) bad += r0[t] != (t == 361 ? 1 : t == 362 ? -2 : t == 363 ? 1 : 0);
        check(bad == 0, "3: reference for x=0 differs from the worked answer (+1,-2,+1 at 361..363) in %d places",
              bad);
        check(r32768[255] == 1 && r32768[256] == 1 && r32768[257] == -1,
              "3: reference for x=32768 does not leave the period-4 pattern at 256");
        bad = 0;
        for (int t = 0; t < 32; ++t) bad += pasco_ref::mash_reference(32768, 32, 0)[t] != ka_32768[t % 4];
        check(bad == 0, "3: reference from the zero state for x=32768 is not 0,2,-1,1");
        check(pasco_ref::mash_reference(32768, 300, 0)[256] == 0,
              "3: reference from the zero state for x=32768 left its period-4 pattern");

        for (uint32_t x : {12345u, 40000u, 32768u, 65535u}) {
            std::vector<int> ref = pasco_ref::mash_reference(x, 32);
            d.reset(x);
            int mism = 0;
            std::printf("3: x=%5u rtl:", x);
            std::vector<int> rtl;
            for (int t = 0; t < 32; ++t) rtl.push_back(d.cycle());
            for (int t = 0; t < 32; ++t) std::printf(" %d", rtl[t]);
            std::printf("\n            ref:");
            for (int t = 0; t < 32; ++t) {
                std::printf(" %d", ref[t]);
                mism += rtl[t] != ref[t];
            }
            std::printf("   mismatches %d\n", mism);
            check(mism == 0, "3 x=%u: %d of the first 32 outputs differ from the reference", x, mism);
        }
        // A long run as well: the first 70000 outputs (past one 2^16 wrap of the first stage).
        for (uint32_t x : {12345u, 1u, 0u, 32768u}) {
            std::vector<int> ref = pasco_ref::mash_reference(x, 70000);
            d.reset(x);
            int mism = 0;
            for (size_t t = 0; t < ref.size(); ++t) mism += d.cycle() != ref[t];
            check(mism == 0, "3 x=%u: %d of the first 70000 outputs differ from the reference", x, mism);
            std::printf("3: x=%5u first 70000 outputs against the reference: mismatches %d\n", x, mism);
        }
    }

    // ---- 4: integer mode (clr) ---------------------------------------------------------------
    {
        d.reset(40000);
        for (int t = 0; t < 1000; ++t) d.cycle();
        d.top->clr = 1;
        int bad = 0;
        for (int t = 0; t < 500; ++t) {
            int v = d.cycle();
            bad += v != 0 || !(d.state() == kResetState);
        }
        check(bad == 0, "4: %d of 500 edges with clr high gave y != 0 or a state other than the reset state", bad);
        d.top->clr = 0;
        std::vector<int> ref = pasco_ref::mash_reference(40000, 2000);
        int mism = 0;
        for (size_t t = 0; t < ref.size(); ++t) mism += d.cycle() != ref[t];
        check(mism == 0, "4: after clr falls, %d of 2000 outputs differ from the reference from reset", mism);
        std::printf("4: clr holds y = 0 and the reset state; after it the reference's sequence: %s\n",
                    bad == 0 && mism == 0 ? "ok" : "FAIL");
    }

    // ---- Checker self-tests: a corrupted sequence must fail each check --------------------
    {
        int caught = 0, tried = 0;
        // One output off by one in a whole period: the exact mean must fail.
        std::vector<int> p = pasco_ref::mash_reference(12345, size_t(2 * kPeriod));
        std::vector<int> per(p.begin() + kPeriod, p.end());
        ++tried;
        if (exact_mean_ok(per, 12345)) {
            per[1000] += 1;
            caught += !exact_mean_ok(per, 12345);
        }
        // Every output doubled: the telescoped bound must fail.
        std::vector<int> q = pasco_ref::mash_reference(12345, 65536);
        for (int& v : q) v *= 2;
        int64_t dq = 0;
        ++tried;
        caught += !telescoped_ok(q, 12345, &dq);
        // Sign swapped: the reference comparison must see it.
        std::vector<int> r = pasco_ref::mash_reference(40000, 32);
        std::vector<int> rn = r;
        for (int& v : rn) v = -v;
        int diff = 0;
        for (int t = 0; t < 32; ++t) diff += r[t] != rn[t];
        ++tried;
        caught += diff > 0;
        // The zero seed must be told from the RTL's seed (1c's answer for x = 0).
        ++tried;
        caught += pasco_ref::mash_reference(0, 400, 0)[361] != 1;
        // A garbled input to the reference must throw.
        ++tried;
        try {
            pasco_ref::mash_reference(65536, 4);
        } catch (const std::invalid_argument&) {
            ++caught;
        }
        check(caught == tried, "self-test: only %d of %d corrupted cases were caught", caught, tried);
        std::printf("self-test: %d of %d corrupted cases caught\n", caught, tried);
    }

    return pasco_test::finish("test_mash");
}
