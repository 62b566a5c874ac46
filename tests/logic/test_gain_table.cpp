// Known-answer test of pasco_gain_table (Verilated, top pasco_gain_table), the generated table
// of the pump's trim from the gain measurement Delta = N1 - N0 (tools/gen_gain_table.py),
// against the rule worked out here again from its constants: the forced trim T0 = GAIN_TRIM = 6
// (the gain is measured with the pump at trim 6, not 15: trim 15's 110 mV chord reached into the
// bend of the ring's frequency against vctrl, above about 0.4 V, and measured a gain up to 1.44
// times below the lock point's (the model's bandwidth runs: rtl/pasco_seq.sv); trim 6's 57 mV chord sits where the loop locks), K = 28.4 counts
// (the design's Delta, the same for any T0: 1006 A*Hz/V * 512 * 13.8 kohm / 250 MHz = 28.43) and
// a = 4.19 (I(trim 0) / I(unit), 1.72 / 0.41 uA):
//     trim = round((a + T0) * K / Delta - a), held to 0..15 (15 for Delta <= 0).
//  G1. Every Delta of 0..4095 gives the rule's trim; the trim never rises with Delta.
//  G2. Known points: Delta = K (28) -> 6 (T0 itself); 22 (tt's design point, band 6, N_F 12.8:
//      trim 9 is right there, so trim 6's product is (a + 6) / (a + 9) = 0.773 of the design
//      value, K * 0.773 = 21.9) -> 9; 15 and below -> 15, 16 -> 14; 62 and above -> 0; 61 -> 1.
//  G3. The constants that the table exports to the C++ side: K_MILLI = 28400, A_MILLI = 4190,
//      T0 = 6.
//  Self-test: the rule with twice the window (Delta read as twice itself), the rule with K and
//  a swapped for each other's role (trim = round((K + T0) a / Delta - K)), and the rule with the
//  old forced trim 15 (trim = round((a + 15) K / Delta - a)) each disagree with the table.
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
constexpr int kT0 = 6;  // the forced trim (pasco_core's GAIN_TRIM)
int rule(int delta, double scale = 1.0, int t0 = kT0) {
    if (delta <= 0) return 15;
    const double t = std::floor((kA + t0) * kK / (delta * scale) - kA + 0.5);
    return t < 0 ? 0 : t > 15 ? 15 : int(t);
}
int swapped(int delta) {
    if (delta <= 0) return 15;
    const double t = std::floor((kK + kT0) * kA / delta - kK + 0.5);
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
    int bad = 0, rises = 0, diff2 = 0, diffs = 0, diff15 = 0, prev = 15;
    for (int d = 0; d < 4096; ++d) {
        const int t = look(d);
        bad += t != rule(d);
        rises += t > prev;
        prev = t;
        diff2 += t != rule(d, 2.0);
        diffs += t != swapped(d);
        diff15 += t != rule(d, 1.0, 15);
    }
    check(bad == 0, "G1: %d of 4096 entries differ from the rule", bad);
    check(rises == 0, "G1: the trim rises %d times with Delta", rises);
    const bool g2 = look(0) == 15 && look(15) == 15 && look(16) == 14 && look(22) == 9 && look(28) == 6 &&
                    look(61) == 1 && look(62) == 0 && look(4095) == 0;
    check(g2, "G2: Delta 0 -> %d (15), 15 -> %d (15), 16 -> %d (14), 22 -> %d (9), 28 -> %d (6), 61 -> %d (1), "
          "62 -> %d (0), 4095 -> %d (0)", look(0), look(15), look(16), look(22), look(28), look(61), look(62), look(4095));
    const bool g3 = Vpasco_gain_table_pasco_gain_table::K_MILLI == 28400 &&
                    Vpasco_gain_table_pasco_gain_table::A_MILLI == 4190 && Vpasco_gain_table_pasco_gain_table::T0 == kT0;
    check(g3, "G3: K_MILLI %u (28400), A_MILLI %u (4190), T0 %u (6)", unsigned(Vpasco_gain_table_pasco_gain_table::K_MILLI),
          unsigned(Vpasco_gain_table_pasco_gain_table::A_MILLI), unsigned(Vpasco_gain_table_pasco_gain_table::T0));
    check(diff2 > 0 && diffs > 0 && diff15 > 0, "self-test: a rule with twice the window (%d differ), K and a swapped "
          "(%d) or the forced trim 15 (%d) agrees with the table", diff2, diffs, diff15);
    std::printf("G1: 4096 entries against the rule: %d differ, %d rises; G2: 22 -> %d, 28 -> %d, 61 -> %d, 62 -> %d; "
                "G3: K_MILLI %u, A_MILLI %u\n", bad, rises, look(22), look(28), look(61), look(62),
                unsigned(Vpasco_gain_table_pasco_gain_table::K_MILLI),
                unsigned(Vpasco_gain_table_pasco_gain_table::A_MILLI));
    return pasco_test::finish("test_gain_table");
}
