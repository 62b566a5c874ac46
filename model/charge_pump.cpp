#include "charge_pump.h"

#include <algorithm>
#include <cmath>
#include <string>

namespace pasco {

static const double kV[3] = {0.15, 0.325, 0.50};

static double lin3(const double x[3], const double y[3], double v) {
    if (v <= x[1]) return y[0] + (y[1] - y[0]) * (v - x[0]) / (x[1] - x[0]);
    return y[1] + (y[2] - y[1]) * (v - x[1]) / (x[2] - x[1]);
}

ChargePump::ChargePump(const ParamFile& p) {
    const char* tr[3] = {"0", "6", "15"};
    for (int k = 0; k < 3; ++k) {
        up_[k] = p.get(std::string("cp_up_trim") + tr[k] + "_ua", 0.01, 1e4) * 1e-6;
        dn_[k] = p.get(std::string("cp_dn_trim") + tr[k] + "_ua", 0.01, 1e4) * 1e-6;
    }
    rup_[0] = p.get("cp_up_trim6_v0p15_ua", 0.0, 1e4) * 1e-6 / up_[1];
    rup_[1] = 1.0;
    rup_[2] = p.get("cp_up_trim6_v0p5_ua", 0.0, 1e4) * 1e-6 / up_[1];
    rdn_[0] = p.get("cp_dn_trim6_v0p15_ua", 0.0, 1e4) * 1e-6 / dn_[1];
    rdn_[1] = 1.0;
    rdn_[2] = p.get("cp_dn_trim6_v0p5_ua", 0.0, 1e4) * 1e-6 / dn_[1];
    q0_[0] = p.get("cp_q0_v0p15_fc", -1e3, 1e3) * 1e-15;
    q0_[1] = p.get("cp_q0_v0p325_fc", -1e3, 1e3) * 1e-15;
    q0_[2] = p.get("cp_q0_v0p5_fc", -1e3, 1e3) * 1e-15;
    vdd_ = p.get("vdd_v", 0.3, 2.0);
    win_lo_ = p.get("cp_window_lo_v", 0.0, vdd_);
    win_hi_ = p.get("cp_window_hi_v", win_lo_, vdd_);
    leak_ = p.get("cp_leak_na", -1e6, 1e6) * 1e-9;
    in_ = p.get("cp_noise_pa_rthz", 0.0, 1e6) * 1e-12;
    // its flicker corner: the analytic noise stage's only (LoopNoise); absent, none (-1 marks it)
    fc_ = p.has("cp_noise_flicker_corner_mhz") ? p.get("cp_noise_flicker_corner_mhz", 0.0, 1e6) * 1e6 : -1.0;
    const int n = static_cast<int>(p.get("cp_qtab_n", 2, 1000));
    if (n != p.get("cp_qtab_n")) throw ParamError("parameter file " + p.name() + ": cp_qtab_n is not an integer");
    for (int i = 0; i < n; ++i) {
        qe_.push_back(p.get("cp_qtab_ps_" + std::to_string(i), -1e4, 1e4) * 1e-12);
        qq_.push_back(p.get("cp_qtab_fc_" + std::to_string(i), -1e4, 1e4) * 1e-15);
        if (i > 0 && !(qe_[i] > qe_[i - 1]))
            throw ParamError("parameter file " + p.name() + ": cp_qtab_ps_" + std::to_string(i) + " does not rise (the table must ascend in ps)");
    }
    if (!(qe_.front() < 0.0 && qe_.back() > 0.0))
        throw ParamError("parameter file " + p.name() + ": the pump's charge table (cp_qtab) must hold zero error inside it");
    q6_0_ = qtab(0.0);
}

double ChargePump::qtab(double e) const {
    // Linear between the points; only called inside the table.
    size_t i = std::upper_bound(qe_.begin(), qe_.end(), e) - qe_.begin();
    i = std::clamp<size_t>(i, 1, qe_.size() - 1);
    return qq_[i - 1] + (qq_[i] - qq_[i - 1]) * (e - qe_[i - 1]) / (qe_[i] - qe_[i - 1]);
}

double ChargePump::side(const double at[3], const double r[3], double v) const {
    const double tt[3] = {0.0, 6.0, 15.0};
    const double i325 = lin3(tt, at, std::clamp(static_cast<double>(trim_), 0.0, 15.0));
    return std::max(0.0, i325 * lin3(kV, r, v));
}

double ChargePump::i_up(double v) const {
    double w = 1.0;
    if (v > win_hi_) w = std::clamp((vdd_ - v) / (vdd_ - win_hi_), 0.0, 1.0);
    return side(up_, rup_, v) * w;
}

double ChargePump::i_dn(double v) const {
    double w = 1.0;
    if (v < win_lo_) w = std::clamp(v / win_lo_, 0.0, 1.0);
    return side(dn_, rdn_, v) * w;
}

double ChargePump::cycle_charge(double e, double v) const {
    const double iu = i_up(v), id = i_dn(v);
    const double ku = iu / up_[1], kd = id / dn_[1];
    const double q0 = lin3(kV, q0_, v);
    auto inside = [&](double x) { return q0 + (x >= 0 ? ku : kd) * (qtab(x) - q6_0_); };
    if (e > qe_.back()) return inside(qe_.back()) + iu * (e - qe_.back());
    if (e < qe_.front()) return inside(qe_.front()) + id * (e - qe_.front());
    return inside(e);
}

double ChargePump::static_error(double v, double t_ref) const {
    // Q(e) + leak t_ref = 0 by bisection over +-2 ns (Q rises with e: the table ascends in
    // charge wherever the pump works; a crossing outside the span gives its end).
    double lo = -2e-9, hi = 2e-9;
    const double ql = leak_ * t_ref;
    for (int k = 0; k < 100; ++k) {
        const double mid = 0.5 * (lo + hi);
        if (cycle_charge(mid, v) + ql < 0) lo = mid; else hi = mid;
    }
    return 0.5 * (lo + hi);
}

double ChargePump::kpd(double v, double t_ref) const {
    const double e = static_error(v, t_ref), h = 5e-12;
    return (cycle_charge(e + h, v) - cycle_charge(e - h, v)) / (2 * h);
}

}  // namespace pasco
