// The divider's edges from a ring of constant frequency f0 (every band's table flat to 1 kHz/V,
// no vreg term), through the whole loop with the stub logic: the fb period must be
//   integer N = 12:                 12 / f0 every cycle; M = 9 and 14 + 3/8 clamped to
//                                   79/8 and 14 (the logic's span of N_F, 9.95 to 14)
//   integer, F = 3 * 2^16:          K = 99 eighths, 99 / (8 f0) every cycle (fractional: the
//                                   seeded MASH's zero-mean dither, whole eighths, mean 99/8)
//   fractional, F = 419430 (MASH):  every period a whole number of eighths of 1/f0 (K in
//                                   8M - 3 .. 8M + Fi + 4), and the total over the run within
//                                   3 eighths of N_F times the count
//   a phase error of +2 ps at 3.5 GHz on p3: the periods that end on p3 are longer, and those
//   that start on it shorter, by 2 ps x 3.5 GHz / f0.
//   the hand-over's first edge (Loop::divider_fb_on_handover): a logic that asks n = 8 and
//   steps sel by 7 every division (steps on ck edges 1 .. 7, the last first edge the 8th, fb's
//   edge) puts every division's fb on a hand-over's first edge; n = 8 stepping 6 and n = 9
//   stepping 7 put none there (fb one edge after the last first edge), nor does the stub at
//   the ratio's bottom (N_F = 9.95, K = 76 .. 83) or at 12.8.
#include <vector>

#include "loop.h"
#include "model_test.h"
#include "stub_core.h"

namespace {

const double kF0 = 3.2e9;

pasco::ParamFile flat(const mt::Args& a, std::map<std::string, double> extra = {}) {
    const char* v[5] = {"0p15", "0p25", "0p325", "0p4", "0p5"};
    for (int b = 0; b < 16; ++b)
        for (int k = 0; k < 5; ++k) extra["vco_f_b" + std::to_string(b) + "_" + v[k] + "_ghz"] = kF0 * 1e-9 + 1e-7 * k;
    extra["vco_kvreg_ghz_per_v"] = 0.0;
    return mt::dev_params(a, extra);
}

// A logic that asks the same n and the same step of sel every division, whatever the ratio
// (the counter still clamps n to its 8 .. 15).
class FixedCore : public pasco::Core {
public:
    FixedCore(int n, int step) : n_(n), step_(step) { o_.n = n; }
    std::string name() const override { return "fixed"; }
    void set_rst_n(bool) override {}
    void setup(const pasco::CoreSetup&) override {}
    void set_word(int, uint32_t) override {}
    void ref_edge(bool, bool) override {}
    void fb_edge() override { o_.sel = (o_.sel + step_) & 7; o_.n = n_; }
    pasco::CoreOutputs out() const override { return o_; }
    bool busy() const override { return false; }
    bool drives_pfd_rstb() const override { return true; }
private:
    int n_, step_;
    pasco::CoreOutputs o_;
};

// The fb edges and the count of divisions with fb on a hand-over's first edge, from a core.
long on_handover(const pasco::ParamFile& p, pasco::Core& core, pasco::Mode mode, int m, uint32_t f, long* fb_edges) {
    pasco::LoopConfig cfg;
    cfg.preset = true;
    cfg.preset_band = 6;
    cfg.preset_trim = 4;
    cfg.preset_vctrl = 0.325;
    // The divider's count is what is checked here, at ratios that are not the ring's at this
    // band: vctrl drifts where it will, beyond the ring's table too (LoopConfig::outside).
    cfg.outside = true;
    pasco::Loop loop(p, core, cfg);
    long n = 0;
    loop.on_fb = [&](double, int64_t) { ++n; };
    pasco::CoreSetup s;
    s.mode = mode;
    s.m = m;
    s.f = f;
    s.preset = true;
    s.band = 6;
    s.trim = 4;
    loop.start(s);
    loop.run_until(1e-6);
    *fb_edges = n;
    return loop.divider_fb_on_handover();
}

std::vector<double> fb_times(const pasco::ParamFile& p, pasco::Mode mode, int m, uint32_t f, double t_end) {
    pasco::StubCore core;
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
    s.mode = mode;
    s.m = m;
    s.f = f;
    s.preset = true;
    s.band = 6;
    s.trim = 4;
    loop.start(s);
    loop.run_until(t_end);
    return t;
}

}  // namespace

int main(int argc, char** argv) {
    return mt::run_test("test_model_divider", argc, argv, [](const mt::Args& a) {
        const pasco::ParamFile p = flat(a);
        const double tv = 1.0 / kF0;
        {
            auto t = fb_times(p, pasco::Mode::Integer, 12, 0, 2e-6);
            CHECK(t.size() > 400);
            double worst = 0;
            for (size_t k = 5; k + 1 < t.size(); ++k) worst = std::max(worst, std::fabs((t[k + 1] - t[k]) - 12 * tv));
            CHECK_NEAR(worst, 0.0, 1e-15);
        }
        {
            // M = 9 is below the logic's span: the word is clamped to N_F = 9.95, whose integer
            // eighths are 79 (integer mode holds the MASH).
            auto t = fb_times(p, pasco::Mode::Integer, 9, 0, 1e-6);
            CHECK_NEAR(t[20] - t[19], 79.0 / 8 * tv, 1e-15);
            auto u = fb_times(p, pasco::Mode::Integer, 14, 3u << 16, 1e-6);
            CHECK_NEAR(u[20] - u[19], 14 * tv, 1e-15);  // clamped to 14 from 14.375
        }
        {
            // Integer mode keeps F's integer eighths: K = 99 every division.
            auto t = fb_times(p, pasco::Mode::Integer, 12, 3u << 16, 2e-6);
            double worst = 0;
            for (size_t k = 5; k + 1 < t.size(); ++k) worst = std::max(worst, std::fabs((t[k + 1] - t[k]) - 99.0 / 8 * tv));
            CHECK_NEAR(worst, 0.0, 1e-15);
        }
        {
            // Fractional mode with F's fine part 0: the seeded MASH (first accumulator 1, as
            // pasco_mash) dithers once its third stage carries (after about 362 divisions), with
            // a zero mean: whole eighths, the total within 3 eighths of 99/8 a division.
            auto t = fb_times(p, pasco::Mode::Fractional, 12, 3u << 16, 8e-6);
            double off = 0, worst = 0;
            for (size_t k = 5; k + 1 < t.size(); ++k) {
                const double e8 = (t[k + 1] - t[k]) / tv * 8;
                off = std::max(off, std::fabs(e8 - std::lround(e8)));
                worst = std::max(worst, std::fabs(e8 - 99));
            }
            CHECK_NEAR(off, 0.0, 1e-5);
            CHECK(worst >= 1);  // the dither acts
            CHECK_NEAR((t.back() - t[5]) / tv * 8, 99.0 * static_cast<double>(t.size() - 6), 3.0);
        }
        {
            const uint32_t f = 419430;  // N_F = 12.79999924
            auto t = fb_times(p, pasco::Mode::Fractional, 12, f, 20e-6);
            const double nf = 12 + f / 524288.0;
            double off = 0;
            int kmin = 1000, kmax = -1000;
            for (size_t k = 5; k + 1 < t.size(); ++k) {
                const double e8 = (t[k + 1] - t[k]) / tv * 8;
                const int kk = static_cast<int>(std::lround(e8));
                off = std::max(off, std::fabs(e8 - kk));
                kmin = std::min(kmin, kk);
                kmax = std::max(kmax, kk);
            }
            CHECK_NEAR(off, 0.0, 1e-5);
            CHECK(kmin >= 8 * 12 + 6 - 3);
            CHECK(kmax <= 8 * 12 + 6 + 4);
            CHECK(kmin < kmax);  // the MASH acts
            const size_t cnt = t.size() - 1 - 5;
            CHECK_NEAR((t.back() - t[5]) / tv * 8, 8 * nf * cnt, 3.0);
        }
        {
            // p3 late by 2 ps at 3.5 GHz: sel steps by 3 (F = 3 * 2^16) and visits p3 every 8th edge.
            const pasco::ParamFile q = flat(a, {{"div_phase_err_p3_ps", 2.0}});
            auto t = fb_times(q, pasco::Mode::Integer, 12, 3u << 16, 1e-6);
            const double shift = 2e-12 * 3.5e9 * tv;
            int longer = 0, shorter = 0, plain = 0, late_then_early = 0;
            std::vector<double> d;
            for (size_t k = 5; k + 1 < t.size(); ++k) d.push_back((t[k + 1] - t[k]) - 99.0 / 8 * tv);
            for (size_t k = 0; k < d.size(); ++k) {
                if (std::fabs(d[k] - shift) < 1e-15) {
                    ++longer;
                    // The edge on p3 is late: the period that ends on it is longer and the
                    // next, which starts on it, shorter (a swapped sign gives the reverse).
                    if (k + 1 < d.size() && std::fabs(d[k + 1] + shift) < 1e-15) ++late_then_early;
                } else if (std::fabs(d[k] + shift) < 1e-15) ++shorter;
                else if (std::fabs(d[k]) < 1e-15) ++plain;
            }
            const int n = static_cast<int>(d.size());
            CHECK(longer >= n / 8 - 1 && longer <= n / 8 + 1);
            CHECK(shorter >= n / 8 - 1 && shorter <= n / 8 + 1);
            CHECK(late_then_early >= longer - 1 && longer > 10);
            CHECK(longer + shorter + plain == n);
        }
        {
            // fb on a hand-over's first edge: n = 8 stepping 7 only.
            long fbs = 0;
            FixedCore c87(8, 7), c86(8, 6), c97(9, 7);
            const long h87 = on_handover(p, c87, pasco::Mode::Fractional, 12, 0, &fbs);
            CHECK(fbs > 200);
            // every reload after the release's first division takes a step of 7
            CHECK(h87 >= fbs - 2 && h87 <= fbs);
            CHECK(on_handover(p, c86, pasco::Mode::Fractional, 12, 0, &fbs) == 0 && fbs > 200);
            CHECK(on_handover(p, c97, pasco::Mode::Fractional, 12, 0, &fbs) == 0 && fbs > 200);
            pasco::StubCore s1, s2;
            CHECK(on_handover(p, s1, pasco::Mode::Fractional, 9, 498074, &fbs) == 0 && fbs > 200);
            CHECK(on_handover(p, s2, pasco::Mode::Fractional, 12, 419430, &fbs) == 0 && fbs > 200);
        }
    });
}
