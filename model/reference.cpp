#include "reference.h"

#include <cmath>

#include "constants.h"

namespace pasco {

Reference::Reference(const ParamFile& p, uint64_t seed, bool noisy)
    : period_(1.0 / (p.get("ref_freq_mhz", 1.0, 1e4) * 1e6)),
      sigma_(p.get("ref_jitter_fs_rms", 0.0, 1e6) * 1e-15),
      rng_(seed) {
    sigma_param_ = sigma_;
    if (!noisy) sigma_ = 0.0;
}

double Reference::modulation_at(double t, double amp, double fm, double t_origin) {
    if (amp == 0.0 || t < t_origin) return 0.0;
    return amp * std::sin(2 * kPi * fm * (t - t_origin));
}

double Reference::modulation(double t) const { return modulation_at(t, amp_, fm_, tm_); }

double Reference::edge(int64_t k) {
    const double tk = ideal(k);
    double t = tk;
    t += modulation(tk);
    if (sigma_ != 0.0) t += sigma_ * rng_.normal();
    return t;
}

}  // namespace pasco
