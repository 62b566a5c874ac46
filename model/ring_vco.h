// RingVco: pasco_vco behind pasco_ldo, as a phase in cycles (p0's rising edge at each integer).
//
// Frequency, for band b (0..15, higher code lower frequency):
//     f(t) = f_b(vctrl) + kvreg * (vreg - vreg_table) + df_noise(t)
// f_b is the band's measured frequency against vctrl at five control voltages (0.15, 0.25,
// 0.325, 0.40, 0.50 V: the vco bench's) or at nine (those and 0.20, 0.30, 0.35, 0.45 V: the
// bench model's ring stage: five points read by PCHIP lie 0.08 to 0.12 % over the ring
// between 0.25 and 0.325 V, docs/notes/vco-model-table-step.md), interpolated by a monotone piecewise cubic
// (Fritsch-Carlson) and continued outside the table's span (0.15 .. 0.50 V) by straight lines
// with the end slopes, which no bench measured: a run that goes there stops, or is flagged
// where leaving is its purpose (Loop, LoopConfig::outside); it never goes below zero, and it is zero while vreg is (the LDO off). vreg_table is vreg in
// the run that measured f_b, kvreg the ring's frequency against vreg, so that ripple on vdd
// reaches the frequency through the LDO's rejection (Ldo); in the loop vreg settles at
// vreg_table (Loop), so kvreg moves the frequency only by vreg's start and ripple.
// Noise: df_noise is the ring's phase noise as a frequency noise (FmNoise), from its devices'
// noise weighted by the impulse sensitivity function (Hajimiri and Lee). With n nodes, each
// with a white noise current of one-sided density S_i (the devices on the node, from .noise
// at the cycle's bias points: the cycle's mean), an effective ISF Gamma_eff(x) =
// Gamma(x) alpha(x) (the ISF times the noise's modulation over the cycle, normalised to that
// mean: measure/phase_noise.h), q_max the node's charge swing: the excess phase diffuses at
// Gamma_rms^2 S_i / (2 q_max^2) rad^2/s a node, so that
//     L(f) = n Gamma_rms^2 S_i / (8 pi^2 f^2 q_max^2),    S_w = 2 L f^2 = n Gamma_rms^2 S_i / (4 pi^2 q_max^2)
// (white FM, Hz^2/Hz), and the devices' flicker below their corner f_1 comes up through
// Gamma_dc as flicker FM below f_c = f_1 (Gamma_dc / Gamma_rms)^2. Not modelled: the cycle's
// modulation beyond its rms and mean (the noise is stationary), correlated sources, the
// bands' and vctrl's effect on the noise within a run (one set of figures a run).
// Phase: dphi/dt = f(t) (Loop integrates it between events).
// Parameters:
//   vco_f_b<b>_<v>_ghz   (b 0..15, v in 0p15 0p25 0p325 0p4 0p5, and 0p2 0p3 0p35 0p45 at
//                        every band or at none)  bench vco's f_b<b>_<v>_ghz, or the bench
//                        model's ring stage
//   vco_table_vreg_v     bench vco's vreg_v
//   vco_kvreg_ghz_per_v  frequency against vreg (a ring bench sweeping vreg; none yet)
//   vco_noise_nodes, vco_noise_in_pa2_per_hz, vco_noise_flicker_corner_mhz (.noise at the
//   cycle's bias points), vco_isf_eff_rms, vco_isf_eff_dc, vco_qmax_fc (charge kicks in one
//   transient: the ISF): the bench model's noise stage (benches/model_isf.sp, model_noise.sp)
//   vco_footer_noise_nv_rthz, vco_footer_flicker_corner_mhz (optional, both or neither; needed
//   by noise_spectrum): vsn's footers' noise as a noise voltage on vctrl (benches/model_noise.sp)
#pragma once

#include <array>
#include <vector>

#include "noise.h"
#include "params.h"

namespace pasco {

// A monotone piecewise-cubic interpolant (Fritsch-Carlson) with linear ends.
class Pchip {
public:
    Pchip() = default;
    Pchip(std::vector<double> x, std::vector<double> y);
    double operator()(double x) const;
    double slope(double x) const;
private:
    std::vector<double> x_, y_, d_;
};

class RingVco {
public:
    static constexpr int kBands = 16;
    static const std::array<double, 5> kTableV;   // the table's five control voltages, always there
    static const std::array<double, 4> kTableVFine;  // its four more, all or none (0.20 ... 0.45 V)

    RingVco(const ParamFile& p, uint64_t seed, bool noisy);

    // The clean frequency (Hz) of band b at vctrl and vreg.
    double freq(int band, double vctrl, double vreg) const;
    // d f / d vctrl (Hz/V) of band b at vctrl: the oscillator gain.
    double kvco(int band, double vctrl) const { return tables_[band].slope(vctrl) * 1e9; }
    // The noise offset (Hz) to hold over the next step of h seconds.
    double noise_step(double h) { return noise_.step(h); }
    double table_vreg() const { return vreg_table_; }
    // The measured table's span of vctrl (V): its first and last points, 0.15 and 0.50 V.
    // Outside it the frequency is the end slopes' extrapolation, not a measurement (Loop stops
    // or flags a run that goes there: LoopConfig::outside).
    double table_lo() const { return kTableV.front(); }
    double table_hi() const { return kTableV.back(); }
    // The phase noise's frequency-noise levels from the parameters (whether or not the run is
    // noisy): S_w (Hz^2/Hz) and the flicker corner (Hz); L(f) in dBc/Hz.
    double phase_noise_dbc_hz(double f) const;
    double noise_sw() const { return sw_; }
    double noise_corner() const { return fc_; }
    // vsn's footers' noise referred to vctrl: white (V^2/Hz) and its flicker corner (Hz); -1
    // if the parameter file has none. The event model does not inject it: only the analytic
    // noise stage (LoopNoise) uses it.
    double footer_sv() const { return footer_sv_; }
    double footer_corner() const { return footer_fc_; }

private:
    std::array<Pchip, kBands> tables_;
    double vreg_table_, kvreg_;
    double sw_ = 0.0, fc_ = 0.0;
    FmNoise noise_;
    double footer_sv_ = -1.0, footer_fc_ = -1.0;
};

}  // namespace pasco
