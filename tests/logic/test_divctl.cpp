// Known-answer tests of pasco_divctl (Verilated, top pasco_divctl), with y driven directly.
//
//  4a. After reset, before the first edge: sel = 0 and n = M (n follows M while it waits).
//  4b. Typed known answers: a short sequence of (M, Fi, y) from reset and the (n, sel)
//      expected after each edge, worked out step by step from K = 8M + Fi + y.
//  4c. Over many cycles of seeded random M (9..14), Fi (0..7) and y (-3..+4): every cycle
//      n = floor(K/8) and (sel' - sel) mod 8 = K mod 8, and over the run
//      sum(8 n + ((sel' - sel) mod 8)) == sum(K) exactly; n stays within 8..15.
//  4d. Out-of-range M (a register not yet written): n is held to 8..15.
//  Checker self-test: the sum identity, given a sequence with one sel step off by one,
//  must fail.
#include <cstdint>
#include <cstdio>
#include <memory>
#include <random>
#include <vector>

#include "Vpasco_divctl.h"
#include "check.h"
#include "verilated.h"

using pasco_test::check;

namespace {

struct Dut {
    std::unique_ptr<VerilatedContext> ctx{new VerilatedContext};
    std::unique_ptr<Vpasco_divctl> top{new Vpasco_divctl{ctx.get()}};

    void set(int m, int fi, int y) {
        top->m = m & 0xF;
        top->fi = fi & 0x7;
        top->y = y & 0xF;  // 4-bit two's complement
        top->eval();
    }
    void reset(int m, int fi, int y) {
        top->clk = 0;
        top->rst_n = 1;
        set(m, fi, y);
        top->rst_n = 0;
        top->eval();
        top->rst_n = 1;
        top->eval();
    }
    void edge() {
        top->clk = 1;
        top->eval();
        top->clk = 0;
        top->eval();
    }
    int n() const { return top->n; }
    int sel() const { return top->sel; }
};

struct Step {
    int m, fi, y;      // inputs before the edge
    int n, sel;        // outputs after the edge
};

// sum over cycles of 8 n + ((sel' - sel) mod 8), against sum of K
bool sum_identity_ok(const std::vector<int>& k, const std::vector<int>& n, const std::vector<int>& sel_before,
                     const std::vector<int>& sel_after, long long* lhs, long long* rhs) {
    *lhs = 0;
    *rhs = 0;
    for (size_t i = 0; i < k.size(); ++i) {
        *lhs += 8 * n[i] + (((sel_after[i] - sel_before[i]) % 8) + 8) % 8;
        *rhs += k[i];
    }
    return *lhs == *rhs;
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    Dut d;

    // ---- 4a: reset values ------------------------------------------------------------
    d.reset(9, 5, -3);
    check(d.sel() == 0 && d.n() == 9, "4a: after reset sel=%d n=%d, expected sel=0 n=9", d.sel(), d.n());
    std::printf("4a: after reset (M=9): sel=%d n=%d\n", d.sel(), d.n());
    d.set(14, 5, -3);
    check(d.sel() == 0 && d.n() == 14, "4a: M changed to 14 before the first edge: sel=%d n=%d, expected 0, 14",
          d.sel(), d.n());
    std::printf("4a: M=14 before the first edge: sel=%d n=%d\n", d.sel(), d.n());
    // Reset in mid-run returns to sel = 0, n = M.
    d.set(11, 3, 4);
    d.edge();
    d.edge();
    d.reset(12, 0, 0);
    check(d.sel() == 0 && d.n() == 12, "4a: reset in mid-run: sel=%d n=%d, expected 0, 12", d.sel(), d.n());

    // ---- 4b: typed known answers -------------------------------------------------------
    // K = 8M + Fi + y; n = K div 8; sel' = (sel + K) mod 8.
    // Worked table (sel before, K, n, sel after):
    //  M  Fi  y   K    n   sel
    //  9  5  -3   74   9   0 -> 2
    //  9  5  +4   81  10   2 -> 3
    // 14  7  +4  123  15   3 -> 6
    //  9  0  -3   69   8   6 -> 3
    // 11  3  +0   91  11   3 -> 6
    // 12  6  +2  104  13   6 -> 6
    // 10  1  -1   80  10   6 -> 6
    // 13  7  -2  109  13   6 -> 3
    const Step table[] = {{9, 5, -3, 9, 2},  {9, 5, 4, 10, 3},  {14, 7, 4, 15, 6}, {9, 0, -3, 8, 3},
                          {11, 3, 0, 11, 6}, {12, 6, 2, 13, 6}, {10, 1, -1, 10, 6}, {13, 7, -2, 13, 3}};
    d.reset(9, 5, -3);
    int bad = 0;
    std::printf("4b: M Fi  y ->  n sel\n");
    for (const Step& s : table) {
        d.set(s.m, s.fi, s.y);
        d.edge();
        bool ok = d.n() == s.n && d.sel() == s.sel;
        bad += !ok;
        std::printf("    %2d %d %+d -> %2d %d (expected %2d %d)%s\n", s.m, s.fi, s.y, d.n(), d.sel(), s.n, s.sel,
                    ok ? "" : "  FAIL");
    }
    check(bad == 0, "4b: %d of %zu typed steps differ", bad, sizeof table / sizeof table[0]);

    // ---- 4c: random run, per-cycle and summed identity -----------------------------------
    {
        std::mt19937 rng(12181u);  // fixed seed
        const int cycles = 1000000;
        std::vector<int> kv, nv, sb, sa;
        kv.reserve(cycles);
        nv.reserve(cycles);
        sb.reserve(cycles);
        sa.reserve(cycles);
        d.reset(9, 0, 0);
        int nmin = 99, nmax = -99, per_cycle_bad = 0;
        for (int i = 0; i < cycles; ++i) {
            int m = 9 + int(rng() % 6), fi = int(rng() % 8), y = int(rng() % 8) - 3;
            int k = 8 * m + fi + y;
            int s0 = d.sel();
            d.set(m, fi, y);
            d.edge();
            kv.push_back(k);
            nv.push_back(d.n());
            sb.push_back(s0);
            sa.push_back(d.sel());
            if (d.n() != k / 8 || d.sel() != (s0 + k) % 8) {
                if (per_cycle_bad < 5)
                    check(false, "4c cycle %d: M=%d Fi=%d y=%d K=%d sel %d -> n=%d sel=%d, expected n=%d sel=%d", i,
                          m, fi, y, k, s0, d.n(), d.sel(), k / 8, (s0 + k) % 8);
                ++per_cycle_bad;
            }
            nmin = d.n() < nmin ? d.n() : nmin;
            nmax = d.n() > nmax ? d.n() : nmax;
        }
        long long lhs = 0, rhs = 0;
        bool ok = sum_identity_ok(kv, nv, sb, sa, &lhs, &rhs);
        check(ok, "4c: sum(8n + dsel) = %lld but sum(K) = %lld", lhs, rhs);
        check(per_cycle_bad == 0, "4c: %d cycles with wrong n or sel", per_cycle_bad);
        check(nmin >= 8 && nmax <= 15, "4c: n ranged %d..%d, outside 8..15", nmin, nmax);
        check(nmin == 8 && nmax == 15, "4c: n ranged %d..%d; the full input range must reach 8 and 15", nmin, nmax);
        std::printf("4c: %d random cycles (M 9..14, Fi 0..7, y -3..+4): sum(8n + dsel) = %lld, sum(K) = %lld, "
                    "wrong cycles %d, n range %d..%d\n",
                    cycles, lhs, rhs, per_cycle_bad, nmin, nmax);

        // Checker self-test: one sel step off by one must break the identity.
        sa[500] = (sa[500] + 1) % 8;
        long long l2 = 0, r2 = 0;
        bool caught = !sum_identity_ok(kv, nv, sb, sa, &l2, &r2);
        check(caught, "self-test: a sel step off by one was not caught by the sum identity");
        std::printf("self-test: corrupted sel step %s (sums %lld vs %lld)\n", caught ? "caught" : "NOT caught", l2, r2);
    }

    // ---- 4d: out-of-range M --------------------------------------------------------------
    {
        d.reset(15, 0, 0);
        d.set(15, 7, 4);  // K = 131: n held at 15, sel += 131 mod 8 = 3
        d.edge();
        int n1 = d.n(), s1 = d.sel();
        bool ok1 = n1 == 15 && s1 == 3;
        d.set(0, 0, -3);  // K = -3: n held at 8, sel += -3 mod 8 = 5
        d.edge();
        bool ok2 = d.n() == 8 && d.sel() == 0;
        check(ok1, "4d: M=15 Fi=7 y=4 gave n=%d sel=%d, expected n=15 sel=3", n1, s1);
        check(ok2, "4d: M=0 Fi=0 y=-3 gave n=%d sel=%d, expected n=8 sel=0", d.n(), d.sel());
        std::printf("4d: out-of-range M: K=131 -> n=15 [%s], K=-3 -> n=8 [%s]\n", ok1 ? "ok" : "FAIL",
                    ok2 ? "ok" : "FAIL");
    }

    return pasco_test::finish("test_divctl");
}
