// Known answers for the systematic eight-phase spacing at a phase mux's output
// (pasco::phase_spacing and `pasco_measure spacing`).
// - A ring of period T = 285.7 ps whose eight phases sit off their ideal places by the known,
//   uneven offsets o = {0, +3, -2, +1.5, -4, +2, +0.5, -1} ps, read through a mux that steps
//   forward 3 eighths in each division of 12 periods (as the divider bench's case a does), the
//   first edge on phase 3: the eight step errors are o_(j+1) - o_j (+3, -5, +3.5, -5.5, +6,
//   -1.5, -1.5, +1 ps from phase 0) in the order of the walk from phase 3 (the first is
//   o_4 - o_3 = -5.5 ps), their rms sqrt(118 / 8) = 3.8406 ps, the largest 6 ps, and the
//   fitted period is T.
// - The same ring with two phases' offsets swapped (phases 2 and 5): other step errors
//   (+3, -1, -0.5, -5.5, +2, +2.5, -1.5, +1 ps; the largest 5.5 ps), each where it belongs; with
//   the offsets doubled, twice the rms.
// - Faults: an edge missing (a gap of 17 eighths), a glitch (an extra edge), edges out of
//   order, a walk that never steps (one phase only), a period guess 15 % off, a non-number,
//   too few edges; through the tool, a file whose clock stops, and a missing column.
#include "pasco_measure.h"
#include "testlib.h"

#include <cmath>
#include <initializer_list>

namespace {

const double T = 285.7e-12;

// Rising edges at the mux's output: DIVS divisions of 12 periods; in each, the mux steps one
// eighth in each of its first STEPS periods. Phase ph of the ring rises at t0 + (e / 8) T + o[ph].
std::vector<double> walk(const double* o, int first_phase, int divs, int steps, double t0 = 1e-9) {
    std::vector<double> t;
    long e = first_phase;
    t.push_back(t0 + static_cast<double>(e) * T / 8 + o[e % 8]);
    for (int d = 0; d < divs; ++d)
        for (int p = 0; p < 12; ++p) {
            e += p < steps ? 9 : 8;
            t.push_back(t0 + static_cast<double>(e) * T / 8 + o[e % 8]);
        }
    return t;
}

double rms_steps(const double* o) {
    double s = 0;
    for (int j = 0; j < 8; ++j) s += (o[(j + 1) % 8] - o[j]) * (o[(j + 1) % 8] - o[j]);
    return std::sqrt(s / 8);
}

bool throws(const std::vector<double>& e, double guess) {
    try {
        pasco::phase_spacing(e, guess);
    } catch (const pasco::MeasureError&) {
        return true;
    }
    return false;
}

}  // namespace

int main(int argc, char** argv) {
    tl::Args a = tl::args(argc, argv);
    return tl::run_test("measure_spacing", [&] {
        const double ps = 1e-12;
        const double o[8] = {0, 3 * ps, -2 * ps, 1.5 * ps, -4 * ps, 2 * ps, 0.5 * ps, -1 * ps};
        const double sw[8] = {0, 3 * ps, 2 * ps, 1.5 * ps, -4 * ps, -2 * ps, 0.5 * ps, -1 * ps};
        double o2[8];
        for (int j = 0; j < 8; ++j) o2[j] = 2 * o[j];
        CHECK_NEAR(rms_steps(o) / ps, 3.8406, 1e-4);  // the known answer: sqrt(sum of (o[(k+1) mod 8] - o[k])^2 / 8) = 3.8406 ps

        // Library: step errors in the walk's order from phase 3, the period, the offsets.
        for (const double* oo : std::initializer_list<const double*>{o, sw, o2}) {
            pasco::Spacing s = pasco::phase_spacing(walk(oo, 3, 16, 3), T * 1.01);
            CHECK_NEAR(s.step_rms / ps, rms_steps(oo) / ps, 1e-6);
            CHECK(tl::within_ppm(s.period, T, 0.01));
            double mean = 0;
            for (int j = 0; j < 8; ++j) mean += oo[j] / 8;
            for (int j = 0; j < 8; ++j) {
                const int ph = (j + 3) % 8;
                CHECK_NEAR(s.step_err[j] / ps, (oo[(ph + 1) % 8] - oo[ph]) / ps, 1e-6);
                CHECK_NEAR(s.offset[j] / ps, (oo[ph] - mean) / ps, 1e-6);
                CHECK(s.count[j] >= 20);
            }
            CHECK(s.steps == 16 * 3);
            CHECK(s.resid_max < 1e-18);
        }
        // The swap moves the errors: the step 1 -> 2 is -1 ps with the swap, -5 ps without.
        {
            pasco::Spacing a1 = pasco::phase_spacing(walk(o, 0, 16, 3), T);
            pasco::Spacing a2 = pasco::phase_spacing(walk(sw, 0, 16, 3), T);
            CHECK_NEAR(a1.step_err[1] / ps, -5.0, 1e-6);
            CHECK_NEAR(a2.step_err[1] / ps, -1.0, 1e-6);
            CHECK_NEAR(a1.step_max / ps, 6.0, 1e-6);
            CHECK_NEAR(a2.step_max / ps, 5.5, 1e-6);
            pasco::Spacing d = pasco::phase_spacing(walk(o2, 0, 16, 3), T);
            CHECK_NEAR(d.step_rms / a1.step_rms, 2.0, 1e-9);
        }
        // An even ring: zero.
        {
            const double z[8] = {};
            CHECK(pasco::phase_spacing(walk(z, 5, 16, 7), T * 0.99).step_rms < 1e-18);
        }
        // Faults.
        {
            std::vector<double> e = walk(o, 3, 16, 3);
            std::vector<double> miss = e;
            miss.erase(miss.begin() + 50);
            CHECK(throws(miss, T));
            std::vector<double> glitch = e;
            glitch.insert(glitch.begin() + 50, 0.5 * (e[49] + e[50]));
            CHECK(throws(glitch, T));
            std::vector<double> order = e;
            std::swap(order[40], order[41]);
            CHECK(throws(order, T));
            CHECK(throws(walk(o, 3, 16, 0), T));  // never steps: one phase only
            CHECK(throws(e, T * 1.15));
            CHECK(throws(e, -T));
            std::vector<double> nan = e;
            nan[10] = std::nan("");
            CHECK(throws(nan, T));
            CHECK(throws(std::vector<double>(e.begin(), e.begin() + 10), T));
            // Two phases visited only once each: a walk of a single division with 7 steps.
            CHECK(throws(walk(o, 0, 1, 7), T));
        }

        // Tool: the mux output (ck, logic levels) and one ring phase (p0, to 0.55 V).
        const std::string file = a.scratch + "/spacing.txt";
        std::vector<double> ea = walk(o, 3, 16, 3), eb = walk(sw, 3, 16, 3);
        const double t_end = ea.back() + 0.2e-9;
        tl::Clock cka = tl::from_rises(ea, 0.5, 0.7, 15e-12, tl::Shape::Linear);
        tl::Clock ckb = tl::from_rises(eb, 0.5, 0.7, 15e-12, tl::Shape::Linear);
        std::vector<double> stopped(ea.begin(), ea.begin() + 60);
        tl::Clock cks = tl::from_rises(stopped, 0.5, 0.7, 15e-12, tl::Shape::Linear);
        tl::Clock p0 = tl::steady(T, 1e-9, 0.5, t_end, 0.55, 25e-12);
        tl::write_wrdata(file, {"v(cka)", "v(ckb)", "v(cks)", "v(p0)"}, {cka, ckb, cks, p0}, t_end, 0.3e-12, 1.2e-12);
        const double from = 1.1e-9, to = ea.back() - 0.1e-9;
        for (int which = 0; which < 2; ++which) {
            const double* oo = which == 0 ? o : sw;
            tl::Run r = tl::run({a.tool, "spacing", file, "--col", which == 0 ? "v(cka)" : "v(ckb)", "--level", "0.35",
                                 "--ref", "v(p0)", "--ref-level", "0.275", "--from", tl::num(from), "--to", tl::num(to)},
                                a.scratch);
            CHECK_MSG(r.code == 0, r.err);
            if (r.code != 0) continue;
            CHECK_NEAR(tl::value(r.out, "spacing_sys_rms_ps"), rms_steps(oo) / ps, 0.005);
            CHECK_NEAR(tl::value(r.out, "tvco_ps"), T / ps, 0.01);
            CHECK_NEAR(tl::value(r.out, "spacing_step_max_ps"), which == 0 ? 6.0 : 5.5, 0.005);
            // The window starts after the record's first edge, so the walk's phase 0 is not known
            // here: the steps must match the known ones at exactly one rotation.
            double got[8];
            for (int j = 0; j < 8; ++j) got[j] = tl::value(r.out, "step_err_ps_" + std::to_string(j));
            int match = 0;
            for (int rot = 0; rot < 8; ++rot) {
                bool ok = true;
                for (int j = 0; j < 8; ++j) {
                    const int ph = (j + rot) % 8;
                    if (std::fabs(got[j] - (oo[(ph + 1) % 8] - oo[ph]) / ps) > 0.005) ok = false;
                }
                if (ok) ++match;
            }
            CHECK_MSG(match == 1, "step errors match the known ones at " + std::to_string(match) + " rotations");
        }
        {
            tl::Run r = tl::run({a.tool, "spacing", file, "--col", "v(cks)", "--level", "0.35", "--ref", "v(p0)",
                                 "--ref-level", "0.275", "--from", tl::num(from), "--to", tl::num(to)},
                                a.scratch);
            CHECK_MSG(r.code == 1 && r.out.empty(), "a clock that stops: exit " + std::to_string(r.code));
            r = tl::run({a.tool, "spacing", file, "--col", "v(nope)", "--level", "0.35", "--ref", "v(p0)",
                         "--ref-level", "0.275"},
                        a.scratch);
            CHECK_MSG(r.code == 1 && r.out.empty(), "a missing column: exit " + std::to_string(r.code));
            r = tl::run({a.tool, "spacing", file, "--col", "v(cka)", "--level", "0.35"}, a.scratch);
            CHECK_MSG(r.code == 2 && r.out.empty(), "no --ref: exit " + std::to_string(r.code));
        }
    });
}
