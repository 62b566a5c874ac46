#include "noise.h"
#include "constants.h"

#include <cmath>

namespace pasco {

static uint64_t splitmix64(uint64_t& x) {
    uint64_t z = (x += 0x9e3779b97f4a7c15ULL);
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
    return z ^ (z >> 31);
}

static inline uint64_t rotl(uint64_t x, int k) { return (x << k) | (x >> (64 - k)); }

Rng::Rng(uint64_t seed) {
    uint64_t x = seed;
    for (auto& s : s_) s = splitmix64(x);
}

uint64_t Rng::next() {
    const uint64_t result = rotl(s_[1] * 5, 7) * 9;
    const uint64_t t = s_[1] << 17;
    s_[2] ^= s_[0];
    s_[3] ^= s_[1];
    s_[1] ^= s_[2];
    s_[0] ^= s_[3];
    s_[2] ^= t;
    s_[3] = rotl(s_[3], 45);
    return result;
}

double Rng::uniform() { return (static_cast<double>(next() >> 11) + 0.5) * (1.0 / 9007199254740992.0); }

double Rng::normal() {
    if (has_spare_) {
        has_spare_ = false;
        return spare_;
    }
    const double u1 = uniform(), u2 = uniform();
    const double r = std::sqrt(-2.0 * std::log(u1));
    const double a = 2.0 * kPi * u2;
    spare_ = r * std::sin(a);
    has_spare_ = true;
    return r * std::cos(a);
}

double white_fm_from_phase_noise(double l_dbc_hz, double offset_hz) {
    return 2.0 * std::pow(10.0, l_dbc_hz / 10.0) * offset_hz * offset_hz;
}

FmNoise::FmNoise(double s_white, double corner_hz, uint64_t seed) : sw_(s_white), fc_(corner_hz), rng_(seed) {
    if (sw_ > 0.0 && fc_ > 0.0) {
        const double ratio = std::sqrt(10.0);  // two corners a decade
        for (double f = 1e3; f <= 1e9 * 1.0001; f *= ratio) corner_.push_back(f);
        x_.assign(corner_.size(), 0.0);
        sigma_ = std::sqrt(sw_ * fc_ * std::log(ratio));
        for (auto& x : x_) x = sigma_ * rng_.normal();  // start in the stationary state
    } else {
        sigma_ = 0.0;
    }
}

double FmNoise::step(double h) {
    if (sw_ == 0.0 || h <= 0.0) return 0.0;
    if (h != h_) {
        h_ = h;
        a_.resize(x_.size());
        b_.resize(x_.size());
        for (size_t k = 0; k < x_.size(); ++k) {
            a_[k] = std::exp(-2.0 * kPi * corner_[k] * h);
            b_[k] = std::sqrt(1.0 - a_[k] * a_[k]) * sigma_;
        }
    }
    double df = std::sqrt(sw_ / (2.0 * h)) * rng_.normal();
    for (size_t k = 0; k < x_.size(); ++k) {
        df += x_[k];
        x_[k] = a_[k] * x_[k] + b_[k] * rng_.normal();
    }
    return df;
}

}  // namespace pasco
