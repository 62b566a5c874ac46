// LoopNoise: the analytic noise stage, the loop's phase noise at the ring's output from its
// linearised transfer functions at one operating point (SmallSignal: Icp, Kvco, N, R1, C1, C2;
// the same G(s) and H(s) as behind the bw_m<M>_eq_mhz figures) and five sources, each one-sided:
//   ring      L_vco(f) = S_w (1 + f_c / f) / (2 f^2)           its free-running phase noise, S_w
//             the white frequency noise (Hz^2/Hz) and f_c its 1/f^3 corner (RingVco: from the
//             ISF and the node noise of .noise), shaped by |1 - H|^2 = |1 / (1 + G)|^2
//   footers   vsn's footers' noise as a noise voltage on vctrl, S_v (1 + f_v / f) (V^2/Hz), into
//             the ring's phase 2 pi Kvco / s: L_foot = S_v (1 + f_v / f) Kvco^2 / (2 f^2) |1 - H|^2
//   pump      S_cp(f) = d i_n^2 + d^2 k_cp / f                  (A^2/Hz), i_n the white current
//             noise of one side on and k_cp its flicker coefficient (A^2), d = t_on f_ref the
//             sides' on-time a reference cycle over the cycle (white noise gated at duty d keeps
//             d of its density; a slow noise gated so averages to d times itself); referred to
//             the reference's phase through the detector's gain Icp / (2 pi) per radian:
//             L_cp = N^2 |H|^2 (2 pi)^2 S_cp / (2 Icp^2)
//   R1        4 k T R1 (V^2/Hz) in series with R1, at vctrl C1 / ((C1 + C2)(1 + s tau)) of it,
//             tau = R1 C1 C2 / (C1 + C2), into the ring's phase 2 pi Kvco / s:
//             L_r1 = 4 k T R1 |C1 / ((C1 + C2)(1 + s tau))|^2 Kvco^2 / (2 f^2) |1 - H|^2
//   reference edge jitter sigma (s rms), white over 0 .. f_ref/2: its phase (2 pi)^2 2 sigma^2 f_ref
//             (rad^2/Hz) times N^2 |H|^2, L_ref half of it
// and their sum L (all in 1/Hz; in dBc/Hz 10 log10 of it). The integral of L over a band gives
// the rms jitter sqrt(2 integral L df) / (2 pi f0): that integration is the measurement code's
// (pasco_measure pnjitter, measure/phase_noise.h), on the spectrum that write() gives. The
// PFD's sampling at the reference rate is not in it (a continuous-time model, as SmallSignal).
// It holds no parameter of its own: every number comes from the parameter file through the
// blocks (RingVco, ChargePump, Reference, LoopFilter) and the operating point.
#pragma once

#include <ostream>

#include "small_signal.h"

namespace pasco {

struct LoopNoise {
    SmallSignal ss;
    double f0 = 0;         // the ring's frequency (Hz)
    double fref = 0;       // the reference's frequency (Hz)
    double vco_sw = 0;     // S_w (Hz^2/Hz)
    double vco_fc = 0;     // f_c (Hz)
    double foot_sv = 0;    // S_v (V^2/Hz)
    double foot_fc = 0;    // f_v (Hz)
    double cp_in = 0;      // i_n (A/sqrt(Hz)), one side on
    double cp_kf = 0;      // k_cp (A^2)
    double cp_duty = 0;    // d = t_on f_ref
    double s_r1 = 0;       // 4 k T R1 (V^2/Hz)
    double ref_sigma = 0;  // s rms
    // each source's L(f) at the output (1/Hz), and the ring's free-running L_vco(f)
    double vco(double f) const;
    double vco_free(double f) const;
    double footer(double f) const;
    double cp(double f) const;
    double r1(double f) const;
    double ref(double f) const;
    double total(double f) const { return vco(f) + footer(f) + cp(f) + r1(f) + ref(f); }
    // The spectrum from F1 to F2 Hz, PER_DECADE points a decade (both ends included): a line
    // "freq_hz l_total l_vco l_footer l_cp l_r1 l_ref l_vco_free", then one line a frequency, in
    // dBc/Hz;
    // a source that is zero is written as -400 dBc/Hz (a floor that integrates to nothing).
    void write(std::ostream& out, double f1, double f2, int per_decade) const;
};

}  // namespace pasco
