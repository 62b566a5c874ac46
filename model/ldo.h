// Ldo: pasco_ldo with pasco_bias, as the ring's supply vreg.
//
// Start: before en first rises vreg is 0; from en's rise at t_en,
//     vreg = V - (V - v0) exp(-(t - t_en)/tau),
// with tau = t_start / ln(50), t_start the bench's time from en to vreg within 2 % of V, and v0
// vreg at en's rise (0 at a power-up, and after any fall that reached 0).
// En low (the sequencer's restart of the LDO, pasco_seq): the pass device turns off and the
// en-low switch (pasco_ldo's Nvoff, 2 fins, its gate at vdd) pulls vreg to vss, discharging
// Cout: vreg falls from its level at en's fall, v1, at kOffSlewVPerNs to 0, and stays there
// while en is low, v = max(0, v1 - kOffSlewVPerNs (t - t_off)); en high again restarts the LDO
// from the level it fell to. kOffSlewVPerNs = 0.1 V/ns is a calculation, not a bench's figure
// (pasco_seq, restart; docs/notes/seq-ldo-restart.md): the switch at 20 uA a fin (the kit's slow
// device at 0.55 V of gate drive) into Cout at ss_hot (144 pF) falls 0.1 V in 0.36 ns while
// saturated, and the whole fall to within 1 mV takes under 5 ns with the triode's tail; 0.1
// V/ns puts vreg at 0 in 5.5 ns from 0.55 V, far inside the sequencer's off-time of 256 ns, so
// its restart starts from 0 as a power-up does. The ring's own current while en is low (only a
// faster fall) is not modelled.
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
    // vreg's fall with en low (V/ns): above
    static constexpr double kOffSlewVPerNs = 0.1;
    void enable(double t);
    void disable(double t);
    bool on() const { return on_; }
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
    double v0_ = 0.0;              // vreg at en's last rise
    double t_off_ = 0.0, v1_ = 0.0;  // en's last fall and vreg then
    double settled(double t) const;  // vreg without the ripple
};

}  // namespace pasco
