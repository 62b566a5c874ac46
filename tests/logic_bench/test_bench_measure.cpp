// Known-answer tests of the logic bench's measurements (benches/logic/bench_measure.h), on
// series written here: one sample a reference cycle, as the bench's.
//  M1. A triangle of period 8000 samples and depth 0.5 % of 3.2 GHz, with a dither of +2000,
//      -1000, -1000 ppm (period 3, mean zero: a MASH-like dither far above the smoothing's
//      100 samples) on top: period 8000 within 1 sample, depth within 1 % of 0.5 %, top within 32 ppm
//      (the dither's own share of a 100-sample mean), mean (1 - depth/2) within 10 ppm; started
//      at the top and at the bottom (both orders of the extremes).
//  M2. Period 4000 and depth 0.25 %: measured as 4000 and 0.25 % (a factor of 2 either way is
//      seen), and a period of 8000 taken from 4000's series fails the bench's 0.5 % window.
//  M3. Fewer than three falling crossings (1.5 periods), a flat series, a series with a NaN,
//      and one shorter than four smoothing windows: not valid.
//  M4. division_k: K = 8 n + (sel - sel_prev) mod 8 for a forward step, a wrap and no step.
#include <cmath>
#include <cstdio>
#include <vector>

#include "bench_measure.h"

using logic_bench::measure_triangle;

static int fails = 0;
static void check(bool ok, const char* what) {
    std::printf("%s: %s\n", what, ok ? "ok" : "FAIL");
    if (!ok) ++fails;
}

static std::vector<double> triangle(size_t n, double period, double depth, double f0, bool from_bottom) {
    std::vector<double> f(n);
    for (size_t k = 0; k < n; ++k) {
        double ph = std::fmod(static_cast<double>(k) / period + (from_bottom ? 0.5 : 0.0), 1.0);
        const double v = ph < 0.5 ? 2 * ph : 2 * (1 - ph);  // 0 at the top, 1 at the bottom
        const double dither = (k % 3 == 0 ? 2e-3 : -1e-3);   // mean zero over 3
        f[k] = f0 * (1 - depth * v) * (1 + dither);
    }
    return f;
}

int main() {
    const double f0 = 3.2e9;
    for (int order = 0; order < 2; ++order) {
        const auto f = triangle(40000, 8000, 0.005, f0, order == 1);
        const auto t = measure_triangle(f, 100);
        std::printf("M1 (%s first): period %.2f, depth %.5f %%, top %.3f ppm, mean %.3f ppm, crossings %d\n",
                    order ? "bottom" : "top", t.period, t.depth * 100, (t.top / f0 - 1) * 1e6,
                    (t.mean / (f0 * (1 - 0.0025)) - 1) * 1e6, t.crossings);
        check(t.valid && std::fabs(t.period - 8000) < 1.0, "M1 period 8000");
        check(std::fabs(t.depth / 0.005 - 1) < 0.01, "M1 depth 0.5 %");
        check(std::fabs(t.top / f0 - 1) < 3.2e-5, "M1 top");
        check(std::fabs(t.mean / (f0 * (1 - 0.0025)) - 1) < 1e-5, "M1 mean");
    }
    {
        const auto t = measure_triangle(triangle(40000, 4000, 0.0025, f0, false), 100);
        std::printf("M2: period %.2f, depth %.5f %%\n", t.period, t.depth * 100);
        check(t.valid && std::fabs(t.period - 4000) < 1.0, "M2 period 4000");
        check(std::fabs(t.depth / 0.0025 - 1) < 0.02, "M2 depth 0.25 %");
        check(!(std::fabs(t.period - 8000) <= 0.005 * 8000), "M2 a period of 8000 expected: fails");
    }
    {
        check(!measure_triangle(triangle(12000, 8000, 0.005, f0, false), 100).valid, "M3 1.5 periods: not valid");
        check(!measure_triangle(std::vector<double>(40000, f0), 100).valid, "M3 flat: not valid");
        auto g = triangle(40000, 8000, 0.005, f0, false);
        g[20000] = NAN;
        check(!measure_triangle(g, 100).valid, "M3 a NaN: not valid");
        check(!measure_triangle(std::vector<double>(399, f0), 100).valid, "M3 too short: not valid");
    }
    check(logic_bench::division_k(12, 6, 3) == 99, "M4 K 12*8 + 3");
    check(logic_bench::division_k(12, 1, 6) == 99, "M4 K with a wrap of sel");
    check(logic_bench::division_k(11, 4, 4) == 88, "M4 K with no step");
    std::printf("test_bench_measure: %s\n", fails ? "FAIL" : "PASS");
    return fails ? 1 : 0;
}
