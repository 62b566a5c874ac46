#include "loop_filter.h"

#include <cmath>

namespace pasco {

LoopFilter::LoopFilter(const ParamFile& p)
    : LoopFilter(p.get("lpf_r1_kohm", 1e-3, 1e6) * 1e3, p.get("lpf_c1_pf", 1e-3, 1e6) * 1e-12,
                 p.get("lpf_c2_pf", 1e-3, 1e6) * 1e-12) {}

LoopFilter::LoopFilter(double r1_ohm, double c1_f, double c2_f) : r1_(r1_ohm), c1_(c1_f), c2_(c2_f) {
    tau_ = r1_ * c1_ * c2_ / (c1_ + c2_);
}

double LoopFilter::vctrl_at(double dt, double i_a) const {
    const double cs = c1_ + c2_;
    const double q = c1_ * v1_ + c2_ * v2_ + i_a * dt;
    const double dinf = i_a * r1_ * c1_ / cs;
    const double d = dinf + ((v2_ - v1_) - dinf) * std::exp(-dt / tau_);
    return (q + c1_ * d) / cs;
}

void LoopFilter::course(double dt, double i_a, double& v0, double& vm, double& v1) const {
    const double cs = c1_ + c2_;
    const double q0 = c1_ * v1_ + c2_ * v2_;
    const double dinf = i_a * r1_ * c1_ / cs;
    const double e1 = std::exp(-0.5 * dt / tau_);
    const double dd = (v2_ - v1_) - dinf;
    v0 = v2_;
    vm = (q0 + i_a * 0.5 * dt + c1_ * (dinf + dd * e1)) / cs;
    v1 = (q0 + i_a * dt + c1_ * (dinf + dd * e1 * e1)) / cs;
}

void LoopFilter::advance(double dt, double i_a) {
    const double cs = c1_ + c2_;
    const double q = c1_ * v1_ + c2_ * v2_ + i_a * dt;
    const double dinf = i_a * r1_ * c1_ / cs;
    const double d = dinf + ((v2_ - v1_) - dinf) * std::exp(-dt / tau_);
    v2_ = (q + c1_ * d) / cs;
    v1_ = (q - c2_ * d) / cs;
}

}  // namespace pasco
