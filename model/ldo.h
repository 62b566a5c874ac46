// Ldo: pasco_ldo with pasco_bias, as the ring's supply vreg.
//
// Start: en low holds vreg at 0; from en's rise at t_en, vreg = V (1 - exp(-(t - t_en)/tau))
// with tau = t_start / ln(50), t_start the bench's time from en to vreg within 2 % of V.
// The settled level V: ldo_vreg_v (the LDO bench's), unless set_level replaces it: the loop
// takes the ring table's vreg (vco_table_vreg_v), which the ring bench measured with this LDO
// carrying the ring, as the loop's LDO does (Loop).
// Ripple: a sinusoid of a (V peak) and frequency f on vdd reaches vreg as
//     vreg_ripple(t) = a |H(f)| cos(2 pi f t),
// |H| the measured rejection, a table over 10 kHz to 1 GHz (ascending in frequency, its first
// point at or below 10 kHz and its last at or above 1 GHz), interpolated in dB against log f
// between its points and held at its end values outside it: that is, only outside the
// measured range. The rejection's phase is not measured and not
// modelled (vreg's ripple is taken in phase with vdd's). Not modelled: the ring's own current
// pulses on vreg, the start's overshoot, the load regulation.
// Parameters: ldo_vreg_v, ldo_start_ns (bench ldo's vreg_v and start_ns), ldo_psrr_n,
// ldo_psrr_hz_<i>, ldo_psrr_db_<i> (i = 0 .. n-1; bench ldo's rejection sweep).
#pragma once

#include <vector>

#include "params.h"

namespace pasco {

class Ldo {
public:
    explicit Ldo(const ParamFile& p);
    void set_ripple(double amp_v_peak, double freq_hz) { amp_ = amp_v_peak; fr_ = freq_hz; }
    void enable(double t) { if (!on_) { on_ = true; t_en_ = t; } }
    void disable() { on_ = false; }
    void preset_on() { on_ = true; t_en_ = -1.0; }  // up and settled since long before t = 0
    double vreg(double t) const;
    double nominal() const { return v_; }
    // The settled level that the ring sees (the loop sets it to the ring table's vreg: Loop).
    void set_level(double v) { v_ = v; }
    double rejection(double freq_hz) const;  // |H(f)| as a ratio
    double tau() const { return tau_; }
private:
    double v_, tau_;
    std::vector<double> lf_, db_;  // log10 of the table's frequencies, its rejection in dB
    double amp_ = 0.0, fr_ = 0.0;
    bool on_ = false;
    double t_en_ = 0.0;
};

}  // namespace pasco
