#include "ldo.h"

#include <cmath>

#include "constants.h"

namespace pasco {

Ldo::Ldo(const ParamFile& p)
    : v_(p.get("ldo_vreg_v", 0.1, 2.0)),
      tau_(p.get("ldo_start_ns", 1e-3, 1e5) * 1e-9 / std::log(50.0)),
      h1_(p.get("ldo_psrr_1mhz_db", -200.0, 20.0)),
      h10_(p.get("ldo_psrr_10mhz_db", -200.0, 20.0)),
      h100_(p.get("ldo_psrr_100mhz_db", -200.0, 20.0)) {}

double Ldo::rejection(double f) const {
    double db;
    if (f <= 1e6) db = h1_;
    else if (f >= 1e8) db = h100_;
    else {
        const double x = std::log10(f / 1e6);  // 0..2
        db = x <= 1 ? h1_ + (h10_ - h1_) * x : h10_ + (h100_ - h10_) * (x - 1);
    }
    return std::pow(10.0, db / 20.0);
}

double Ldo::vreg(double t) const {
    if (!on_) return 0.0;
    double v = t_en_ < 0 ? v_ : v_ * (1.0 - std::exp(-(t - t_en_) / tau_));
    if (amp_ != 0.0) v += amp_ * rejection(fr_) * std::cos(2 * kPi * fr_ * t);
    return v;
}

}  // namespace pasco
