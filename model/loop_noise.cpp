#include "loop_noise.h"

#include <cmath>
#include <complex>
#include <cstdio>
#include <stdexcept>

#include "constants.h"

namespace pasco {

namespace {
double one_minus_h2(const SmallSignal& ss, double f) { return std::norm(1.0 - ss.h(f)); }
double h2(const SmallSignal& ss, double f) { return std::norm(ss.h(f)); }
}  // namespace

double LoopNoise::vco_free(double f) const { return vco_sw * (1 + vco_fc / f) / (2 * f * f); }

double LoopNoise::vco(double f) const { return vco_free(f) * one_minus_h2(ss, f); }

double LoopNoise::footer(double f) const {
    return foot_sv * (1 + foot_fc / f) * ss.kvco_hz_per_v * ss.kvco_hz_per_v / (2 * f * f) * one_minus_h2(ss, f);
}

double LoopNoise::cp(double f) const {
    const double s = cp_duty * cp_in * cp_in + cp_duty * cp_duty * cp_kf / f;
    return ss.n * ss.n * h2(ss, f) * 4 * kPi * kPi * s / (2 * ss.icp_a * ss.icp_a);
}

double LoopNoise::r1(double f) const {
    const double tau = ss.r1 * ss.c1 * ss.c2 / (ss.c1 + ss.c2);
    const double share = std::norm(ss.c1 / (ss.c1 + ss.c2) / std::complex<double>(1.0, 2 * kPi * f * tau));
    return s_r1 * share * ss.kvco_hz_per_v * ss.kvco_hz_per_v / (2 * f * f) * one_minus_h2(ss, f);
}

double LoopNoise::ref(double f) const {
    return ss.n * ss.n * h2(ss, f) * 4 * kPi * kPi * 2 * ref_sigma * ref_sigma * fref / 2;
}

void LoopNoise::write(std::ostream& out, double f1, double f2, int per_decade) const {
    if (!(f1 > 0) || !(f2 > f1) || per_decade < 1) throw std::runtime_error("noise spectrum: a bad band or density");
    auto db = [](double x) { return x > 0 ? 10 * std::log10(x) : -400.0; };
    const int n = static_cast<int>(std::ceil(std::log10(f2 / f1) * per_decade));
    out << "freq_hz l_total l_vco l_footer l_cp l_r1 l_ref l_vco_free\n";
    char line[256];
    for (int k = 0; k <= n; ++k) {
        const double f = k == n ? f2 : f1 * std::pow(10.0, static_cast<double>(k) / per_decade);
        std::snprintf(line, sizeof line, "%.9e %.6f %.6f %.6f %.6f %.6f %.6f %.6f\n", f, db(total(f)), db(vco(f)),
                      db(footer(f)), db(cp(f)), db(r1(f)), db(ref(f)), db(vco_free(f)));
        out << line;
    }
    if (!out) throw std::runtime_error("noise spectrum: cannot write");
}

}  // namespace pasco
