// Pasco measurement library, phase noise: the ring's impulse sensitivity function (ISF) from
// charge kicks in a transient, the ring's free-running phase noise from that ISF and the node
// noise that `.noise` gives at the cycle's bias points, and the integration of a phase-noise
// spectrum into rms jitter. Every function throws pasco::MeasureError on a fault.
//
// Method (A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in Electrical
// Oscillators", IEEE Journal of Solid-State Circuits, 1998: Section III for the ISF and the
// phase's response to a charge, Section IV for white and 1/f noise, Section V for cyclostationary
// sources). A charge dq injected into a node at phase x of the cycle (x in radians) shifts the
// oscillator's phase for good by
//     d(phi) = Gamma(x) dq / q_max           (radians)
// where q_max is the node's charge swing and Gamma the ISF (dimensionless, period 2 pi). Here a
// shift is counted in cycles, positive when the edges come EARLIER (the phase advances):
//     Gamma(x) = 2 pi * dphi_cycles * q_max / q_kick.
// A current noise of one-sided density S_i(x) = S_w(x) + K(x)/f into each of the ring's N
// equal nodes (uncorrelated between nodes) gives, with the cycle's averages over x,
//     L(f) = N * Gamma_eff_rms^2 * S_w / (2 q_max^2 (2 pi f)^2) * (1 + f_1 (Gamma_eff_dc/Gamma_eff_rms)^2 / f)
//     S_w = <S_w(x)>, Gamma_eff_rms^2 = <Gamma(x)^2 S_w(x)> / S_w        (white, 1/f^2 region)
//     K = <K(x)>, f_1 = K / S_w, Gamma_eff_dc = <Gamma(x) sqrt(K(x) / K)> (flicker, 1/f^3 region)
// (the cyclostationary source i(t) = alpha(x) n(t) of Section V, with Gamma_eff = Gamma alpha;
// Gamma_eff_dc is the ISF's mean, c0/2 in the paper's Fourier series). L in dBc/Hz is
// 10 log10 of it. q_max cancels out of L: it scales Gamma and divides it back out.
#pragma once

#include <string>
#include <vector>

namespace pasco {

// One kick's reading: its phase in the cycle (cycles, 0 at the reference run's edge before it,
// in [0, 1)), its time, and the phase shift it left (cycles, positive: the kicked run's edges
// come earlier than the reference's after the kick than before it).
struct IsfPoint {
    double phase = 0;
    double t_kick = 0;
    double dphi = 0;
    double spread = 0;      // max - min of the kicked-minus-reference edge offset after the
                            // kick (s): zero when the shift has settled
    int before = 0, after = 0;   // edges averaged before and after the kick
};

// From the rising edges of one node (or phase) in the reference run REF and in the kicked run
// KICKED, which start from the same state: edge i of one is edge i of the other (every pair
// must lie within a quarter of the reference's mean period). KICKS are the kicks' centre times
// (ascending, inside the reference edges' span); HALF_WIDTH the kick's half width (s): an edge
// within HALF_WIDTH before a kick's centre counts as after it. For each kick, the offset
// d_i = kicked_i - ref_i is averaged over the edges after the previous kick's settling (its
// centre plus SETTLE periods; for the first kick, the up to three edges before it) and before
// this kick's start, and over the edges from SETTLE periods after this kick to the next kick's
// start (or the data's end); dphi = -(after - before) / T, T the reference's mean period over
// the kicks' span. REF_KICK is the reference run's kick as a multiple of the kicked run's (0: no
// kicks; -1: the same kicks of the opposite sign, which cancels what the kicks' breakpoints do
// to the time step and any even-order part of the response, and doubles the signal): dphi is
// then divided by 1 - REF_KICK. Each average needs an edge at least.
std::vector<IsfPoint> isf_from_kicks(const std::vector<double>& ref, const std::vector<double>& kicked,
                                     const std::vector<double>& kicks, double half_width, double settle,
                                     double ref_kick = 0.0);

// A node's current noise at one bias point of the cycle: its phase (cycles), the node's
// capacitance there (F, from an AC analysis), and the spectrum (Hz, A^2/Hz one-sided).
struct NoisePoint {
    double phase = 0;
    double c_node = 0;
    std::vector<double> f, s;
};

// S(f) = s_white + k_flicker / f, fitted to a spectrum by least squares on the relative error
// (each point weighted by 1/S^2). Needs three points or more at distinct frequencies; a fit
// with s_white <= 0 is a fault; a negative k_flicker (no flicker seen) is set to zero.
struct WhiteFlicker {
    double s_white = 0;     // A^2/Hz
    double k_flicker = 0;   // A^2
    double fit_rms = 0;     // rms relative error of the fit
};
WhiteFlicker fit_white_flicker(const std::vector<double>& f, const std::vector<double>& s);

// The ring's phase noise from the ISF points (their dphi per charge Q_KICK), the noise points
// (uniform in phase: the cycle's averages are their means), N_NODES equal nodes and the node's
// swing SWING (V): q_max = mean(c_node) * swing, Gamma at each noise point's phase by periodic
// linear interpolation between the kicks' phases, then the averages of the header.
struct RingNoise {
    double q_max = 0;            // C
    double gamma_rms = 0, gamma_dc = 0;        // the ISF's rms and mean over the noise points
    double gamma_eff_rms = 0, gamma_eff_dc = 0;
    double s_white = 0;          // A^2/Hz, the cycle's mean
    double k_flicker = 0;        // A^2, the cycle's mean
    double f_flicker = 0;        // Hz, K / S_w (the device noise's own corner)
    double f_corner = 0;         // Hz, the phase noise's 1/f^3 corner: f_1 (Gamma_eff_dc/Gamma_eff_rms)^2
    double fit_rms_max = 0;      // the worst white-plus-flicker fit's rms relative error
    int nodes = 0;
    double l_dbc_hz(double f) const;   // L(f) of the header
};
RingNoise ring_noise(const std::vector<IsfPoint>& isf, double q_kick, const std::vector<NoisePoint>& pts,
                     int n_nodes, double swing);

// A phase-noise spectrum: frequencies (Hz, ascending) and L (dBc/Hz) at them. Integrated from
// F1 to F2 with L's power law (a straight line in dB against log f) between the points, each
// segment exactly: the integral of 10^(L/10) df (rad^2 / 2), and the rms jitter
// sqrt(2 * integral) / (2 pi f0). The points must cover [F1, F2].
double integrate_phase_noise(const std::vector<double>& f, const std::vector<double>& l_dbc, double f1, double f2);
double jitter_from_phase_noise(double integral, double f0);

// A spectrum file: a first line naming the columns, the first "freq_hz", then rows of numbers
// (blank-separated), frequencies ascending and positive. Returns the frequency column and
// column COL; a missing or empty file, a missing header or column, a ragged row, a field that is
// not a finite number, a frequency that does not rise, or fewer than two rows throws.
void read_spectrum(const std::string& path, const std::string& col, std::vector<double>& f, std::vector<double>& v);

}  // namespace pasco
