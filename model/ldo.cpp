#include "ldo.h"

#include <algorithm>
#include <cmath>
#include <string>

#include "constants.h"

namespace pasco {

Ldo::Ldo(const ParamFile& p)
    : v_(p.get("ldo_vreg_v", 0.1, 2.0)),
      tau_(p.get("ldo_start_ns", 1e-3, 1e5) * 1e-9 / std::log(50.0)) {
    const double nd = p.get("ldo_psrr_n", 2, 1000);
    if (nd != std::floor(nd)) throw ParamError("parameter file " + p.name() + ": ldo_psrr_n is not an integer");
    const int n = static_cast<int>(nd);
    for (int i = 0; i < n; ++i) {
        const double f = p.get("ldo_psrr_hz_" + std::to_string(i), 1.0, 1e12);
        lf_.push_back(std::log10(f));
        db_.push_back(p.get("ldo_psrr_db_" + std::to_string(i), -200.0, 20.0));
        if (i > 0 && !(lf_[i] > lf_[i - 1]))
            throw ParamError("parameter file " + p.name() + ": ldo_psrr_hz_" + std::to_string(i) + " does not rise (the table must ascend in Hz)");
    }
    // The table must span the range that the model interpolates over.
    if (lf_.front() > 4.0 + 1e-9 || lf_.back() < 9.0 - 1e-9)
        throw ParamError("parameter file " + p.name() + ": the LDO's rejection table (ldo_psrr) must span 10 kHz to 1 GHz");
}

double Ldo::rejection(double f) const {
    double db;
    const double x = std::log10(std::max(f, 1e-30));
    if (x <= lf_.front()) db = db_.front();
    else if (x >= lf_.back()) db = db_.back();
    else {
        size_t i = std::upper_bound(lf_.begin(), lf_.end(), x) - lf_.begin();
        db = db_[i - 1] + (db_[i] - db_[i - 1]) * (x - lf_[i - 1]) / (lf_[i] - lf_[i - 1]);
    }
    return std::pow(10.0, db / 20.0);
}

double Ldo::settled(double t) const {
    if (!on_) return std::max(0.0, v1_ - kOffSlewVPerNs * 1e9 * (t - t_off_));
    return t_en_ < 0 ? v_ : v_ - (v_ - v0_) * std::exp(-(t - t_en_) / tau_);
}

void Ldo::enable(double t) {
    if (on_) return;
    v0_ = settled(t);
    on_ = true;
    t_en_ = t;
}

void Ldo::disable(double t) {
    if (!on_) return;
    v1_ = settled(t);
    on_ = false;
    t_off_ = t;
}

double Ldo::vreg(double t) const {
    double v = settled(t);
    if (!on_) return v;  // the pass device off: no ripple reaches vreg
    if (amp_ != 0.0) v += amp_ * rejection(fr_) * std::cos(2 * kPi * fr_ * t);
    return v;
}

}  // namespace pasco
