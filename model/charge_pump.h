// ChargePump: pasco_cp, its current into vctrl while the PFD's up or dn is high.
//
//     i(t) = up(t) I_up(trim, vctrl) - dn(t) I_dn(trim, vctrl) + I_leak
// with, for each side s,
//     I_s(trim, v) = I_s(trim, 0.325 V) * r_s(v) * w_s(v)
// I_s(trim, 0.325 V): the bench's currents at trims 0, 6 and 15, linear in the trim between
// them (the design's Icp = Iu (4 + t) is close to this but not exact); r_s(v): the trim-6
// current at 0.15, 0.325 and 0.50 V over its value at 0.325 V, linear between the points and
// beyond them; w_s: the pump's collapse outside its window, 1 inside, falling linearly to 0
// at the rail that starves that side (up at vdd above the window's top, dn at 0 V below its
// bottom). Each reset of the PFD (both sides fallen) adds the charge
//     q_c(v) = q0(v) - (I_up d_up - I_dn d_dn)       (trim 6)
// q0(v) the bench's charge a cycle at zero error at 0.15, 0.325 and 0.50 V (linear between),
// d_up, d_dn the PFD's shortest pulses: so that at zero error the model gives the bench's
// charge, what the steering nodes' swing and the switches' skew add beyond the currents.
// q_c is taken at trim 6 at every trim (the bench measured it there only).
// Noise: a white current noise of density i_n (A/sqrt(Hz), one-sided) while a side is on,
// as a charge of variance i_n^2 T/2 added at the end of each pulse of length T.
// Parameters: cp_up_trim{0,6,15}_ua, cp_dn_trim{0,6,15}_ua (at 0.325 V),
// cp_up_trim6_v0p15_ua, cp_up_trim6_v0p5_ua, cp_dn_trim6_v0p15_ua, cp_dn_trim6_v0p5_ua,
// cp_window_lo_v, cp_window_hi_v, cp_leak_na, cp_q0_v0p15_fc, cp_q0_v0p325_fc, cp_q0_v0p5_fc
// (bench pump), cp_noise_pa_rthz (a pump noise bench; none yet), vdd_v (the corner's supply).
#pragma once

#include "params.h"

namespace pasco {

class ChargePump {
public:
    ChargePump(const ParamFile& p, double pfd_d_up, double pfd_d_dn);
    void set_trim(int trim) { trim_ = trim; }
    int trim() const { return trim_; }
    double i_up(double v) const;          // A
    double i_dn(double v) const;          // A
    double current(bool up, bool dn, double v) const { return (up ? i_up(v) : 0.0) - (dn ? i_dn(v) : 0.0) + leak_; }
    double reset_charge(double v) const;  // q_c(v), coulomb
    double noise_density() const { return in_; }
    // The pump's mean current at trim t, vctrl v: (I_up + I_dn)/2 (the loop's gain).
    double icp(double v) const { return 0.5 * (i_up(v) + i_dn(v)); }
private:
    double side(const double at[3], const double r[3], double v) const;
    double up_[3], dn_[3];       // trims 0, 6, 15 at 0.325 V
    double rup_[3], rdn_[3];     // trim 6 at 0.15, 0.325, 0.50 V, relative to 0.325 V
    double q0_[3];
    double win_lo_, win_hi_, leak_, in_, vdd_, d_up_, d_dn_;
    int trim_ = 0;
};

}  // namespace pasco
