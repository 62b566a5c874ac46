// Known-answer test of pasco_gain_table (Verilated, top pasco_gain_table), the generated table
// of the pump's trim from the gain measurement Delta = N1 - N0 (tools/gen_gain_table.py),
// against the rule worked out here again from its constants: the forced trim T0 = GAIN_TRIM = 12
// (trim 12's current, a chord of 57 mV at tt, sits where the loop locks: rtl/pasco_seq.sv),
// K = 30.7 counts (the Delta at which trim T0 is right, tuned on the model at tt) and a = 8.42
// (I(trim 0) / I(unit) of the pump's DAC, a base of 8 units: spice/pasco_cp.sp; bench pump at
// tt, trim 0 1.761 uA, trim 15 4.897 uA, so Iu = 3.136 / 15 = 0.209 uA and a = 1.761 / 0.209):
//     trim = round((a + T0) * K / Delta - a), held to 0..15 (15 for Delta <= 0).
//  G1. Every Delta of 0..4095 gives the rule's trim; the trim never rises with Delta.
//  G2. Known points: 27 and below -> 15, 28 -> 14; 30 and 31 (about K) -> 12 (T0 itself); 44
//      (tt's Delta at M = 9 to 11 in the model's bandwidth runs) -> 6; 59 (ss_hot's) -> 2;
//      70 -> 1, 71 and above -> 0.
//  G3. The table's parameters as pasco_seq passes them: GAIN_WIN 512, T0 12 (the table's
//      elaboration fails for any other).
//  Self-test: the rule with twice the window (Delta read as twice itself), the rule with K and
//  a swapped for each other's role (trim = round((K + T0) a / Delta - K)), and the rule with
//  the forced trim 6 (trim = round((a + 6) K / Delta - a)) each disagree with the table.
#include <cmath>
#include <cstdio>
#include <memory>

#include "Vpasco_gain_table.h"
#include "Vpasco_gain_table_pasco_gain_table.h"
#include "check.h"
#include "verilated.h"

using pasco_test::check;

namespace {
constexpr double kK = 30.7, kA = 8.42;  // tools/gen_gain_table.py's K_COUNTS, A_RATIO
constexpr int kT0 = 12;  // the forced trim (pasco_core's GAIN_TRIM)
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
        diff15 += t != rule(d, 1.0, 6);
    }
    check(bad == 0, "G1: %d of 4096 entries differ from the rule", bad);
    check(rises == 0, "G1: the trim rises %d times with Delta", rises);
    const bool g2 = look(0) == 15 && look(27) == 15 && look(28) == 14 && look(30) == 12 && look(31) == 12 &&
                    look(44) == 6 && look(59) == 2 && look(70) == 1 && look(71) == 0 && look(4095) == 0;
    check(g2, "G2: Delta 0 -> %d (15), 27 -> %d (15), 28 -> %d (14), 30 -> %d (12), 31 -> %d (12), 44 -> %d (6), "
          "59 -> %d (2), 70 -> %d (1), 71 -> %d (0), 4095 -> %d (0)", look(0), look(27), look(28), look(30), look(31),
          look(44), look(59), look(70), look(71), look(4095));
    const unsigned win = Vpasco_gain_table_pasco_gain_table::GAIN_WIN, t0 = Vpasco_gain_table_pasco_gain_table::T0;
    check(win == 512 && t0 == unsigned(kT0), "G3: GAIN_WIN %u (512), T0 %u (12)", win, t0);
    check(diff2 > 0 && diffs > 0 && diff15 > 0, "self-test: a rule with twice the window (%d differ), K and a swapped "
          "(%d) or the forced trim 6 (%d) agrees with the table", diff2, diffs, diff15);
    std::printf("G1: 4096 entries against the rule: %d differ, %d rises; G2: 28 -> %d, 31 -> %d, 44 -> %d, 71 -> %d; "
                "G3: GAIN_WIN %u, T0 %u\n", bad, rises, look(28), look(31), look(44), look(71), win, t0);
    return pasco_test::finish("test_gain_table");
}
