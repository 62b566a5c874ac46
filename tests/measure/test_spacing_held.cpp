// Known answers for the eight-phase spacing fitted on the held edges only, with the step
// edges' shifts as a figure of their own (pasco::phase_spacing_ref and pasco::phase_spacing
// with SpacingFit::HeldOnly, `pasco_measure spacing --held`).
// - The walk: the mux holds its first phase (3) for 5 periods, steps one eighth at the start of
//   each of 8 divisions of 12 periods, then steps in a burst of 7 consecutive periods and holds
//   for 13. In the walk's order from the first edge's phase, phase 0 has 16 held edges (and the
//   first edge, and 1 step edge), phases 1..6 have 11 held edges and 2 step edges each (one of
//   them inside the burst), phase 7 has 24 held edges and 2 step edges: 15 steps, 122 edges.
// - The ring drifts as in the known answers of the spacing against the ring's own phase:
//   t(phi) = t0 + T0 (phi + b phi^2 / 2), T0 = 285 ps, b = 2e-5; its phases sit off their places
//   by A = {+0.8, -0.3, 0, +0.5, -0.4, +0.2, +0.6, -0.1} ps, or by B = A in reverse order. A ck
//   edge at eighth e of phase j lies where the ring's phase reaches e/8 + 0.02 + (o_j + d_k)/T0,
//   d_k the edge's shift: 0 for a held edge, and for the step edges (the ones that end a gap of
//   9 eighths), by set: S1 every one -3.6 ps (the mean -3.6, the largest -3.6); S2 +2.0 ps and
//   -3.0 ps alternately, the first +2.0 (mean (8 * 2.0 - 7 * 3.0) / 15 = -0.3333 ps, the
//   largest -3.0 ps, found second); S3 +3.0 ps and -2.0 ps alternately, the first +3.0 (mean
//   (8 * 3.0 - 7 * 2.0) / 15 = +0.6667 ps, the largest +3.0 ps, found first); S4 = 2 * S1.
// - The known answer for a fit on a set of edges: phase j's place moves by the mean shift
//   dbar_j of its fitted edges, so offset_j = (o_j + dbar_j - mean(o + dbar)) * Tmean / T0, and
//   each step edge's shift is (d_k - dbar_j) * Tmean / T0. On the held edges dbar = 0: the
//   offsets and step errors are those of the ring alone (to 2 fs) and each step edge's shift
//   is its own d_k (times Tmean / T0 = 1.0012). On every edge, phases 1..6 (2 step edges in
//   13) move by 0.154 d and phase 0 (1 in 18) and phase 7 (2 in 26) by less, so the step errors
//   are off by 0.1 ps or more (with S1) and the shifts pulled toward zero; that fit matches the
//   same formula.
// - Checks that the fit takes the right edges: the first edge shifted (+3 ps) changes nothing
//   under held (it has no gap); the shift put on the edge after each step edge (a held edge)
//   instead is not reported as a step edge's shift, and shows in the residuals.
// - The one-period fit (phase_spacing) on a ring that does not drift: the same answers with
//   held, to 1e-6 ps; off without.
// - Faults: a walk in which phase 7 is visited only within bursts (no held edge) or held once
//   (one held edge) fails under held, naming phase 7, and passes without; min_per_phase counts
//   held edges (12 fails on phases 1..6, which have 11).
// - Tool: the drifting ring (A, S2) and a steady one (B, S3) in a wrdata file: --by-ref --held,
//   --held without --by-ref, --by-ref alone (the all-edge answer); the walk with phase 7 never
//   held (exit 1, phase 7 named); usage errors.
#include "pasco_measure.h"
#include "ring_walk.h"
#include "testlib.h"

#include <cmath>
#include <iterator>
#include <string>
#include <vector>

namespace {

using rw::hold;
using rw::kB;
using rw::offset_dev;
using rw::ps;
using rw::standard_walk;
using rw::step;
using rw::step_dev;
using rw::step_shifts;
using rw::Walk;
using rw::walk_of;
const double T0 = 285e-12;
const rw::Ring kRing{T0};

// Phase 7 (from the first edge's) visited only within bursts (HELD_ONCE false), or held for
// one period on the second visit: hold 5, twice (6 x (step, hold 11), then the steps to 7 and
// to 0, hold 11).
Walk burst_only_walk(bool held_once) {
    std::vector<bool> p;
    hold(p, 5);
    for (int r = 0; r < 2; ++r) {
        for (int d = 0; d < 6; ++d) {
            step(p, 1);
            hold(p, 11);
        }
        step(p, 1);
        if (held_once && r == 1) hold(p, 1);
        step(p, 1);
        hold(p, 11);
    }
    return walk_of(p);
}

// The known answer for the edges K0..K1 of walk W (offsets O, shifts D, ring drift B), fitted on
// the held edges (HELD) or on every edge: see the header.
struct Want : rw::Known {
    double shift_mean = 0, shift_max = 0, resid_max = 0;
    std::size_t count[8] = {}, steps = 0;
};
Want want(const Walk& w, std::size_t k0, std::size_t k1, const double* o, const std::vector<double>& d, double b,
          bool held) {
    Want r;
    const std::vector<double> phi = kRing.phases_of(w.e, o, d);
    r.period = kRing.mean_period(phi[k0], phi[k1], b);
    const double scale = r.period / T0;
    const long j0 = w.e[k0] % 8;
    auto phase = [&](std::size_t k) { return static_cast<int>((w.e[k] - j0) % 8); };
    auto fitted = [&](std::size_t k) { return !held || (k > k0 && w.step_no[k] < 0); };
    double dbar[8] = {};
    for (std::size_t k = k0; k <= k1; ++k)
        if (fitted(k)) {
            ++r.count[phase(k)];
            dbar[phase(k)] += d[k];
        }
    double place[8], m = 0;
    for (int j = 0; j < 8; ++j) {
        dbar[j] /= static_cast<double>(r.count[j]);
        place[j] = o[(j + j0) % 8] + dbar[j];
        m += place[j] / 8;
    }
    for (int j = 0; j < 8; ++j) r.offset[j] = (place[j] - m) * scale;
    r.steps_from_offsets();
    for (std::size_t k = k0; k <= k1; ++k) {
        const double res = (d[k] - dbar[phase(k)]) * scale;
        if (fitted(k)) r.resid_max = std::max(r.resid_max, std::fabs(res));
        if (k > k0 && w.step_no[k] >= 0) {
            ++r.steps;
            r.shift_mean += res;
            if (std::fabs(res) > std::fabs(r.shift_max)) r.shift_max = res;
        }
    }
    r.shift_mean /= static_cast<double>(r.steps);
    return r;
}

// Every figure of S against W, to TOL (s).
void check_all(const pasco::Spacing& s, const Want& w, double tol, const std::string& what) {
    CHECK_MSG(step_dev(s, w) <= tol, what + ": step errors off by " + tl::num(step_dev(s, w) / ps) + " ps");
    CHECK_MSG(offset_dev(s, w) <= tol, what + ": offsets off by " + tl::num(offset_dev(s, w) / ps) + " ps");
    CHECK_NEAR(s.period / ps, w.period / ps, 1e-3);
    CHECK_NEAR(s.step_max / ps, w.step_max / ps, tol / ps);
    CHECK_NEAR(s.step_edge_shift_mean / ps, w.shift_mean / ps, tol / ps);
    CHECK_NEAR(s.step_edge_shift_max / ps, w.shift_max / ps, tol / ps);
    CHECK_NEAR(s.resid_max / ps, w.resid_max / ps, tol / ps);
    CHECK(s.step_edges == w.steps);
    CHECK(s.steps == w.steps);
    std::size_t n = 0;
    for (int j = 0; j < 8; ++j) {
        CHECK_MSG(s.count[j] == w.count[j], what + ": phase " + std::to_string(j) + " has " +
                                                std::to_string(s.count[j]) + " edges fitted, want " +
                                                std::to_string(w.count[j]));
        n += w.count[j];
    }
    CHECK(s.fitted == n);
}

// phase_spacing_ref (or phase_spacing with the period guess T0, when REF is empty) throws a
// MeasureError whose message has PART.
bool throws(const std::vector<double>& ck, const std::vector<double>& ref, std::size_t mpp, pasco::SpacingFit fit,
            const std::string& part) {
    try {
        if (ref.empty())
            pasco::phase_spacing(ck, T0, mpp, fit);
        else
            pasco::phase_spacing_ref(ck, ref, mpp, fit);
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
    return tl::run_test("measure_spacing_held", [&] {
        using pasco::SpacingFit;
        const double A[8] = {0.8 * ps, -0.3 * ps, 0, 0.5 * ps, -0.4 * ps, 0.2 * ps, 0.6 * ps, -0.1 * ps};
        double B[8];
        for (int j = 0; j < 8; ++j) B[j] = A[7 - j];
        const Walk w = standard_walk();
        const std::size_t last = w.e.size() - 1;
        const std::vector<double> ref = kRing.ref_of(-1, 125, kB);
        const std::vector<double> S1 = step_shifts(w, -3.6 * ps, -3.6 * ps), S2 = step_shifts(w, 2.0 * ps, -3.0 * ps),
                                  S3 = step_shifts(w, 3.0 * ps, -2.0 * ps), S4 = step_shifts(w, -7.2 * ps, -7.2 * ps);
        const std::vector<double> none(w.e.size(), 0.0);

        // The walk and the known answers as the header states them.
        {
            CHECK(w.e.size() == 122);
            const Want h = want(w, 0, last, A, S1, kB, true), all = want(w, 0, last, A, S1, kB, false);
            CHECK(h.steps == 15);
            const std::size_t held[8] = {16, 11, 11, 11, 11, 11, 11, 24}, every[8] = {18, 13, 13, 13, 13, 13, 13, 26};
            for (int j = 0; j < 8; ++j) {
                CHECK(h.count[j] == held[j]);
                CHECK(all.count[j] == every[j]);
            }
            const double sc = h.period / T0;
            CHECK_NEAR(h.shift_mean / ps, -3.6 * sc, 1e-9);
            CHECK_NEAR(want(w, 0, last, A, S2, kB, true).shift_mean / ps, -1.0 / 3 * sc, 1e-9);
            CHECK_NEAR(want(w, 0, last, A, S2, kB, true).shift_max / ps, -3.0 * sc, 1e-9);
            CHECK_NEAR(want(w, 0, last, A, S3, kB, true).shift_mean / ps, 2.0 / 3 * sc, 1e-9);
            CHECK_NEAR(want(w, 0, last, A, S3, kB, true).shift_max / ps, 3.0 * sc, 1e-9);
            // On every edge, phase 1 moves by 2/13 of -3.6 ps (against the mean of the eight).
            CHECK(std::fabs(all.shift_mean) < 3.4 * ps && all.shift_mean < -2.9 * ps);
            // The drift: the period over the span is not T0.
            CHECK(std::fabs(h.period / T0 - 1) > 5e-4);
        }

        // Library, by the ring's phase: offsets {A, B} x shifts {S1, S2, S3, S4}.
        const std::vector<const std::vector<double>*> sets = {&S1, &S2, &S3, &S4};
        for (int oi = 0; oi < 2; ++oi) {
            const double* o = oi == 0 ? A : B;
            for (std::size_t si = 0; si < sets.size(); ++si) {
                const std::vector<double>& d = *sets[si];
                const std::vector<double> ck = kRing.times_of(kRing.phases_of(w.e, o, d), kB);
                const std::string name = std::string(oi == 0 ? "A" : "B") + ", S" + std::to_string(si + 1);
                const Want wh = want(w, 0, last, o, d, kB, true), wa = want(w, 0, last, o, d, kB, false);
                const Want ring = want(w, 0, last, o, none, kB, true);  // the ring alone
                pasco::Spacing h = pasco::phase_spacing_ref(ck, ref, 2, SpacingFit::HeldOnly);
                pasco::Spacing g = pasco::phase_spacing_ref(ck, ref);  // every edge, as before
                check_all(h, wh, 2e-3 * ps, "held " + name);
                check_all(g, wa, 2e-3 * ps, "all " + name);
                CHECK(step_dev(h, ring) <= 2e-3 * ps);
                CHECK(h.resid_max < 2e-3 * ps);
                std::printf("by ref, %s: held: step errors off by %.5f ps, shift mean %+.4f max %+.4f ps (%zu); "
                            "every edge: step errors off by %.4f ps, shift mean %+.4f max %+.4f ps\n",
                            name.c_str(), step_dev(h, ring) / ps, h.step_edge_shift_mean / ps,
                            h.step_edge_shift_max / ps, h.step_edges, step_dev(g, ring) / ps,
                            g.step_edge_shift_mean / ps, g.step_edge_shift_max / ps);
                if (si == 0 || si == 3) {
                    // A step edge shift of -3.6 ps (or -7.2) moves the all-edge fit's steps visibly.
                    CHECK(step_dev(g, ring) > (si == 0 ? 0.1 : 0.2) * ps);
                    CHECK(g.resid_max > 2.5 * ps);
                }
            }
        }
        // The sets' figures by name: sign, size, and which one is the largest.
        {
            auto held = [&](const std::vector<double>& d) {
                return pasco::phase_spacing_ref(kRing.times_of(kRing.phases_of(w.e, A, d), kB), ref, 2,
                                                SpacingFit::HeldOnly);
            };
            const double sc = want(w, 0, last, A, none, kB, true).period / T0;
            const pasco::Spacing s1 = held(S1), s2 = held(S2), s3 = held(S3), s4 = held(S4);
            CHECK_NEAR(s1.step_edge_shift_mean / ps, -3.6 * sc, 2e-3);
            CHECK_NEAR(s1.step_edge_shift_max / ps, -3.6 * sc, 2e-3);
            CHECK_NEAR(s2.step_edge_shift_mean / ps, -1.0 / 3 * sc, 2e-3);
            CHECK_NEAR(s2.step_edge_shift_max / ps, -3.0 * sc, 2e-3);  // the larger, found second, negative
            CHECK_NEAR(s3.step_edge_shift_mean / ps, 2.0 / 3 * sc, 2e-3);
            CHECK_NEAR(s3.step_edge_shift_max / ps, 3.0 * sc, 2e-3);  // the larger, found first, positive
            CHECK_NEAR(s4.step_edge_shift_mean / s1.step_edge_shift_mean, 2.0, 1e-3);
            CHECK(s1.step_edges == 15 && s2.step_edges == 15);
        }
        // The first edge has no gap: a shift of it changes nothing under held.
        {
            std::vector<double> d = S2;
            d[0] = 3.0 * ps;
            const std::vector<double> ck = kRing.times_of(kRing.phases_of(w.e, A, d), kB);
            pasco::Spacing h = pasco::phase_spacing_ref(ck, ref, 2, SpacingFit::HeldOnly);
            check_all(h, want(w, 0, last, A, S2, kB, true), 2e-3 * ps, "held, first edge shifted");
            CHECK(h.step_edges == 15);
            // every edge: phase 0's 18 edges move by 3/18 of 3 ps and the first edge is fitted
            pasco::Spacing g = pasco::phase_spacing_ref(ck, ref);
            check_all(g, want(w, 0, last, A, d, kB, false), 2e-3 * ps, "all, first edge shifted");
        }
        // The shift on the edge after each step edge (a held edge): not a step edge's shift.
        {
            std::vector<double> d(w.e.size(), 0.0);
            for (std::size_t k = 1; k < w.e.size(); ++k)
                if (w.step_no[k - 1] >= 0 && w.step_no[k] < 0) d[k] = -3.6 * ps;
            pasco::Spacing h =
                pasco::phase_spacing_ref(kRing.times_of(kRing.phases_of(w.e, A, d), kB), ref, 2, SpacingFit::HeldOnly);
            const Want wh = want(w, 0, last, A, d, kB, true);
            check_all(h, wh, 2e-3 * ps, "held, shift on the edge after the step");
            std::printf("shift on the edge after each step: step_edge_shift_mean %+.4f ps, resid_max %.4f ps\n",
                        h.step_edge_shift_mean / ps, h.resid_max / ps);
            CHECK(std::fabs(h.step_edge_shift_mean) < 0.5 * ps);
            CHECK(h.resid_max > 3 * ps);
        }

        // The one-period fit on a ring that does not drift.
        {
            const std::vector<double> ck = kRing.times_of(kRing.phases_of(w.e, A, S2), 0.0);
            const Want wh = want(w, 0, last, A, S2, 0.0, true), ring = want(w, 0, last, A, none, 0.0, true);
            pasco::Spacing h = pasco::phase_spacing(ck, T0 * 1.01, 2, SpacingFit::HeldOnly);
            check_all(h, wh, 1e-6 * ps, "one period, held");
            CHECK(tl::within_ppm(h.period, T0, 0.01));
            CHECK(h.resid_max < 1e-18);
            pasco::Spacing g = pasco::phase_spacing(ck, T0 * 1.01);
            const std::vector<double> ck1 = kRing.times_of(kRing.phases_of(w.e, A, S1), 0.0);
            pasco::Spacing g1 = pasco::phase_spacing(ck1, T0);
            std::printf("one period: held: step errors off by %.2e ps, shift mean %+.4f max %+.4f ps; every edge "
                        "(S2): off by %.4f ps, (S1): off by %.4f ps\n",
                        step_dev(h, ring) / ps, h.step_edge_shift_mean / ps, h.step_edge_shift_max / ps,
                        step_dev(g, ring) / ps, step_dev(g1, ring) / ps);
            CHECK(step_dev(g1, ring) > 0.1 * ps);
            CHECK(g.resid_max > 1.5 * ps);
            CHECK(g.step_edges == 15 && std::fabs(g.step_edge_shift_max) < 3.0 * ps);
            // and S3 (the largest positive), by one period
            pasco::Spacing h3 =
                pasco::phase_spacing(kRing.times_of(kRing.phases_of(w.e, B, S3), 0.0), T0, 2, SpacingFit::HeldOnly);
            check_all(h3, want(w, 0, last, B, S3, 0.0, true), 1e-6 * ps, "one period, held, B S3");
        }

        // Faults under held: a phase never held, or held once; min_per_phase counts held edges.
        for (int once = 0; once < 2; ++once) {
            const Walk bw = burst_only_walk(once == 1);
            const std::vector<double> dz(bw.e.size(), 0.0);
            const std::vector<double> bref = kRing.ref_of(-1, static_cast<long>(bw.e.back() / 8) + 3, kB);
            const std::vector<double> ck =
                kRing.times_of(kRing.phases_of(bw.e, A, step_shifts(bw, -3.6 * ps, -3.6 * ps)), kB);
            const std::vector<double> ckf = kRing.times_of(kRing.phases_of(bw.e, A, dz), 0.0);
            const std::string part = std::string("phase 7 (counted from the first edge's) has ") +
                                     (once ? "1" : "0") + " held edge(s)";
            CHECK(throws(ck, bref, 2, SpacingFit::HeldOnly, part));
            CHECK(throws(ckf, {}, 2, SpacingFit::HeldOnly, part));
            CHECK(throws(ck, bref, 2, SpacingFit::HeldOnly, "the mux does not hold every phase"));
            // every edge: phase 7 has 2 (or 3) edges, enough
            CHECK(!throws(ck, bref, 2, SpacingFit::AllEdges, ""));
            CHECK(!throws(ckf, {}, 2, SpacingFit::AllEdges, ""));
            CHECK(pasco::phase_spacing_ref(ck, bref).count[7] == (once ? 3u : 2u));
        }
        {
            const std::vector<double> ck = kRing.times_of(kRing.phases_of(w.e, A, S1), kB);
            CHECK(throws(ck, ref, 12, SpacingFit::HeldOnly, "phase 1 (counted from the first edge's) has 11 held"));
            CHECK(!throws(ck, ref, 12, SpacingFit::AllEdges, ""));
            CHECK(!throws(ck, ref, 11, SpacingFit::HeldOnly, ""));
            // the faults of every edge still apply under held: a missed edge, a glitch
            std::vector<double> m = ck;
            m.erase(m.begin() + 50);
            CHECK(throws(m, ref, 2, SpacingFit::HeldOnly, "not 8 or 9"));
            std::vector<double> gl = ck;
            gl.insert(gl.begin() + 50, 0.5 * (ck[49] + ck[50]));
            CHECK(throws(gl, ref, 2, SpacingFit::HeldOnly, "not 8 or 9"));
        }

        // Tool: the drifting ring (A, S2) with its p0, a steady ring (B, S3) with its p0, and the
        // walk whose phase 7 is never held, in one file.
        const std::string file = a.scratch + "/spacing_held.txt";
        const std::vector<double> ckA = kRing.times_of(kRing.phases_of(w.e, A, S2), kB);
        const std::vector<double> ckB = kRing.times_of(kRing.phases_of(w.e, B, S3), 0.0);
        const std::vector<double> refB = kRing.ref_of(-1, 125, 0.0);
        const Walk bw = burst_only_walk(false);
        const std::vector<double> ckN =
            kRing.times_of(kRing.phases_of(bw.e, A, step_shifts(bw, -3.6 * ps, -3.6 * ps)), kB);
        const std::vector<double> refN = kRing.ref_of(-1, static_cast<long>(bw.e.back() / 8) + 3, kB);
        const double t_end = std::max(refN.back(), ref.back()) + 0.1e-9;
        tl::write_wrdata(file, {"v(ck)", "v(p0)", "v(ckb)", "v(p0b)", "v(ckn)", "v(p0n)"},
                         {rw::mux_clock(ckA), rw::ring_clock(ref), rw::mux_clock(ckB), rw::ring_clock(refB),
                          rw::mux_clock(ckN), rw::ring_clock(refN)},
                         t_end, 0.3e-12, 1.2e-12);
        // The window: from between ck edges 9 and 10 to between edges 115 and 116 (the burst in it).
        const std::size_t k0 = 10, k1 = 115;
        const double from = 0.5 * (ckA[k0 - 1] + ckA[k0]), to = 0.5 * (ckA[k1] + ckA[k1 + 1]);
        const double fromB = 0.5 * (ckB[k0 - 1] + ckB[k0]), toB = 0.5 * (ckB[k1] + ckB[k1 + 1]);
        auto spacing = [&](const std::string& ck, const std::string& p0, double f, double t,
                           const std::vector<std::string>& flags) {
            std::vector<std::string> args = {a.tool,  "spacing",     file,  "--col",       ck,   "--level",
                                             "0.35",  "--ref",       p0,    "--ref-level", "0.275", "--from",
                                             tl::num(f), "--to",     tl::num(t)};
            args.insert(args.end(), flags.begin(), flags.end());
            return tl::run(args, a.scratch);
        };
        // Every printed figure against the known answer W, to TOL (ps).
        auto check_out = [&](const tl::Run& r, const Want& wt, double tol, const std::string& what) {
            CHECK_MSG(r.code == 0, what + ": " + r.err);
            if (r.code != 0) return 1e9;
            const double dev = rw::check_printed_steps(r.out, wt, tol);
            CHECK_NEAR(tl::value(r.out, "tvco_ps"), wt.period / ps, 0.01);
            CHECK_NEAR(tl::value(r.out, "spacing_step_max_ps"), wt.step_max / ps, tol);
            CHECK_NEAR(tl::value(r.out, "step_edge_shift_mean_ps"), wt.shift_mean / ps, tol);
            CHECK_NEAR(tl::value(r.out, "step_edge_shift_max_ps"), wt.shift_max / ps, tol);
            CHECK_NEAR(tl::value(r.out, "step_edges"), static_cast<double>(wt.steps), 0);
            CHECK_NEAR(tl::value(r.out, "steps"), static_cast<double>(wt.steps), 0);
            CHECK_NEAR(tl::value(r.out, "edges"), static_cast<double>(k1 - k0 + 1), 0);
            std::size_t mn = wt.count[0];
            for (int j = 1; j < 8; ++j) mn = std::min(mn, wt.count[j]);
            CHECK_NEAR(tl::value(r.out, "min_edges_per_phase"), static_cast<double>(mn), 0);
            CHECK_NEAR(tl::value(r.out, "resid_max_ps"), wt.resid_max / ps, tol);
            return dev;
        };
        {
            const Want wh = want(w, k0, k1, A, S2, kB, true), wa = want(w, k0, k1, A, S2, kB, false);
            const Want ring = want(w, k0, k1, A, none, kB, true);
            CHECK(wh.steps == 14 && std::fabs(wh.shift_max / ps + 3.0) < 0.02);
            double dev = check_out(spacing("v(ck)", "v(p0)", from, to, {"--by-ref", "--held"}), wh, 0.005,
                                   "--by-ref --held");
            std::printf("tool --by-ref --held: step errors off by %.4f ps, shift mean %+.4f max %+.4f ps\n", dev,
                        wh.shift_mean / ps, wh.shift_max / ps);
            // the flags in the other order
            check_out(spacing("v(ck)", "v(p0)", from, to, {"--held", "--by-ref"}), wh, 0.005, "--held --by-ref");
            // --by-ref alone: every edge, as before
            tl::Run r = spacing("v(ck)", "v(p0)", from, to, {"--by-ref"});
            check_out(r, wa, 0.005, "--by-ref");
            if (r.code == 0) {
                const double off = rw::printed_step_dev(r.out, ring);
                std::printf("tool --by-ref without --held: step errors off by %.4f ps from the ring's\n", off);
                CHECK(off > 0.03);
            }
        }
        {
            const Want wh = want(w, k0, k1, B, S3, 0.0, true);
            CHECK(std::fabs(wh.shift_max / ps - 3.0) < 1e-9);
            const double dev = check_out(spacing("v(ckb)", "v(p0b)", fromB, toB, {"--held"}), wh, 0.005, "--held");
            std::printf("tool --held (one period): step errors off by %.4f ps\n", dev);
            check_out(spacing("v(ckb)", "v(p0b)", fromB, toB, {"--held", "--by-ref"}), wh, 0.005,
                      "--held --by-ref, steady ring");
        }
        // Faults: exit 1 with the phase named and nothing printed; usage errors, exit 2.
        const std::string lv[] = {"--level", "0.35", "--ref-level", "0.275"};
        auto with = [&](std::vector<std::string> v) {
            v.insert(v.end(), std::begin(lv), std::end(lv));
            return v;
        };
        const std::string never = "phase 7 (counted from the first edge's) has 0 held edge(s)";
        // the windows: all of ck's (or ckn's) edges, ck stopping before the data end
        const std::string fa = tl::num(ckA.front() - 0.1 * T0), ta = tl::num(ckA.back() + 0.1 * T0);
        const std::string fn = tl::num(ckN.front() - 0.1 * T0), tn = tl::num(ckN.back() + 0.1 * T0);
        rw::check_tool_faults(a, {
            {with({file, "--col", "v(ckn)", "--ref", "v(p0n)", "--from", fn, "--to", tn, "--by-ref", "--held"}), 1,
             never},
            {with({file, "--col", "v(ckn)", "--ref", "v(p0n)", "--from", fn, "--to", tn, "--held"}), 1, never},
            {with({file, "--col", "v(ck)", "--ref", "v(p0)", "--from", fa, "--to", ta, "--by-ref", "--held",
                   "--min-per-phase", "12"}),
             1, "phase 1 (counted from the first edge's) has 11 held edge(s)"},
            {with({file, "--col", "v(ck)", "--ref", "v(p0)", "--held", "yes"}), 2, "unexpected argument 'yes'"},
            {with({file, "--col", "v(ck)", "--ref", "v(p0)", "--hold"}), 2, "unknown option '--hold'"},
            {with({file, "--col", "v(ck)", "--ref", "v(nope)", "--held"}), 1, "v(nope)"},
            {{file, "--col", "v(ck)", "--level", "0.35", "--held"}, 2, "--ref is required"},
        });
        // Without --held, the walk whose phase 7 is never held measures (its 2 edges are enough).
        {
            tl::Run r = tl::run(with({a.tool, "spacing", file, "--col", "v(ckn)", "--ref", "v(p0n)", "--from", fn,
                                      "--to", tn, "--by-ref"}),
                                a.scratch);
            CHECK_MSG(r.code == 0, r.err);
            if (r.code == 0) CHECK_NEAR(tl::value(r.out, "min_edges_per_phase"), 2, 0);
            // and the whole of ck with --min-per-phase 12 (13 edges on phases 1..6)
            r = tl::run(with({a.tool, "spacing", file, "--col", "v(ck)", "--ref", "v(p0)", "--from", fa, "--to", ta,
                              "--by-ref", "--min-per-phase", "12"}),
                        a.scratch);
            CHECK_MSG(r.code == 0, r.err);
            if (r.code == 0) CHECK_NEAR(tl::value(r.out, "min_edges_per_phase"), 13, 0);
        }
    });
}
