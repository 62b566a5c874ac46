#include "small_signal.h"

#include <cmath>
#include <vector>

#include "constants.h"
#include "loop_noise.h"

namespace pasco {

std::complex<double> SmallSignal::h(double f) const {
    const std::complex<double> s(0.0, 2 * kPi * f);
    const double cs = c1 + c2;
    const std::complex<double> z = (1.0 + s * r1 * c1) / (s * cs * (1.0 + s * r1 * c1 * c2 / cs));
    const std::complex<double> g = icp_a * kvco_hz_per_v * z / (n * s);
    return g / (1.0 + g);
}

double SmallSignal::bandwidth() const {
    const double half = 0.5;
    double f_cross = NAN, f_prev = 1e3;
    double m_prev = std::norm(h(f_prev));
    for (int i = 1; i <= 700; ++i) {
        const double f = 1e3 * std::pow(10.0, i / 100.0);
        const double m = std::norm(h(f));
        if (m_prev >= half && m < half) f_cross = f;   // keep the highest crossing
        if (m_prev >= half && m < half) {
            double lo = f_prev, hi = f;
            for (int k = 0; k < 100; ++k) {
                const double mid = std::sqrt(lo * hi);
                if (std::norm(h(mid)) >= half) lo = mid; else hi = mid;
            }
            f_cross = std::sqrt(lo * hi);
        }
        f_prev = f;
        m_prev = m;
    }
    return f_cross;
}

double SmallSignal::peaking_db() const {
    int best = 0;
    double mbest = -1;
    for (int i = 0; i <= 700; ++i) {
        const double m = std::abs(h(1e3 * std::pow(10.0, i / 100.0)));
        if (m > mbest) { mbest = m; best = i; }
    }
    double a = (best - 1) / 100.0, b = (best + 1) / 100.0;  // log10(f/1 kHz)
    const double gr = (std::sqrt(5.0) - 1) / 2;
    auto mag = [&](double x) { return std::abs(h(1e3 * std::pow(10.0, x))); };
    double x1 = b - gr * (b - a), x2 = a + gr * (b - a);
    for (int k = 0; k < 80; ++k) {
        if (mag(x1) > mag(x2)) { b = x2; x2 = x1; x1 = b - gr * (b - a); }
        else { a = x1; x1 = x2; x2 = a + gr * (b - a); }
    }
    const double m = std::max(mbest, mag(0.5 * (a + b)));
    return 20 * std::log10(m);
}

double SmallSignal::unity_gain() const {
    auto gmag = [&](double f) {
        const std::complex<double> hh = h(f);
        return std::abs(hh / (1.0 - hh));
    };
    double lo = 1e3, hi = 1e10;
    for (int k = 0; k < 200; ++k) {
        const double mid = std::sqrt(lo * hi);
        if (gmag(mid) > 1) lo = mid; else hi = mid;
    }
    return std::sqrt(lo * hi);
}

double SmallSignal::phase_margin_deg() const {
    const std::complex<double> hh = h(unity_gain());
    const std::complex<double> g = hh / (1.0 - hh);
    return 180.0 + std::arg(g) * 180.0 / kPi;
}

double SmallSignal::jitter(double f0, double s_w, double f_c, double s_ref, double fref, double i_n, double t_on,
                           double f1, double f2, double s_r1) const {
    // The same sources through the same transfers as the analytic noise stage's (LoopNoise,
    // whose L(f) is half the phase's density in rad^2/Hz): S_out (cycles^2/Hz) = 2 L / (2 pi)^2.
    LoopNoise ln;
    ln.ss = *this;
    ln.f0 = f0;
    ln.fref = fref;
    ln.vco_sw = s_w;
    ln.vco_fc = f_c;
    ln.cp_in = i_n;
    ln.cp_duty = t_on * fref;
    ln.s_r1 = s_r1;
    ln.ref_sigma = s_ref;
    const int per_decade = 200;
    const int count = static_cast<int>(std::ceil(std::log10(f2 / f1) * per_decade));
    auto s_out = [&](double f) { return 2 * ln.total(f) / (4 * kPi * kPi); };
    double sum = 0, fa = f1, sa = s_out(f1);
    for (int k = 1; k <= count; ++k) {
        const double fb = f1 * std::pow(f2 / f1, static_cast<double>(k) / count);
        const double sb = s_out(fb);
        sum += 0.5 * (sa + sb) * (fb - fa);
        fa = fb;
        sa = sb;
    }
    return std::sqrt(sum) / f0;
}

double second_order_bandwidth(double icp, double kvco, double n, double r1, double c1) {
    const double wn = std::sqrt(icp * kvco / (n * c1));
    const double zeta = r1 * c1 * wn / 2;
    const double a = 1 + 2 * zeta * zeta;
    return wn * std::sqrt(a + std::sqrt(a * a + 1)) / (2 * kPi);
}

}  // namespace pasco
