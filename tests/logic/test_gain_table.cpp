// Known-answer test of pasco_gain_table (Verilated, top pasco_gain_table), the generated table
// of the pump's trim from the gain measurement Delta = N1 - N0 (tools/gen_gain_table.py),
// against the rule worked out here again from its two constants: K = 28.4 counts (the design's
// Delta at trim 15: 1006 A*Hz/V * 512 * 13.8 kohm / 250 MHz = 28.43) and a = 4.19
// (I(trim 0) / I(unit), 1.72 / 0.41 uA):
//     trim = round((a + 15) * K / Delta - a), held to 0..15 (15 for Delta <= 0).
//  G1. Every Delta of 0..4095 gives the rule's trim; the trim never rises with Delta.
//  G2. Known points: Delta = K (28) and below -> 15; 41 (tt's design point, bands 6, N_F 12.8:
//      the product at trim 15 is (a + 15) / (a + 9) = 1.455 times the design value, K * 1.455
//      = 41.3) -> 9; 117 and above -> 0; 116 -> 1.
//  G3. The constants that the table exports to the C++ side: K_MILLI = 28400, A_MILLI = 4190.
//  Self-test: the rule with twice the window (Delta read as twice itself), and the rule with
//  K and a swapped for each other's role (trim = round((K + 15) a / Delta - K)), each
//  disagree with the table.
#include <cmath>
#include <cstdio>
#include <memory>

#include "Vpasco_gain_table.h"
#include "Vpasco_gain_table_pasco_gain_table.h"
#include "check.h"
#include "verilated.h"

using pasco_test::check;

namespace {
constexpr double kK = 28.4, kA = 4.19;
int rule(int delta, double scale = 1.0) {
    if (delta <= 0) return 15;
    const double t = std::floor((kA + 15) * kK / (delta * scale) - kA + 0.5);
    return t < 0 ? 0 : t > 15 ? 15 : int(t);
}
int swapped(int delta) {
    if (delta <= 0) return 15;
    const double t = std::floor((kK + 15) * kA / delta - kK + 0.5);
    return t < 0 ? 0 : t > 15 ? 15 : int(t);
}
}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    auto ctx = std::make_unique<VerilatedContext>();
    auto top = std::make_unique<Vpasco_gain_table>(ctx.get());
    auto look = [&](int d) {
        top->delta = d & 0xFFF;
        top->eval();
        return int(top->trim);
    };
    int bad = 0, rises = 0, diff2 = 0, diffs = 0, prev = 15;
    for (int d = 0; d < 4096; ++d) {
        const int t = look(d);
        bad += t != rule(d);
        rises += t > prev;
        prev = t;
        diff2 += t != rule(d, 2.0);
        diffs += t != swapped(d);
    }
    check(bad == 0, "G1: %d of 4096 entries differ from the rule", bad);
    check(rises == 0, "G1: the trim rises %d times with Delta", rises);
    const bool g2 = look(0) == 15 && look(28) == 15 && look(41) == 9 && look(116) == 1 && look(117) == 0 &&
                    look(4095) == 0;
    check(g2, "G2: Delta 0 -> %d (15), 28 -> %d (15), 41 -> %d (9), 116 -> %d (1), 117 -> %d (0), 4095 -> %d (0)",
          look(0), look(28), look(41), look(116), look(117), look(4095));
    const bool g3 = Vpasco_gain_table_pasco_gain_table::K_MILLI == 28400 &&
                    Vpasco_gain_table_pasco_gain_table::A_MILLI == 4190;
    check(g3, "G3: K_MILLI %u (28400), A_MILLI %u (4190)", unsigned(Vpasco_gain_table_pasco_gain_table::K_MILLI),
          unsigned(Vpasco_gain_table_pasco_gain_table::A_MILLI));
    check(diff2 > 0 && diffs > 0, "self-test: a rule with twice the window (%d differ) or K and a swapped (%d) "
          "agrees with the table", diff2, diffs);
    std::printf("G1: 4096 entries against the rule: %d differ, %d rises; G2: 41 -> %d, 116 -> %d, 117 -> %d; "
                "G3: K_MILLI %u, A_MILLI %u\n", bad, rises, look(41), look(116), look(117),
                unsigned(Vpasco_gain_table_pasco_gain_table::K_MILLI),
                unsigned(Vpasco_gain_table_pasco_gain_table::A_MILLI));
    return pasco_test::finish("test_gain_table");
}
