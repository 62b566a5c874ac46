// Known-answer tests of pasco_logic, the d_cosim wrapper of pasco_core (Verilated, top
// pasco_logic, built with --public-flat-rw to read the MASH's registers), in the preset
// start that the transistor loop deck uses (in[5] high, the ratio word on in[28:6]).
//
// Vectors (rtl/pasco_logic.sv): in[0] ref_clk, in[1] fb_clk, in[2] rst_n, in[3] pfd_up,
// in[4] pfd_dn, in[5] preset, in[24:6] F, in[28:25] M; out[3:0] n, out[6:4] sel, out[10:7]
// band, out[14:11] trim, out[15] ldo_en, out[16] vc_hold, out[17] div_rstb, out[18] lock,
// out[19] lol, out[20] cal_fail.
// Pipeline: the fb domain leaves reset on the second fb edge after rst_n rises
// (pasco_rstsync), so after edges 1 and 2 the pair is still the reset pair (n = floor(N_F),
// sel = 0); the pair after edge t >= 3 was computed with y = 0 at t = 3 (the MASH's reset
// value) and with the MASH's y[t-4] after that (y[0] is the MASH's first output, at edge 3).
//
//  L1. After reset, and after the first two fb edges: n = floor(N_F), sel = 0, for several
//      M; the field positions (M = 10, F = 7*2^16: after edge 3, K = 87, out = 0x7A).
//  L2. The first 70000 pairs equal those built from the independent MASH reference and
//      K = 8M + Fi + y, for several (M, F) inside the specification, some with nonzero
//      F[18:16].
//  L3. Over one whole period of the MASH's state (found by reading its registers, from the
//      state 2^17 edges after reset) the mean division K/8, K = 8n + dsel read from the
//      outputs, equals N_F = M + F/(8*2^16) exactly: Q*sum(K) == P*(Q*(8M+Fi) + x).
//  L4. For N_F over 9.95..14, and for words outside it (M = 0, 9, 15), n stays within 9..14.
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

    void drive(int fb, int rst_n) {
        top->in = (uint32_t(fb) & 1) << 1 | ((uint32_t(rst_n) & 1) << 2) | (1u << 5) | ((f & 0x7FFFF) << 6) |
                  ((m & 0xF) << 25);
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
    struct St {
        uint32_t a1, a2, a3, c2d, c3d, c3dd;
        bool operator==(const St& o) const {
            return a1 == o.a1 && a2 == o.a2 && a3 == o.a3 && c2d == o.c2d && c3d == o.c3d && c3dd == o.c3dd;
        }
    };
    St mash_state() const {
        auto* r = top->rootp;
        return {r->pasco_logic__DOT__u_core__DOT__u_mash__DOT__a1, r->pasco_logic__DOT__u_core__DOT__u_mash__DOT__a2,
                r->pasco_logic__DOT__u_core__DOT__u_mash__DOT__a3,
                r->pasco_logic__DOT__u_core__DOT__u_mash__DOT__c2_d,
                r->pasco_logic__DOT__u_core__DOT__u_mash__DOT__c3_d,
                r->pasco_logic__DOT__u_core__DOT__u_mash__DOT__c3_dd};
    }
};

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    Dut d;

    // ---- L1 ------------------------------------------------------------------------------
    for (uint32_t m : {10u, 11u, 14u}) {
        d.reset(m, m == 14 ? 0u : 5u * 65536u + 12345u);
        bool ok = d.n() == int(m) && d.sel() == 0;
        d.edge();
        ok = ok && d.n() == int(m) && d.sel() == 0;
        d.edge();
        ok = ok && d.n() == int(m) && d.sel() == 0;
        check(ok, "L1: M=%u: the pair after reset and two edges is n=%d sel=%d, expected n=%u sel=0", m, d.n(),
              d.sel(), m);
        std::printf("L1: M=%2u: after reset and edges 1, 2: n=%d sel=%d [%s]\n", m, d.n(), d.sel(), ok ? "ok" : "FAIL");
    }
    // Field positions: M = 10, F = 7*2^16 (y stays 0 at edge 3): K = 87, n = 10 in out[3:0],
    // sel = 7 in out[6:4]: out[6:0] = 0x7A.
    d.reset(10, 7u * 65536u);
    d.edge();
    d.edge();
    d.edge();
    check((d.top->out & 0x7F) == 0x7A, "L1: M=10 F=7*2^16, after edge 3 out[6:0]=0x%02x, expected 0x7A",
          d.top->out & 0x7F);
    std::printf("L1: M=10 F=7*2^16 after edge 3: out[6:0]=0x%02x (expected 0x7A)\n", d.top->out & 0x7F);

    // ---- L2 ------------------------------------------------------------------------------
    struct Case {
        uint32_t m, f;
    };
    const Case cases[] = {{9, 7u * 65536u + 39322u}, {11, 5u * 65536u + 12345u}, {12, 3u * 65536u + 32768u},
                          {13, 7u * 65536u + 65535u}, {14, 0u},  {10, 1u},  {12, 419430u}};
    for (const Case& c : cases) {
        const uint32_t fi = c.f >> 16, x = c.f & 0xFFFF;
        const int edges = 70000;
        std::vector<int> y = pasco_ref::mash_reference(x, edges);
        d.reset(c.m, c.f);
        int sel = 0, mism = 0;
        for (int t = 1; t <= edges; ++t) {
            int n = int(c.m);
            if (t >= 3) {
                int yin = t == 3 ? 0 : y[t - 4];
                int k = 8 * int(c.m) + int(fi) + yin;
                n = k / 8;
                sel = (sel + k) % 8;
            }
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
        for (int i = 0; i < (1 << 17); ++i) d.edge();
        // The pair after edge e was computed from the MASH output of edge e-1, so the state
        // read after an edge belongs with the K of the next edge.
        const Dut::St start = d.mash_state();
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
        check(nmin >= 9 && nmax <= 14, "L4: n ranged %d..%d, outside 9..14", nmin, nmax);
        std::printf("L4: %d words (N_F 9.95..14 and 5 outside), 20000 edges each: n %d..%d\n", points, nmin, nmax);
    }

    return pasco_test::finish("test_logic");
}
