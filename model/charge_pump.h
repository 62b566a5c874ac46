// ChargePump: pasco_cp, its current into vctrl while the PFD's up or dn is high, and its charge
// a reference cycle against the phase error.
//
//     i(t) = up(t) I_up(trim, vctrl) - dn(t) I_dn(trim, vctrl) + I_leak
// with, for each side s,
//     I_s(trim, v) = I_s(trim, 0.325 V) * r_s(v) * w_s(v)
// I_s(trim, 0.325 V): the bench's currents at trims 0, 6 and 15, linear in the trim between
// them (the design's Icp = Iu (4 + t) is close to this but not exact); r_s(v): the trim-6
// current at 0.15, 0.325 and 0.50 V over its value at 0.325 V, linear between the points and
// beyond them; w_s: 1 inside the pump's window (cp_window_lo_v .. cp_window_hi_v, the pump
// bench's: both currents within 10 % of their values at 0.325 V and within 5 % of each other).
// Outside the window the current is not known: no bench measures it there. A run whose pump
// conducts outside it stops (Loop, LoopConfig::outside), or, where leaving is the scenario's
// purpose, goes on with a guess that is flagged, not a figure: w_s falling linearly to 0 at the
// rail that starves that side (up at vdd above the window's top, dn at 0 V below its bottom).
// The charge of a cycle. The currents above are the pump's static ones; in a short pulse the
// switches and the steering nodes do not deliver them (the bench measured 3.6 uA of charge per
// second of phase error near zero error at tt, against a static 4.18 uA). So the charge that a
// pair of pulses with phase error e (s; positive: ref first, up longer) delivers in all is
// the bench's table Q_6(e) (cp_qtab: trim 6, 0.325 V, the PFD and the pump together), scaled:
//     Q(e, trim, v) = q0(v) + k_s(trim, v) (Q_6(e) - Q_6(0))   inside the table,
//     k_s = I_s(trim, v) / I_s(6, 0.325 V),  s = up for e >= 0, dn for e < 0,
// and beyond the table's ends Q grows with the side's static current:
//     Q(e) = Q(e_last) + I_up(trim, v) (e - e_last),  Q(e) = Q(e_first) + I_dn(trim, v) (e - e_first).
// Q_6 is linear between its points. q0(v): the bench's charge a cycle at zero error at 0.15,
// 0.325 and 0.50 V (linear between), the offset that the switches' charge and skew add. How
// it scales with trim: the error-dependent part with the side's current (a short pulse's lost
// charge is a fraction of the current that it switches); the offset q0 is taken as it is at
// every trim (the bench measured it at trim 6 only; it comes from the switches, whose size
// the trim does not change). The loop applies it at each reset of the PFD: the currents flow
// during the pulses, and the reset adds Q minus the charge that they delivered.
// The detector's gain: kpd(v) = dQ/de (A: the current whose 1/(2 pi) is the gain per radian)
// at the error where the cycle's net charge, leakage included, is zero, as the chord over
// +-5 ps about it.
// Noise: a white current noise of density i_n (A/sqrt(Hz), one-sided) while a side is on,
// as a charge of variance i_n^2 T/2 added at the end of each pulse of length T.
// Parameters: cp_up_trim{0,6,15}_ua, cp_dn_trim{0,6,15}_ua (at 0.325 V),
// cp_up_trim6_v0p15_ua, cp_up_trim6_v0p5_ua, cp_dn_trim6_v0p15_ua, cp_dn_trim6_v0p5_ua,
// cp_window_lo_v, cp_window_hi_v, cp_leak_na, cp_q0_v0p15_fc, cp_q0_v0p325_fc, cp_q0_v0p5_fc,
// cp_qtab_n, cp_qtab_ps_<i>, cp_qtab_fc_<i> (i = 0 .. n-1, ascending in ps, holding 0 inside;
// bench pump), cp_noise_pa_rthz (the model bench's noise stage: benches/model_cpnoise.sp, one side's
// density) and, optional, cp_noise_flicker_corner_mhz (its flicker corner, for LoopNoise only),
// vdd_v (the corner's supply).
#pragma once

#include <vector>

#include "params.h"

namespace pasco {

class ChargePump {
public:
    explicit ChargePump(const ParamFile& p);
    void set_trim(int trim) { trim_ = trim; }
    int trim() const { return trim_; }
    double i_up(double v) const;          // A
    double i_dn(double v) const;          // A
    double current(bool up, bool dn, double v) const { return (up ? i_up(v) : 0.0) - (dn ? i_dn(v) : 0.0) + leak_; }
    double leak() const { return leak_; }
    // The pump's window (V): cp_window_lo_v .. cp_window_hi_v, where the bench measured both
    // currents within 10 % of their values at 0.325 V and within 5 % of each other. Outside it
    // the current is not known (Loop stops or flags a run whose pump conducts there).
    double window_lo() const { return win_lo_; }
    double window_hi() const { return win_hi_; }
    // Q(e, trim, v): the charge (C) of a pair of pulses with phase error e (s), at this trim.
    double cycle_charge(double e, double v) const;
    // The detector's gain (A) at vctrl v, at the error where the charge of a cycle of the
    // reference's period t_ref, leakage included, is zero.
    double kpd(double v, double t_ref) const;
    // That error (s).
    double static_error(double v, double t_ref) const;
    double noise_density() const { return in_; }
    // The flicker corner of that noise (Hz; -1 if the parameter file has none). The event
    // model's pump noise is white: only the analytic noise stage (LoopNoise) uses it.
    double noise_flicker_corner() const { return fc_; }
    // The pump's mean static current at trim t, vctrl v: (I_up + I_dn)/2.
    double icp(double v) const { return 0.5 * (i_up(v) + i_dn(v)); }
private:
    double side(const double at[3], const double r[3], double v) const;
    double qtab(double e) const;
    double up_[3], dn_[3];       // trims 0, 6, 15 at 0.325 V
    double rup_[3], rdn_[3];     // trim 6 at 0.15, 0.325, 0.50 V, relative to 0.325 V
    double q0_[3];
    std::vector<double> qe_, qq_;  // the table: error (s), charge (C)
    double q6_0_ = 0.0;            // Q_6(0)
    double win_lo_, win_hi_, leak_, in_, vdd_;
    double fc_ = -1.0;
    int trim_ = 0;
};

}  // namespace pasco
