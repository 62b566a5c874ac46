// Known answer: `pasco_measure compare` on two short frequency series.
// - A (as `pasco_measure refavg` writes it: "t f", t the cycle's midpoint in s): 40 reference
//   cycles of 4 ns, midpoints 47 + 4k ns, the error against 3.2 GHz -12000 exp(-k/6) ppm.
// - B (as `pasco_model series=` writes it: a '#' header, t in us at the cycle's end, f in the
//   second of nine columns): its cycle k ends at 13 + 4k ns (k from -2 to 45), so B's times
//   move by +34 ns onto A's, and f_B - f_A is 200 ppm on even k, 100 ppm on odd k, and
//   -700 ppm at k = 10.
// - Over A's points in [45, 193] ns (k = 0..36, 37 points): rms of the difference
//   sqrt((18*200^2 + 18*100^2 + 700^2)/37) = 193.8244 ppm, largest 700 ppm at 87 ns, mean
//   (18*200 + 18*100 - 700)/37 = +127.0270 ppm (B above A), A's peak error -12000 ppm at 47 ns,
//   B's -11800 ppm; shares 1.61520 % and 5.83333 %. A factor of 2 in any of them, a swapped sign
//   (mean or peaks), B's times taken as midpoints, or a shift one cycle off (checked: the rms
//   then reads over 500 ppm) all miss the tolerances.
// - With --step: a step of -4000 ppm of 3.2 GHz (-12.8 MHz) gives shares of the step's size of
//   193.8244 / 4000 = 4.84561 % (rms) and 700 / 4000 = 17.5 % (largest), the same for +12.8 MHz
//   (the sign does not count), and 2 times those for a step of half the size; a step of 0 is a
//   usage error (status 2). Without --step no step_ figure is printed.
// - Faults: a missing, empty, garbled, non-finite or ragged file, times that fall, a missing
//   cycle in A's window, a window past A's end, a shift that leaves no match, a tolerance that
//   makes a match ambiguous, an A series at the target throughout: status 1, nothing on
//   stdout; a missing or bad option: status 2.
#include "series_compare.h"
#include "testlib.h"

#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

namespace {

const double kTarget = 3.2e9;

double err_a(int k) { return -12000.0 * std::exp(-k / 6.0); }
double diff(int k) { return k == 10 ? -700.0 : (k % 2 == 0 ? 200.0 : 100.0); }
double f_of(double ppm) { return kTarget * (1 + ppm * 1e-6); }

void write(const std::string& path, const std::string& text) {
    std::FILE* f = std::fopen(path.c_str(), "w");
    if (!f) throw std::runtime_error("cannot write " + path);
    std::fputs(text.c_str(), f);
    if (std::fclose(f) != 0) throw std::runtime_error("cannot finish " + path);
}

// A: midpoints 47 + 4k ns, k in [0, n); SKIP: a k left out (-1: none); FLAT: at the target;
// at k = BAD the line ends in TAIL in place of its frequency (" 1.0" appended if TAIL is empty).
std::string series_a(int n, int skip = -1, bool flat = false, int bad = -1, const std::string& tail = "") {
    std::string s;
    char b[128];
    for (int k = 0; k < n; ++k) {
        if (k == skip) continue;
        if (k == bad && !tail.empty()) {
            std::snprintf(b, sizeof b, "%.12e %s\n", 47e-9 + 4e-9 * k, tail.c_str());
        } else {
            std::snprintf(b, sizeof b, "%.12e %.12e%s\n", 47e-9 + 4e-9 * k, flat ? kTarget : f_of(err_a(k)),
                          k == bad ? " 1.0" : "");
        }
        s += b;
    }
    return s;
}

// B: the model's series, cycle k ending at 13 + 4k ns, in us.
std::string series_b() {
    std::string s = "# t_us f_vco_hz vctrl_v band trim lock ldo_en vc_hold div_rstb  (a comment line)\n";
    char b[200];
    for (int k = -2; k <= 45; ++k) {
        const double fa = k >= 0 ? f_of(err_a(k)) : kTarget;
        const double fb = k >= 0 ? fa + kTarget * diff(k) * 1e-6 : kTarget * 0.99;
        std::snprintf(b, sizeof b, "%.12g %.12e 0.3162 7 9 0 1 0 %d\n", (13e-9 + 4e-9 * k) * 1e6, fb, k >= 0 ? 1 : 0);
        s += b;
    }
    return s;
}

}  // namespace

int main(int argc, char** argv) {
    tl::Args a = tl::args(argc, argv);
    return tl::run_test("measure_series_compare", [&] {
        const std::string fa = a.scratch + "/a.txt", fb = a.scratch + "/b.txt";
        write(fa, series_a(40));
        write(fb, series_b());
        auto cmp = [&](const std::string& x, const std::string& y, const std::string& shift,
                       const std::vector<std::string>& more = {}) {
            std::vector<std::string> args = {a.tool, "compare", x, "--with", y, "--target", "3.2e9", "--from", "45e-9",
                                             "--to", "193e-9", "--b-time-scale", "1e-6", "--shift", shift};
            args.insert(args.end(), more.begin(), more.end());
            return tl::run(args, a.scratch);
        };

        // The known answer.
        {
            tl::Run r = cmp(fa, fb, "34e-9");
            CHECK_MSG(r.code == 0, r.err);
            CHECK(tl::value(r.out, "points") == 37);
            CHECK_NEAR(tl::value(r.out, "rms_diff_ppm"), 193.8244, 0.01);
            CHECK_NEAR(tl::value(r.out, "max_diff_ppm"), 700, 0.01);
            CHECK_NEAR(tl::value(r.out, "mean_diff_ppm"), 127.0270, 0.01);
            CHECK_NEAR(tl::value(r.out, "max_diff_at_s"), 87e-9, 1e-15);
            CHECK_NEAR(tl::value(r.out, "a_peak_error_ppm"), -12000, 0.01);
            CHECK_NEAR(tl::value(r.out, "a_peak_at_s"), 47e-9, 1e-15);
            CHECK_NEAR(tl::value(r.out, "b_peak_error_ppm"), -11800, 0.01);
            CHECK_NEAR(tl::value(r.out, "rms_diff_pct"), 1.61520, 0.0005);
            CHECK_NEAR(tl::value(r.out, "max_diff_pct"), 5.83333, 0.0005);
        }
        // Shares of a stated step (either sign), and half the step doubles them.
        for (const char* st : {"-12.8e6", "12.8e6"}) {
            tl::Run r = cmp(fa, fb, "34e-9", {"--step", st});
            CHECK_MSG(r.code == 0, r.err);
            CHECK_NEAR(tl::value(r.out, "step_rms_diff_pct"), 4.84561, 0.0005);
            CHECK_NEAR(tl::value(r.out, "step_max_diff_pct"), 17.5, 0.0005);
            CHECK_NEAR(tl::value(r.out, "max_diff_pct"), 5.83333, 0.0005);  // the peak's share unchanged
        }
        {
            tl::Run r = cmp(fa, fb, "34e-9", {"--step", "6.4e6"});
            CHECK_MSG(r.code == 0, r.err);
            CHECK_NEAR(tl::value(r.out, "step_max_diff_pct"), 35.0, 0.0005);
            CHECK_NEAR(tl::value(r.out, "step_rms_diff_pct"), 9.69122, 0.0005);
        }
        {
            tl::Run r = cmp(fa, fb, "34e-9");
            CHECK_MSG(r.code == 0, r.err);
            CHECK_MSG(!tl::contains(r.out, "step_"), r.out);
        }
        // The library gives the same.
        {
            pasco::Series sa = pasco::read_series(fa, 2, 1.0), sb = pasco::read_series(fb, 2, 1e-6);
            CHECK(sa.t.size() == 40 && sb.t.size() == 48);
            pasco::SeriesComparison c = pasco::compare_series(sa, sb, 34e-9, 45e-9, 193e-9, 1e-9, kTarget);
            CHECK(c.points == 37);
            CHECK_NEAR(c.rms_diff / kTarget * 1e6, 193.8244, 0.01);
            CHECK_NEAR(c.mean_diff / kTarget * 1e6, 127.0270, 0.01);
            CHECK_NEAR(c.max_share, 700.0 / 12000.0, 1e-6);
        }
        // A shift one cycle off either way, or B's end-of-cycle times taken as midpoints
        // (shift 36 ns: a half cycle off, no match within a quarter cycle), does not pass.
        for (const char* s : {"30e-9", "38e-9"}) {
            tl::Run r = cmp(fa, fb, s);
            CHECK_MSG(r.code == 0, r.err);
            CHECK_MSG(tl::value(r.out, "rms_diff_ppm") > 500, r.out);
        }
        {
            tl::Run r = cmp(fa, fb, "36e-9");
            CHECK(r.code == 1);
            CHECK(r.out.empty());
            CHECK_MSG(tl::contains(r.err, fb) && tl::contains(r.err, "no point"), r.err);
        }
        // B against itself through the other order: the same rms, the mean with the other sign.
        {
            tl::Run r = tl::run({a.tool, "compare", fb, "--with", fa, "--target", "3.2e9", "--from", "11e-9", "--to",
                                 "159e-9", "--shift", "-34e-9", "--a-time-scale", "1e-6", "--min-points", "30"},
                                a.scratch);
            CHECK_MSG(r.code == 0, r.err);
            CHECK(tl::value(r.out, "points") == 37);
            CHECK_NEAR(tl::value(r.out, "rms_diff_ppm"), 193.8244, 0.01);
            CHECK_NEAR(tl::value(r.out, "mean_diff_ppm"), -127.0270, 0.01);
            CHECK_NEAR(tl::value(r.out, "a_peak_error_ppm"), -11800, 0.01);
        }

        // Faults in the data: status 1, nothing on stdout, the file named.
        auto fault = [&](const std::string& x, const std::string& y, const std::string& shift, const std::string& named,
                         const std::vector<std::string>& more = {}) {
            tl::Run r = cmp(x, y, shift, more);
            CHECK_MSG(r.code == 1, named + ": status " + std::to_string(r.code) + " " + r.err);
            CHECK_MSG(r.out.empty(), r.out);
            CHECK_MSG(tl::contains(r.err, named), r.err);
        };
        fault(fa, a.scratch + "/none.txt", "34e-9", a.scratch + "/none.txt");
        const std::string empty = a.scratch + "/empty.txt", garbled = a.scratch + "/garbled.txt",
                          ragged = a.scratch + "/ragged.txt", back = a.scratch + "/back.txt",
                          nonfinite = a.scratch + "/nan.txt", gap = a.scratch + "/gap.txt",
                          shortf = a.scratch + "/short.txt", flat = a.scratch + "/flat.txt";
        write(empty, "# only a comment\n\n");
        fault(fa, empty, "34e-9", empty);
        {
            std::string s = series_b();  // a field of the line at 0.029 us garbled
            const std::size_t p = s.find("0.3162", s.find("\n0.029 "));
            if (p == std::string::npos) throw std::runtime_error("test: no line at 0.029 us in B");
            s.replace(p, 6, "0.31x2");
            write(garbled, s);
        }
        fault(fa, garbled, "34e-9", garbled);
        write(ragged, series_a(40, -1, false, 10));
        fault(ragged, fb, "34e-9", ragged);
        write(back, series_a(20) + "1.0e-9 3.2e9\n");
        fault(back, fb, "34e-9", back);
        write(nonfinite, series_a(40, -1, false, 5, "nan"));
        fault(nonfinite, fb, "34e-9", nonfinite);
        write(gap, series_a(40, 20));
        fault(gap, fb, "34e-9", gap);
        write(shortf, series_a(30));  // ends at 163 ns, 30 ns short of the window's end
        fault(shortf, fb, "34e-9", shortf);
        fault(fa, fb, "1e-6", fb);  // no point of B near any of A's
        write(flat, series_a(40, -1, true));
        fault(flat, fb, "34e-9", flat);
        {
            tl::Run r = cmp(fa, fb, "34e-9", {"--tol", "3e-9"});  // half the spacing or more: ambiguous
            CHECK(r.code == 1);
            CHECK(r.out.empty());
            CHECK_MSG(tl::contains(r.err, "tolerance"), r.err);
        }

        // Usage errors: status 2.
        auto usage = [&](const std::vector<std::string>& args) {
            std::vector<std::string> all = {a.tool, "compare"};
            all.insert(all.end(), args.begin(), args.end());
            tl::Run r = tl::run(all, a.scratch);
            CHECK_MSG(r.code == 2, "status " + std::to_string(r.code) + " " + r.err);
            CHECK(r.out.empty());
        };
        usage({fa, "--with", fb, "--from", "45e-9", "--to", "193e-9"});                            // no target
        usage({fa, "--with", fb, "--target", "0", "--from", "45e-9", "--to", "193e-9"});           // target 0
        usage({fa, "--target", "3.2e9", "--from", "45e-9", "--to", "193e-9"});                     // no --with
        usage({fa, "--with", fb, "--target", "3.2e9", "--from", "x", "--to", "193e-9"});           // not a number
        usage({fa, "--with", fb, "--target", "3.2e9", "--from", "193e-9", "--to", "45e-9"});       // empty window
        usage({fa, "--with", fb, "--target", "3.2e9", "--from", "45e-9", "--to", "193e-9", "--b-col", "1"});
        usage({fa, "--with", fb, "--target", "3.2e9", "--from", "45e-9", "--to", "193e-9", "--bogus", "1"});
        usage({fa, "--with", fb, "--target", "3.2e9", "--from", "45e-9", "--to", "193e-9", "--step", "0"});
        usage({fa, "--with", fb, "--target", "3.2e9", "--from", "45e-9", "--to", "193e-9", "--step", "x"});
        usage({});
    });
}
