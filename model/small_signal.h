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
};

// A second-order type-II loop's -3 dB bandwidth in closed form (C2 = 0):
// wn^2 = Icp Kvco / (N C1) (rad/s), zeta = R1 C1 wn / 2,
// w3dB = wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)).
double second_order_bandwidth(double icp_a, double kvco_hz_per_v, double n, double r1, double c1);

}  // namespace pasco
