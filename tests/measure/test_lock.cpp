// Known answer: `pasco_measure lock` on a synthetic VCO/reference pair.
// - Reference 250 MHz (rises at 1 ns + 4 ns*k, 0.7 V swing), 600 ns of data. VCO A runs at
//   12.34375 * 250 MHz * (1 + 5000e-6) until 160 ns, then at +150 ppm; VCO B at -3000 ppm,
//   then -150 ppm. Over the last 100 reference periods (197 ns to 597 ns) lock reads
//   +150 ppm and -150 ppm within 1 ppm (a window from the start of the record, or a sign
//   slip, would not), freq_error_abs_ppm 150 for both, with vco_hz and ref_hz within 1 ppm
//   of theirs.
// - refavg on the same pair: 149 periods; those before 157 ns at +5000 ppm, those from 161 ns
//   on at +150 ppm, each within 1 ppm.
// - A VCO that stops at 550 ns, a window longer than the record, and data that end just
//   after a reference edge (before the VCO's next edge: the window then ends one reference
//   edge earlier) are handled as documented.
#include "pasco_measure.h"
#include "testlib.h"

namespace {

const double NF = 12.34375, fref = 250e6, Tref = 1 / fref;

// VCO rise centres from 0.1 ns: ppm1 until the first edge at or after t_switch, then ppm2.
std::vector<double> vco(double ppm1, double ppm2, double t_switch, double t_last) {
    const double T1 = 1 / (NF * fref * (1 + ppm1 * 1e-6)), T2 = 1 / (NF * fref * (1 + ppm2 * 1e-6));
    std::vector<double> r;
    for (double t = 0.1e-9; t <= t_last;) {
        r.push_back(t);
        t += t < t_switch ? T1 : T2;
    }
    return r;
}

}  // namespace

int main(int argc, char** argv) {
    tl::Args a = tl::args(argc, argv);
    return tl::run_test("measure_lock", [&] {
        const double t_end = 600e-9, tr = 25e-12;
        const std::string file = a.scratch + "/lock.txt";
        tl::Clock ref = tl::steady(Tref, 1e-9, 0.5, t_end - 1e-9, 0.7, 30e-12);
        tl::Clock va = tl::from_rises(vco(5000, 150, 160e-9, t_end - 50e-12), 0.5, 0.55, tr);
        tl::Clock vb = tl::from_rises(vco(-3000, -150, 160e-9, t_end - 50e-12), 0.5, 0.55, tr);
        tl::Clock vd = tl::from_rises(vco(150, 150, 0, 550e-9), 0.5, 0.55, tr);
        tl::write_wrdata(file, {"v(ref)", "v(xpll.vcoa)", "v(xpll.vcob)", "v(dead)"}, {ref, va, vb, vd}, t_end, 0.5e-12,
                         1.5e-12);
        const std::string ratio = "12.34375";
        auto lock = [&](const std::string& f, const char* col, const char* cycles) {
            return tl::run({a.tool, "lock", f, "--vco", col, "--ref", "v(ref)", "--level", "0.275", "--ref-level", "0.35",
                            "--cycles", cycles, "--ratio", ratio},
                           a.scratch);
        };

        struct Want {
            const char* col;
            double ppm;
        };
        for (Want x : {Want{"v(xpll.vcoa)", 150}, Want{"v(xpll.vcob)", -150}}) {
            tl::Run r = lock(file, x.col, "100");
            CHECK_MSG(r.code == 0, r.err);
            CHECK_NEAR(tl::value(r.out, "freq_error_ppm"), x.ppm, 1.0);
            // the size of the error, the same for +150 and -150 ppm
            CHECK_NEAR(tl::value(r.out, "freq_error_abs_ppm"), 150, 1.0);
            CHECK_MSG(tl::within_ppm(tl::value(r.out, "vco_hz"), NF * fref * (1 + x.ppm * 1e-6), 1), r.out);
            CHECK_MSG(tl::within_ppm(tl::value(r.out, "ref_hz"), fref, 1), r.out);
            CHECK_NEAR(tl::value(r.out, "window_from_s"), 197e-9, 1e-14);
            CHECK_NEAR(tl::value(r.out, "window_to_s"), 597e-9, 1e-14);
            CHECK(tl::value(r.out, "cycles") == 100);
        }
        // The ratio matters: the same VCO against 2*NF reads about -500000 ppm.
        {
            tl::Run r = tl::run({a.tool, "lock", file, "--vco", "v(xpll.vcoa)", "--ref", "v(ref)", "--level", "0.275",
                                 "--ref-level", "0.35", "--cycles", "100", "--ratio", "24.6875"},
                                a.scratch);
            CHECK_MSG(r.code == 0, r.err);
            CHECK_NEAR(tl::value(r.out, "freq_error_ppm"), ((1 + 150e-6) / 2 - 1) * 1e6, 1.0);
        }
        // Library, the same figure.
        {
            pasco::Waveform w = pasco::read_wrdata(file, {"v(ref)", "v(xpll.vcoa)"});
            pasco::Lock l = pasco::lock_error(pasco::crossings(w.time, w.column("v(xpll.vcoa)"), 0.275, pasco::Edge::Rise),
                                              pasco::crossings(w.time, w.column("v(ref)"), 0.35, pasco::Edge::Rise), 100,
                                              NF, w.t_end());
            CHECK_NEAR(l.ppm, 150, 1.0);
            CHECK_NEAR(l.from, 197e-9, 1e-14);
        }

        // --end-at: the 25 periods that end at the last reference edge at or before 150 ns
        // (149 ns, from 49 ns) lie in the first segment: +5000 ppm for A, -3000 ppm for B (a
        // window left at the record's end would read +150 and -150).
        for (Want x : {Want{"v(xpll.vcoa)", 5000}, Want{"v(xpll.vcob)", -3000}}) {
            tl::Run r = tl::run({a.tool, "lock", file, "--vco", x.col, "--ref", "v(ref)", "--level", "0.275",
                                 "--ref-level", "0.35", "--cycles", "25", "--ratio", ratio, "--end-at", "150e-9"},
                                a.scratch);
            CHECK_MSG(r.code == 0, r.err);
            CHECK_NEAR(tl::value(r.out, "freq_error_ppm"), x.ppm, 1.0);
            CHECK_NEAR(tl::value(r.out, "window_from_s"), 49e-9, 1e-14);
            CHECK_NEAR(tl::value(r.out, "window_to_s"), 149e-9, 1e-14);
        }
        // --end-at with too few reference edges before it: a fault.
        {
            tl::Run r = tl::run({a.tool, "lock", file, "--vco", "v(xpll.vcoa)", "--ref", "v(ref)", "--level", "0.275",
                                 "--ref-level", "0.35", "--cycles", "25", "--ratio", ratio, "--end-at", "60e-9"},
                                a.scratch);
            CHECK(r.code == 1);
            CHECK_MSG(tl::contains(r.err, "reference edges"), r.err);
        }
        // A VCO that stops: a fault, not a figure.
        {
            tl::Run r = lock(file, "v(dead)", "100");
            CHECK(r.code == 1);
            CHECK(r.out.empty());
            CHECK_MSG(tl::contains(r.err, file) && tl::contains(r.err, "stopped"), r.err);
        }
        // More cycles than the record holds: a fault.
        {
            tl::Run r = lock(file, "v(xpll.vcoa)", "200");
            CHECK(r.code == 1);
            CHECK(r.out.empty());
            CHECK_MSG(tl::contains(r.err, file) && tl::contains(r.err, "reference edges"), r.err);
        }
        // Zero cycles: a usage error.
        CHECK(lock(file, "v(xpll.vcoa)", "0").code == 2);

        // refavg: the acquisition at +5000 ppm, then +150 ppm.
        {
            tl::Run r = tl::run({a.tool, "refavg", file, "--vco", "v(xpll.vcoa)", "--ref", "v(ref)", "--level", "0.275",
                                 "--ref-level", "0.35"},
                                a.scratch);
            CHECK_MSG(r.code == 0, r.err);
            std::vector<std::vector<double>> s = tl::rows(r.out);
            CHECK_MSG(s.size() == 149, std::to_string(s.size()));
            int early = 0, late = 0;
            for (const auto& row : s) {
                if (row.size() != 2) {
                    CHECK(row.size() == 2);
                    continue;
                }
                const double ppm = (row[1] / (NF * fref) - 1) * 1e6;
                if (row[0] + Tref / 2 <= 157e-9 + 1e-12) {
                    ++early;
                    CHECK_NEAR(ppm, 5000, 1.0);
                } else if (row[0] - Tref / 2 >= 161e-9 - 1e-12) {
                    ++late;
                    CHECK_NEAR(ppm, 150, 1.0);
                }
            }
            CHECK(early == 39);
            CHECK(late == 109);
            // A window: periods within [196 ns, 598 ns] are the last 100.
            r = tl::run({a.tool, "refavg", file, "--vco", "v(xpll.vcoa)", "--ref", "v(ref)", "--level", "0.275",
                         "--ref-level", "0.35", "--from", "196e-9", "--to", "598e-9"},
                        a.scratch);
            CHECK_MSG(r.code == 0, r.err);
            s = tl::rows(r.out);
            CHECK_MSG(s.size() == 100, std::to_string(s.size()));
            if (!s.empty()) CHECK_NEAR(s.front()[0], 199e-9, 1e-14);
        }

        // Data that end 50 ps after the reference edge at 597 ns, before the VCO's next edge:
        // the window ends at 593 ns.
        {
            const double t_cut = 597.05e-9;
            bool vco_edge_between = false;
            for (double c : va.rise)
                if (c > 597e-9 && c < t_cut) vco_edge_between = true;
            CHECK_MSG(!vco_edge_between, "the cut does not fall between the reference edge and the next VCO edge");
            const std::string cut = a.scratch + "/lock_cut.txt";
            tl::write_wrdata(cut, {"v(ref)", "v(xpll.vcoa)"}, {ref, va}, t_cut, 0.5e-12, 1.5e-12);
            tl::Run r = lock(cut, "v(xpll.vcoa)", "100");
            CHECK_MSG(r.code == 0, r.err);
            CHECK_NEAR(tl::value(r.out, "window_to_s"), 593e-9, 1e-14);
            CHECK_NEAR(tl::value(r.out, "freq_error_ppm"), 150, 1.0);
        }
    });
}
