// Support for the known-answer tests of the eight-phase spacing against the ring's own phase
// (test_spacing_ref, test_spacing_held, test_spacing_mismatch): a synthetic ring whose period
// drifts, the phase mux's walk over its eighths, the ck edges that walk picks and the ring's p0
// edges, the part of a known answer that these tests share, and the clocks and tool checks of
// their wrdata files. Each test keeps its own period T0, its offsets and the rest of its known
// answer.
#pragma once

#include "pasco_measure.h"
#include "testlib.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

namespace rw {

constexpr double ps = 1e-12;
constexpr double kT0 = 1e-9;  // the ring is at phase 0 at this time
constexpr double kB = 2e-5;   // the drift of the tests' drifting ring (see Ring)
constexpr int kFirst = 3;     // the walk's first phase
constexpr double kC = 0.02;   // every ck edge this many periods after its phase's place

// ---- The walk ---------------------------------------------------------------------------

// A walk: the eighth count of each ck edge and, for each edge, the number of the step whose
// edge it is (-1 for the first edge and the held ones).
struct Walk {
    std::vector<long> e;
    std::vector<int> step_no;
};

// The walk from kFirst over the periods in which the mux steps (true: a gap of 9 eighths) or
// holds (false: 8).
inline Walk walk_of(const std::vector<bool>& steps) {
    Walk w;
    w.e.push_back(kFirst);
    w.step_no.push_back(-1);
    int n = 0;
    for (bool st : steps) {
        w.e.push_back(w.e.back() + (st ? 9 : 8));
        w.step_no.push_back(st ? n++ : -1);
    }
    return w;
}

// Appends N periods in which the mux holds, or steps, to the periods P of a walk.
inline void hold(std::vector<bool>& p, int n) { p.insert(p.end(), static_cast<std::size_t>(n), false); }
inline void step(std::vector<bool>& p, int n) { p.insert(p.end(), static_cast<std::size_t>(n), true); }

// The walk of the held-edge tests: hold 5, 8 x (step, hold 11), a burst of 7, hold 13 (122
// edges, 15 steps).
inline Walk standard_walk() {
    std::vector<bool> p;
    hold(p, 5);
    for (int d = 0; d < 8; ++d) {
        step(p, 1);
        hold(p, 11);
    }
    step(p, 7);
    hold(p, 13);
    return walk_of(p);
}

// Shifts of the edges of walk W (s): the step numbered n gets SHIFT_EVEN or SHIFT_ODD as n is
// even or odd; the first edge and the held ones 0.
inline std::vector<double> step_shifts(const Walk& w, double shift_even, double shift_odd) {
    std::vector<double> d(w.e.size(), 0.0);
    for (std::size_t k = 0; k < w.e.size(); ++k)
        if (w.step_no[k] >= 0) d[k] = w.step_no[k] % 2 == 0 ? shift_even : shift_odd;
    return d;
}

// ---- The ring ---------------------------------------------------------------------------

// A ring of period T0 at phase 0 whose period drifts by b: it reaches phase phi (periods) at
// t(phi) = kT0 + T0 (phi + b phi^2 / 2); b = 0 is a steady ring.
struct Ring {
    double T0;

    double t(double phi, double b) const { return kT0 + T0 * (phi + 0.5 * b * phi * phi); }

    // The ring phase of each ck edge: the edge at eighth count e[k] comes kC after the place
    // of phase e[k] mod 8, which sits off by O[e[k] mod 8], and is shifted by D[k] (s, scaled
    // by T0; no shift where D is empty).
    std::vector<double> phases_of(const std::vector<long>& e, const double* o,
                                  const std::vector<double>& d = {}) const {
        if (!d.empty() && d.size() != e.size()) throw std::runtime_error("phases_of: a shift for every edge, or none");
        std::vector<double> phi;
        for (std::size_t k = 0; k < e.size(); ++k) {
            const double off = d.empty() ? o[e[k] % 8] : o[e[k] % 8] + d[k];
            phi.push_back(static_cast<double>(e[k]) / 8 + kC + off / T0);
        }
        return phi;
    }
    std::vector<double> phases_of(const std::vector<long>& e, const std::vector<double>& o,
                                  const std::vector<double>& d = {}) const {
        if (o.size() != 8) throw std::runtime_error("phases_of: eight offsets");
        return phases_of(e, o.data(), d);
    }

    // The times at which the ring, drifting by B, reaches the phases PHI, or SCALE * PHI (the
    // edges of a ring SCALE times as fast).
    std::vector<double> times_of(const std::vector<double>& phi, double b, double scale = 1.0) const {
        std::vector<double> r;
        for (double p : phi) r.push_back(t(p * scale, b));
        return r;
    }

    // p0's rising edges t(n) for n = n0 .. n1.
    std::vector<double> ref_of(long n0, long n1, double b) const {
        std::vector<double> r;
        for (long n = n0; n <= n1; ++n) r.push_back(t(static_cast<double>(n), b));
        return r;
    }

    // The mean period over the whole periods that bracket the phases PHI_A to PHI_B: the one
    // the fit by the ring's phase reads its figures in.
    double mean_period(double phi_a, double phi_b, double b) const {
        const double lo = std::floor(phi_a), hi = std::ceil(phi_b);
        return (t(hi, b) - t(lo, b)) / (hi - lo);
    }
};

// ---- Known answers ----------------------------------------------------------------------

// The figures every known answer of these tests has (s): the mean period, the eight offsets
// in the walk's order from the first edge's phase, the steps between them and the largest.
struct Known {
    double period = 0, offset[8] = {}, step[8] = {}, step_max = 0;

    // The steps (offset j + 1 less offset j) and the largest |step|, from the offsets.
    void steps_from_offsets() {
        for (int j = 0; j < 8; ++j) {
            step[j] = offset[(j + 1) % 8] - offset[j];
            step_max = std::max(step_max, std::fabs(step[j]));
        }
    }
};

// The largest |got - want| over the eight step errors, and over the offsets, s.
inline double step_dev(const pasco::Spacing& s, const Known& w) {
    double x = 0;
    for (int j = 0; j < 8; ++j) x = std::max(x, std::fabs(s.step_err[j] - w.step[j]));
    return x;
}
inline double offset_dev(const pasco::Spacing& s, const Known& w) {
    double x = 0;
    for (int j = 0; j < 8; ++j) x = std::max(x, std::fabs(s.offset[j] - w.offset[j]));
    return x;
}

// ---- The tool ---------------------------------------------------------------------------

// The clocks of the tests' wrdata files, each falling half-way to its next rise: ck at the
// mux's output (logic levels, 0.7 V, linear edges of 15 ps; read at 0.35 V), and a ring
// phase such as p0 (0.55 V, 25 ps; read at 0.275 V).
inline tl::Clock mux_clock(const std::vector<double>& rises) {
    return tl::from_rises(rises, 0.5, 0.7, 15e-12, tl::Shape::Linear);
}
inline tl::Clock ring_clock(const std::vector<double>& rises) {
    return tl::from_rises(rises, 0.5, 0.55, 25e-12, tl::Shape::Linear);
}

// The largest |got - want| (ps) of the step errors that `pasco_measure spacing` printed in OUT
// (step_err_ps_0 to 7) against W's; check_printed_steps checks each of them to TOL (ps) too.
inline double printed_step_dev(const std::string& out, const Known& w) {
    double dev = 0;
    for (int j = 0; j < 8; ++j)
        dev = std::max(dev, std::fabs(tl::value(out, "step_err_ps_" + std::to_string(j)) - w.step[j] / ps));
    return dev;
}
inline double check_printed_steps(const std::string& out, const Known& w, double tol) {
    for (int j = 0; j < 8; ++j) {
        const double got = tl::value(out, "step_err_ps_" + std::to_string(j));
        CHECK_NEAR(got, w.step[j] / ps, tol);
    }
    return printed_step_dev(out, w);
}

// A call of `pasco_measure spacing` that must fail: its arguments after "spacing", the exit
// status it must give (1 for a data fault, 2 for a usage error) and a part of its stderr.
struct ToolFault {
    std::vector<std::string> args;
    int code;
    std::string part;
};

// Runs each call of FAULTS: it exits with its status, prints nothing and names its part on
// stderr (one check each).
inline void check_tool_faults(const tl::Args& a, const std::vector<ToolFault>& faults) {
    for (const ToolFault& c : faults) {
        std::vector<std::string> args = {a.tool, "spacing"};
        args.insert(args.end(), c.args.begin(), c.args.end());
        tl::Run r = tl::run(args, a.scratch);
        std::string line;
        for (const std::string& s : c.args) line += " " + s;
        CHECK_MSG(r.code == c.code && r.out.empty() && tl::contains(r.err, c.part),
                  "spacing" + line + ": exit " + std::to_string(r.code) + ", stderr: " + r.err);
    }
}

}  // namespace rw
