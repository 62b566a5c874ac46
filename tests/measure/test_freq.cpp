// Known answer: a 3.2 GHz clock (cosine edges of 20 ps, 0.55 V swing, steps of 0.4 to 1.6 ps
// as a variable-step transient takes them) measures 3.2 GHz within 1 ppm, through the
// library and through `pasco_measure freq`; clocks at 1.6 and 6.4 GHz in the same file
// measure their own frequency and fail the 3.2 GHz check.
#include "pasco_measure.h"
#include "testlib.h"

int main(int argc, char** argv) {
    tl::Args a = tl::args(argc, argv);
    return tl::run_test("measure_freq", [&] {
        const double f0 = 3.2e9, T = 1 / f0, t_end = 100e-9;
        const std::string file = a.scratch + "/freq.txt";
        tl::Clock c = tl::steady(T, 0.1e-9, 0.5, t_end - T, 0.55, 20e-12);
        tl::Clock half = tl::steady(2 * T, 0.2e-9, 0.5, t_end - 2 * T, 0.55, 20e-12);
        tl::Clock dbl = tl::steady(T / 2, 0.05e-9, 0.5, t_end - T / 2, 0.55, 20e-12);
        tl::write_wrdata(file, {"v(xpll.p0)", "v(half)", "v(double)"}, {c, half, dbl}, t_end, 0.4e-12, 1.6e-12);

        // Library.
        pasco::Waveform w = pasco::read_wrdata(file, {"v(xpll.p0)", "v(half)", "v(double)"});
        CHECK(w.names.size() == 4);
        CHECK(w.rows > 60000);
        std::vector<double> e = pasco::crossings(w.time, w.column("v(xpll.p0)"), 0.275, pasco::Edge::Rise);
        CHECK(e.size() == c.rise.size());
        const double f = pasco::mean_frequency(e);
        CHECK_MSG(tl::within_ppm(f, f0, 1), tl::num(f));
        const double fh = pasco::mean_frequency(pasco::crossings(w.time, w.column("v(half)"), 0.275, pasco::Edge::Rise));
        const double fd = pasco::mean_frequency(pasco::crossings(w.time, w.column("v(double)"), 0.275, pasco::Edge::Rise));
        CHECK_MSG(!tl::within_ppm(fh, f0, 1), "half frequency passes the 3.2 GHz check: " + tl::num(fh));
        CHECK_MSG(!tl::within_ppm(fd, f0, 1), "double frequency passes the 3.2 GHz check: " + tl::num(fd));
        CHECK_MSG(tl::within_ppm(fh, f0 / 2, 1), tl::num(fh));
        CHECK_MSG(tl::within_ppm(fd, 2 * f0, 1), tl::num(fd));
        // Each edge where it was put (cosine edges crossing mid-swing at their centres).
        double worst = 0;
        for (std::size_t k = 0; k < e.size() && k < c.rise.size(); ++k) worst = std::max(worst, std::fabs(e[k] - c.rise[k]));
        CHECK_MSG(worst < 0.01e-12, "worst edge error " + tl::num(worst));

        // Tool, whole record.
        tl::Run r = tl::run({a.tool, "freq", file, "--col", "v(xpll.p0)", "--level", "0.275"}, a.scratch);
        CHECK_MSG(r.code == 0, r.err);
        const double ft = tl::value(r.out, "freq_hz");
        CHECK_MSG(tl::within_ppm(ft, f0, 1), tl::num(ft));
        CHECK(tl::value(r.out, "edges") == static_cast<double>(c.rise.size()));
        CHECK_NEAR(tl::value(r.out, "first_edge_s"), 0.1e-9, 0.01e-12);

        // Tool, a window: rises at 0.1 ns + k * 312.5 ps within [20 ns, 60 ns] are k = 64..191.
        r = tl::run({a.tool, "freq", file, "--col", "v(xpll.p0)", "--level", "0.275", "--from", "20e-9", "--to", "60e-9"},
                    a.scratch);
        CHECK_MSG(r.code == 0, r.err);
        CHECK(tl::value(r.out, "edges") == 128);
        CHECK_NEAR(tl::value(r.out, "first_edge_s"), 0.1e-9 + 64 * T, 0.01e-12);
        CHECK_MSG(tl::within_ppm(tl::value(r.out, "freq_hz"), f0, 1), r.out);

        // Falling edges give the same frequency; both edges counted would double it.
        r = tl::run({a.tool, "freq", file, "--col", "v(xpll.p0)", "--level", "0.275", "--edge", "fall"}, a.scratch);
        CHECK_MSG(r.code == 0, r.err);
        CHECK_MSG(tl::within_ppm(tl::value(r.out, "freq_hz"), f0, 1), r.out);

        // The half and double clocks through the tool fail the 3.2 GHz check.
        for (const char* col : {"v(half)", "v(double)"}) {
            r = tl::run({a.tool, "freq", file, "--col", col, "--level", "0.275"}, a.scratch);
            CHECK_MSG(r.code == 0, r.err);
            CHECK_MSG(!tl::within_ppm(tl::value(r.out, "freq_hz"), f0, 1), std::string(col) + " " + r.out);
        }

        // A column name in another case still matches.
        r = tl::run({a.tool, "freq", file, "--col", "V(XPLL.P0)", "--level", "0.275"}, a.scratch);
        CHECK_MSG(r.code == 0, r.err);
        CHECK_MSG(tl::within_ppm(tl::value(r.out, "freq_hz"), f0, 1), r.out);
    });
}
