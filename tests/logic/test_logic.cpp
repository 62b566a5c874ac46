// Known-answer tests of pasco_logic, the logic's top as ngspice's d_cosim sees it
// (Verilated, top pasco_logic, built with --public-flat-rw to read the MASH's registers).
//
// Vectors: in[0] clk, in[1] rst_n, in[5:2] M, in[24:6] F; out[3:0] n, out[6:4] sel.
// Pipeline: the MASH output is registered and divctl registers (n, sel), so the pair
// that appears after edge t (t = 1, 2, ...) was computed with y = 0 at t = 1 and with the
// MASH's y[t-2] after that (y[0] is the MASH's first output).
//
//  L1. After reset: out = {sel = 0, n = M} for several M, and the field positions.
//  L2. The first 70000 pairs equal those built from the independent MASH reference and
//      K = 8M + Fi + y, for several (M, F), some with nonzero F[18:16].
//  L3. (check 1 with nonzero F[18:16]) Over one whole period P of the MASH's state, found
//      by when its registers return to zero, the mean division K/8, K = 8n + dsel read
//      from the outputs, equals N_F = M + F/(8*2^16) exactly: Q*sum(K) == P*(Q*(8M+Fi) + x).
//  L4. For N_F over 9.95..14 the count n stays within 8..15 (and, as the architecture
//      states, within 9..14).
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <memory>
#include <vector>

#include "Vpasco_logic.h"
#include "Vpasco_logic___024root.h"
#include "check.h"
#include "mash_reference.h"
#include "verilated.h"

using pasco_test::check;
static constexpr int64_t Q = 65536;

namespace {

struct Dut {
    std::unique_ptr<VerilatedContext> ctx{new VerilatedContext};
    std::unique_ptr<Vpasco_logic> top{new Vpasco_logic{ctx.get()}};
    uint32_t m = 9, f = 0;

    void drive(int clk, int rst_n) {
        top->in = (uint32_t(clk) & 1) | ((uint32_t(rst_n) & 1) << 1) | ((m & 0xF) << 2) | ((f & 0x7FFFF) << 6);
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
    int n() const { return top->out & 0xF; }
    int sel() const { return (top->out >> 4) & 0x7; }
    bool mash_at_reset_state() const {
        auto* r = top->rootp;
        return r->pasco_logic__DOT__u_mash__DOT__a1 == 0 && r->pasco_logic__DOT__u_mash__DOT__a2 == 0 &&
               r->pasco_logic__DOT__u_mash__DOT__a3 == 0 && r->pasco_logic__DOT__u_mash__DOT__c2_d == 0 &&
               r->pasco_logic__DOT__u_mash__DOT__c3_d == 0 && r->pasco_logic__DOT__u_mash__DOT__c3_dd == 0;
    }
};

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    Dut d;

    // ---- L1 ------------------------------------------------------------------------------
    for (uint32_t m : {9u, 11u, 14u}) {
        d.reset(m, 5u * 65536u + 12345u);
        bool ok = d.n() == int(m) && d.sel() == 0 && (d.top->out >> 7) == 0;
        check(ok, "L1: after reset with M=%u: out=0x%02x (n=%d sel=%d), expected n=%u sel=0", m, d.top->out, d.n(),
              d.sel(), m);
        std::printf("L1: after reset M=%2u: out=0x%02x n=%d sel=%d [%s]\n", m, d.top->out, d.n(), d.sel(),
                    ok ? "ok" : "FAIL");
    }
    // Field positions: M = 9, F = 7*2^16 (y stays 0): after the first edge K = 79,
    // so n = 9 in out[3:0] and sel = 7 in out[6:4]: out = 0x79.
    d.reset(9, 7u * 65536u);
    d.edge();
    check(d.top->out == 0x79, "L1: M=9 F=7*2^16, after one edge out=0x%02x, expected 0x79", d.top->out);
    std::printf("L1: M=9 F=7*2^16 after one edge: out=0x%02x (expected 0x79)\n", d.top->out);

    // ---- L2 ------------------------------------------------------------------------------
    struct Case {
        uint32_t m, f;
    };
    const Case cases[] = {{9, 7u * 65536u + 39322u}, {11, 5u * 65536u + 12345u}, {12, 3u * 65536u + 32768u},
                          {13, 7u * 65536u + 65535u}, {14, 0u}, {10, 1u}, {9, 2u * 65536u + 40000u}};
    for (const Case& c : cases) {
        const uint32_t fi = c.f >> 16, x = c.f & 0xFFFF;
        const int edges = 70000;
        std::vector<int> y = pasco_ref::mash_reference(x, edges);
        d.reset(c.m, c.f);
        int sel = 0, mism = 0;
        for (int t = 1; t <= edges; ++t) {
            int yin = t == 1 ? 0 : y[t - 2];
            int k = 8 * int(c.m) + int(fi) + yin;
            int n = k / 8;
            sel = (sel + k) % 8;
            d.edge();
            if (d.n() != n || d.sel() != sel) {
                if (mism < 3)
                    check(false, "L2 M=%u F=%u edge %d: n=%d sel=%d, expected n=%d sel=%d", c.m, c.f, t, d.n(),
                          d.sel(), n, sel);
                ++mism;
            }
        }
        check(mism == 0, "L2 M=%u F=%u: %d of %d pairs differ from the reference", c.m, c.f, mism, edges);
        std::printf("L2: M=%2u F=%6u (Fi=%u x=%5u): %d pairs against the reference, mismatches %d\n", c.m, c.f, fi, x,
                    edges, mism);
    }

    // ---- L3 ------------------------------------------------------------------------------
    std::printf("L3: mean of K/8 over one whole period of the MASH state equals N_F exactly\n");
    for (const Case& c : cases) {
        const int64_t fi = c.f >> 16, x = c.f & 0xFFFF;
        d.reset(c.m, c.f);
        // Edge 1 uses y = 0 (the MASH's reset value); edges 2..P+1 use y[0..P-1], where
        // P is the first edge after which the MASH's registers are back at zero.
        d.edge();
        int64_t period = d.mash_at_reset_state() ? 1 : 0, sum_k = 0, e = 1;
        int sel_prev = d.sel();
        const int64_t limit = int64_t(1) << 21;
        while (e <= limit) {
            d.edge();
            ++e;  // edge e consumes y[e-2]
            sum_k += 8 * d.n() + ((d.sel() - sel_prev) % 8 + 8) % 8;
            sel_prev = d.sel();
            if (period) break;  // edge P+1 has been summed
            if (d.mash_at_reset_state()) period = e;
        }
        check(period > 0, "L3 M=%u F=%u: no period found within %lld edges", c.m, c.f, (long long)limit);
        const int64_t want = period * (Q * (8 * int64_t(c.m) + fi) + x);
        const bool ok = period > 0 && Q * sum_k == want;
        check(ok, "L3 M=%u F=%u: period %lld, Q*sum(K)=%lld, expected %lld", c.m, c.f, (long long)period,
              (long long)(Q * sum_k), (long long)want);
        const double nf = c.m + double(c.f) / (8.0 * Q);
        std::printf("  M=%2u F=%6u: period %7lld, sum(K) = %9lld, mean K/8 = %.10f, N_F = %.10f [%s]\n", c.m, c.f,
                    (long long)period, (long long)sum_k, period ? double(sum_k) / (8.0 * period) : 0.0, nf,
                    ok ? "ok" : "FAIL");
    }

    // ---- L4 ------------------------------------------------------------------------------
    {
        int nmin = 99, nmax = -99, points = 0;
        // 9.95 .. 14 in 401 steps, and the two ends exactly: F rounded to the nearest code.
        for (int i = 0; i <= 400; ++i) {
            double nf = 9.95 + (14.0 - 9.95) * i / 400.0;
            int64_t code = std::llround(nf * 8.0 * Q);  // 8Q * N_F = 8Q*M + F
            if (code < std::llround(9.95 * 8.0 * Q)) code = std::llround(9.95 * 8.0 * Q);
            uint32_t m = uint32_t(code / (8 * Q)), f = uint32_t(code % (8 * Q));
            if (m == 14 && f > 0) {  // above 14 is outside the range
                m = 14;
                f = 0;
            }
            d.reset(m, f);
            for (int t = 0; t < 20000; ++t) {
                d.edge();
                nmin = d.n() < nmin ? d.n() : nmin;
                nmax = d.n() > nmax ? d.n() : nmax;
            }
            ++points;
        }
        check(nmin >= 8 && nmax <= 15, "L4: n ranged %d..%d for N_F in 9.95..14, outside 8..15", nmin, nmax);
        check(nmin >= 9 && nmax <= 14, "L4: n ranged %d..%d for N_F in 9.95..14, outside the architecture's 9..14",
              nmin, nmax);
        std::printf("L4: %d ratios over N_F 9.95..14, 20000 edges each: n range %d..%d (allowed 8..15)\n", points, nmin,
                    nmax);
    }

    return pasco_test::finish("test_logic");
}
