// Known-answer tests of pasco_mash (Verilated, top pasco_mash, built with --public-flat-rw
// so that the accumulators can be read to find the modulator's period).
//
//  1a. Over 2^16 cycles after reset the output sum equals N*x/2^16 up to the telescoped
//      end terms of the differenced stages: |sum - N*x/Q| < 2 (the end terms are
//      (r3[N-1] - 2 r3[N-2] + r3[N-3]) / Q, inside (-2, 2); the looser bound of 3 counts
//      is therefore also met).
//  1b. Over one whole period of the modulator's state (found by running until every
//      register is back at its reset value) the mean equals x/2^16 exactly:
//      sum * Q == P * x. For odd x the period is a multiple of 2^16.
//  2.  The output never leaves -3..+4, over long runs for many x, and both ends are reached.
//  3.  The first 32 outputs equal the independent reference (mash_reference.cpp), whose own
//      answers for x = 32768 (worked out step by step from the equations) and x = 12345 are typed in below.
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

namespace {

struct Dut {
    std::unique_ptr<VerilatedContext> ctx{new VerilatedContext};
    std::unique_ptr<Vpasco_mash> top{new Vpasco_mash{ctx.get()}};

    int y() const { return (top->y & 0x8) ? int(top->y) - 16 : int(top->y); }

    // Reset with clk low, then release; x is applied before the release.
    void reset(uint32_t x) {
        top->x = x;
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
    bool at_reset_state() const {
        auto* r = top->rootp;
        return r->pasco_mash__DOT__a1 == 0 && r->pasco_mash__DOT__a2 == 0 &&
               r->pasco_mash__DOT__a3 == 0 && r->pasco_mash__DOT__c2_d == 0 &&
               r->pasco_mash__DOT__c3_d == 0 && r->pasco_mash__DOT__c3_dd == 0;
    }
};

// Check 1a on a sequence: |sum - N x / Q| < 2, exactly in integers: |Q sum - N x| < 2 Q.
bool telescoped_ok(const std::vector<int>& ys, int64_t x, int64_t* dev_q) {
    int64_t s = 0;
    for (int v : ys) s += v;
    *dev_q = Q * s - int64_t(ys.size()) * x;
    return *dev_q > -2 * Q && *dev_q < 2 * Q;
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
    std::printf("1a: sum over N = 2^16 cycles equals N*x/2^16 within the telescoped end terms (|dev| < 2)\n");
    std::printf("1b: mean over one whole period of the state equals x/2^16 exactly\n");
    const uint32_t xs1[] = {1, 12345, 32768, 65535, 0, 2, 4096, 40000, 50001};
    for (uint32_t x : xs1) {
        d.reset(x);
        check(d.y() == 0, "x=%u: y=%d right after reset, expected 0", x, d.y());
        std::vector<int> ys;
        ys.reserve(1 << 20);
        for (int i = 0; i < (1 << 16); ++i) ys.push_back(d.cycle());
        int64_t dev_q = 0;
        bool ok_a = telescoped_ok(ys, x, &dev_q);
        int64_t s = 0;
        for (int v : ys) s += v;
        check(ok_a, "1a x=%u: sum=%lld over N=%zu, expected %.6f within 2", x, (long long)s, ys.size(),
              double(ys.size()) * x / Q);
        // Period of the state: continue until every register is back at zero.
        ys.clear();
        d.reset(x);
        int64_t period = 0;
        const int64_t limit = int64_t(1) << 21;
        for (int64_t i = 1; i <= limit; ++i) {
            ys.push_back(d.cycle());
            if (d.at_reset_state()) {
                period = i;
                break;
            }
        }
        check(period > 0, "1b x=%u: no return to the reset state within %lld cycles", x, (long long)limit);
        int64_t sp = 0;
        for (int v : ys) sp += v;
        bool ok_b = period > 0 && exact_mean_ok(ys, x);
        check(ok_b, "1b x=%u: period %lld, sum %lld, Q*sum=%lld but P*x=%lld", x, (long long)period,
              (long long)sp, (long long)(Q * sp), (long long)(period * x));
        if (x % 2 == 1)
            check(period % Q == 0, "1b x=%u (odd): period %lld is not a multiple of 2^16", x, (long long)period);
        std::printf("  x=%5u  1a: N=65536 sum=%7lld expected %11.4f dev=%+.4f [%s]   "
                    "1b: period=%7lld (=%.4g*2^16) sum=%7lld mean=%.10f x/Q=%.10f [%s]\n",
                    x, (long long)s, 65536.0 * x / Q, double(dev_q) / Q, ok_a ? "ok" : "FAIL",
                    (long long)period, double(period) / Q, (long long)sp,
                    period ? double(sp) / period : 0.0, double(x) / Q, ok_b ? "ok" : "FAIL");
    }
    // A period of every x must also be found for the modulator's largest case (x odd):
    // already covered by x = 1, 12345, 65535, 50001 above.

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

    // ---- 3: first 32 outputs against the independent reference -----------------------------
    {
        // Typed known answers of the reference. x = 32768, worked out step by step: the three residues run
        // 32768,0 / 32768,32768,0,0 / 32768,0,0,0 with carries c1 = 0,1,0,1, c2 = 0,0,1,0,
        // c3 = 0,1,0,0 (period 4), so y = 0,2,-1,1 repeating (mean 2/4 = 1/2).
        const int ka_32768[4] = {0, 2, -1, 1};
        const int ka_12345[32] = {0, 0, 1, 0, 0, 0, 0, 1, 0, -1, 1, 1, -1, 1, 0, -1,
                                  2, -1, 1, 0, -1, 2, -1, 0, 1, 1, -2, 1, 1, 0, -1, 2};
        std::vector<int> r32768 = pasco_ref::mash_reference(32768, 32);
        std::vector<int> r12345 = pasco_ref::mash_reference(12345, 32);
        int bad = 0;
        for (int t = 0; t < 32; ++t) bad += r32768[t] != ka_32768[t % 4];
        check(bad == 0, "3: reference for x=32768 differs from the hand-worked answer in %d places", bad);
        bad = 0;
        for (int t = 0; t < 32; ++t) bad += r12345[t] != ka_12345[t];
        check(bad == 0, "3: reference for x=12345 differs from the typed answer in %d places", bad);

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
        for (uint32_t x : {12345u, 1u}) {
            std::vector<int> ref = pasco_ref::mash_reference(x, 70000);
            d.reset(x);
            int mism = 0;
            for (size_t t = 0; t < ref.size(); ++t) mism += d.cycle() != ref[t];
            check(mism == 0, "3 x=%u: %d of the first 70000 outputs differ from the reference", x, mism);
            std::printf("3: x=%5u first 70000 outputs against the reference: mismatches %d\n", x, mism);
        }
    }

    // ---- Checker self-tests: a corrupted sequence must fail each check --------------------
    {
        int caught = 0, tried = 0;
        // One output off by one in a whole period: the exact mean must fail.
        std::vector<int> p = pasco_ref::mash_reference(12345, 131072);
        ++tried;
        if (exact_mean_ok(p, 12345)) {
            p[1000] += 1;
            caught += !exact_mean_ok(p, 12345);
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
