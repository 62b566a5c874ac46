#include "pfd.h"

#include <algorithm>

namespace pasco {

static constexpr double kInf = std::numeric_limits<double>::infinity();

Pfd::Pfd(const ParamFile& p)
    : d_up_(p.get("pfd_up_min_ps", 0.0, 1e4) * 1e-12), d_dn_(p.get("pfd_dn_min_ps", 0.0, 1e4) * 1e-12) {}

void Pfd::set_rstb(bool rstb) {
    rstb_ = rstb;
    if (!rstb_) {
        up_ = dn_ = in_reset_ = false;
        t_up_fall_ = t_dn_fall_ = kInf;
    }
}

void Pfd::both_high(double t) {
    in_reset_ = true;
    t_up_fall_ = t + d_up_;
    t_dn_fall_ = t + d_dn_;
}

void Pfd::ref_edge(double t) {
    if (!rstb_ || up_ || in_reset_) return;
    up_ = true;
    t_up_rise_ = t;
    if (dn_) both_high(t);
}

void Pfd::fb_edge(double t) {
    if (!rstb_ || dn_ || in_reset_) return;
    dn_ = true;
    t_dn_rise_ = t;
    if (up_) both_high(t);
}

double Pfd::next_event() const { return std::min(t_up_fall_, t_dn_fall_); }

bool Pfd::fire(double t) {
    if (t >= t_up_fall_) { up_ = false; t_up_fall_ = kInf; }
    if (t >= t_dn_fall_) { dn_ = false; t_dn_fall_ = kInf; }
    if (in_reset_ && !up_ && !dn_) {
        in_reset_ = false;
        return true;
    }
    return false;
}

}  // namespace pasco
