// Known answers for the time-interval error and the reference-averaged frequency.
// - A clean 3.2 GHz clock: TIE below 0.02 ps.
// - The same clock with every edge after 50.25 ns delayed by D = 10 ps (a phase step near
//   the middle of the record): the least-squares line through a step at the middle leaves
//   a TIE that falls from D/4 to -D/2, jumps to +D/2 and falls to -D/4, so peak-to-peak D
//   and rms D/4: 10 ps and 2.5 ps. A step the other way (edges 10 ps early) gives the same.
// - refavg over a 250 MHz reference: the period [49 ns, 53 ns] that holds the step loses
//   10 ps of VCO phase, so it reads 3.2 GHz * (1 - 10 ps / 4 ns) (-2500 ppm) for the delay
//   and +2500 ppm for the advance; every other period reads 3.2 GHz within 1 ppm.
// - Two single-edge displacements, +6 ps and -2 ps, in both orders: pp is 8 ps either way
//   and the largest TIE is at the +6 ps edge wherever it is.
#include "pasco_measure.h"
#include "testlib.h"

namespace {

const double f0 = 3.2e9, T = 1 / f0, t0 = 0.1e-9, t_end = 100e-9, Tref = 4e-9;

std::vector<double> rises(double step_at, double step) {
    std::vector<double> r;
    for (long k = 0;; ++k) {
        double t = t0 + static_cast<double>(k) * T;
        if (t > t_end - T) break;
        r.push_back(t > step_at ? t + step : t);
    }
    return r;
}

}  // namespace

int main(int argc, char** argv) {
    tl::Args a = tl::args(argc, argv);
    return tl::run_test("measure_tie", [&] {
        const double ts = 50.25e-9, D = 10e-12;
        const std::string file = a.scratch + "/tie.txt";
        tl::Clock clean = tl::from_rises(rises(1, 0), 0.5, 0.55, 20e-12);
        tl::Clock late = tl::from_rises(rises(ts, D), 0.5, 0.55, 20e-12);
        tl::Clock early = tl::from_rises(rises(ts, -D), 0.5, 0.55, 20e-12);
        std::vector<double> bump1 = rises(1, 0), bump2 = rises(1, 0);
        bump1[80] += 6e-12;
        bump1[240] -= 2e-12;
        bump2[80] -= 2e-12;
        bump2[240] += 6e-12;
        tl::Clock b1 = tl::from_rises(bump1, 0.5, 0.55, 20e-12);
        tl::Clock b2 = tl::from_rises(bump2, 0.5, 0.55, 20e-12);
        tl::Clock ref = tl::steady(Tref, 1e-9, 0.5, t_end - 1e-9, 0.7, 30e-12);
        tl::write_wrdata(file, {"v(clean)", "v(late)", "v(early)", "v(b1)", "v(b2)", "v(ref)"},
                         {clean, late, early, b1, b2, ref}, t_end, 0.4e-12, 1.6e-12);

        // Library: the TIE itself.
        pasco::Waveform w = pasco::read_wrdata(file, {"v(clean)", "v(late)", "v(b1)", "v(b2)"});
        pasco::Tie tc = pasco::time_interval_error(pasco::crossings(w.time, w.column("v(clean)"), 0.275, pasco::Edge::Rise));
        CHECK_MSG(tc.pp < 0.02e-12, tl::num(tc.pp));
        CHECK_MSG(tl::within_ppm(1 / tc.period, f0, 1), tl::num(1 / tc.period));
        pasco::Tie tl_ = pasco::time_interval_error(pasco::crossings(w.time, w.column("v(late)"), 0.275, pasco::Edge::Rise));
        CHECK_NEAR(tl_.pp, D, 0.1e-12);
        CHECK_NEAR(tl_.rms, D / 4, 0.05e-12);
        // A late edge has positive TIE: the last edge before the step sits below the line,
        // the first after it above, by D/2 each.
        const std::size_t ks = static_cast<std::size_t>((ts - t0) / T) + 1;  // first delayed edge
        CHECK_NEAR(tl_.tie[ks - 1], -D / 2, 0.1e-12);
        CHECK_NEAR(tl_.tie[ks], D / 2, 0.1e-12);

        // Tool: both steps, and both orders of the two bumps.
        struct Want {
            const char* col;
            double pp, rms;
        };
        for (Want x : {Want{"v(late)", D, D / 4}, Want{"v(early)", D, D / 4}, Want{"v(clean)", 0, 0}}) {
            tl::Run r = tl::run({a.tool, "tie", file, "--col", x.col, "--level", "0.275"}, a.scratch);
            CHECK_MSG(r.code == 0, r.err);
            CHECK_NEAR(tl::value(r.out, "tie_pp_ps"), x.pp * 1e12, x.pp > 0 ? 0.1 : 0.02);
            CHECK_NEAR(tl::value(r.out, "tie_rms_ps"), x.rms * 1e12, x.rms > 0 ? 0.05 : 0.01);
            CHECK(tl::value(r.out, "edges") == static_cast<double>(clean.rise.size()));
        }
        for (const char* col : {"v(b1)", "v(b2)"}) {
            tl::Run r = tl::run({a.tool, "tie", file, "--col", col, "--level", "0.275"}, a.scratch);
            CHECK_MSG(r.code == 0, r.err);
            CHECK_NEAR(tl::value(r.out, "tie_pp_ps"), 8.0, 0.1);
            r = tl::run({a.tool, "tie", file, "--col", col, "--level", "0.275", "--series"}, a.scratch);
            CHECK_MSG(r.code == 0, r.err);
            std::vector<std::vector<double>> s = tl::rows(r.out);
            CHECK(s.size() == clean.rise.size());
            if (s.size() != clean.rise.size()) continue;
            std::size_t kmax = 0, kmin = 0;
            for (std::size_t k = 0; k < s.size(); ++k) {
                if (s[k][1] > s[kmax][1]) kmax = k;
                if (s[k][1] < s[kmin][1]) kmin = k;
            }
            const bool first = std::string(col) == "v(b1)";
            CHECK_MSG(kmax == (first ? 80u : 240u), std::string(col) + " max at " + std::to_string(kmax));
            CHECK_MSG(kmin == (first ? 240u : 80u), std::string(col) + " min at " + std::to_string(kmin));
            CHECK_NEAR(s[kmax][1], 6.0, 0.1);
            CHECK_NEAR(s[kmin][1], -2.0, 0.1);
            CHECK_NEAR(s[80][0], bump1[80] - (first ? 0 : 8e-12), 0.01e-12);
        }

        // peak_to_peak with the larger excursion first and last.
        CHECK_NEAR(pasco::peak_to_peak({3, -1, 2}), 4, 1e-15);
        CHECK_NEAR(pasco::peak_to_peak({-1, 2, 3}), 4, 1e-15);
        CHECK_NEAR(pasco::peak_to_peak({2, 3, -1}), 4, 1e-15);

        // refavg: the step's reference period, and no other, shows the blip.
        for (int sign : {+1, -1}) {
            const char* col = sign > 0 ? "v(late)" : "v(early)";
            tl::Run r = tl::run({a.tool, "refavg", file, "--vco", col, "--ref", "v(ref)", "--level", "0.275",
                                 "--ref-level", "0.35"},
                                a.scratch);
            CHECK_MSG(r.code == 0, r.err);
            std::vector<std::vector<double>> s = tl::rows(r.out);
            // Reference rises at 1 ns + 4 ns*k up to 98 ns, VCO edges from 0.1 ns: 24 periods.
            CHECK_MSG(s.size() == 24, std::to_string(s.size()) + " periods");
            int blips = 0;
            for (const auto& row : s) {
                CHECK(row.size() == 2);
                if (row.size() != 2) continue;
                const double ppm = (row[1] / f0 - 1) * 1e6;
                if (std::fabs(row[0] - 51e-9) < 1e-12) {
                    ++blips;
                    CHECK_NEAR(ppm, -sign * 1e6 * D / Tref, 1.0);
                } else {
                    CHECK_MSG(std::fabs(ppm) < 1.0, "period at " + tl::num(row[0]) + ": " + tl::num(ppm) + " ppm");
                }
            }
            CHECK(blips == 1);
            if (!s.empty() && s[0].size() == 2) CHECK_NEAR(s[0][0], 3e-9, 1e-12);
        }
    });
}
