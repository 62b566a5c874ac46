// The noise generators against theory.
//   The ring's noise from its ISF (Hajimiri and Lee): 8 nodes, S_i = 0.48 pA^2/Hz, Gamma_rms
//   0.25, q_max 5.5 fC give L = 8 x 0.25^2 x 0.48e-24 / (8 pi^2 f^2 (5.5e-15)^2), -99.98 dBc/Hz
//   at 1 MHz (white FM S_w = 200.96 Hz^2/Hz); Gamma_dc 0.1 with a 6.25 MHz device corner puts
//   the 1/f^3 corner at 1 MHz (L at 1 MHz 3.01 dB higher); half the nodes, 3.01 dB lower;
//   Gamma_dc 0, no flicker.
//   White FM from L = -100 dBc/Hz at 1 MHz: S_w = 2 x 10^-10 x (1e6)^2 = 200 Hz^2/Hz; the phase
//   gathered over T = 1/3.2 GHz has variance S_w T / 2 (cycles^2), i.e. a period jitter of
//   sqrt(L df^2 / f0^3) = 55.2 fs rms: within 5 % over 40000 periods. A factor of 2 in S_w
//   moves it by 41 %.
//   Flicker FM below a corner f_c = 1 MHz: S_f(f) = S_w f_c / f, whose Allan variance
//   (of the mean frequency over tau, Hz^2) is 2 ln2 S_w f_c at any tau inside the band of the
//   generator's corners: checked at tau = 1 us within 25 %.
//   The same seed gives the same sequence, another seed another.
//   In the loop (the program, stub logic, integer N = 12, the development parameters): the
//   ring's phase jitter at the reference's edges over 60 us of an 80 us noisy run against the
//   small-signal integral of the same sources, S_w / (2 pi f)^2 |1 - H|^2 (and the reference's
//   and the pump's through N^2 |H|^2), from 10 kHz to 125 MHz: ring white FM alone within
//   10 % (1.146 ps, the loop at 0.99 MHz on the development file's pump, trim 4, 2.60 uA; on the
//   earlier file's 10.06 uA, 4.13 MHz, it was 0.65 ps, and a phase PSD taken as S_w / f^2 would
//   have given 6.3 times more); the pump alone
//   (20 pA/rtHz while on), the reference alone (3 ps rms an edge) and every source of the
//   development file (flicker corner 1 MHz, reference 100 fs, pump 0.5 pA/rtHz, R1 at 25 C)
//   within 15 %; R1's thermal noise alone (4 k T R1 in series with R1, 10 kohm at 25 C and at
//   125 C) within 10 %, its small-signal figure going as sqrt(T) (1.1556 from 25 to 125 C);
//   the other cases at 0 K (temp_c = -273.15: no thermal noise). A noisy run without temp_c
//   fails (status 2).
#include <map>

#include "constants.h"
#include "model_test.h"
#include "noise.h"
#include "ring_vco.h"

int main(int argc, char** argv) {
    return mt::run_test("test_model_noise", argc, argv, [](const mt::Args& a) {
        {
            const pasco::ParamFile p = mt::dev_params(a);
            pasco::RingVco r(p, 1, false);
            CHECK_NEAR(r.noise_sw(), 8 * 0.0625 * 0.48e-24 / (4 * pasco::kPi * pasco::kPi * 5.5e-15 * 5.5e-15), 1e-9);
            CHECK_NEAR(r.noise_sw(), 200.96, 0.01);
            CHECK_NEAR(r.noise_corner(), 1e6, 1e-3);
            CHECK_NEAR(r.phase_noise_dbc_hz(1e6), -99.979 + 10 * std::log10(2.0), 0.002);
            CHECK_NEAR(r.phase_noise_dbc_hz(1e7), -119.979 + 10 * std::log10(1.1), 0.002);
            pasco::RingVco h(mt::dev_params(a, {{"vco_noise_nodes", 4}, {"vco_isf_eff_dc", 0}}), 1, false);
            CHECK_NEAR(h.phase_noise_dbc_hz(1e6), -99.979 - 10 * std::log10(2.0), 0.002);
            CHECK_NEAR(h.noise_corner(), 0.0, 0.0);
        }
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
            const std::string dev = mt::read_text(a.cases + "/dev_params.txt");
            auto set = [](const std::string& text, const std::map<std::string, std::string>& kv) {
                std::istringstream in(text);
                std::string line, out;
                while (std::getline(in, line)) {
                    for (const auto& e : kv)
                        if (line.rfind(e.first + " ", 0) == 0) line = e.first + " = " + e.second;
                    out += line + "\n";
                }
                return out;
            };
            // temp_c = -273.15: 0 K, R1 without thermal noise (its own cases below).
            mt::write_text(a.scratch + "/white.txt", set(dev, {{"ref_jitter_fs_rms", "0"}, {"cp_noise_pa_rthz", "0"}, {"vco_isf_eff_dc", "0"}, {"temp_c", "-273.15"}}));
            mt::write_text(a.scratch + "/r1.txt", set(dev, {{"ref_jitter_fs_rms", "0"}, {"cp_noise_pa_rthz", "0"}, {"vco_noise_in_pa2_per_hz", "0"}}));
            mt::write_text(a.scratch + "/r1_hot.txt", set(dev, {{"ref_jitter_fs_rms", "0"}, {"cp_noise_pa_rthz", "0"}, {"vco_noise_in_pa2_per_hz", "0"}, {"temp_c", "125"}}));
            mt::write_text(a.scratch + "/pump.txt", set(dev, {{"ref_jitter_fs_rms", "0"}, {"cp_noise_pa_rthz", "20"}, {"vco_noise_in_pa2_per_hz", "0"}, {"temp_c", "-273.15"}}));
            mt::write_text(a.scratch + "/ref.txt", set(dev, {{"ref_jitter_fs_rms", "3000"}, {"cp_noise_pa_rthz", "0"}, {"vco_noise_in_pa2_per_hz", "0"}, {"temp_c", "-273.15"}}));
            mt::write_text(a.scratch + "/tie.scn", "core = stub\nstart = preset\nmode = integer\nm = 12\nf = 0\npreset_band = -1\n"
                                                   "t_end_us = 80\nnoise = 1\njitter_window_us = 60\n");
            mt::write_text(a.scratch + "/eq.scn", "analysis = bandwidth\ncore = stub\nstart = preset\nbw_m = 12\nbw_points = 2\n");
            struct Case { std::string tag, file; double tol; };
            const std::vector<Case> cases = {{"white", a.scratch + "/white.txt", 0.10}, {"pump", a.scratch + "/pump.txt", 0.15},
                                             {"ref", a.scratch + "/ref.txt", 0.15}, {"r1", a.scratch + "/r1.txt", 0.10},
                                             {"r1_hot", a.scratch + "/r1_hot.txt", 0.10}, {"all", a.cases + "/dev_params.txt", 0.15}};
            std::map<std::string, double> eqs;
            for (const Case& c : cases) {
                mt::Result run = mt::run(a, "'" + c.file + "' '" + a.scratch + "/tie.scn'", "tie_" + c.tag);
                mt::Result eq = mt::run(a, "'" + c.file + "' '" + a.scratch + "/eq.scn'", "eq_" + c.tag);
                CHECK(run.status == 0);
                const double j_run = run.fig("tie_rms_ps"), j_eq = eq.fig("jitter_m12_eq_ps");
                mt::check(std::fabs(j_run - j_eq) <= c.tol * j_eq, c.tag + ": run " + mt::num(j_run) + " ps against " + mt::num(j_eq) + " ps", __FILE__, __LINE__);
                if (c.tag == "white") CHECK_NEAR(j_eq, 1.146, 0.05);
                if (c.tag == "r1" || c.tag == "r1_hot") CHECK_NEAR(eq.fig("jitter_m12_r1_eq_ps"), j_eq, 1e-3);
                eqs[c.tag] = j_eq;
            }
            // 4 k T R1: the jitter goes as sqrt(T).
            CHECK_NEAR(eqs["r1_hot"] / eqs["r1"], std::sqrt(398.15 / 298.15), 0.002);
            // A noisy run needs the temperature.
            std::string no_t;
            {
                std::istringstream in(dev);
                std::string line;
                while (std::getline(in, line)) if (line.rfind("temp_c ", 0) != 0) no_t += line + "\n";
            }
            mt::write_text(a.scratch + "/no_temp.txt", no_t);
            mt::Result nt = mt::run(a, "'" + a.scratch + "/no_temp.txt' '" + a.scratch + "/tie.scn'", "no_temp");
            CHECK(nt.status == 2 && nt.err.find("missing key temp_c") != std::string::npos);
        }
        {
            pasco::Rng r5(5), b(5), c(6);
            bool same = true, differ = false;
            for (int k = 0; k < 100; ++k) {
                const double x = r5.normal(), y = b.normal(), z = c.normal();
                same = same && x == y;
                differ = differ || x != z;
            }
            CHECK(same);
            CHECK(differ);
        }
    });
}
