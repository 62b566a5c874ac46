// Reference: the 250 MHz reference clock's rising edges,
//     t_k = t0 + k T + A sin(2 pi f_m k T) + s w_k,
// T = 1/f_ref, A and f_m an optional phase modulation (the bandwidth measurement's stimulus),
// s the reference's white edge jitter (w_k independent unit normal deviates, fixed seed).
// Parameters: ref_freq_mhz (the loop's reference), ref_jitter_fs_rms (the reference
// source's jitter: an input of the specification's system, which states none, so the model
// bench writes 0).
#pragma once

#include <cstdint>

#include "noise.h"
#include "params.h"

namespace pasco {

class Reference {
public:
    Reference(const ParamFile& p, uint64_t seed, bool noisy);
    // Phase modulation of amplitude amp_s at freq_hz, its phase zero at t_origin.
    void set_modulation(double amp_s, double freq_hz, double t_origin) { amp_ = amp_s; fm_ = freq_hz; tm_ = t_origin; }
    // The modulation's displacement at ideal time t.
    double modulation(double t) const;
    // The same for given settings (the bandwidth measurement's correlation).
    static double modulation_at(double t, double amp, double fm, double t_origin);
    void start(double t0) { t0_ = t0; k_ = 0; }
    // The time of edge k (k counts from start), and the ideal (unmodulated, clean) time.
    double edge(int64_t k);
    double ideal(int64_t k) const { return t0_ + static_cast<double>(k) * period_; }
    double period() const { return period_; }
    double freq() const { return 1.0 / period_; }
    double jitter_param() const { return sigma_param_; }  // the parameter, noisy or not
private:
    double period_, sigma_, sigma_param_;
    double amp_ = 0.0, fm_ = 0.0, tm_ = 0.0, t0_ = 0.0;
    int64_t k_ = 0;
    Rng rng_;
};

}  // namespace pasco
