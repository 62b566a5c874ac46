// Known-answer tests of pasco_divctl (Verilated, top pasco_divctl), with the word w, the
// start word w0 and the MASH output y driven directly.
//
//  4a. After reset, before the first edge: sel = 0 and n = floor(N_F) of the clamped start
//      word: 12 for N_F = 12.8, 9 for a word of 0 (M = 0) and for 9.875, 14 for every word
//      at or above 14 (M = 15 with F at its top); n follows w0 while it waits.
//  4b. Typed known answers: a sequence of (w, y) from reset and the (n, sel, x_o) expected
//      after each edge, worked out step by step from the clamp and K = wc[22:16] + y.
//  4c. Over many cycles of seeded random words inside the specification (N_F 9.95..14) and
//      y (-3..+4): every cycle n = floor(K/8) and (sel' - sel) mod 8 = K mod 8 with
//      K = floor(8 N_F) + y, and over the run sum(8 n + ((sel' - sel) mod 8)) == sum(K).
//  4d. Over many cycles of seeded random words over the whole 23-bit span (M from 0 to 15,
//      most of them outside the specification) and y (-3..+4): K read from the outputs
//      (8 n + the sel step) stays within 76..116 and n within 9..14, both ends of each are
//      reached, and K and x_o are those of the clamped word.
//  4e. Integer mode (int_mode high): y is read as 0, whatever it is: K = wc[22:16] at every
//      edge for y from -3 to +4 (N_F 12.8: K = 102, n = 12, sel steps by 6); int_mode low
//      again, K = 102 + y.
//  Checker self-test: the sum identity, given a sequence with one sel step off by one,
//  must fail; the range check, given K = 75 or 117, must fail.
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

constexpr uint32_t kWMin = 5216666;  // ceil(9.95 * 2^19)
constexpr uint32_t kWMax = 7340032;  // 14 * 2^19

uint32_t word(int m, uint32_t f) { return (uint32_t(m) << 19) | (f & 0x7FFFF); }
uint32_t clampw(uint32_t w) { return w < kWMin ? kWMin : w > kWMax ? kWMax : w; }

struct Dut {
    std::unique_ptr<VerilatedContext> ctx{new VerilatedContext};
    std::unique_ptr<Vpasco_divctl> top{new Vpasco_divctl{ctx.get()}};

    int int_mode = 0;
    void set(uint32_t w, uint32_t w0, int y) {
        top->int_mode = int_mode;
        top->w = w & 0x7FFFFF;
        top->w0 = w0 & 0x7FFFFF;
        top->y = y & 0xF;  // 4-bit two's complement
        top->eval();
    }
    void reset(uint32_t w, uint32_t w0, int y) {
        top->clk = 0;
        top->rst_n = 1;
        set(w, w0, y);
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
    uint32_t x() const { return top->x_o; }
};

struct Step {
    uint32_t w;
    int y;             // inputs before the edge
    int n, sel;        // outputs after the edge
    uint32_t x;        // x_o for w (combinational)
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
bool k_in_range(int k) { return k >= 76 && k <= 116; }

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    Dut d;

    // ---- 4a: reset values ------------------------------------------------------------
    {
        struct Start {
            uint32_t w0;
            int n;
            const char* what;
        };
        const Start starts[] = {{word(12, 419430), 12, "N_F 12.8"},      {0, 9, "word 0 (M = 0)"},
                                {word(9, 7 << 16), 9, "N_F 9.875"},      {word(9, 0x7FFFF), 9, "N_F 9.99999"},
                                {word(14, 0), 14, "N_F 14"},             {word(15, 0x7FFFF), 14, "M 15, F top"},
                                {word(14, 1), 14, "N_F just over 14"},   {word(10, 0), 10, "N_F 10"}};
        for (const Start& s : starts) {
            d.reset(s.w0, s.w0, -3);
            check(d.sel() == 0 && d.n() == s.n, "4a: %s: after reset sel=%d n=%d, expected sel=0 n=%d", s.what,
                  d.sel(), d.n(), s.n);
            std::printf("4a: after reset, %-18s: sel=%d n=%d\n", s.what, d.sel(), d.n());
        }
        d.reset(word(12, 0), word(12, 0), 0);
        d.set(word(12, 0), 0, 0);
        check(d.sel() == 0 && d.n() == 9, "4a: w0 changed to 0 before the first edge: n=%d, expected 9", d.n());
        d.set(word(12, 0), word(13, 5), 0);
        check(d.sel() == 0 && d.n() == 13, "4a: w0 changed to 13.x before the first edge: n=%d, expected 13", d.n());
        // Reset in mid-run returns to sel = 0, n from w0.
        d.set(word(11, 3 << 16), word(11, 3 << 16), 4);
        d.edge();
        d.edge();
        d.reset(word(12, 0), word(12, 0), 0);
        check(d.sel() == 0 && d.n() == 12, "4a: reset in mid-run: sel=%d n=%d, expected 0, 12", d.sel(), d.n());
    }

    // ---- 4b: typed known answers -------------------------------------------------------
    // wc = clamp(w); K = wc[22:16] + y; n = K div 8; sel' = (sel + K) mod 8; x = wc[15:0].
    // Worked table (sel before, K, n, sel after):
    //  w                         wc[22:16]  x      y    K    n   sel
    //  6710886 (12.8)            102        26214  +1   103  12  0 -> 7
    //  0 (M = 0: clamped up)     79         39322  -3    76   9  7 -> 3
    //  0x7FFFFF (clamped down)   112        0      +4   116  14  3 -> 7
    //  5177344 (9.875: up)       79         39322   0    79   9  7 -> 6
    //  7340032 (14)              112        0      -3   109  13  6 -> 3
    //  5242880 (10)              80         0      +2    82  10  3 -> 5
    //  7340031 (just under 14)   111        65535  +4   115  14  5 -> 0
    //  5216665 (W_MIN - 1: up)   79         39322  +1    80  10  0 -> 0
    {
        const Step table[] = {{6710886, 1, 12, 7, 26214}, {0, -3, 9, 3, 39322},       {0x7FFFFF, 4, 14, 7, 0},
                              {5177344, 0, 9, 6, 39322},  {7340032, -3, 13, 3, 0},     {5242880, 2, 10, 5, 0},
                              {7340031, 4, 14, 0, 65535}, {5216665, 1, 10, 0, 39322}};
        d.reset(6710886, 6710886, 0);
        int bad = 0;
        std::printf("4b:        w   y ->  n sel      x\n");
        for (const Step& s : table) {
            d.set(s.w, s.w, s.y);
            uint32_t x = d.x();
            d.edge();
            bool ok = d.n() == s.n && d.sel() == s.sel && x == s.x;
            bad += !ok;
            std::printf("    %8u %+d -> %2d %d %6u (expected %2d %d %6u)%s\n", s.w, s.y, d.n(), d.sel(), x, s.n, s.sel,
                        s.x, ok ? "" : "  FAIL");
        }
        check(bad == 0, "4b: %d of %zu typed steps differ", bad, sizeof table / sizeof table[0]);
    }

    // ---- 4c: random words inside the specification ---------------------------------------
    {
        std::mt19937 rng(12181u);  // fixed seed
        const int cycles = 1000000;
        std::vector<int> kv, nv, sb, sa;
        kv.reserve(cycles);
        nv.reserve(cycles);
        sb.reserve(cycles);
        sa.reserve(cycles);
        d.reset(kWMin, kWMin, 0);
        int per_cycle_bad = 0;
        for (int i = 0; i < cycles; ++i) {
            uint32_t w = kWMin + uint32_t(rng() % (kWMax - kWMin + 1));
            int y = int(rng() % 8) - 3;
            int k = int(w >> 16) + y;
            int s0 = d.sel();
            d.set(w, w, y);
            bool x_ok = d.x() == (w & 0xFFFF);
            d.edge();
            kv.push_back(k);
            nv.push_back(d.n());
            sb.push_back(s0);
            sa.push_back(d.sel());
            if (d.n() != k / 8 || d.sel() != (s0 + k) % 8 || !x_ok) {
                if (per_cycle_bad < 5)
                    check(false, "4c cycle %d: w=%u y=%d K=%d sel %d -> n=%d sel=%d, expected n=%d sel=%d", i, w, y,
                          k, s0, d.n(), d.sel(), k / 8, (s0 + k) % 8);
                ++per_cycle_bad;
            }
        }
        long long lhs = 0, rhs = 0;
        bool ok = sum_identity_ok(kv, nv, sb, sa, &lhs, &rhs);
        check(ok, "4c: sum(8n + dsel) = %lld but sum(K) = %lld", lhs, rhs);
        check(per_cycle_bad == 0, "4c: %d cycles with wrong n, sel or x", per_cycle_bad);
        std::printf("4c: %d cycles, N_F in 9.95..14: per-cycle errors %d, sum(8n+dsel)=%lld sum(K)=%lld\n", cycles,
                    per_cycle_bad, lhs, rhs);

        // Checker self-test: one sel step off by one must break the identity.
        std::vector<int> sa_bad = sa;
        sa_bad[cycles / 2] = (sa_bad[cycles / 2] + 1) % 8;
        long long l2 = 0, r2 = 0;
        check(!sum_identity_ok(kv, nv, sb, sa_bad, &l2, &r2), "self-test: a corrupted sel step was not caught");
    }

    // ---- 4d: the whole word span: K and n ranges -------------------------------------------
    {
        std::mt19937 rng(19995u);  // fixed seed
        const int cycles = 1000000;
        d.reset(0, 0, 0);
        int kmin = 999, kmax = -999, nmin = 99, nmax = -99, bad = 0;
        for (int i = 0; i < cycles; ++i) {
            // a quarter at the span's ends, the rest uniform over 0 .. 2^23 - 1
            uint32_t w;
            switch (rng() % 8) {
                case 0: w = kWMin - 1 + (rng() % 3); break;
                case 1: w = kWMax - 1 + (rng() % 3); break;
                default: w = rng() & 0x7FFFFF; break;
            }
            int y = int(rng() % 8) - 3;
            int s0 = d.sel();
            d.set(w, w, y);
            uint32_t x = d.x();
            d.edge();
            int k = 8 * d.n() + (((d.sel() - s0) % 8) + 8) % 8;
            int k_exp = int(clampw(w) >> 16) + y;
            if (!k_in_range(k) || d.n() < 9 || d.n() > 14 || k != k_exp || x != (clampw(w) & 0xFFFF)) {
                if (bad < 5)
                    check(false, "4d cycle %d: w=%u y=%d: K=%d (expected %d) n=%d x=%u (expected %u)", i, w, y, k,
                          k_exp, d.n(), x, clampw(w) & 0xFFFF);
                ++bad;
            }
            kmin = k < kmin ? k : kmin;
            kmax = k > kmax ? k : kmax;
            nmin = d.n() < nmin ? d.n() : nmin;
            nmax = d.n() > nmax ? d.n() : nmax;
        }
        check(bad == 0, "4d: %d cycles with K outside 76..116, n outside 9..14, or not the clamped word's", bad);
        check(kmin == 76 && kmax == 116, "4d: K ranged %d..%d; both ends 76 and 116 must be reached", kmin, kmax);
        check(nmin == 9 && nmax == 14, "4d: n ranged %d..%d; both ends 9 and 14 must be reached", nmin, nmax);
        std::printf("4d: %d cycles over the whole word span: K %d..%d, n %d..%d, errors %d\n", cycles, kmin, kmax,
                    nmin, nmax, bad);
        // Checker self-test: the range check must refuse 75 and 117.
        check(!k_in_range(75) && !k_in_range(117) && k_in_range(76) && k_in_range(116),
              "self-test: the K range check does not refuse 75 or 117");
    }

    // ---- 4e: integer mode -------------------------------------------------------------------
    {
        const uint32_t w = word(12, 6u * 65536u + 26214u);
        d.int_mode = 0;
        d.reset(w, w, 0);
        int bad_int = 0, bad_frac = 0;
        for (int pass = 0; pass < 2; ++pass) {
            d.int_mode = pass == 0 ? 1 : 0;
            for (int y = -3; y <= 4; ++y) {
                int s0 = d.sel();
                d.set(w, w, y);
                d.edge();
                int k = 8 * d.n() + (((d.sel() - s0) % 8) + 8) % 8;
                if (pass == 0) bad_int += k != 102;
                else bad_frac += k != 102 + y;
            }
        }
        d.int_mode = 0;
        check(bad_int == 0 && bad_frac == 0, "4e: integer mode: %d divisions not 102; fractional: %d not 102 + y",
              bad_int, bad_frac);
        std::printf("4e: int_mode high: K = 102 for y = -3..+4 (%d off); low: K = 102 + y (%d off)\n", bad_int,
                    bad_frac);
    }

    return pasco_test::finish("test_divctl");
}
