#include "phase_noise.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

#include "pasco_measure.h"

namespace pasco {

namespace {
constexpr double kPi = 3.14159265358979323846;
std::string num(double x) { return fmt_number(x); }
}  // namespace

std::vector<IsfPoint> isf_from_kicks(const std::vector<double>& ref, const std::vector<double>& kicked,
                                     const std::vector<double>& kicks, double half_width, double settle,
                                     double ref_kick) {
    if (kicks.empty()) throw MeasureError("isf: no kicks");
    if (!(ref_kick < 1)) throw MeasureError("isf: the reference's kick must be below the kicked run's (0: none, -1: opposite)");
    if (!(half_width >= 0) || !(settle > 0)) throw MeasureError("isf: the kick's half width and the settling must be positive");
    const size_t n = std::min(ref.size(), kicked.size());
    if (n < 4) throw MeasureError("isf: " + std::to_string(n) + " paired edges (four at least)");
    for (size_t k = 1; k < kicks.size(); ++k)
        if (!(kicks[k] > kicks[k - 1])) throw MeasureError("isf: the kick times do not rise");
    if (kicks.front() <= ref.front() || kicks.back() >= ref[n - 1])
        throw MeasureError("isf: the kicks (" + num(kicks.front()) + " to " + num(kicks.back()) +
                           " s) do not lie inside the reference's edges (" + num(ref.front()) + " to " + num(ref[n - 1]) + " s)");
    const double t_mean = (ref[n - 1] - ref[0]) / static_cast<double>(n - 1);
    std::vector<double> d(n);
    for (size_t i = 0; i < n; ++i) {
        d[i] = kicked[i] - ref[i];
        if (std::fabs(d[i]) > 0.25 * t_mean)
            throw MeasureError("isf: edge " + std::to_string(i) + " of the kicked run lies " + num(d[i]) +
                               " s from the reference's: the runs do not pair edge for edge");
    }
    // the mean period over the kicks' span
    size_t i0 = 0, i1 = n - 1;
    while (i0 + 1 < n && ref[i0 + 1] <= kicks.front()) ++i0;
    while (i1 > 0 && ref[i1 - 1] >= kicks.back()) --i1;
    if (i1 <= i0) throw MeasureError("isf: no reference period over the kicks");
    const double T = (ref[i1] - ref[i0]) / static_cast<double>(i1 - i0);
    std::vector<IsfPoint> out;
    for (size_t k = 0; k < kicks.size(); ++k) {
        const double tk = kicks[k], start = tk - half_width;
        const double lo = k == 0 ? -INFINITY : kicks[k - 1] + settle * T;
        const double hi = k + 1 < kicks.size() ? kicks[k + 1] - half_width : INFINITY;
        double sb = 0, sa = 0, amin = INFINITY, amax = -INFINITY;
        int nb = 0, na = 0;
        std::vector<size_t> before;
        for (size_t i = 0; i < n; ++i) {
            if (ref[i] > lo && ref[i] < start) before.push_back(i);
            if (ref[i] >= tk + settle * T && ref[i] < hi) {
                sa += d[i];
                ++na;
                amin = std::min(amin, d[i]);
                amax = std::max(amax, d[i]);
            }
        }
        if (k == 0 && before.size() > 3) before.erase(before.begin(), before.end() - 3);
        for (size_t i : before) { sb += d[i]; ++nb; }
        if (nb == 0 || na == 0)
            throw MeasureError("isf: kick " + std::to_string(k) + " at " + num(tk) + " s has " + std::to_string(nb) +
                               " edges before it and " + std::to_string(na) + " settled edges after it (one each at least)");
        // its phase: from the reference's last edge at or before the kick, over that period
        size_t j = 0;
        while (j + 1 < n && ref[j + 1] <= tk) ++j;
        if (j + 1 >= n || ref[j] > tk) throw MeasureError("isf: kick " + std::to_string(k) + " is not bracketed by reference edges");
        IsfPoint p;
        p.t_kick = tk;
        p.phase = (tk - ref[j]) / (ref[j + 1] - ref[j]);
        p.dphi = -(sa / na - sb / nb) / T / (1 - ref_kick);
        p.spread = amax - amin;
        p.before = nb;
        p.after = na;
        out.push_back(p);
    }
    return out;
}

WhiteFlicker fit_white_flicker(const std::vector<double>& f, const std::vector<double>& s) {
    if (f.size() != s.size()) throw MeasureError("noise fit: frequencies and densities differ in number");
    if (f.size() < 3) throw MeasureError("noise fit: " + std::to_string(f.size()) + " points (three at least)");
    // rows (1/S, 1/(f S)) . (A, K) = 1, normal equations
    double a11 = 0, a12 = 0, a22 = 0, b1 = 0, b2 = 0;
    for (size_t i = 0; i < f.size(); ++i) {
        if (!(f[i] > 0) || !(s[i] > 0) || !std::isfinite(f[i]) || !std::isfinite(s[i]))
            throw MeasureError("noise fit: point " + std::to_string(i) + " (" + num(f[i]) + " Hz, " + num(s[i]) + ") is not positive");
        const double x1 = 1 / s[i], x2 = 1 / (f[i] * s[i]);
        a11 += x1 * x1; a12 += x1 * x2; a22 += x2 * x2; b1 += x1; b2 += x2;
    }
    const double det = a11 * a22 - a12 * a12;
    if (!(std::fabs(det) > 1e-12 * a11 * a22)) throw MeasureError("noise fit: the frequencies do not separate white from flicker");
    WhiteFlicker w;
    w.s_white = (b1 * a22 - b2 * a12) / det;
    w.k_flicker = (a11 * b2 - a12 * b1) / det;
    if (!(w.s_white > 0)) throw MeasureError("noise fit: no white floor (" + num(w.s_white) + " A^2/Hz)");
    if (w.k_flicker < 0) {  // no flicker: the white floor alone, refitted
        double sw = 0;
        for (size_t i = 0; i < f.size(); ++i) sw += 1 / s[i];
        double ss = 0;
        for (size_t i = 0; i < f.size(); ++i) ss += 1 / (s[i] * s[i]);
        w.s_white = sw / ss;
        w.k_flicker = 0;
    }
    double e = 0;
    for (size_t i = 0; i < f.size(); ++i) {
        const double r = (w.s_white + w.k_flicker / f[i]) / s[i] - 1;
        e += r * r;
    }
    w.fit_rms = std::sqrt(e / static_cast<double>(f.size()));
    return w;
}

double RingNoise::l_dbc_hz(double f) const {
    const double w = 2 * kPi * f;
    const double ratio = gamma_eff_rms > 0 ? gamma_eff_dc / gamma_eff_rms : 0.0;
    const double l = nodes * gamma_eff_rms * gamma_eff_rms * s_white / (2 * q_max * q_max * w * w) *
                     (1 + f_flicker * ratio * ratio / f);
    return 10 * std::log10(l);
}

RingNoise ring_noise(const std::vector<IsfPoint>& isf, double q_kick, const std::vector<NoisePoint>& pts,
                     int n_nodes, double swing) {
    if (isf.size() < 4) throw MeasureError("ring noise: " + std::to_string(isf.size()) + " ISF points (four at least)");
    if (pts.size() < 4) throw MeasureError("ring noise: " + std::to_string(pts.size()) + " noise points (four at least)");
    if (!(q_kick > 0) || !(swing > 0) || n_nodes < 1) throw MeasureError("ring noise: the kick's charge, the swing and the nodes must be positive");
    // the ISF per charge (rad/C), sorted by phase, for periodic interpolation
    std::vector<std::pair<double, double>> g;
    for (const IsfPoint& p : isf) {
        if (!(p.phase >= 0 && p.phase < 1)) throw MeasureError("ring noise: an ISF point's phase " + num(p.phase) + " is outside [0, 1)");
        g.emplace_back(p.phase, 2 * kPi * p.dphi / q_kick);
    }
    std::sort(g.begin(), g.end());
    auto g_at = [&](double x) {
        x -= std::floor(x);
        const size_t m = g.size();
        size_t j = 0;
        while (j < m && g[j].first <= x) ++j;   // g[j - 1] <= x < g[j]
        const auto& a = j == 0 ? g[m - 1] : g[j - 1];
        const auto& b = j == m ? g[0] : g[j];
        double xa = a.first, xb = b.first;
        if (j == 0) xa -= 1;
        if (j == m) xb += 1;
        if (xb - xa <= 0) return a.second;
        return a.second + (b.second - a.second) * (x - xa) / (xb - xa);
    };
    RingNoise r;
    r.nodes = n_nodes;
    double cm = 0;
    std::vector<WhiteFlicker> fits;
    for (const NoisePoint& p : pts) {
        if (!(p.c_node > 0)) throw MeasureError("ring noise: the node's capacitance at phase " + num(p.phase) + " is not positive");
        cm += p.c_node;
        fits.push_back(fit_white_flicker(p.f, p.s));
        r.fit_rms_max = std::max(r.fit_rms_max, fits.back().fit_rms);
    }
    const double np = static_cast<double>(pts.size());
    r.q_max = cm / np * swing;
    double g2 = 0, g1 = 0, sw = 0, kf = 0;
    for (size_t i = 0; i < pts.size(); ++i) {
        const double G = g_at(pts[i].phase) * r.q_max;
        g2 += G * G;
        g1 += G;
        sw += fits[i].s_white;
        kf += fits[i].k_flicker;
    }
    r.gamma_rms = std::sqrt(g2 / np);
    r.gamma_dc = g1 / np;
    r.s_white = sw / np;
    r.k_flicker = kf / np;
    double e2 = 0, e1 = 0;
    for (size_t i = 0; i < pts.size(); ++i) {
        const double G = g_at(pts[i].phase) * r.q_max;
        e2 += G * G * fits[i].s_white / r.s_white;
        if (r.k_flicker > 0) e1 += G * std::sqrt(fits[i].k_flicker / r.k_flicker);
    }
    r.gamma_eff_rms = std::sqrt(e2 / np);
    r.gamma_eff_dc = e1 / np;
    r.f_flicker = r.k_flicker / r.s_white;
    r.f_corner = r.gamma_eff_rms > 0 ? r.f_flicker * (r.gamma_eff_dc / r.gamma_eff_rms) * (r.gamma_eff_dc / r.gamma_eff_rms) : 0.0;
    if (!(r.gamma_eff_rms > 0)) throw MeasureError("ring noise: the effective ISF is zero (no kick moved the phase)");
    return r;
}

double integrate_phase_noise(const std::vector<double>& f, const std::vector<double>& l_dbc, double f1, double f2) {
    const size_t n = f.size();
    if (n != l_dbc.size() || n < 2) throw MeasureError("phase noise: " + std::to_string(n) + " points (two at least, as many L as f)");
    if (!(f1 > 0) || !(f2 > f1)) throw MeasureError("phase noise: the band " + num(f1) + " to " + num(f2) + " Hz is empty");
    for (size_t i = 0; i < n; ++i) {
        if (!(f[i] > 0) || !std::isfinite(f[i]) || !std::isfinite(l_dbc[i])) throw MeasureError("phase noise: point " + std::to_string(i) + " is not a finite positive frequency and a finite level");
        if (i && !(f[i] > f[i - 1])) throw MeasureError("phase noise: the frequencies do not rise at point " + std::to_string(i));
    }
    if (f.front() > f1 * (1 + 1e-9) || f.back() < f2 * (1 - 1e-9))
        throw MeasureError("phase noise: the spectrum (" + num(f.front()) + " to " + num(f.back()) + " Hz) does not cover " + num(f1) + " to " + num(f2) + " Hz");
    double sum = 0;
    for (size_t i = 0; i + 1 < n; ++i) {
        const double a = std::max(f[i], f1), b = std::min(f[i + 1], f2);
        if (!(b > a)) continue;
        // S(x) = S_i (x / f_i)^m over the segment, m its slope
        const double si = std::pow(10.0, l_dbc[i] / 10), sj = std::pow(10.0, l_dbc[i + 1] / 10);
        const double m = std::log(sj / si) / std::log(f[i + 1] / f[i]);
        const double sa = si * std::pow(a / f[i], m);
        if (std::fabs(m + 1) < 1e-12) sum += sa * a * std::log(b / a);
        else sum += sa * a / (m + 1) * (std::pow(b / a, m + 1) - 1);
    }
    return sum;
}

double jitter_from_phase_noise(double integral, double f0) {
    if (!(integral >= 0) || !(f0 > 0)) throw MeasureError("phase noise: a negative integral or carrier");
    return std::sqrt(2 * integral) / (2 * kPi * f0);
}

void read_spectrum(const std::string& path, const std::string& col, std::vector<double>& f, std::vector<double>& v) {
    std::ifstream in(path);
    if (!in) throw MeasureError(path + ": cannot open");
    std::string line;
    if (!std::getline(in, line)) throw MeasureError(path + ": empty file");
    std::vector<std::string> names;
    {
        std::istringstream h(line);
        std::string w;
        while (h >> w) names.push_back(w);
    }
    if (names.empty() || names[0] != "freq_hz") throw MeasureError(path + ": missing header (a first line naming freq_hz and the columns)");
    size_t c = 0;
    for (size_t i = 1; i < names.size(); ++i)
        if (names[i] == col) {
            if (c) throw MeasureError(path + ": column '" + col + "' appears twice");
            c = i;
        }
    if (!c) throw MeasureError(path + ": no column '" + col + "'");
    f.clear();
    v.clear();
    int ln = 1;
    while (std::getline(in, line)) {
        ++ln;
        std::istringstream r(line);
        std::vector<std::string> w;
        std::string x;
        while (r >> x) w.push_back(x);
        if (w.empty()) continue;
        if (w.size() != names.size()) throw MeasureError(path + ":" + std::to_string(ln) + ": ragged row (" + std::to_string(w.size()) + " fields, " + std::to_string(names.size()) + " names)");
        double a = 0, b = 0;
        if (!parse_number(w[0].data(), w[0].data() + w[0].size(), a) || !std::isfinite(a))
            throw MeasureError(path + ":" + std::to_string(ln) + ": '" + w[0] + "' is not a number");
        if (!parse_number(w[c].data(), w[c].data() + w[c].size(), b) || !std::isfinite(b))
            throw MeasureError(path + ":" + std::to_string(ln) + ": '" + w[c] + "' is not a number");
        if (!(a > 0) || (!f.empty() && !(a > f.back()))) throw MeasureError(path + ":" + std::to_string(ln) + ": the frequency does not rise");
        f.push_back(a);
        v.push_back(b);
    }
    if (f.size() < 2) throw MeasureError(path + ": " + std::to_string(f.size()) + " data rows (two at least)");
}

}  // namespace pasco
