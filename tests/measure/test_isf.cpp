// Known answers for the impulse sensitivity readout and the ring's phase noise (pasco_measure
// isf and ringnoise, measure/phase_noise.h): a synthetic reference clock and a kicked copy whose
// edges after each kick are moved by a known phase step (the first edge after the kick only
// halfway, as an unsettled edge would be), read back with the kick's sign; a known ISF and
// known white and flicker node noise give the closed-form phase noise of the header; a missing
// or garbled file and runs that do not pair edge for edge fail.
#include <fstream>

#include "phase_noise.h"
#include "testlib.h"

int main(int argc, char** argv) {
    tl::Args a = tl::args(argc, argv);
    return tl::run_test("measure_isf", [&] {
        const double T = 285.7e-12, t0 = 0.2e-9, t_end = 40e-9;
        const int nk = 16;
        // kicks five periods apart, walking a sixteenth of the period each
        std::vector<double> kicks, dphi, phase;
        for (int k = 0; k < nk; ++k) {
            const double ph = (k + 0.5) / nk;
            kicks.push_back(t0 + 10 * T + k * 5 * T + ph * T);
            phase.push_back(ph);
            // a shift of a few thousandths of a cycle, both signs: positive advances the phase
            dphi.push_back(0.002 * std::sin(2 * tl::kPi * ph) + 0.0004);
        }
        tl::Clock ref = tl::steady(T, t0, 0.5, t_end, 0.55, 20e-12, tl::Shape::Linear);
        std::vector<double> rises;
        for (double r : ref.rise) {
            double shift = 0;
            for (int k = 0; k < nk; ++k) {
                if (r <= kicks[k]) break;
                // the first edge after a kick carries half the step (not settled yet)
                shift += (r - kicks[k] < T) ? -0.5 * dphi[k] * T : -dphi[k] * T;
            }
            rises.push_back(r + shift);
        }
        tl::Clock kicked = tl::from_rises(rises, 0.5, 0.55, 20e-12, tl::Shape::Linear);
        const std::string fr = a.scratch + "/isf_ref.txt", fk = a.scratch + "/isf_kicked.txt";
        tl::write_wrdata(fr, {"v(p0)"}, {ref}, t_end, 0.5e-12, 2e-12);
        tl::write_wrdata(fk, {"v(p0)"}, {kicked}, t_end, 0.5e-12, 2e-12, 777);
        std::string kt;
        for (double k : kicks) kt += tl::num(k) + "\n";
        const std::string fkicks = a.scratch + "/kicks.txt", table = a.scratch + "/isf_table.txt";
        tl::write_text(fkicks, kt);
        std::vector<std::string> cmd = {a.tool, "isf", fk, "--ref", fr, "--col", "v(p0)", "--level", "0.275",
                                        "--kicks", fkicks, "--half-width", "3e-12", "--settle", "2", "--table", table};
        tl::Run r = tl::run(cmd, a.scratch);
        CHECK_MSG(r.code == 0, r.err);
        if (r.code == 0) {
            CHECK_NEAR(tl::value(r.out, "isf_kicks"), nk, 0);
            CHECK_NEAR(tl::value(r.out, "isf_period_ps"), T * 1e12, 1e-4);
            CHECK_NEAR(tl::value(r.out, "isf_phase_gap_max"), 1.0 / nk, 1e-6);
            double dmax = 0;
            for (double d : dphi) dmax = std::max(dmax, std::fabs(d));
            CHECK_NEAR(tl::value(r.out, "isf_dphi_max_cycles"), dmax, 2e-6);
            std::vector<std::vector<double>> rows;
            std::ifstream in(table);
            std::string line;
            while (std::getline(in, line)) {
                if (line.empty() || line[0] == '#') continue;
                std::istringstream s(line);
                std::vector<double> v(4);
                s >> v[0] >> v[1] >> v[2] >> v[3];
                rows.push_back(v);
            }
            CHECK(rows.size() == static_cast<size_t>(nk));
            for (size_t k = 0; k < rows.size() && k < static_cast<size_t>(nk); ++k) {
                CHECK_NEAR(rows[k][0], phase[k], 1e-6);
                CHECK_NEAR(rows[k][1], dphi[k], 2e-6);   // the sign: positive where the edges came earlier
                CHECK_NEAR(rows[k][3], 0, 1e-16);
            }
        }
        // the same steps mirrored about the reference's edges (each edge moved later by as much
        // as the kicked run's came earlier): the kick's sign, and the opposite kicks' run below
        std::vector<double> mirrored;
        for (size_t i = 0; i < ref.rise.size(); ++i) mirrored.push_back(2 * ref.rise[i] - rises[i]);
        const tl::Clock mclk = tl::from_rises(mirrored, 0.5, 0.55, 20e-12, tl::Shape::Linear);
        // the kick's sign: the mirrored edges read as negative shifts
        {
            const std::string fl = a.scratch + "/isf_late.txt", tl2 = a.scratch + "/isf_late_table.txt";
            tl::write_wrdata(fl, {"v(p0)"}, {mclk}, t_end, 0.5e-12, 2e-12, 99);
            std::vector<std::string> c2 = cmd;
            c2[2] = fl;
            c2.back() = tl2;
            tl::Run r2 = tl::run(c2, a.scratch);
            CHECK_MSG(r2.code == 0, r2.err);
            const auto rows = tl::read_pairs(tl2);
            for (int k = 0; k < nk && k < int(rows.size()); ++k) CHECK_NEAR(rows[k].second, -dphi[k], 2e-6);
            CHECK(int(rows.size()) == nk);
        }
        // the opposite kicks in the reference (--ref-kick -1): the offsets over two
        {
            const std::string fn = a.scratch + "/isf_neg.txt", tn = a.scratch + "/isf_neg_table.txt";
            tl::write_wrdata(fn, {"v(p0)"}, {mclk}, t_end, 0.5e-12, 2e-12, 4242);
            std::vector<std::string> c3 = cmd;
            c3[4] = fn;
            c3.back() = tn;
            c3.push_back("--ref-kick");
            c3.push_back("-1");
            tl::Run r3 = tl::run(c3, a.scratch);
            CHECK_MSG(r3.code == 0, r3.err);
            const auto rows = tl::read_pairs(tn);
            for (int k = 0; k < nk && k < int(rows.size()); ++k) CHECK_NEAR(rows[k].second, dphi[k], 2e-6);
            CHECK(int(rows.size()) == nk);
            c3.back() = "1";
            tl::Run r4 = tl::run(c3, a.scratch);
            CHECK_MSG(r4.code == 2, r4.err);
        }
        // faults: a missing file, a garbled one, a garbled kick list, kicks outside the data,
        // runs that do not pair edge for edge (the kicked run half a period off)
        {
            std::vector<std::string> c = cmd;
            c[2] = a.scratch + "/no_such_file.txt";
            tl::Run f = tl::run(c, a.scratch);
            CHECK_MSG(f.code == 1 && f.out.empty() && tl::contains(f.err, "no_such_file"), f.err);
            c = cmd;
            c[2] = a.cases + "/garbled.txt";
            c[6] = "v(xpll.p0)";
            f = tl::run(c, a.scratch);
            CHECK_MSG(f.code == 1 && f.out.empty() && tl::contains(f.err, "is not a number"), f.err);
            const std::string badk = a.scratch + "/kicks_bad.txt";
            tl::write_text(badk, "3e-9\nabc\n");
            c = cmd;
            c[10] = badk;
            f = tl::run(c, a.scratch);
            CHECK_MSG(f.code == 1 && f.out.empty() && tl::contains(f.err, "'abc' is not a number"), f.err);
            const std::string farkicks = a.scratch + "/kicks_far.txt";
            tl::write_text(farkicks, "50e-9\n");
            c[10] = farkicks;
            f = tl::run(c, a.scratch);
            CHECK_MSG(f.code == 1 && f.out.empty() && tl::contains(f.err, "do not lie inside"), f.err);
            tl::Clock off = tl::steady(T, t0 + 0.5 * T, 0.5, t_end, 0.55, 20e-12, tl::Shape::Linear);
            const std::string fo = a.scratch + "/isf_off.txt";
            tl::write_wrdata(fo, {"v(p0)"}, {off}, t_end, 0.5e-12, 2e-12);
            c = cmd;
            c[2] = fo;
            f = tl::run(c, a.scratch);
            CHECK_MSG(f.code == 1 && f.out.empty() && tl::contains(f.err, "do not pair"), f.err);
        }
        // the ring's phase noise: Gamma(x) = cos(2 pi x) + 0.1 at 16 phases, white noise
        // S_w(x) = 1e-23 (1 + 0.5 cos(2 pi x)) A^2/Hz and flicker K(x) = 1e-16 (1 + 0.5 cos(2 pi x))^2 A^2 at
        // the same 16 phases, C = 20 fF, swing 0.5 V (q_max = 10 fC), kicks of 1 fC, 8 nodes
        {
            const double qk = 1e-15, qmax = 10e-15;
            std::string it = "# phase dphi t spread\n", nt;
            double e2 = 0, e1 = 0, g2 = 0, swm = 0, km = 0;
            const int np = 16;
            for (int k = 0; k < np; ++k) {
                const double x = k / static_cast<double>(np), c = std::cos(2 * tl::kPi * x);
                const double G = c + 0.1;
                it += tl::num(x) + " " + tl::num(G * qk / (2 * tl::kPi * qmax)) + " " + tl::num(1e-9 * k) + " 0\n";
                const double sw = 1e-23 * (1 + 0.5 * c), kf = 1e-16 * (1 + 0.5 * c) * (1 + 0.5 * c);
                for (double f : {1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9})
                    nt += tl::num(x) + " 20e-15 " + tl::num(f) + " " + tl::num(sw + kf / f) + "\n";
                swm += sw / np; km += kf / np; g2 += G * G / np;
                e2 += G * G * sw; e1 += G * std::sqrt(kf);
            }
            const double ger = std::sqrt(e2 / np / swm), ged = e1 / np / std::sqrt(km);
            const std::string fi = a.scratch + "/rn_isf.txt", fn = a.scratch + "/rn_noise.txt";
            tl::write_text(fi, it);
            tl::write_text(fn, nt);
            std::vector<std::string> rc = {a.tool, "ringnoise", fi, "--noise", fn, "--qkick", "1e-15", "--nodes", "8", "--swing", "0.5"};
            tl::Run q = tl::run(rc, a.scratch);
            CHECK_MSG(q.code == 0, q.err);
            if (q.code == 0) {
                CHECK_NEAR(tl::value(q.out, "q_max_fc"), 10, 1e-6);
                CHECK_NEAR(tl::value(q.out, "gamma_rms"), std::sqrt(g2), 1e-5);
                CHECK_NEAR(tl::value(q.out, "gamma_dc"), 0.1, 1e-5);
                CHECK_NEAR(tl::value(q.out, "gamma_eff_rms"), ger, 1e-5);
                CHECK_NEAR(tl::value(q.out, "gamma_eff_dc"), ged, 1e-5);
                CHECK_NEAR(tl::value(q.out, "s_white_pa2_per_hz"), 10, 1e-4);
                CHECK_NEAR(tl::value(q.out, "f_flicker_mhz"), km / swm * 1e-6, 1e-4);
                for (double f : {1e6, 1e7}) {
                    const double w = 2 * tl::kPi * f;
                    const double l = 8 * ger * ger * swm / (2 * qmax * qmax * w * w) * (1 + km / swm * (ged / ger) * (ged / ger) / f);
                    CHECK_NEAR(tl::value(q.out, f == 1e6 ? "pn_1mhz_dbc_hz" : "pn_10mhz_dbc_hz"), 10 * std::log10(l), 1e-3);
                }
            }
            // a garbled noise file fails
            const std::string fg = a.scratch + "/rn_noise_bad.txt";
            tl::write_text(fg, "0 20e-15 1e3 1e-20\n0 20e-15 1e4 x\n");
            rc[4] = fg;
            tl::Run g = tl::run(rc, a.scratch);
            CHECK_MSG(g.code == 1 && g.out.empty() && tl::contains(g.err, "'x' is not a number"), g.err);
        }
    });
}
