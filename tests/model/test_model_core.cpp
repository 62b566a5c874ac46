// The Verilated logic (pasco_core) in the loop, against the stub and the ratio, with a ring of
// constant frequency f0 (every band's table flat to 1 kHz/V, no vreg term), preset start:
//   N_F = 12 (F = 0): every fb period 12 / f0 until the seeded MASH's third stage first
//     carries (about 362 divisions), then whole eighths with the total 12 a division;
//   N_F = 12 + 3/8: every period 99/8 / f0 over the first 1 us;
//   N_F = 12.79999924 (the MASH acting): every period a whole number of eighths, K within
//     8M + Fi - 3 .. 8M + Fi + 4, the total within 3 eighths of N_F x count, as with the stub;
//   a step of F at 3 us (the preset pins): the mean period afterwards is the new ratio's.
#include <vector>

#include "loop.h"
#include "model_test.h"
#include "stub_core.h"
#include "verilated_core.h"

namespace {

const double kF0 = 3.2e9;

pasco::ParamFile flat(const mt::Args& a) {
    std::map<std::string, double> extra;
    const char* v[5] = {"0p15", "0p25", "0p325", "0p4", "0p5"};
    for (int b = 0; b < 16; ++b)
        for (int k = 0; k < 5; ++k) extra["vco_f_b" + std::to_string(b) + "_" + v[k] + "_ghz"] = kF0 * 1e-9 + 1e-7 * k;
    extra["vco_kvreg_ghz_per_v"] = 0.0;
    return mt::dev_params(a, extra);
}

std::vector<double> fb_times(pasco::Core& core, const pasco::ParamFile& p, uint32_t f, double t_end,
                             double t_step = -1, uint32_t f_step = 0) {
    pasco::LoopConfig cfg;
    cfg.preset = true;
    cfg.preset_band = 6;
    cfg.preset_trim = 4;
    cfg.preset_vctrl = 0.325;
    // The divider's count is what is checked here, at ratios that are not the ring's at this
    // band: vctrl drifts where it will, beyond the ring's table too (LoopConfig::outside).
    cfg.outside = true;
    pasco::Loop loop(p, core, cfg);
    std::vector<double> t;
    loop.on_fb = [&](double tt, int64_t) { t.push_back(tt); };
    pasco::CoreSetup s;
    s.mode = pasco::Mode::Fractional;
    s.m = 12;
    s.f = f;
    s.preset = true;
    s.band = 6;
    s.trim = 4;
    loop.start(s);
    if (t_step > 0) {
        loop.run_until(t_step);
        loop.set_word(12, f_step);
    }
    loop.run_until(t_end);
    return t;
}

std::vector<int> eighths(const std::vector<double>& t, size_t from) {
    std::vector<int> k;
    for (size_t i = from; i + 1 < t.size(); ++i) k.push_back(static_cast<int>(std::lround((t[i + 1] - t[i]) * kF0 * 8)));
    return k;
}

}  // namespace

int main(int argc, char** argv) {
    return mt::run_test("test_model_core", argc, argv, [](const mt::Args& a) {
        const pasco::ParamFile p = flat(a);
        const double tv = 1 / kF0;
        {
            pasco::VerilatedCore c;
            // The first 1 us, before the seeded MASH's third stage first carries.
            auto t = fb_times(c, p, 0, 1e-6);
            CHECK(t.size() > 200);
            double worst = 0;
            for (size_t k = 5; k + 1 < t.size(); ++k) worst = std::max(worst, std::fabs(t[k + 1] - t[k] - 12 * tv));
            CHECK_NEAR(worst, 0.0, 1e-15);
            // Over 8 us, its zero-mean dither: whole eighths, the total 12 a division.
            pasco::VerilatedCore c2;
            auto u = fb_times(c2, p, 0, 8e-6);
            double off = 0, dev = 0;
            for (size_t k = 5; k + 1 < u.size(); ++k) {
                const double e8 = (u[k + 1] - u[k]) / tv * 8;
                off = std::max(off, std::fabs(e8 - std::lround(e8)));
                dev = std::max(dev, std::fabs(e8 - 96));
            }
            CHECK_NEAR(off, 0.0, 1e-5);
            CHECK(dev >= 1);
            CHECK_NEAR((u.back() - u[5]) / tv * 8, 96.0 * static_cast<double>(u.size() - 6), 3.0);
        }
        {
            pasco::VerilatedCore c;
            auto t = fb_times(c, p, 3u << 16, 1e-6);
            double worst = 0;
            for (size_t k = 5; k + 1 < t.size(); ++k) worst = std::max(worst, std::fabs(t[k + 1] - t[k] - 99.0 / 8 * tv));
            CHECK_NEAR(worst, 0.0, 1e-15);
        }
        {
            const uint32_t f = 419430;
            const double nf = 12 + f / 524288.0;
            pasco::VerilatedCore c;
            pasco::StubCore s;
            auto tc = fb_times(c, p, f, 12e-6), ts = fb_times(s, p, f, 12e-6);
            auto kc = eighths(tc, 5), ks = eighths(ts, 5);
            int kmin = 1000, kmax = -1000;
            double off = 0;
            for (size_t i = 5; i + 1 < tc.size(); ++i) off = std::max(off, std::fabs((tc[i + 1] - tc[i]) / tv * 8 - std::lround((tc[i + 1] - tc[i]) / tv * 8)));
            for (int k : kc) { kmin = std::min(kmin, k); kmax = std::max(kmax, k); }
            CHECK_NEAR(off, 0.0, 1e-5);
            CHECK(kmin >= 96 + 6 - 3 && kmax <= 96 + 6 + 4 && kmin < kmax);
            CHECK_NEAR((tc.back() - tc[5]) / tv * 8, 8 * nf * static_cast<double>(tc.size() - 6), 3.0);
            // The stub's C++ MASH gives the same ratio (their sequences differ: the RTL's word
            // reaches the fb domain through its synchroniser, so its accumulators start from
            // other states).
            CHECK_NEAR((ts.back() - ts[5]) / tv * 8, 8 * nf * static_cast<double>(ts.size() - 6), 3.0);
        }
        {
            pasco::VerilatedCore c;
            const uint32_t f1 = 450000;
            auto t = fb_times(c, p, 419430, 8e-6, 3e-6, f1);
            size_t i0 = 0;
            while (i0 < t.size() && t[i0] < 4e-6) ++i0;
            const size_t cnt = t.size() - 1 - i0;
            CHECK_NEAR((t.back() - t[i0]) / tv * 8, 8 * (12 + f1 / 524288.0) * static_cast<double>(cnt), 3.0);
        }
    });
}
