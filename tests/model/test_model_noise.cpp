// The noise generators against theory.
//   White FM from L = -100 dBc/Hz at 1 MHz: S_w = 2 x 10^-10 x (1e6)^2 = 200 Hz^2/Hz; the phase
//   gathered over T = 1/3.2 GHz has variance S_w T / 2 (cycles^2), i.e. a period jitter of
//   sqrt(L df^2 / f0^3) = 55.2 fs rms: within 5 % over 40000 periods. A factor of 2 in S_w
//   moves it by 41 %.
//   Flicker FM below a corner f_c = 1 MHz: S_f(f) = S_w f_c / f, whose Allan variance
//   (of the mean frequency over tau, Hz^2) is 2 ln2 S_w f_c at any tau inside the band of the
//   generator's corners: checked at tau = 1 us within 25 %.
//   The same seed gives the same sequence, another seed another.
#include "constants.h"
#include "model_test.h"
#include "noise.h"

int main(int argc, char** argv) {
    return mt::run_test("test_model_noise", argc, argv, [](const mt::Args&) {
        const double sw = pasco::white_fm_from_phase_noise(-100.0, 1e6);
        CHECK_NEAR(sw, 200.0, 1e-9);
        {
            const double f0 = 3.2e9, T = 1 / f0, h = T / 4;
            pasco::FmNoise n(sw, 0.0, 7);
            double s2 = 0;
            const int count = 40000;
            for (int k = 0; k < count; ++k) {
                double phi = 0;
                for (int j = 0; j < 4; ++j) phi += n.step(h) * h;
                s2 += phi * phi;
            }
            const double jit = std::sqrt(s2 / count) * T;  // seconds
            const double want = std::sqrt(1e-10 * 1e12 / (f0 * f0 * f0));
            CHECK_NEAR(want, 55.24e-15, 0.05e-15);
            CHECK_NEAR(jit, want, 0.05 * want);
        }
        {
            const double fc = 1e6, h = 200e-12, tau = 1e-6;
            pasco::FmNoise n(sw, fc, 11);
            const int per = static_cast<int>(tau / h);
            std::vector<double> y;
            for (int k = 0; k < 1200; ++k) {
                double s = 0;
                for (int j = 0; j < per; ++j) s += n.step(h);
                y.push_back(s / per);
            }
            // Remove the white part's share: its Allan variance is S_w / (2 tau).
            double av = 0;
            for (size_t k = 0; k + 1 < y.size(); ++k) av += 0.5 * (y[k + 1] - y[k]) * (y[k + 1] - y[k]);
            av /= static_cast<double>(y.size() - 1);
            const double flick = av - sw / (2 * tau);
            const double want = 2 * std::log(2.0) * sw * fc;
            CHECK_NEAR(flick, want, 0.25 * want);
        }
        {
            pasco::Rng a(5), b(5), c(6);
            bool same = true, differ = false;
            for (int k = 0; k < 100; ++k) {
                const double x = a.normal(), y = b.normal(), z = c.normal();
                same = same && x == y;
                differ = differ || x != z;
            }
            CHECK(same);
            CHECK(differ);
        }
    });
}
