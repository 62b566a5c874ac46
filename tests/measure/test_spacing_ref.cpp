// Known answers for the eight-phase spacing measured against the ring's own phase
// (pasco::phase_spacing_ref and `pasco_measure spacing --by-ref`).
// - A ring whose period drifts: t(phi) = t0 + T0 (phi + b phi^2 / 2), T0 = 285 ps, b = 2e-5, so
//   the period rises by 0.2 % over 100 periods (a supply still settling). Its phase p0 rises at
//   t(n); its eight phases sit off their places by the known, uneven offsets
//   A = {+0.8, -0.3, 0, +0.5, -0.4, +0.2, +0.6, -0.1} ps (steps from phase j to j+1:
//   -1.1, +0.3, +0.5, -0.9, +0.6, +0.4, -0.7, +0.9 ps; the largest |step| 1.1 ps, negative and
//   first), and the set B = A in reverse phase order (steps +0.7, -0.4, -0.6, +0.9, -0.5, -0.3,
//   +1.1, -0.9 ps; the largest 1.1 ps, positive and late), placed by ring phase: a ck edge at
//   eighth e of phase j lies where the ring's phase reaches e/8 + 0.02 + o_j / T0. The mux walks
//   forward one eighth every fourth period and once in a burst of five consecutive steps,
//   starting on phase 3. phase_spacing_ref recovers the offsets and step errors (in the walk's
//   order from phase 3, scaled by the mean reference period over the span) to 2 fs and the
//   period to 1 fs, with residuals under 2 fs; the one-period fit of phase_spacing, given the
//   same edges, has residuals of picoseconds and step errors off by more than 0.1 ps, and on an
//   even ring reports false step errors where phase_spacing_ref reports none.
// - Faults: ck edges before the first or after the last reference edge, a missed or an extra
//   reference edge, reference edges out of order or not numbers, one reference edge only; a
//   missed ck edge, a glitch, ck edges out of order or not numbers, a walk that never steps,
//   too few edges; ck edges from a ring 1 % faster than the reference's (their residual).
// - Tool: the same ring in a wrdata file, by --by-ref and without; a reference that starts
//   after the first ck edge, one with a missed edge, a missing column, a garbled field, an
//   empty file and usage errors.
#include "pasco_measure.h"
#include "ring_walk.h"
#include "testlib.h"

#include <cmath>
#include <fstream>
#include <sstream>

namespace {

using rw::kB;
using rw::kC;
using rw::kT0;
using rw::ps;
using rw::step_dev;
const double T0 = 285e-12;
const rw::Ring kRing{T0};

// The walk: the eighth count of each ck edge, from rw::kFirst, one ck edge a period for PERIODS
// periods; a step (9 eighths) in every fourth period and in five consecutive ones at 40..44,
// none at all with STEPS false.
std::vector<long> walk_counts(int periods, bool steps = true) {
    std::vector<bool> p;
    for (int k = 0; k < periods; ++k) p.push_back(steps && (k % 4 == 3 || (k >= 40 && k < 45)));
    return rw::walk_of(p).e;
}

// The known answer for ck edges at counts E with offsets O (no shifts): the mean reference
// period from the bracket of the first edge to that of the last, the offsets in the walk's
// order from the first edge's phase (mean zero, scaled by that period), and the steps.
using Want = rw::Known;
Want want(const std::vector<long>& e, const double* o) {
    Want w;
    const std::vector<double> phi = kRing.phases_of(e, o);
    w.period = kRing.mean_period(phi.front(), phi.back(), kB);
    const int j0 = static_cast<int>(e.front() % 8);
    double m = 0;
    for (int j = 0; j < 8; ++j) m += o[j] / 8;
    for (int j = 0; j < 8; ++j) w.offset[j] = (o[(j + j0) % 8] - m) / T0 * w.period;
    w.steps_from_offsets();
    return w;
}

// Throws a MeasureError whose message has PART.
bool throws(const std::vector<double>& ck, const std::vector<double>& ref, const std::string& part) {
    try {
        pasco::phase_spacing_ref(ck, ref);
    } catch (const pasco::MeasureError& x) {
        if (tl::contains(x.what(), part)) return true;
        std::fprintf(stderr, "  message without '%s': %s\n", part.c_str(), x.what());
        return false;
    }
    return false;
}

}  // namespace

int main(int argc, char** argv) {
    tl::Args a = tl::args(argc, argv);
    return tl::run_test("measure_spacing_ref", [&] {
        const double A[8] = {0.8 * ps, -0.3 * ps, 0, 0.5 * ps, -0.4 * ps, 0.2 * ps, 0.6 * ps, -0.1 * ps};
        double B[8];
        for (int j = 0; j < 8; ++j) B[j] = A[7 - j];
        const double Z[8] = {};
        const std::vector<long> e = walk_counts(96);
        const std::vector<double> ref = kRing.ref_of(-1, 102, kB);
        const std::vector<double> ckA = kRing.times_of(kRing.phases_of(e, A), kB);
        const std::vector<double> ckB = kRing.times_of(kRing.phases_of(e, B), kB);
        CHECK(ckA.front() > ref.front() && ckA.back() < ref.back());
        // The drift is as stated: the period at phase 100 is 0.2 % longer than at phase 0.
        CHECK_NEAR((kRing.t(100.5, kB) - kRing.t(99.5, kB)) / (kRing.t(0.5, kB) - kRing.t(-0.5, kB)) - 1, 0.002, 1e-9);

        // The known answers themselves, as the header states them (phase order, first at phase 0).
        {
            const double sA[8] = {-1.1, 0.3, 0.5, -0.9, 0.6, 0.4, -0.7, 0.9};
            const double sB[8] = {0.7, -0.4, -0.6, 0.9, -0.5, -0.3, 1.1, -0.9};
            for (int j = 0; j < 8; ++j) {
                CHECK_NEAR((A[(j + 1) % 8] - A[j]) / ps, sA[j], 1e-12);
                CHECK_NEAR((B[(j + 1) % 8] - B[j]) / ps, sB[j], 1e-12);
                // no step is zero, so a sign error or a factor of 2 in any is 0.3 ps off or more
                CHECK(std::fabs(sA[j]) >= 0.3 && std::fabs(sB[j]) >= 0.3);
            }
        }

        // Library: the drifting ring, both offset sets.
        for (int which = 0; which < 2; ++which) {
            const double* o = which == 0 ? A : B;
            const std::vector<double>& ck = which == 0 ? ckA : ckB;
            const Want w = want(e, o);
            pasco::Spacing s = pasco::phase_spacing_ref(ck, ref);
            CHECK_NEAR(s.period / ps, w.period / ps, 1e-3);
            CHECK(std::fabs(s.period / T0 - 1) > 5e-4);  // the mean period, not T0: the ring drifted
            double dev_o = 0;
            for (int j = 0; j < 8; ++j) {
                CHECK_NEAR(s.offset[j] / ps, w.offset[j] / ps, 2e-3);
                CHECK_NEAR(s.step_err[j] / ps, w.step[j] / ps, 2e-3);
                dev_o = std::max(dev_o, std::fabs(s.offset[j] - w.offset[j]));
                CHECK(s.count[j] >= 8);
            }
            double rms = 0, orms = 0;
            for (int j = 0; j < 8; ++j) {
                rms += w.step[j] * w.step[j] / 8;
                orms += w.offset[j] * w.offset[j] / 8;
            }
            CHECK_NEAR(s.step_rms / ps, std::sqrt(rms) / ps, 2e-3);
            CHECK_NEAR(s.offset_rms / ps, std::sqrt(orms) / ps, 2e-3);
            CHECK_NEAR(s.step_max / ps, 1.1, 3e-3);
            CHECK_NEAR(s.step_max / ps, w.step_max / ps, 2e-3);
            CHECK(s.steps == 24 + 4);  // every fourth period of 96, and the burst's four others
            CHECK(s.resid_max < 2e-3 * ps);
            // The largest step is where it belongs: in the walk's order from phase 3, A's -1.1 ps
            // (phase 0 -> 1) is step 5 and B's +1.1 ps (phase 6 -> 7) is step 3.
            const int at = which == 0 ? 5 : 3;
            CHECK_NEAR(s.step_err[at] / ps, which == 0 ? -1.1 : 1.1, 3e-3);
            std::printf("by ref, set %c: largest step error off by %.5f ps, offset by %.5f ps, resid_max %.5f ps\n",
                        which == 0 ? 'A' : 'B', step_dev(s, w) / ps, dev_o / ps, s.resid_max / ps);

            // The one-period fit on the same edges: bent by the drift.
            pasco::Spacing g = pasco::phase_spacing(ck, T0);
            std::printf("one-period fit, set %c: largest step error off by %.4f ps, resid_max %.4f ps\n",
                        which == 0 ? 'A' : 'B', step_dev(g, w) / ps, g.resid_max / ps);
            CHECK(step_dev(g, w) > 0.1 * ps);
            CHECK(g.resid_max > 1 * ps);
        }
        // An even ring that drifts: no step error by the ring's phase, false ones by one period.
        {
            const std::vector<double> ck = kRing.times_of(kRing.phases_of(e, Z), kB);
            pasco::Spacing s = pasco::phase_spacing_ref(ck, ref);
            pasco::Spacing g = pasco::phase_spacing(ck, T0);
            std::printf("even ring: step_rms %.5f ps by ref, %.4f ps by one period\n", s.step_rms / ps,
                        g.step_rms / ps);
            CHECK(s.step_rms < 1e-3 * ps);
            CHECK(g.step_rms > 0.1 * ps);
        }
        // A ring that does not drift: both measures agree.
        {
            std::vector<double> ck, rf;
            for (long k : e) ck.push_back(kT0 + T0 * (static_cast<double>(k) / 8 + kC) + A[k % 8]);
            for (long n = -1; n <= 102; ++n) rf.push_back(kT0 + T0 * static_cast<double>(n));
            pasco::Spacing s = pasco::phase_spacing_ref(ck, rf), g = pasco::phase_spacing(ck, T0);
            CHECK_NEAR(s.period / ps, T0 / ps, 1e-6);
            for (int j = 0; j < 8; ++j) CHECK_NEAR(s.step_err[j] / ps, g.step_err[j] / ps, 1e-6);
        }

        // Faults.
        {
            const std::vector<double>& ck = ckA;
            // Reference edges that do not bracket the first ck edge (at phase 0.42) or the last.
            CHECK(throws(ck, kRing.ref_of(1, 102, kB), "before the first reference edge"));
            CHECK(throws(ck, kRing.ref_of(-1, 99, kB), "after the last reference edge"));
            // A missed reference edge in the span, and an extra one.
            std::vector<double> miss = ref;
            miss.erase(miss.begin() + 50);
            CHECK(throws(ck, miss, "missed or extra reference edge"));
            std::vector<double> extra = ref;
            extra.insert(extra.begin() + 50, 0.5 * (ref[49] + ref[50]));
            CHECK(throws(ck, extra, "missed or extra reference edge"));
            // Outside the span a missed reference edge does not matter.
            std::vector<double> far = kRing.ref_of(-4, 102, kB);
            far.erase(far.begin() + 1);
            CHECK_NEAR(pasco::phase_spacing_ref(ck, far).step_max / ps, 1.1, 3e-3);
            std::vector<double> rorder = ref;
            std::swap(rorder[30], rorder[31]);
            CHECK(throws(ck, rorder, "reference edge 31"));
            std::vector<double> rnan = ref;
            rnan[20] = std::nan("");
            CHECK(throws(ck, rnan, "reference edge 20 is not a number"));
            CHECK(throws(ck, {ref[0]}, "fewer than two"));
            CHECK(throws(ck, {}, "fewer than two"));
            // The ck edges' own faults.
            std::vector<double> m = ck;
            m.erase(m.begin() + 50);
            CHECK(throws(m, ref, "not 8 or 9"));
            std::vector<double> gl = ck;
            gl.insert(gl.begin() + 50, 0.5 * (ck[49] + ck[50]));
            CHECK(throws(gl, ref, "not 8 or 9"));
            std::vector<double> ord = ck;
            std::swap(ord[40], ord[41]);
            CHECK(throws(ord, ref, "edge 41 is not after"));
            std::vector<double> nan = ck;
            nan[10] = std::nan("");
            CHECK(throws(nan, ref, "edge 10 is not a number"));
            CHECK(throws(kRing.times_of(kRing.phases_of(walk_counts(96, false), A), kB), ref, "fewer than 2"));
            CHECK(throws(std::vector<double>(ck.begin(), ck.begin() + 15), ref, "fewer than 16"));
            CHECK(throws(ck, ref, "x") == false);  // and the good edges do not throw
            // ck from a ring 1 % faster than the reference's: every gap passes, the phase slides.
            CHECK(throws(kRing.times_of(kRing.phases_of(e, A), kB, 1.01), ref, "residual"));
        }

        // Tool: the drifting ring (set A) as a mux output ck and the ring's p0, one reference that
        // starts at phase 2 (after ck's first edges), one with a missed edge.
        const std::string file = a.scratch + "/spacing_ref.txt";
        const double t_end = ref.back() + 0.1e-9;
        std::vector<double> late(ref.begin() + 3, ref.end()), missed = ref;
        missed.erase(missed.begin() + 50);
        tl::write_wrdata(file, {"v(ck)", "v(p0)", "v(p0late)", "v(p0miss)"},
                         {rw::mux_clock(ckA), rw::ring_clock(ref), rw::ring_clock(late), rw::ring_clock(missed)},
                         t_end, 0.3e-12, 1.2e-12);
        // The window: from between ck edges 9 and 10 (phase (3 + e_10) mod 8 known) to between
        // edges 90 and 91.
        const std::size_t k0 = 10, k1 = 90;
        const double from = 0.5 * (ckA[k0 - 1] + ckA[k0]), to = 0.5 * (ckA[k1] + ckA[k1 + 1]);
        const std::vector<long> ew(e.begin() + k0, e.begin() + k1 + 1);
        const Want w = want(ew, A);
        auto spacing = [&](const std::string& ref_col, bool by_ref, bool window) {
            std::vector<std::string> args = {a.tool, "spacing", file, "--col", "v(ck)", "--level", "0.35",
                                             "--ref", ref_col, "--ref-level", "0.275"};
            if (window) {
                for (const std::string& s : {std::string("--from"), tl::num(from), std::string("--to"), tl::num(to)})
                    args.push_back(s);
            }
            if (by_ref) args.push_back("--by-ref");
            return tl::run(args, a.scratch);
        };
        {
            tl::Run r = spacing("v(p0)", true, true);
            CHECK_MSG(r.code == 0, r.err);
            if (r.code == 0) {
                const double dev = rw::check_printed_steps(r.out, w, 0.005);
                CHECK_NEAR(tl::value(r.out, "tvco_ps"), w.period / ps, 0.005);
                CHECK_NEAR(tl::value(r.out, "spacing_step_max_ps"), w.step_max / ps, 0.005);
                CHECK_NEAR(tl::value(r.out, "edges"), static_cast<double>(k1 - k0 + 1), 0);
                CHECK(tl::value(r.out, "resid_max_ps") < 0.005);
                std::printf("tool --by-ref: largest step error off by %.4f ps\n", dev);
            }
            // Without --by-ref, the one-period fit: the same window, bent by the drift.
            r = spacing("v(p0)", false, true);
            CHECK_MSG(r.code == 0, r.err);
            if (r.code == 0) {
                const double dev = rw::printed_step_dev(r.out, w);
                std::printf("tool without --by-ref: largest step error off by %.4f ps, resid_max %.4f ps\n", dev,
                            tl::value(r.out, "resid_max_ps"));
                CHECK(dev > 0.1);
                CHECK(tl::value(r.out, "resid_max_ps") > 1);
            }
        }
        // Faults through the tool: exit 1 with the fault named and nothing printed (data),
        // exit 2 (usage).
        const std::string garbled = a.scratch + "/spacing_ref_garbled.txt";
        {
            // One field of p0, in the middle of the file, made into a non-number.
            std::ifstream in(file);
            std::ostringstream os;
            std::string line;
            std::size_t n = 0;
            while (std::getline(in, line)) {
                if (++n == 15000) {
                    std::istringstream ls(line);
                    std::string t, c0, c1;
                    ls >> t >> c0 >> c1;
                    line = " " + t + " " + c0 + " 0.2x5 0 0";
                }
                os << line << "\n";
            }
            CHECK(n > 15000);
            std::ofstream out(garbled);
            out << os.str();
        }
        const std::string cases_garbled = a.cases + "/garbled.txt", empty = a.cases + "/empty.txt";
        CHECK_MSG(tl::readable(cases_garbled) && tl::readable(empty), a.cases);
        const std::vector<std::string> lv = {"--level", "0.35", "--ref-level", "0.275", "--by-ref"};
        auto with = [&](std::vector<std::string> v) {
            v.insert(v.end(), lv.begin(), lv.end());
            return v;
        };
        rw::check_tool_faults(a, {
            {with({file, "--col", "v(ck)", "--ref", "v(p0late)", "--to", tl::num(to)}), 1,
             "before the first reference edge"},
            {with({file, "--col", "v(ck)", "--ref", "v(p0miss)", "--from", tl::num(from), "--to", tl::num(to)}), 1,
             "missed or extra reference edge"},
            {with({file, "--col", "v(ck)", "--ref", "v(nope)"}), 1, "v(nope)"},
            {with({garbled, "--col", "v(ck)", "--ref", "v(p0)"}), 1, "'0.2x5' is not a number"},
            {with({cases_garbled, "--col", "v(ref)", "--ref", "v(xpll.p0)"}), 1, "'abc' is not a number"},
            {with({empty, "--col", "v(ck)", "--ref", "v(p0)"}), 1, empty},
            {with({a.scratch + "/absent.txt", "--col", "v(ck)", "--ref", "v(p0)"}), 1, "absent.txt"},
            {{file, "--col", "v(ck)", "--level", "0.35", "--by-ref"}, 2, "--ref is required"},
            {{file, "--col", "v(ck)", "--ref", "v(p0)", "--level", "0.35", "--ref-level", "0.275", "--by-ref", "yes"},
             2, "unexpected argument 'yes'"},
        });
    });
}
