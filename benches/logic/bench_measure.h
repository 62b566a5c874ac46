// The logic bench's measurements on the loop model's series (benches/logic/logic_bench.cpp),
// header-only so that their known-answer test (tests/logic_bench/test_bench_measure.cpp)
// runs the same code.
//   window_mean      the mean of a series over the w samples that end at index i
//   measure_triangle the down-spread triangle on the ring's frequency, one sample a reference
//                    cycle: the series smoothed by a w-sample moving mean, its largest and
//                    smallest values (the top and bottom), the depth (top - bottom) / top, and
//                    the period from the falling crossings of the middle level (with a
//                    hysteresis of a quarter of the swing either side, so that the MASH's
//                    dither cannot cross it twice), the mean spacing of successive crossings;
//                    the mean of the raw series over the whole periods between the first and
//                    last crossings. Fewer than three crossings (two whole periods), or a
//                    series too short or not finite, gives valid = false.
//   division_k       the division in eighths that two successive (n, sel) pairs of the logic
//                    give: K = 8 n + ((sel - sel_prev) mod 8) (docs/architecture.md, the
//                    divider's scheme: sel' = (sel + K) mod 8, n = floor(K / 8)).
#pragma once

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <vector>

namespace logic_bench {

inline double window_mean(const std::vector<double>& f, size_t i, size_t w) {
    const size_t a = i + 1 >= w ? i + 1 - w : 0;
    double s = 0;
    for (size_t k = a; k <= i; ++k) s += f[k];
    return s / static_cast<double>(i + 1 - a);
}

struct Triangle {
    bool valid = false;
    double top = NAN, bottom = NAN;
    double depth = NAN;           // (top - bottom) / top
    double period = NAN;          // samples
    double mean = NAN;            // raw series' mean over whole periods
    int crossings = 0;
};

inline Triangle measure_triangle(const std::vector<double>& f, size_t w) {
    Triangle r;
    if (w < 1 || f.size() < 4 * w) return r;
    for (double x : f)
        if (!std::isfinite(x)) return r;
    std::vector<double> s(f.size() - (w - 1));
    double acc = 0;
    for (size_t k = 0; k < w; ++k) acc += f[k];
    s[0] = acc / static_cast<double>(w);
    for (size_t k = w; k < f.size(); ++k) {
        acc += f[k] - f[k - w];
        s[k - w + 1] = acc / static_cast<double>(w);
    }
    const auto mm = std::minmax_element(s.begin(), s.end());
    r.bottom = *mm.first;
    r.top = *mm.second;
    if (!(r.top > 0) || !(r.top > r.bottom)) return r;
    r.depth = (r.top - r.bottom) / r.top;
    const double mid = 0.5 * (r.top + r.bottom), hyst = 0.25 * (r.top - r.bottom);
    // falling crossings of mid, armed once the series has been above mid + hyst
    std::vector<double> cross;
    bool armed = false;
    for (size_t k = 1; k < s.size(); ++k) {
        if (s[k] > mid + hyst) armed = true;
        if (armed && s[k - 1] >= mid && s[k] < mid) {
            const double x = static_cast<double>(k - 1) + (s[k - 1] - mid) / (s[k - 1] - s[k]);
            cross.push_back(x + 0.5 * static_cast<double>(w - 1));  // the smoothed sample's centre
            armed = false;
        }
    }
    r.crossings = static_cast<int>(cross.size());
    if (cross.size() < 3) return r;
    r.period = (cross.back() - cross.front()) / static_cast<double>(cross.size() - 1);
    const size_t a = static_cast<size_t>(std::lround(cross.front())), b = static_cast<size_t>(std::lround(cross.back()));
    double sum = 0;
    for (size_t k = a; k < b && k < f.size(); ++k) sum += f[k];
    r.mean = sum / static_cast<double>(b - a);
    r.valid = true;
    return r;
}

inline int division_k(int n, int sel, int sel_prev) { return 8 * n + ((sel - sel_prev) & 7); }

}  // namespace logic_bench
