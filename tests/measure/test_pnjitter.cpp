// Known answers for the integration of a phase-noise spectrum (pasco_measure pnjitter,
// pasco::integrate_phase_noise): a white phase noise of -120 dBc/Hz from 10 kHz to 125 MHz
// (integral 1e-12 * (125e6 - 1e4), jitter sqrt(2 * integral) / (2 pi f0)), a 1/f^2 slope
// (-100 dBc/Hz at 1 MHz: integral 100 (1/1e4 - 1/125e6)), a 1/f slope (its logarithm), a
// band whose ends fall between the points; 3 dB more noise gives sqrt(2) more jitter, and the
// figures would be sqrt(2) off with the factor 2 of a two-sided spectrum left out; a missing or
// garbled file, a ragged row, a frequency that does not rise, a missing column and a band that
// the spectrum does not cover fail.
#include <fstream>

#include "phase_noise.h"
#include "testlib.h"

int main(int argc, char** argv) {
    tl::Args a = tl::args(argc, argv);
    return tl::run_test("measure_pnjitter", [&] {
        const double f0 = 3.5e9, f1 = 1e4, f2 = 125e6;
        auto rj = [&](double integral) { return std::sqrt(2 * integral) / (2 * tl::kPi * f0) * 1e12; };
        std::string t = "freq_hz white slope2 slope1 white3\n";
        for (double f = 1e3; f <= 1e9 * 1.0001; f *= std::sqrt(10.0)) {
            t += tl::num(f) + " -120 " + tl::num(-100 - 20 * std::log10(f / 1e6)) + " " +
                 tl::num(-110 - 10 * std::log10(f / 1e6)) + " " + tl::num(-120 + 10 * std::log10(2.0)) + "\n";
        }
        const std::string fs = a.scratch + "/spectrum.txt";
        tl::write_text(fs, t);
        auto run = [&](const std::string& file, const std::string& col, double lo, double hi) {
            return tl::run({a.tool, "pnjitter", file, "--col", col, "--from", tl::num(lo), "--to", tl::num(hi), "--f0", tl::num(f0)}, a.scratch);
        };
        const double i_white = 1e-12 * (f2 - f1);
        tl::Run r = run(fs, "white", f1, f2);
        CHECK_MSG(r.code == 0, r.err);
        if (r.code == 0) {
            CHECK(tl::within_ppm(tl::value(r.out, "jitter_ps"), rj(i_white), 10));
            CHECK_NEAR(tl::value(r.out, "jitter_ps"), 0.71896, 1e-4);
            CHECK_NEAR(tl::value(r.out, "pn_integral_dbc"), 10 * std::log10(i_white), 1e-3);
            // a factor of 2 left out (sqrt(integral) / (2 pi f0)) is caught
            CHECK(std::fabs(tl::value(r.out, "jitter_ps") - rj(i_white) / std::sqrt(2.0)) > 0.1);
        }
        r = run(fs, "white3", f1, f2);
        CHECK_MSG(r.code == 0, r.err);
        if (r.code == 0) CHECK(tl::within_ppm(tl::value(r.out, "jitter_ps"), rj(i_white) * std::sqrt(2.0), 10));
        r = run(fs, "slope2", f1, f2);
        CHECK_MSG(r.code == 0, r.err);
        if (r.code == 0) CHECK(tl::within_ppm(tl::value(r.out, "jitter_ps"), rj(100 * (1 / f1 - 1 / f2)), 10));
        r = run(fs, "slope1", f1, f2);
        CHECK_MSG(r.code == 0, r.err);
        if (r.code == 0) CHECK(tl::within_ppm(tl::value(r.out, "jitter_ps"), rj(1e-11 * 1e6 * std::log(f2 / f1)), 10));
        // a band whose ends lie between points
        r = run(fs, "slope2", 2e4, 7e7);
        CHECK_MSG(r.code == 0, r.err);
        if (r.code == 0) CHECK(tl::within_ppm(tl::value(r.out, "jitter_ps"), rj(100 * (1 / 2e4 - 1 / 7e7)), 10));
        // the library alone
        CHECK(tl::within_ppm(pasco::integrate_phase_noise({1e3, 1e9}, {-120, -120}, f1, f2), i_white, 1));
        // faults
        struct Bad {
            const char* name;
            const char* text;
            const char* words;
        };
        const Bad bad[] = {
            {"pn_garbled.txt", "freq_hz white\n1e3 -120\n1e6 abc\n1e9 -120\n", "'abc' is not a number"},
            {"pn_ragged.txt", "freq_hz white\n1e3 -120\n1e6\n1e9 -120\n", "ragged row"},
            {"pn_back.txt", "freq_hz white\n1e3 -120\n1e6 -120\n1e5 -120\n1e9 -120\n", "does not rise"},
            {"pn_noheader.txt", "1e3 -120\n1e9 -120\n", "missing header"},
            {"pn_empty.txt", "", "empty file"},
            {"pn_short.txt", "freq_hz white\n1e5 -120\n1e9 -120\n", "does not cover"},
            {"pn_nocol.txt", "freq_hz other\n1e3 -120\n1e9 -120\n", "no column 'white'"},
        };
        for (const Bad& b : bad) {
            const std::string p = a.scratch + "/" + b.name;
            tl::write_text(p, b.text);
            tl::Run f = run(p, "white", f1, f2);
            CHECK_MSG(f.code == 1 && f.out.empty() && tl::contains(f.err, b.words) && tl::contains(f.err, p), std::string(b.name) + ": " + f.err);
        }
        tl::Run f = run(a.scratch + "/no_such_spectrum.txt", "white", f1, f2);
        CHECK_MSG(f.code == 1 && f.out.empty() && tl::contains(f.err, "no_such_spectrum"), f.err);
    });
}
