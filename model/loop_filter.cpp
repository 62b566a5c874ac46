#include "loop_filter.h"

#include <cmath>
#include <stdexcept>

namespace pasco {

LoopFilter::LoopFilter(const ParamFile& p)
    : LoopFilter(p.get("lpf_r1_kohm", 1e-3, 1e6) * 1e3, p.get("lpf_c1_pf", 1e-3, 1e6) * 1e-12,
                 p.get("lpf_c2_pf", 1e-3, 1e6) * 1e-12) {}

LoopFilter::LoopFilter(double r1_ohm, double c1_f, double c2_f) : r1_(r1_ohm), c1_(c1_f), c2_(c2_f) {
    tau_ = r1_ * c1_ * c2_ / (c1_ + c2_);
}

void LoopFilter::set_hold(bool on, double vh, double rh) {
    hold_ = on;
    if (!on) return;
    if (!(rh > 0)) throw std::invalid_argument("LoopFilter: the hold's resistance must be positive");
    vh_ = vh;
    rh_ = rh;
    const double g1 = 1.0 / r1_, gh = 1.0 / rh_;
    a_[0] = -(gh + g1) / c2_;
    a_[1] = g1 / c2_;
    a_[2] = g1 / c1_;
    a_[3] = -g1 / c1_;
    const double tr = a_[0] + a_[3], det = a_[0] * a_[3] - a_[1] * a_[2];
    const double disc = std::sqrt(tr * tr - 4 * det);
    l1_ = 0.5 * (tr - disc);  // the fast one, larger in magnitude
    l2_ = det / l1_;          // the slow one, without the cancellation of tr + disc
}

void LoopFilter::state_at(double dt, double i_a, double& v2, double& v1) const {
    if (!hold_) {
        const double cs = c1_ + c2_;
        const double q = c1_ * v1_ + c2_ * v2_ + i_a * dt;
        const double dinf = e_ + i_a * r1_ * c1_ / cs;
        const double d = dinf + ((v2_ - v1_) - dinf) * std::exp(-dt / tau_);
        v2 = (q + c1_ * d) / cs;
        v1 = (q - c2_ * d) / cs;
        return;
    }
    const double x2 = vh_ + i_a * rh_, x1 = x2 - e_;
    const double y2 = v2_ - x2, y1 = v1_ - x1;
    // exp(A t) = (e1 (A - l2 I) - e2 (A - l1 I)) / (l1 - l2)
    const double e1 = std::exp(l1_ * dt), e2 = std::exp(l2_ * dt), den = l1_ - l2_;
    const double m00 = (e1 * (a_[0] - l2_) - e2 * (a_[0] - l1_)) / den;
    const double m01 = (e1 - e2) * a_[1] / den;
    const double m10 = (e1 - e2) * a_[2] / den;
    const double m11 = (e1 * (a_[3] - l2_) - e2 * (a_[3] - l1_)) / den;
    v2 = x2 + m00 * y2 + m01 * y1;
    v1 = x1 + m10 * y2 + m11 * y1;
}

double LoopFilter::vctrl_at(double dt, double i_a) const {
    double v2, v1;
    state_at(dt, i_a, v2, v1);
    return v2;
}

void LoopFilter::course(double dt, double i_a, double& v0, double& vm, double& v1) const {
    double m1;
    v0 = v2_;
    state_at(0.5 * dt, i_a, vm, m1);
    state_at(dt, i_a, v1, m1);
}

void LoopFilter::advance(double dt, double i_a) {
    double v2, v1;
    state_at(dt, i_a, v2, v1);
    v2_ = v2;
    v1_ = v1;
}

}  // namespace pasco
