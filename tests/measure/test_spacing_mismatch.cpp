// Known answers for the held rule of the eight-phase spacing (pasco::phase_spacing_ref and
// pasco::phase_spacing with SpacingFit::HeldOnly, `pasco_measure spacing --by-ref --held`): on a
// badly mismatched ring one step error reaches several tenths of an eighth, which the rule of
// every edge (each gap within 0.4 of 8 or 9 eighths) refuses, while the held rule (held within
// 0.25 of 8, a step from 8.25 to 9.75) measures it.
// - The ring at 3.0 GHz drifts as in the other spacing tests: t(phi) = t0 + T0 (phi + b phi^2 / 2),
//   T0 = 333.33 ps (an eighth E = 41.667 ps), b = 2e-5. Its phases are placed by their step
//   errors (ring phase j to j+1, in eighths): D1 = {+0.05, +0.08, +0.06, +0.07, +0.04, -0.45,
//   +0.09, +0.06} (the step 5 -> 6 is 0.45 eighth, 18.75 ps, short: a gap of 8.55 eighths) and
//   D2 = {-0.07, -0.10, -0.08, -0.09, -0.06, +0.60, -0.11, -0.09} (the step 5 -> 6 0.6 eighth,
//   25 ps, long: a gap of 9.6). The walk is that of the held-edge tests (start on phase 3; hold 5,
//   8 x (step, hold 11), a burst of 7 steps, hold 13; 122 edges, 15 steps), so the step 5 -> 6
//   is step_err[2] in the fit's order and is made twice, once from a held edge and once inside
//   the burst. The step edges are shifted alternately by P = (+0.6, -0.9) ps or Q = (+0.9,
//   -0.6) ps, the first of each pair on the first step.
// - Known answers: the fit on the held edges gives the ring's own step errors (scaled by
//   Tmean / T0) to 2 fs, each step edge's shift its own shift, and held_gap_dev_max the held gap
//   farthest from 8 eighths: the held edge right after a step edge ends a gap of 8 - shift / E,
//   so with P -0.0144 (first) and +0.0216 (second: the answer, positive), with Q -0.0216 (first:
//   the answer, negative) and +0.0144. The rule of every edge throws at the first step 5 -> 6
//   (its gap 8.564 with D1 and P, 8.572 with Q; 9.614 and 9.622 with D2), as before.
// - The held rule's bounds, with no step edge shifts and one step 5 -> 6 of X eighths (the
//   others -X/7 each): X = +0.7 (gap 9.7) and -0.7 (8.3) measure under held (and throw under every
//   edge: 9.7 is 0.3 from 10, and 8.3 within 0.4 of 8 reads as a hold, which throws the count
//   off by an eighth: a residual or a step edge's shift over T/16 where the walk meets the phases
//   again); X = +0.8 (9.8) is a fault under held naming the gap and the bounds, and X = -0.8 (8.2)
//   reads as a hold under held, over T/16 likewise; X = -0.35 (8.65) measures under both rules,
//   to the same answer.
// - A glitch on a held edge: 0.3 eighth late (gaps 8.3 and 7.7) or early (7.7 and 8.3) is a
//   fault under held at the gap of 7.7; under every edge (ring D0, small steps) it measures, as
//   before. Two consecutive held edges late (or early) by 0.2 and 0.05 eighth, in either order
//   (gaps of 8 +- 0.2, 8 -+ 0.15, 8 -+ 0.05 or the reverse), measure: held_gap_dev_max +-0.2,
//   found first or last. 0.3 late on the last edge reads as a step whose edge is 0.76 eighth
//   early: a step edge's shift over T/16.
// - The one-period fit (phase_spacing) on a ring that does not drift: the same answers with
//   held; a fault without.
// - Tool: D1 with P and D2 with Q on the drifting ring, with its p0, by --by-ref --held: every
//   figure and held_gap_dev_max_eighths; --by-ref alone throws (the old message); the step of
//   +0.8 eighth throws under --by-ref --held; a garbled, an empty, an absent file and a
//   missing column fail with their cause named.
#include "pasco_measure.h"
#include "ring_walk.h"
#include "testlib.h"

#include <cmath>
#include <string>
#include <vector>

namespace {

using rw::kB;
using rw::kFirst;
using rw::ps;
using rw::standard_walk;
using rw::step_dev;
using rw::step_shifts;
using rw::Walk;
const double T0 = 1.0 / 3.0e9, E = T0 / 8;
const rw::Ring kRing{T0};
const int kBig = 5;  // the ring phase from which the large step goes (to 6)

// Offsets (s, mean zero) of the ring phases whose step errors are D (eighths, j to j+1).
std::vector<double> offsets_of(const double* d) {
    std::vector<double> o(8, 0.0);
    for (int j = 1; j < 8; ++j) o[j] = o[j - 1] + d[j - 1] * E;
    double m = 0;
    for (double x : o) m += x / 8;
    for (double& x : o) x -= m;
    return o;
}

// Step errors: the step from ring phase kBig to kBig + 1 is X eighths, the seven others -X/7.
std::vector<double> one_step(double x) {
    std::vector<double> d(8, -x / 7);
    d[kBig] = x;
    return d;
}

// The known answer for the fit on the held edges of the whole walk (see the header of
// test_spacing_held.cpp): the ring's offsets scaled by Tmean / T0, each step edge's shift its
// own, and the held gaps from the ring's phases.
struct Want : rw::Known {
    double shift_mean = 0, shift_max = 0, held_dev = 0;
    std::size_t count[8] = {}, steps = 0;
};
// RATIO: the period the gaps are read in over T0 (1 by the ring's phase; the period guess over
// T0 by one period, on a ring that does not drift).
Want want(const Walk& w, const std::vector<double>& o, const std::vector<double>& d, double b, double ratio = 1) {
    Want r;
    const std::vector<double> phi = kRing.phases_of(w.e, o, d);
    const std::size_t last = w.e.size() - 1;
    r.period = kRing.mean_period(phi[0], phi[last], b);
    const double scale = r.period / T0;
    const long j0 = w.e[0] % 8;
    auto phase = [&](std::size_t k) { return static_cast<int>((w.e[k] - j0) % 8); };
    for (std::size_t k = 1; k <= last; ++k)
        if (w.step_no[k] < 0) ++r.count[phase(k)];
    double m = 0;
    for (int j = 0; j < 8; ++j) m += o[(j + j0) % 8] / 8;
    for (int j = 0; j < 8; ++j) r.offset[j] = (o[(j + j0) % 8] - m) * scale;
    r.steps_from_offsets();
    for (std::size_t k = 1; k <= last; ++k) {
        if (w.step_no[k] >= 0) {
            ++r.steps;
            r.shift_mean += d[k] * scale;
            if (std::fabs(d[k]) > std::fabs(r.shift_max / scale)) r.shift_max = d[k] * scale;
        } else {
            const double dev = 8 * (phi[k] - phi[k - 1]) / ratio - 8;
            if (std::fabs(dev) > std::fabs(r.held_dev)) r.held_dev = dev;
        }
    }
    r.shift_mean /= static_cast<double>(r.steps);
    return r;
}

// Every figure of S against W, to TOL (s); the counts of fitted edges (the held ones) with COUNTS.
void check_all(const pasco::Spacing& s, const Want& w, double tol, const std::string& what, bool counts = true) {
    CHECK_MSG(step_dev(s, w) <= tol, what + ": step errors off by " + tl::num(step_dev(s, w) / ps) + " ps");
    const double od = rw::offset_dev(s, w);
    CHECK_MSG(od <= tol, what + ": offsets off by " + tl::num(od / ps) + " ps");
    CHECK_NEAR(s.period / ps, w.period / ps, 1e-3);
    CHECK_NEAR(s.step_max / ps, w.step_max / ps, tol / ps);
    CHECK_NEAR(s.step_edge_shift_mean / ps, w.shift_mean / ps, tol / ps);
    CHECK_NEAR(s.step_edge_shift_max / ps, w.shift_max / ps, tol / ps);
    CHECK_NEAR(s.held_gap_dev_max, w.held_dev, 1e-4);
    CHECK_MSG(s.resid_max < tol, what + ": resid_max " + tl::num(s.resid_max / ps) + " ps");
    CHECK(s.steps == w.steps && s.step_edges == w.steps);
    if (counts)
        for (int j = 0; j < 8; ++j) CHECK_MSG(s.count[j] == w.count[j], what + ": phase " + std::to_string(j));
}

// The fit (by the ring's phase with REF, else by one period with the guess T0) throws a
// MeasureError whose message has every one of PARTS; the message goes to MSG.
bool throws(const std::vector<double>& ck, const std::vector<double>& ref, pasco::SpacingFit fit,
            const std::vector<std::string>& parts, std::string* msg = nullptr) {
    try {
        if (ref.empty())
            pasco::phase_spacing(ck, T0, 2, fit);
        else
            pasco::phase_spacing_ref(ck, ref, 2, fit);
    } catch (const pasco::MeasureError& x) {
        if (msg) *msg = x.what();
        for (const std::string& p : parts)
            if (!tl::contains(x.what(), p)) {
                std::fprintf(stderr, "  message without '%s': %s\n", p.c_str(), x.what());
                return false;
            }
        return true;
    }
    std::fprintf(stderr, "  no fault\n");
    return false;
}

// The fit measures (throws nothing); a fault's message goes to stderr.
bool measures(const std::vector<double>& ck, const std::vector<double>& ref, pasco::SpacingFit fit) {
    try {
        pasco::phase_spacing_ref(ck, ref, 2, fit);
    } catch (const pasco::MeasureError& x) {
        std::fprintf(stderr, "  fault: %s\n", x.what());
        return false;
    }
    return true;
}

const char* kHeldBounds = "not 8 or 9 by the held-only rule (held: more than 7.75 and less than 8.25; "
                          "a step: 8.25 to 9.75 inclusive)";
const char* kOldRule = "not 8 or 9 (a glitch, a missed edge, a backward step or a wrong period)";

}  // namespace

int main(int argc, char** argv) {
    tl::Args a = tl::args(argc, argv);
    return tl::run_test("measure_spacing_mismatch", [&] {
        using pasco::SpacingFit;
        const SpacingFit H = SpacingFit::HeldOnly, ALL = SpacingFit::AllEdges;
        const Walk w = standard_walk();
        const std::size_t last = w.e.size() - 1;
        const std::vector<double> ref = kRing.ref_of(-1, 125, kB);
        const double D1[8] = {0.05, 0.08, 0.06, 0.07, 0.04, -0.45, 0.09, 0.06};
        const double D2[8] = {-0.07, -0.10, -0.08, -0.09, -0.06, 0.60, -0.11, -0.09};
        const double D0[8] = {0.03, -0.02, 0.01, -0.03, 0.02, 0.01, -0.01, -0.01};
        const std::vector<double> o1 = offsets_of(D1), o2 = offsets_of(D2), o0 = offsets_of(D0);
        const std::vector<double> P = step_shifts(w, 0.6 * ps, -0.9 * ps), Q = step_shifts(w, 0.9 * ps, -0.6 * ps);
        const std::vector<double> none(w.e.size(), 0.0);
        const int big = (kBig - kFirst + 8) % 8;  // the step 5 -> 6 in the fit's order
        // The step edges of the step 5 -> 6 (the first of them ends the division's hold of 5).
        std::vector<std::size_t> big_edges;
        for (std::size_t k = 1; k <= last; ++k)
            if (w.step_no[k] >= 0 && w.e[k] % 8 == kBig + 1) big_edges.push_back(k);

        // The walk and the known answers as the header states them.
        {
            CHECK(w.e.size() == 122 && big == 2 && big_edges.size() == 2);
            CHECK(w.step_no[big_edges[0] - 1] < 0 && w.step_no[big_edges[1] - 1] >= 0);
            auto gap = [&](const std::vector<double>& o, const std::vector<double>& d, std::size_t k) {
                const std::vector<double> phi = kRing.phases_of(w.e, o, d);
                return 8 * (phi[k] - phi[k - 1]);
            };
            CHECK_NEAR(gap(o1, P, big_edges[0]), 8.55 + 0.6 / (E / ps), 1e-9);
            CHECK_NEAR(gap(o1, P, big_edges[1]), 8.55 + 1.5 / (E / ps), 1e-9);
            CHECK_NEAR(gap(o2, Q, big_edges[0]), 9.6 + 0.9 / (E / ps), 1e-9);
            CHECK_NEAR(gap(o2, Q, big_edges[1]), 9.6 + 1.5 / (E / ps), 1e-9);
            const Want w1 = want(w, o1, P, kB), w2 = want(w, o2, Q, kB);
            const double sc = w1.period / T0;
            CHECK(std::fabs(sc - 1) > 5e-4);  // the ring drifts
            CHECK_NEAR(w1.step[big] / ps, -0.45 * E / ps * sc, 1e-9);
            CHECK_NEAR(w1.step_max / ps, 0.45 * E / ps * sc, 1e-9);
            CHECK_NEAR(w2.step[big] / ps, 0.6 * E / ps * sc, 1e-9);
            CHECK_NEAR(w1.held_dev, 0.9 / (E / ps), 1e-9);
            CHECK_NEAR(w2.held_dev, -0.9 / (E / ps), 1e-9);
            CHECK_NEAR(w1.shift_max / ps, -0.9 * sc, 1e-9);
            CHECK_NEAR(w2.shift_max / ps, 0.9 * sc, 1e-9);
            CHECK(w1.steps == 15);
        }

        // By the ring's phase, held: D1 and D2, each with P and Q, recovered; every edge: a fault
        // at the first step 5 -> 6, with the rule of 0.4.
        {
            struct Set {
                const char* name;
                const std::vector<double>* o;
                double big_eighths;
            };
            const Set sets[] = {{"D1", &o1, -0.45}, {"D2", &o2, 0.60}};
            for (const Set& st : sets)
                for (int si = 0; si < 2; ++si) {
                    const std::vector<double>& d = si == 0 ? P : Q;
                    const std::string name = std::string(st.name) + (si == 0 ? ", P" : ", Q");
                    const std::vector<double> ck = kRing.times_of(kRing.phases_of(w.e, *st.o, d), kB);
                    const Want wh = want(w, *st.o, d, kB);
                    pasco::Spacing h = pasco::phase_spacing_ref(ck, ref, 2, H);
                    check_all(h, wh, 2e-3 * ps, "held " + name);
                    const double sc = wh.period / T0;
                    CHECK_NEAR(h.step_err[big] / ps, st.big_eighths * E / ps * sc, 2e-3);
                    CHECK_NEAR(h.step_max / ps, std::fabs(st.big_eighths) * E / ps * sc, 2e-3);
                    // P: -0.0144 then +0.0216; Q: -0.0216 then +0.0144 (the larger first, negative)
                    CHECK_NEAR(h.held_gap_dev_max, (si == 0 ? 0.9 : -0.9) / (E / ps), 1e-4);
                    CHECK_NEAR(h.step_edge_shift_max / ps, (si == 0 ? -0.9 : 0.9) * sc, 2e-3);
                    std::printf("by ref, %s: held: step 5->6 %+.4f ps (%+.4f eighth), step errors off by %.5f ps, "
                                "held_gap_dev_max %+.5f eighth, shift max %+.4f ps\n",
                                name.c_str(), h.step_err[big] / ps, h.step_err[big] / (h.period / 8),
                                step_dev(h, wh) / ps, h.held_gap_dev_max, h.step_edge_shift_max / ps);
                    std::string msg;
                    const std::string edge = "the gap before edge " + std::to_string(big_edges[0]) + " ";
                    const std::string gap0 = st.big_eighths < 0 ? (si == 0 ? "is 8.564 eighths" : "is 8.572 eighths")
                                                                : (si == 0 ? "is 9.614 eighths" : "is 9.622 eighths");
                    CHECK(throws(ck, ref, ALL, {edge, gap0, kOldRule}, &msg));
                    CHECK_MSG(!tl::contains(msg, "held"), msg);
                    std::printf("by ref, %s: every edge: %s\n", name.c_str(), msg.c_str());
                }
        }

        // held_gap_dev_max with either fit, on a ring whose steps both rules take (D0).
        {
            const std::vector<double> ckP = kRing.times_of(kRing.phases_of(w.e, o0, P), kB);
            const std::vector<double> ckQ = kRing.times_of(kRing.phases_of(w.e, o0, Q), kB);
            const pasco::Spacing hp = pasco::phase_spacing_ref(ckP, ref, 2, H), ap = pasco::phase_spacing_ref(ckP, ref);
            const pasco::Spacing hq = pasco::phase_spacing_ref(ckQ, ref, 2, H), aq = pasco::phase_spacing_ref(ckQ, ref);
            check_all(hp, want(w, o0, P, kB), 2e-3 * ps, "held D0, P");
            CHECK_NEAR(hp.held_gap_dev_max, 0.9 / (E / ps), 1e-4);
            CHECK_NEAR(ap.held_gap_dev_max, 0.9 / (E / ps), 1e-4);
            CHECK_NEAR(hq.held_gap_dev_max, -0.9 / (E / ps), 1e-4);
            CHECK_NEAR(aq.held_gap_dev_max, -0.9 / (E / ps), 1e-4);
            // no step edge shift: every held gap within 1e-4 of 8 on the drifting ring
            const pasco::Spacing hz =
                pasco::phase_spacing_ref(kRing.times_of(kRing.phases_of(w.e, o1, none), kB), ref, 2, H);
            CHECK(std::fabs(hz.held_gap_dev_max) < 1e-4);
        }

        // The held rule's bounds: one step 5 -> 6 of X eighths, no step edge shifts.
        {
            auto ck_of = [&](double x, double b = kB) {
                return kRing.times_of(kRing.phases_of(w.e, offsets_of(one_step(x).data()), none), b);
            };
            for (double x : {0.7, -0.7, -0.35}) {
                const std::vector<double> o = offsets_of(one_step(x).data());
                const std::vector<double> ck = ck_of(x);
                const Want wh = want(w, o, none, kB);
                pasco::Spacing h = pasco::phase_spacing_ref(ck, ref, 2, H);
                check_all(h, wh, 2e-3 * ps, "held, step " + tl::num(x));
                CHECK_NEAR(h.step_err[big] / (h.period / 8), x, 1e-4);
                if (x == -0.35) {
                    // the gap of 8.65: within 0.4 of 9, so every edge measures too, to the same answer
                    pasco::Spacing g = pasco::phase_spacing_ref(ck, ref);
                    check_all(g, wh, 2e-3 * ps, "all, step -0.35", false);
                } else if (x > 0) {
                    CHECK(throws(ck, ref, ALL, {"is 9.700 eighths", kOldRule}));  // 0.3 from 10
                } else {
                    // within 0.4 of 8: every edge's rule reads the step as a hold, and the count
                    // thrown off shows where the walk meets the phases again
                    CHECK(throws(ck, ref, ALL, {"over T/16"}));
                }
            }
            std::string msg;
            CHECK(throws(ck_of(0.8), ref, H,
                         {"the gap before edge " + std::to_string(big_edges[0]) + " ", "is 9.800 eighths", kHeldBounds,
                          "a step error beyond 0.75 of an eighth"},
                         &msg));
            std::printf("step of +0.8 eighth, held: %s\n", msg.c_str());
            CHECK(throws(ck_of(0.8), ref, ALL, {"is 9.800 eighths", kOldRule}));
            CHECK(throws(ck_of(0.8, 0.0), {}, H, {"is 9.800 eighths", kHeldBounds}));  // by one period likewise
            CHECK(throws(ck_of(-0.8), ref, H, {"over T/16"}, &msg));
            std::printf("step of -0.8 eighth (a gap of 8.2, read as held), held: %s\n", msg.c_str());
            CHECK(throws(ck_of(-0.45), ref, ALL, {"is 8.550 eighths", kOldRule}));
        }

        // A glitch on one held edge: k is the sixth of the hold that follows the first big step.
        {
            const std::size_t kg = big_edges[0] + 5;
            CHECK(w.step_no[kg] < 0 && w.step_no[kg + 1] < 0);
            auto glitch = [&](const std::vector<double>& o, std::size_t k, double eighths, double b = kB) {
                std::vector<double> d(w.e.size(), 0.0);
                d[k] = eighths * E;
                return kRing.times_of(kRing.phases_of(w.e, o, d), b);
            };
            std::string msg;
            CHECK(throws(glitch(o1, kg, 0.3), ref, H,
                         {"the gap before edge " + std::to_string(kg + 1) + " ", "is 7.700 eighths", kHeldBounds},
                         &msg));
            std::printf("held edge 0.3 eighth late (gaps 8.3, 7.7), held: %s\n", msg.c_str());
            CHECK(throws(glitch(o1, kg, -0.3), ref, H,
                         {"the gap before edge " + std::to_string(kg) + " ", "is 7.700 eighths", kHeldBounds}));
            CHECK(throws(glitch(o1, kg, 0.3, 0.0), {}, H, {"is 7.700 eighths", kHeldBounds}));  // by one period
            // every edge takes gaps of 8.3 and 7.7 as 8 (the rule of 0.4, as before)
            CHECK(measures(glitch(o0, kg, 0.3), ref, ALL));
            CHECK(measures(glitch(o0, kg, -0.3), ref, ALL));
            CHECK(throws(glitch(o0, kg, 0.3), ref, H, {"is 7.700 eighths", kHeldBounds}));
            // Two held edges displaced (A on edge kg, B on kg + 1, eighths): gaps of 8 + A, 8 + B - A
            // and 8 - B, all held; the largest of them, signed, first or last.
            struct Two {
                double a, b, want;
            };
            const Two twos[] = {{0.2, 0.05, 0.2}, {0.05, 0.2, -0.2}, {-0.2, -0.05, -0.2}, {-0.05, -0.2, 0.2}};
            const Want wz = want(w, o1, none, kB);
            const std::size_t nph = wz.count[(w.e[kg] - w.e[0]) % 8];
            CHECK(nph == 11);
            for (const Two& t : twos) {
                std::vector<double> d(w.e.size(), 0.0);
                d[kg] = t.a * E;
                d[kg + 1] = t.b * E;
                const pasco::Spacing s =
                    pasco::phase_spacing_ref(kRing.times_of(kRing.phases_of(w.e, o1, d), kB), ref, 2, H);
                CHECK_NEAR(s.held_gap_dev_max, t.want, 1e-4);
                CHECK(s.steps == 15);
                // the edge of 0.2 eighth is its phase's largest residual, less the phase's mean shift
                const double n = static_cast<double>(nph), sc = wz.period / T0;
                CHECK_NEAR(s.resid_max / (s.period / 8), 0.2 - (std::fabs(t.a) + std::fabs(t.b)) / n, 1e-4);
                // and moves its phase (6, the end of the big step) by their mean
                CHECK_NEAR(s.step_err[big] / ps, (wz.step[big] + (t.a + t.b) / n * E * sc) / ps, 2e-3);
                CHECK_NEAR(s.step_err[big + 1] / ps, (wz.step[big + 1] - (t.a + t.b) / n * E * sc) / ps, 2e-3);
            }
            // the last edge 0.3 eighth late: a gap of 8.3 read as a step, its edge 0.76 eighth early
            CHECK(throws(glitch(o1, last, 0.3), ref, H, {"a step edge's shift", "over T/16"}, &msg));
            std::printf("last edge 0.3 eighth late, held: %s\n", msg.c_str());
        }

        // By one period on a ring that does not drift: the same answers with held; every edge throws.
        {
            for (int di = 0; di < 2; ++di) {
                const std::vector<double>& o = di == 0 ? o1 : o2;
                const std::vector<double>& d = di == 0 ? P : Q;
                const std::vector<double> ck = kRing.times_of(kRing.phases_of(w.e, o, d), 0.0);
                const Want wh = want(w, o, d, 0.0, 1.005);
                pasco::Spacing h = pasco::phase_spacing(ck, T0 * 1.005, 2, H);
                // every held gap reads 8 / 1.005 = 7.960 eighths of the guess; the one after the
                // step edge of +0.6 (or +0.9) ps less still
                CHECK_NEAR(wh.held_dev, (8 - (di == 0 ? 0.6 : 0.9) / (E / ps)) / 1.005 - 8, 1e-9);
                check_all(h, wh, 1e-6 * ps, di == 0 ? "one period, held, D1 P" : "one period, held, D2 Q");
                CHECK(tl::within_ppm(h.period, T0, 0.01));
                CHECK(throws(ck, {}, ALL, {kOldRule}));
            }
        }

        // Tool: D1 with P and D2 with Q on the drifting ring, the step of +0.8, and p0.
        const std::string file = a.scratch + "/spacing_mismatch.txt";
        const std::vector<double> ck1 = kRing.times_of(kRing.phases_of(w.e, o1, P), kB);
        const std::vector<double> ck2 = kRing.times_of(kRing.phases_of(w.e, o2, Q), kB);
        const std::vector<double> ck8 =
            kRing.times_of(kRing.phases_of(w.e, offsets_of(one_step(0.8).data()), none), kB);
        tl::write_wrdata(file, {"v(ck1)", "v(ck2)", "v(ck8)", "v(p0)"},
                         {rw::mux_clock(ck1), rw::mux_clock(ck2), rw::mux_clock(ck8), rw::ring_clock(ref)},
                         ref.back() + 0.1e-9, 0.3e-12, 1.2e-12);
        const std::vector<std::string> lv = {"--level", "0.35", "--ref-level", "0.275"};
        auto spacing = [&](const std::string& ck, const std::vector<double>& t, const std::vector<std::string>& flags) {
            std::vector<std::string> args = {a.tool, "spacing", file, "--col", ck, "--ref", "v(p0)",
                                             "--from", tl::num(t.front() - 0.1 * T0), "--to",
                                             tl::num(t.back() + 0.1 * T0)};
            args.insert(args.end(), lv.begin(), lv.end());
            args.insert(args.end(), flags.begin(), flags.end());
            return tl::run(args, a.scratch);
        };
        for (int di = 0; di < 2; ++di) {
            const std::vector<double>& t = di == 0 ? ck1 : ck2;
            const Want wt = want(w, di == 0 ? o1 : o2, di == 0 ? P : Q, kB);
            const std::string col = di == 0 ? "v(ck1)" : "v(ck2)";
            tl::Run r = spacing(col, t, {"--by-ref", "--held"});
            CHECK_MSG(r.code == 0, col + ": " + r.err);
            if (r.code == 0) {
                const double dev = rw::check_printed_steps(r.out, wt, 0.005);
                CHECK_NEAR(tl::value(r.out, "step_err_ps_2"), (di == 0 ? -0.45 : 0.6) * E / ps * wt.period / T0, 0.005);
                CHECK_NEAR(tl::value(r.out, "tvco_ps"), wt.period / ps, 0.01);
                CHECK_NEAR(tl::value(r.out, "spacing_step_max_ps"), wt.step_max / ps, 0.005);
                CHECK_NEAR(tl::value(r.out, "step_edge_shift_mean_ps"), wt.shift_mean / ps, 0.005);
                CHECK_NEAR(tl::value(r.out, "step_edge_shift_max_ps"), wt.shift_max / ps, 0.005);
                CHECK_NEAR(tl::value(r.out, "held_gap_dev_max_eighths"), wt.held_dev, 2e-4);
                CHECK_NEAR(tl::value(r.out, "steps"), 15, 0);
                CHECK_NEAR(tl::value(r.out, "edges"), 122, 0);
                CHECK_NEAR(tl::value(r.out, "min_edges_per_phase"), 11, 0);
                CHECK(tl::value(r.out, "resid_max_ps") < 0.005);
                std::printf("tool %s --by-ref --held: step_err_ps_2 = %.4f ps, step errors off by %.4f ps, "
                            "held_gap_dev_max_eighths = %.5f (want %.5f)\n",
                            col.c_str(), tl::value(r.out, "step_err_ps_2"), dev,
                            tl::value(r.out, "held_gap_dev_max_eighths"), wt.held_dev);
            }
            // --by-ref alone: every edge's rule, the fault as before
            r = spacing(col, t, {"--by-ref"});
            CHECK_MSG(r.code == 1 && r.out.empty() && tl::contains(r.err, kOldRule) &&
                          tl::contains(r.err, "the gap before edge " + std::to_string(big_edges[0]) + " ") &&
                          !tl::contains(r.err, "held"),
                      col + " --by-ref: exit " + std::to_string(r.code) + ", " + r.err);
        }
        {
            tl::Run r = spacing("v(ck8)", ck8, {"--by-ref", "--held"});
            CHECK_MSG(r.code == 1 && r.out.empty() && tl::contains(r.err, kHeldBounds) &&
                          tl::contains(r.err, "is 9.800 eighths") && tl::contains(r.err, file),
                      "v(ck8): exit " + std::to_string(r.code) + ", " + r.err);
            std::printf("tool v(ck8) --by-ref --held: exit %d: %s", r.code, r.err.c_str());
        }
        // Missing or garbled input under --by-ref --held: exit 1, the cause named, nothing printed.
        {
            const std::string garbled = a.cases + "/garbled.txt", empty = a.cases + "/empty.txt";
            CHECK_MSG(tl::readable(garbled) && tl::readable(empty), a.cases);
            auto held = [&](std::vector<std::string> v) {
                v.insert(v.end(), lv.begin(), lv.end());
                v.push_back("--by-ref");
                v.push_back("--held");
                return v;
            };
            rw::check_tool_faults(a, {
                {held({garbled, "--col", "v(ref)", "--ref", "v(xpll.p0)"}), 1, "'abc' is not a number"},
                {held({empty, "--col", "v(ck1)", "--ref", "v(p0)"}), 1, empty},
                {held({a.scratch + "/absent.txt", "--col", "v(ck1)", "--ref", "v(p0)"}), 1, "absent.txt"},
                {held({file, "--col", "v(ck1)", "--ref", "v(p1)"}), 1, "v(p1)"},
            });
        }
    });
}
