#include "charge_pump.h"

#include <algorithm>
#include <cmath>

namespace pasco {

static const double kV[3] = {0.15, 0.325, 0.50};

static double lin3(const double x[3], const double y[3], double v) {
    if (v <= x[1]) return y[0] + (y[1] - y[0]) * (v - x[0]) / (x[1] - x[0]);
    return y[1] + (y[2] - y[1]) * (v - x[1]) / (x[2] - x[1]);
}

ChargePump::ChargePump(const ParamFile& p, double pfd_d_up, double pfd_d_dn) : d_up_(pfd_d_up), d_dn_(pfd_d_dn) {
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

double ChargePump::reset_charge(double v) const {
    // q_c from the trim-6 currents, whatever the trim now is.
    const double i6u = up_[1] * lin3(kV, rup_, v), i6d = dn_[1] * lin3(kV, rdn_, v);
    return lin3(kV, q0_, v) - (i6u * d_up_ - i6d * d_dn_);
}

}  // namespace pasco
