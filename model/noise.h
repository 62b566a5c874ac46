// Noise generators of the model, every one from a fixed seed.
//
// Rng: xoshiro256** (Blackman and Vigna), seeded through splitmix64, with normal deviates by
// the Box-Muller transform; written out here so that a seed gives the same sequence on every
// library (std::normal_distribution is not specified bit for bit).
//
// FmNoise: a frequency noise held constant over steps of length h (the loop's grid), whose
// one-sided power spectral density is
//     S_f(f) = S_w (1 + f_c / f)        [Hz^2/Hz]
// white frequency noise S_w (phase noise falling 20 dB a decade) and flicker frequency noise
// below the corner f_c (30 dB a decade). From the oscillator's phase noise L(f_m) in dBc/Hz
// at an offset f_m in its 20 dB/decade region, S_w = 2 * 10^(L/10) * f_m^2. The white part
// held over h has variance S_w/(2h): the phase it adds over h has variance S_w h/2
// (cycles^2). The flicker part is a sum of first-order (Ornstein-Uhlenbeck) processes with
// corners spaced by a ratio r from 1 kHz to 1 GHz, each of variance S_w f_c ln(r): the sum of
// Lorentzians 4 s^2 tau / (1 + (2 pi f tau)^2) spread evenly in ln(tau) is s^2/(ln(r) f).
// Below 1 kHz the flicker part flattens.
#pragma once

#include <cstdint>
#include <vector>

namespace pasco {

class Rng {
public:
    explicit Rng(uint64_t seed);
    uint64_t next();
    double uniform();   // (0, 1)
    double normal();    // zero mean, unit variance
private:
    uint64_t s_[4];
    bool has_spare_ = false;
    double spare_ = 0.0;
};

class FmNoise {
public:
    // s_white_hz2_per_hz: S_w; corner_hz: f_c (0: no flicker).
    FmNoise(double s_white_hz2_per_hz, double corner_hz, uint64_t seed);
    // The frequency offset (Hz) to hold over the next step of length h seconds.
    double step(double h);
    bool silent() const { return sw_ == 0.0; }
private:
    double sw_, fc_;
    Rng rng_;
    std::vector<double> corner_;   // Lorentzian corners (Hz)
    std::vector<double> x_;        // their states (Hz)
    double sigma_;                 // each process's standard deviation (Hz)
    double h_ = -1.0;              // the step the coefficients below are for
    std::vector<double> a_, b_;    // x <- a x + b w
};

// S_w from L(f_m) in dBc/Hz at offset f_m (Hz), as above.
double white_fm_from_phase_noise(double l_dbc_hz, double offset_hz);

}  // namespace pasco
