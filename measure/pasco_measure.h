// Pasco measurement library: reads ngspice wrdata files and measures clocks in them.
//
// A wrdata file is what ngspice writes with `set wr_singlescale` and `set wr_vecnames`
// before `wrdata FILE vec...`: a first line naming the columns ("time v(ref) v(xpll.p0)"),
// then one row of numbers a time point, separated by blanks. Every function here throws
// pasco::MeasureError on a fault; none returns a figure that rests on bad input.
#pragma once

#include <cstddef>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

namespace pasco {

class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

constexpr double kNoLimit = std::numeric_limits<double>::infinity();

// The number that the text [b, e) is, whole (a leading '+' allowed): false if it is not one.
// The one number parser of the measurement code (wrdata files and series alike).
bool parse_number(const char* b, const char* e, double& out);
// Numbers: the same with format %.9g for messages.
std::string fmt_number(double x);

// The time column and the requested columns of one wrdata file.
struct Waveform {
    std::string path;
    std::vector<std::string> names;          // every column in the header; names[0] is "time"
    std::size_t rows = 0;
    std::vector<double> time;
    std::vector<std::string> loaded;         // header names of the columns kept, as asked
    std::vector<std::vector<double>> data;   // one vector a kept column, same order as loaded

    // The kept column NAME (as asked of read_wrdata); throws if it was not kept.
    const std::vector<double>& column(const std::string& name) const;
    double t_begin() const { return time.front(); }
    double t_end() const { return time.back(); }
};

// Reads PATH, keeping the time column and COLUMNS (matched exactly, else without regard to
// case; a name that matches twice is refused). Every field of every row is checked: a
// missing or empty file, a missing header, a first column that is not "time" (or a second
// "time", which wrdata writes without wr_singlescale), a ragged row, a field that is not a
// finite number, time going back, fewer than two rows, or an absent column all throw, with
// the path and line in the message. Reads in large blocks; a million rows take well under
// a second.
Waveform read_wrdata(const std::string& path, const std::vector<std::string>& columns);

enum class Edge { Rise, Fall };

// Times at which V crosses LEVEL in the direction EDGE, each found by linear interpolation
// between the two samples that straddle it. A rising crossing is a step from v < level to
// v >= level (falling: v > level to v <= level). With HYST > 0 a crossing counts only if
// the signal has been beyond level -/+ hyst (below for rising, above for falling) since the
// last one, so that ripple near the level gives one edge, not several.
std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v,
                              double level, Edge edge, double hyst = 0.0);

// The edges within [from, to].
std::vector<double> in_window(const std::vector<double>& edges, double from, double to);

// The edges within [from, to] of a record that runs from T_BEGIN to T_END, checked: there
// must be MIN_EDGES or more, and the clock must cover the window, so that a clock that stops
// (or starts late) inside it is a fault rather than a figure from part of it. The last edge
// must lie within two mean periods of the window's end (TO, or T_END if that is earlier);
// when FROM lies after T_BEGIN, the first edge must lie within two mean periods of FROM.
// WHAT names the clock in the messages.
std::vector<double> window_edges(const std::vector<double>& edges, double from, double to, double t_begin,
                                 double t_end, std::size_t min_edges, const std::string& what);

// Mean frequency of a run of edges, (N - 1) / (last - first). Needs two edges or more.
double mean_frequency(const std::vector<double>& edges);

// Successive differences of the edges (N - 1 values).
std::vector<double> periods(const std::vector<double>& edges);

// Largest minus smallest value. Needs one value or more.
double peak_to_peak(const std::vector<double>& x);

// Time-interval error against the ideal clock of the same mean frequency: the least-squares
// line t_k = offset + period * k through edge time against edge index, and each edge's
// distance from it (tie[k] = t_k - line(k), so a late edge has positive TIE).
struct Tie {
    std::vector<double> tie;  // seconds, one an edge
    double period = 0;        // slope of the line, s
    double offset = 0;        // line at k = 0, s
    double pp = 0;            // max - min of tie, s
    double rms = 0;           // sqrt(mean(tie^2)), s (the mean is zero by construction)
};
Tie time_interval_error(const std::vector<double>& edges);  // needs three edges or more

// Phase in cycles at time T, counted from EDGES (edge k is phase k) and interpolated
// linearly between them. T must lie within [edges.front(), edges.back()].
double phase_at(const std::vector<double>& edges, double t);

// Throws unless the clock whose EDGES these are still runs at the end of the data: the last
// edge must lie within two mean periods of T_END. WHAT names the clock in the message.
void check_running(const std::vector<double>& edges, double t_end, const std::string& what);

// Reference-cycle-averaged frequency: for each reference period [r_k, r_k+1] that the VCO's
// edges span, the VCO's phase advance over it divided by its length.
struct RefPeriod {
    double t_start = 0, t_end = 0;  // the two reference edges, s
    double freq = 0;                // Hz
    double t_mid() const { return 0.5 * (t_start + t_end); }
};
std::vector<RefPeriod> ref_averaged_frequency(const std::vector<double>& vco_edges,
                                              const std::vector<double>& ref_edges);

// Frequency error over the last CYCLES reference periods. The window ends at the last
// reference edge that a VCO edge follows, and starts CYCLES reference edges earlier; both
// clocks must still run at T_END (see check_running), and the VCO's edges must span the
// window. With END_AT given, the window ends at the last such reference edge at or before
// END_AT (the settling before a later window). ref_hz = cycles / window; vco_hz = VCO phase advance over the window / window;
// ppm = (vco_hz / (ratio * ref_hz) - 1) * 1e6.
struct Lock {
    double vco_hz = 0, ref_hz = 0, ppm = 0;
    double from = 0, to = 0;  // the window, s
    int cycles = 0;
};
Lock lock_error(const std::vector<double>& vco_edges, const std::vector<double>& ref_edges,
                int cycles, double ratio, double t_end,
                double end_at = std::numeric_limits<double>::infinity());

}  // namespace pasco

namespace pasco {

// Systematic spacing of the eight phases seen at a phase mux's output. EDGES are the rising
// edges of the mux's output (ck) while the mux walks the phases forward; every edge is a
// rising edge of one of the eight phases of a ring of period T, so consecutive edges lie a
// whole number of eighths of T apart: 8 in a period in which the mux holds its phase, 9 in
// one in which it steps forward by one (the only two that a glitch-free, forward-stepping mux
// makes). TVCO_GUESS (for example 1 / the mean frequency of one ring phase over the same
// span) sets that count for each pair: the gap over T/8 must lie within 0.4 of 8 or 9.
// Edge k then sits at the eighth e_k (e_0 = 0) of phase j = e_k mod 8 (phase 0 is the first
// edge's), and the least-squares fit t_k = c_j + e_k * s, one intercept c_j for each phase and
// one slope s = T/8 for all, gives T = 8 s and the phase offsets o_j = c_j - mean(c). The
// step from phase j to phase j+1 (mod 8) is s + (c_(j+1) - c_j) long, so its error against
// T/8 is step_err[j] = o_((j+1) mod 8) - o_j (the eight add up to zero), and
// step_rms = sqrt(mean of step_err^2). Faults (thrown): fewer than MIN_PER_PHASE edges on any
// of the eight phases, edges out of time order, a gap that is not 8 or 9 eighths, or a
// residual of the fit larger than T/16 (the ring's period drifting or the count wrong).
struct Spacing {
    double period = 0;                 // fitted T, s
    double offset[8] = {};             // o_j, s (mean zero), phase 0 the first edge's
    double step_err[8] = {};           // o_(j+1) - o_j, s
    double step_rms = 0;               // s
    double step_max = 0;               // largest |step_err|, s
    double offset_rms = 0;             // sqrt(mean o_j^2), s
    std::size_t count[8] = {};         // edges on each phase
    std::size_t steps = 0;             // gaps of 9 eighths
    double resid_rms = 0, resid_max = 0;  // of the fit, s
};
Spacing phase_spacing(const std::vector<double>& edges, double tvco_guess, std::size_t min_per_phase = 2);

}  // namespace pasco
