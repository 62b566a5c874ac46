// Known-answer test of pasco_trim_table (Verilated, top pasco_trim_table), the generated table
// of the pump's trim by band and M (tools/gen_trim_table.py), against the rule worked out
// here again from its inputs: Icp * Kvco / N held at the filter's design value, K = 1006
// A*Hz/V, so Icp0 = 1006 * 12.8 / 2.334e9 = 5.517 uA at band 6 and N_F 12.8, with Icp = Iu *
// (4 + trim), Iu = 0.41 uA, N = M + 0.5, Kvco at tt 2.722 / 2.334 / 1.860 GHz/V at bands
// 0 / 6 / 15, linear in the band code between them;
// trim = round(Icp0/0.41 * Kvco(6)/Kvco(b) * N/12.8) - 4, held to 0..15.
//  K1. All 96 entries (bands 0..15, M 9..14) equal the rule; band 6 with M 12 gives 9 (the
//      design point: 13.14 units); the trim rises with M and with the band code (Kvco falls
//      with it).
//  K2. M outside 9..14 reads as the nearest end (M 0 and 8 as 9, 15 as 14).
//  Self-test: the rule with the gains swapped end for end must disagree with the table.
#include <cmath>
#include <cstdio>
#include <memory>

#include "Vpasco_trim_table.h"
#include "check.h"
#include "verilated.h"

using pasco_test::check;

namespace {
double kvco(int b, bool swapped) {
    double k0 = swapped ? 1.860 : 2.722, k15 = swapped ? 2.722 : 1.860, k6 = 2.334;
    return b <= 6 ? k0 + (k6 - k0) * b / 6.0 : k6 + (k15 - k6) * (b - 6) / 9.0;
}
int rule(int b, int m, bool swapped = false) {
    double units = (1006.0 * 12.8 / 2.334e9 * 1e6 / 0.41) * (2.334 / kvco(b, swapped)) * ((m + 0.5) / 12.8);
    int t = int(std::lround(units)) - 4;
    return t < 0 ? 0 : t > 15 ? 15 : t;
}
}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    auto ctx = std::make_unique<VerilatedContext>();
    auto top = std::make_unique<Vpasco_trim_table>(ctx.get());
    auto look = [&](int b, int m) {
        top->band = b;
        top->m = m;
        top->eval();
        return int(top->trim);
    };
    int bad = 0, mono = 0, diff_swapped = 0;
    for (int b = 0; b < 16; ++b)
        for (int m = 9; m <= 14; ++m) {
            int t = look(b, m);
            bad += t != rule(b, m);
            if (m > 9 && t < look(b, m - 1)) ++mono;
            if (b > 0 && t < look(b - 1, m)) ++mono;
            diff_swapped += t != rule(b, m, true);
        }
    check(bad == 0, "K1: %d of 96 entries differ from the rule", bad);
    check(look(6, 12) == 9, "K1: band 6, M 12 gives %d, expected the design point's 9", look(6, 12));
    check(mono == 0, "K1: the trim falls %d times with M or band", mono);
    check(look(3, 0) == look(3, 9) && look(3, 8) == look(3, 9) && look(3, 15) == look(3, 14),
          "K2: M outside 9..14 does not read as the nearest end");
    check(diff_swapped > 0, "self-test: the swapped rule agrees with the table");
    std::printf("K1: 96 entries against the rule: %d differ; band 6 M 12 -> %d; band 0 M 9 -> %d, band 15 M 14 -> %d\n",
                bad, look(6, 12), look(0, 9), look(15, 14));
    return pasco_test::finish("test_trim_table");
}
