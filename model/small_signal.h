// SmallSignal: the loop's linear, continuous-time model from the measured parameters at an
// operating point (band, trim, vctrl after lock):
//     G(s) = Icp Kvco Z(s) / (N s),
//     Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2))),
//     H(s) = G / (1 + G)          (the reference's phase to the divider's, = the ring's / N)
// with Icp the pump's mean of up and down currents (A; the PFD's gain Icp/2pi per radian),
// Kvco in Hz/V, N the ratio. The PFD's sampling at the reference rate is not in it (the
// linearised run of the event model has it).
// bandwidth(): the highest frequency at which |H| falls through 1/sqrt(2) (-3 dB), from a
// sweep of 100 points a decade from 1 kHz to 10 GHz refined by bisection; peaking(): the
// largest |H| in dB over the same sweep, refined by golden-section search.
#pragma once

#include <complex>

namespace pasco {

struct SmallSignal {
    double icp_a, kvco_hz_per_v, n, r1, c1, c2;
    std::complex<double> h(double f_hz) const;
    double bandwidth() const;
    double peaking_db() const;
    double unity_gain() const;      // |G| = 1 (Hz)
    double phase_margin_deg() const;
    // The ring's output jitter (s rms) integrated from f1 to f2, from the noise parameters:
    //   S_out(f) = S_w (1 + f_c/f) / (2 pi f)^2 |1 - H|^2          ring (cycles^2/Hz)
    //            + N^2 |H|^2 (2 s_ref^2 f_ref)                    reference edge jitter s_ref
    //            + N^2 |H|^2 i_n^2 (t_on f_ref) / Icp^2           pump noise, on t_on a cycle
    //            + S_r1 Kvco^2 |C1/((C1 + C2)(1 + s tau))|^2 / (2 pi f)^2 |1 - H|^2
    //                                                             R1's thermal noise (4 k T R1,
    //                                                             V^2/Hz) in series with R1: its
    //                                                             share of vctrl, tau = R1 C1 C2 / (C1 + C2)
    // (phases in cycles of the ring and of the reference; the reference's and the pump's white
    // over 0 .. f_ref/2), jitter = sqrt(integral S_out df) / f0. Trapezoids in log f, 200 a decade.
    // The sources' shaping is LoopNoise's (model/loop_noise.h), with no footer noise and a white
    // pump: S_out = 2 L / (2 pi)^2.
    double jitter(double f0, double s_w, double f_c, double s_ref, double fref, double i_n, double t_on,
                  double f1, double f2, double s_r1 = 0.0) const;
};

// A second-order type-II loop's -3 dB bandwidth in closed form (C2 = 0):
// wn^2 = Icp Kvco / (N C1) (rad/s), zeta = R1 C1 wn / 2,
// w3dB = wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)).
double second_order_bandwidth(double icp_a, double kvco_hz_per_v, double n, double r1, double c1);

}  // namespace pasco
