// Known answer: edge direction, level and hysteresis.
// - A 3.2 GHz clock with linear 30 ps edges, first rise centred at 100 ps: rising edges at
//   100 ps + k*T, falling edges exactly T/2 later (not before), so a falling edge taken for
//   a rising one is caught; at 30 % duty the fall follows the rise by 0.3*T, not 0.7*T.
// - A level at 80 % of the swing moves each rising edge 0.3*tr later and each falling edge
//   0.3*tr earlier than at mid-swing: a wrong level shows.
// - A level above the swing finds no edge, and the tool fails rather than print a figure.
// - `periods` prints T for every period.
// - `first` gives the first rise or fall after a time, from a window that holds one edge,
//   and fails on a window that holds none.
// - An edge with a dip near the level gives two crossings without hysteresis, one with it.
#include "pasco_measure.h"
#include "testlib.h"

int main(int argc, char** argv) {
    tl::Args a = tl::args(argc, argv);
    return tl::run_test("measure_edges", [&] {
        const double T = 312.5e-12, tr = 30e-12, t0 = 100e-12, t_end = 20e-9;
        const std::string file = a.scratch + "/edges.txt";
        tl::Clock c50 = tl::steady(T, t0, 0.5, t_end - T, 0.55, tr, tl::Shape::Linear);
        tl::Clock c30 = tl::steady(T, t0, 0.3, t_end - T, 0.55, tr, tl::Shape::Linear);
        tl::write_wrdata(file, {"v(p0)", "v(p30)"}, {c50, c30}, t_end, 0.5e-12, 1.5e-12);

        pasco::Waveform w = pasco::read_wrdata(file, {"v(p0)", "v(p30)"});
        const auto& v = w.column("v(p0)");
        std::vector<double> rise = pasco::crossings(w.time, v, 0.275, pasco::Edge::Rise);
        std::vector<double> fall = pasco::crossings(w.time, v, 0.275, pasco::Edge::Fall);
        CHECK(rise.size() == c50.rise.size());
        CHECK(fall.size() == c50.fall.size());
        CHECK(!rise.empty() && !fall.empty());
        if (rise.empty() || fall.empty()) return;
        CHECK_NEAR(rise[0], t0, 0.01e-12);
        CHECK_NEAR(fall[0], t0 + T / 2, 0.01e-12);
        double worst = 0;
        for (std::size_t k = 0; k < std::min(rise.size(), fall.size()); ++k) {
            worst = std::max(worst, std::fabs(rise[k] - (t0 + static_cast<double>(k) * T)));
            worst = std::max(worst, std::fabs(fall[k] - rise[k] - T / 2));
        }
        CHECK_MSG(worst < 0.01e-12, "worst " + tl::num(worst));

        // 30 % duty: the fall comes 0.3*T after the rise; swapped edges would give 0.7*T.
        const auto& v30 = w.column("v(p30)");
        std::vector<double> r30 = pasco::crossings(w.time, v30, 0.275, pasco::Edge::Rise);
        std::vector<double> f30 = pasco::crossings(w.time, v30, 0.275, pasco::Edge::Fall);
        CHECK(r30.size() > 10 && f30.size() > 10);
        if (r30.size() > 10 && f30.size() > 10) {
            CHECK_NEAR(f30[5] - r30[5], 0.3 * T, 0.01e-12);
            CHECK_NEAR(r30[6] - f30[5], 0.7 * T, 0.01e-12);
        }

        // Wrong level: 0.44 V is 80 % of 0.55 V.
        std::vector<double> rise_hi = pasco::crossings(w.time, v, 0.44, pasco::Edge::Rise);
        std::vector<double> fall_hi = pasco::crossings(w.time, v, 0.44, pasco::Edge::Fall);
        CHECK(rise_hi.size() == rise.size() && fall_hi.size() == fall.size());
        if (rise_hi.size() > 10 && fall_hi.size() > 10) {
            CHECK_NEAR(rise_hi[10] - rise[10], 0.3 * tr, 0.01e-12);
            CHECK_NEAR(fall_hi[10] - fall[10], -0.3 * tr, 0.01e-12);
        }

        // A level the clock never reaches: no edges, a fault from the tool.
        CHECK(pasco::crossings(w.time, v, 0.6, pasco::Edge::Rise).empty());
        tl::Run r = tl::run({a.tool, "freq", file, "--col", "v(p0)", "--level", "0.6"}, a.scratch);
        CHECK(r.code == 1);
        CHECK(r.out.empty());
        CHECK_MSG(tl::contains(r.err, file) && tl::contains(r.err, "0 edge(s)"), r.err);

        // periods: every line T, one fewer line than edges.
        r = tl::run({a.tool, "periods", file, "--col", "v(p0)", "--level", "0.275"}, a.scratch);
        CHECK_MSG(r.code == 0, r.err);
        std::vector<std::vector<double>> p = tl::rows(r.out);
        CHECK(p.size() + 1 == rise.size());
        double pw = 0;
        for (const auto& row : p) {
            CHECK(row.size() == 1);
            if (row.size() == 1) pw = std::max(pw, std::fabs(row[0] - T));
        }
        CHECK_MSG(pw < 0.01e-12, "worst period error " + tl::num(pw));

        // Falling edges through the tool: the first edge is T/2 after the first rise.
        r = tl::run({a.tool, "freq", file, "--col", "v(p0)", "--level", "0.275", "--edge", "fall"}, a.scratch);
        CHECK_MSG(r.code == 0, r.err);
        CHECK_NEAR(tl::value(r.out, "first_edge_s"), t0 + T / 2, 0.01e-12);
        r = tl::run({a.tool, "freq", file, "--col", "v(p0)", "--level", "0.275", "--edge", "rise"}, a.scratch);
        CHECK_MSG(r.code == 0, r.err);
        CHECK_NEAR(tl::value(r.out, "first_edge_s"), t0, 0.01e-12);

        // first: the first rise at or after 1 ns is k = 3, 1.0375 ns; the first fall 1.19375 ns
        // (a swapped edge reads the other); a window that holds one edge is enough (freq fails
        // there), and a window with none fails.
        r = tl::run({a.tool, "first", file, "--col", "v(p0)", "--level", "0.275", "--from", "1e-9"}, a.scratch);
        CHECK_MSG(r.code == 0, r.err);
        CHECK_NEAR(tl::value(r.out, "first_edge_s"), t0 + 3 * T, 0.01e-12);
        r = tl::run({a.tool, "first", file, "--col", "v(p0)", "--level", "0.275", "--from", "1e-9", "--edge", "fall"},
                    a.scratch);
        CHECK_MSG(r.code == 0, r.err);
        CHECK_NEAR(tl::value(r.out, "first_edge_s"), t0 + T / 2 + 3 * T, 0.01e-12);
        r = tl::run({a.tool, "first", file, "--col", "v(p0)", "--level", "0.275", "--from", "1e-9", "--to", "1.1e-9"},
                    a.scratch);
        CHECK_MSG(r.code == 0, r.err);
        CHECK_NEAR(tl::value(r.out, "first_edge_s"), t0 + 3 * T, 0.01e-12);
        CHECK(tl::value(r.out, "edges") == 1);
        r = tl::run({a.tool, "freq", file, "--col", "v(p0)", "--level", "0.275", "--from", "1e-9", "--to", "1.1e-9"},
                    a.scratch);
        CHECK(r.code == 1);
        r = tl::run({a.tool, "first", file, "--col", "v(p0)", "--level", "0.275", "--from", "1.04e-9", "--to", "1.1e-9"},
                    a.scratch);
        CHECK(r.code == 1);
        CHECK(r.out.empty());
        CHECK_MSG(tl::contains(r.err, file) && tl::contains(r.err, "no edge"), r.err);

        // Hysteresis: 0 -> 0.3 V, dips to 0.25 V, -> 0.55 V (a rise with a dip across 0.275 V).
        {
            std::vector<double> t = {0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10};
            std::vector<double> y = {0, 0, 0.3, 0.25, 0.55, 0.55, 0, 0, 0.3, 0.25, 0.55};
            CHECK(pasco::crossings(t, y, 0.275, pasco::Edge::Rise).size() == 4);
            std::vector<double> h = pasco::crossings(t, y, 0.275, pasco::Edge::Rise, 0.1);
            CHECK(h.size() == 2);
            if (h.size() == 2) {
                CHECK_NEAR(h[0], 1 + 0.275 / 0.3, 1e-12);
                CHECK_NEAR(h[1], 7 + 0.275 / 0.3, 1e-12);
            }
            std::vector<double> hf = pasco::crossings(t, y, 0.275, pasco::Edge::Fall, 0.1);
            CHECK(hf.size() == 1);
            if (hf.size() == 1) CHECK_NEAR(hf[0], 5 + (0.55 - 0.275) / 0.55, 1e-12);
        }
    });
}
