#include "ring_vco.h"

#include "constants.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace pasco {

const std::array<double, 5> RingVco::kTableV = {0.15, 0.25, 0.325, 0.40, 0.50};
static const char* kTableName[5] = {"0p15", "0p25", "0p325", "0p4", "0p5"};
const std::array<double, 4> RingVco::kTableVFine = {0.20, 0.30, 0.35, 0.45};
static const char* kTableNameFine[4] = {"0p2", "0p3", "0p35", "0p45"};

Pchip::Pchip(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y)) {
    const size_t n = x_.size();
    if (n < 2 || y_.size() != n) throw std::invalid_argument("Pchip: need two points or more");
    std::vector<double> h(n - 1), s(n - 1);
    for (size_t i = 0; i + 1 < n; ++i) {
        h[i] = x_[i + 1] - x_[i];
        if (!(h[i] > 0)) throw std::invalid_argument("Pchip: abscissae must rise");
        s[i] = (y_[i + 1] - y_[i]) / h[i];
    }
    d_.assign(n, 0.0);
    if (n == 2) {
        d_[0] = d_[1] = s[0];
        return;
    }
    for (size_t i = 1; i + 1 < n; ++i) {
        if (s[i - 1] * s[i] <= 0) {
            d_[i] = 0;
        } else {  // weighted harmonic mean (Fritsch-Butland form used by pchip)
            const double w1 = 2 * h[i] + h[i - 1], w2 = h[i] + 2 * h[i - 1];
            d_[i] = (w1 + w2) / (w1 / s[i - 1] + w2 / s[i]);
        }
    }
    auto end = [](double h0, double h1, double s0, double s1) {
        double d = ((2 * h0 + h1) * s0 - h0 * s1) / (h0 + h1);
        if (d * s0 <= 0) d = 0;
        else if (s0 * s1 <= 0 && std::fabs(d) > std::fabs(3 * s0)) d = 3 * s0;
        return d;
    };
    d_[0] = end(h[0], h[1], s[0], s[1]);
    d_[n - 1] = end(h[n - 2], h[n - 3], s[n - 2], s[n - 3]);
}

double Pchip::operator()(double x) const {
    const size_t n = x_.size();
    if (x <= x_[0]) return y_[0] + d_[0] * (x - x_[0]);
    if (x >= x_[n - 1]) return y_[n - 1] + d_[n - 1] * (x - x_[n - 1]);
    size_t i = 0;
    while (x >= x_[i + 1]) ++i;  // a handful of points: a linear search
    const double h = x_[i + 1] - x_[i], t = (x - x_[i]) / h;
    const double h00 = (1 + 2 * t) * (1 - t) * (1 - t), h10 = t * (1 - t) * (1 - t);
    const double h01 = t * t * (3 - 2 * t), h11 = t * t * (t - 1);
    return h00 * y_[i] + h10 * h * d_[i] + h01 * y_[i + 1] + h11 * h * d_[i + 1];
}

double Pchip::slope(double x) const {
    const size_t n = x_.size();
    if (x <= x_[0]) return d_[0];
    if (x >= x_[n - 1]) return d_[n - 1];
    size_t i = std::upper_bound(x_.begin(), x_.end(), x) - x_.begin() - 1;
    const double h = x_[i + 1] - x_[i], t = (x - x_[i]) / h;
    const double dh00 = 6 * t * t - 6 * t, dh10 = 3 * t * t - 4 * t + 1;
    const double dh01 = -6 * t * t + 6 * t, dh11 = 3 * t * t - 2 * t;
    return (dh00 * y_[i] + dh01 * y_[i + 1]) / h + dh10 * d_[i] + dh11 * d_[i + 1];
}

RingVco::RingVco(const ParamFile& p, uint64_t seed, bool noisy)
    : vreg_table_(p.get("vco_table_vreg_v", 0.1, 2.0)),
      kvreg_(p.get("vco_kvreg_ghz_per_v", -1e3, 1e3) * 1e9),
      noise_(0.0, 0.0, seed) {
    const double nodes = p.get("vco_noise_nodes", 1.0, 64.0);
    const double si = p.get("vco_noise_in_pa2_per_hz", 0.0, 1e9) * 1e-24;
    const double f1 = p.get("vco_noise_flicker_corner_mhz", 0.0, 1e4) * 1e6;
    const double g_rms = p.get("vco_isf_eff_rms", 1e-6, 10.0);
    const double g_dc = p.get("vco_isf_eff_dc", -10.0, 10.0);
    const double qmax = p.get("vco_qmax_fc", 1e-6, 1e6) * 1e-15;
    sw_ = nodes * g_rms * g_rms * si / (4 * kPi * kPi * qmax * qmax);
    fc_ = f1 * (g_dc / g_rms) * (g_dc / g_rms);
    // vsn's footers' noise as a noise voltage on vctrl: the analytic noise stage's only
    // (LoopNoise); absent, none (-1 marks it)
    if (p.has("vco_footer_noise_nv_rthz") || p.has("vco_footer_flicker_corner_mhz")) {
        const double v = p.get("vco_footer_noise_nv_rthz", 0.0, 1e6) * 1e-9;
        footer_sv_ = v * v;
        footer_fc_ = p.get("vco_footer_flicker_corner_mhz", 0.0, 1e6) * 1e6;
    }
    noise_ = FmNoise(noisy ? sw_ : 0.0, fc_, seed);
    // the fine table: all four of its points at every band, or none at any
    int fine = 0;
    for (int b = 0; b < kBands; ++b)
        for (int k = 0; k < 4; ++k)
            fine += p.has("vco_f_b" + std::to_string(b) + "_" + kTableNameFine[k] + "_ghz");
    if (fine != 0 && fine != 4 * kBands)
        throw ParamError("parameter file " + p.name() + ": the ring's table holds " + std::to_string(fine) +
                         " of the 64 points at 0.20, 0.30, 0.35 and 0.45 V: all of them or none");
    for (int b = 0; b < kBands; ++b) {
        std::vector<std::pair<double, std::string>> pts;
        for (int k = 0; k < 5; ++k) pts.emplace_back(kTableV[k], kTableName[k]);
        if (fine)
            for (int k = 0; k < 4; ++k) pts.emplace_back(kTableVFine[k], kTableNameFine[k]);
        std::sort(pts.begin(), pts.end());
        std::vector<double> x, y;
        for (const auto& pt : pts) {
            x.push_back(pt.first);
            y.push_back(p.get("vco_f_b" + std::to_string(b) + "_" + pt.second + "_ghz", 0.01, 100.0));
        }
        for (size_t k = 1; k < y.size(); ++k)
            if (!(y[k] > y[k - 1]))
                throw ParamError("parameter file " + p.name() + ": band " + std::to_string(b) +
                                 "'s frequency does not rise with vctrl (the gain must be positive)");
        tables_[b] = Pchip(x, y);
    }
}

double RingVco::phase_noise_dbc_hz(double f) const {
    return 10 * std::log10(sw_ * (1 + fc_ / f) / (2 * f * f));
}

double RingVco::freq(int band, double vctrl, double vreg) const {
    if (vreg <= 0.0) return 0.0;  // the LDO off holds vreg at vss: the ring is still
    const double f = tables_[band](vctrl) * 1e9 + kvreg_ * (vreg - vreg_table_);
    return std::max(f, 0.0);
}

}  // namespace pasco
