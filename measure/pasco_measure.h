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
// span) sets that count for each pair: the gap over T/8 must lie within 0.4 of 8 or 9 (with
// SpacingFit::HeldOnly, the held rule below).
// Edge k then sits at the eighth e_k (e_0 = 0) of phase j = e_k mod 8 (phase 0 is the first
// edge's), and the least-squares fit t_k = c_j + e_k * s, one intercept c_j for each phase and
// one slope s = T/8 for all, gives T = 8 s and the phase offsets o_j = c_j - mean(c). The
// step from phase j to phase j+1 (mod 8) is s + (c_(j+1) - c_j) long, so its error against
// T/8 is step_err[j] = o_((j+1) mod 8) - o_j (the eight add up to zero), and
// step_rms = sqrt(mean of step_err^2).
//
// Held and step edges. An edge that ends a gap of 9 eighths is a step edge (the first edge of
// a phase after the mux has stepped to it); one that ends a gap of 8 is a held edge (the mux
// holding its phase); the first edge of the data is neither. A mux can make its step edges
// early or late against the same phase's later edges (the branch just switched on starts from
// another state), which biases the phases' places by each phase's share of step edges. With
// FIT = SpacingFit::HeldOnly the gaps and the counts e_k still come from every edge, but the
// fit (c_j, period, offsets, step errors, residuals) uses the held edges only, count[j] is the
// held edges on phase j, and MIN_PER_PHASE applies to them (a phase visited only within bursts
// of consecutive steps has none). Either way, each step edge's residual against the fit of its
// phase (t_k - c_j - e_k * s) is its shift: step_edge_shift_mean is their mean,
// step_edge_shift_max the one of largest size (signed; the first such on a tie), step_edges
// their number (equal to steps). With HeldOnly that is the step edge's shift from its phase's
// held place; with SpacingFit::AllEdges (the default) the step edges are in the fit, so each
// shift is biased toward zero by the step edges' share of its phase (a figure to compare, not
// the hand-over effect itself).
//
// The held rule (HeldOnly only; AllEdges keeps the rule above). A gap is held (8) if it lies
// within kSpacingHeldTol = 0.25 of 8 eighths (more than 7.75 and less than 8.25), a step (9) if
// it lies from 8.25 to 9.75 eighths (both ends included), and anything else is a fault whose
// message states these bounds. Why: a held gap is one period of one phase, so it holds no
// spacing error at all, only the ring's period against the one the gap is read in (with
// phase_spacing_ref the local reference period, so a drifting ring's held gaps stay within
// 0.01 eighth of 8; with phase_spacing the guess, 8 times its relative error, so the guess
// must be well within 3 % of the ring's period throughout) and the difference of its two
// edges' shifts; a step's gap is 9 eighths plus that step's error (and its edge's shift), and
// on a mismatched die a step error reaches several tenths of an eighth (a transistor-level run
// with mismatch, the ring at 3.0 GHz, gave a gap of 8.55 eighths, one phase 19 ps early, which
// the rule of 0.4 refuses). So the fit, which uses the held edges only, needs the gaps of 8
// read with a tight bound and the gaps of 9 with a loose one: 0.25 keeps a held gap's drift far
// inside its bound and leaves a step error from -0.75 to +0.75 of an eighth measurable. Beyond
// that a step reads as a hold (a step error under -0.75) or as a fault (over +0.75). A count
// thrown off so (or by a glitch that reads as a step) misplaces every later edge by an eighth,
// which shows as a residual or a step edge's shift over T/16 where the walk meets a phase again.
// A glitch on a held edge (0.3 eighth late: gaps of 8.3 and 7.7) is a fault at its second gap.
//
// held_gap_dev_max: the gap counted as held (8) that lies farthest from 8 eighths, as gap - 8
// in eighths, signed (the first such on a tie; 0 when there is none), with either fit (with
// AllEdges, over the gaps within 0.4 of 8). It is the held rule's margin: a held gap differs
// from 8 by the ring's drift over a period and by the difference of its two edges' shifts from
// their phase's place (the held edge right after a step edge: minus that step edge's shift, in
// eighths). With phase_spacing_ref on a settled ring, more than 0.05 eighth from 8 points to a
// large step edge shift, jitter or a glitch near the bound: a figure to read next to the
// step edge shifts and the residuals, not a fault.
//
// Faults (thrown): fewer than 8 * MIN_PER_PHASE edges in all, fewer than MIN_PER_PHASE edges
// (held edges, with HeldOnly) on any of the eight phases (the message names it), edges out of
// time order, a gap that is not 8 or 9 eighths (by the rule of the fit), or a residual of the
// fit or a step edge's shift larger than T/16 (the ring's period drifting or the count wrong).
constexpr double kSpacingHeldTol = 0.25;  // the held rule's half-width about 8 eighths (and 10 - 9.75)

enum class SpacingFit {
    AllEdges,  // the fit uses every edge
    HeldOnly,  // the fit uses only the edges that end a gap of 8 eighths
};

struct Spacing {
    double period = 0;                 // fitted T, s
    double offset[8] = {};             // o_j, s (mean zero), phase 0 the first edge's
    double step_err[8] = {};           // o_(j+1) - o_j, s
    double step_rms = 0;               // s
    double step_max = 0;               // largest |step_err|, s
    double offset_rms = 0;             // sqrt(mean o_j^2), s
    std::size_t count[8] = {};         // edges fitted on each phase (held edges only, with HeldOnly)
    std::size_t steps = 0;             // gaps of 9 eighths
    std::size_t fitted = 0;            // edges fitted (all of them, or the held ones)
    double resid_rms = 0, resid_max = 0;  // of the fit, over the edges fitted, s
    std::size_t step_edges = 0;        // edges that end a gap of 9 eighths (= steps)
    double step_edge_shift_mean = 0;   // their mean residual against their phases' fit, s (0: none)
    double step_edge_shift_max = 0;    // the one of largest size, signed, s (0: none)
    double held_gap_dev_max = 0;       // the gap counted as 8 farthest from 8: gap - 8, eighths, signed (0: none)
};
Spacing phase_spacing(const std::vector<double>& edges, double tvco_guess, std::size_t min_per_phase = 2,
                      SpacingFit fit = SpacingFit::AllEdges);

// The same measure with the ring's own phase as the clock, for a ring whose period drifts
// over the window (a supply still settling), which bends the straight line that
// phase_spacing fits and shows up there as residuals and false step errors. REF_EDGES are
// the rising edges of the ring's phase p0 over the same span, in time order. Each ck edge t
// is read as the ring's phase x(t) = i + (t - r_i) / (r_(i+1) - r_i) periods, r_i <= t <=
// r_(i+1) consecutive reference edges (exact for a ring in periodic steady state, whose
// phase is linear in time within a period; for one whose period drifts by d a period, off
// by at most d/8 of a period). Every ck edge must be bracketed so: one before the first
// reference edge or after the last is a fault, never skipped. The count of eighths e_k
// comes from the gaps as in phase_spacing, the gap now in eighths of the local reference
// period, 8 * (x_k - x_(k-1)), within 0.4 of 8 or 9 (with HeldOnly, by the held rule), and
// held_gap_dev_max is taken from these gaps. With the slope known exactly (an
// eighth a count), phase j's intercept is c_j = mean over its edges of (x_k - e_k / 8)
// periods, and with Tmean = (r_b - r_a) / (b - a), the mean reference period from the last
// reference edge at or before the first ck edge (r_a) to the first at or after the last
// (r_b): offset[j] = (c_j - mean c) * Tmean, period = Tmean, residuals
// (x_k - e_k / 8 - c_j) * Tmean; step_err, step_rms, step_max, offset_rms, count and steps
// as in phase_spacing. FIT as in phase_spacing: with HeldOnly, c_j is the mean over phase j's
// held edges only (Tmean and the counts e_k still come from every edge), and each step edge's
// shift is (x_k - e_k / 8 - c_j) * Tmean. Faults (thrown): fewer than two reference edges, a
// reference edge that is not a number or not after the one before, two consecutive reference
// periods within [r_a, r_b] that differ by more than 25 % (a missed or extra reference edge),
// an unbracketed ck edge, and phase_spacing's faults (too few edges, or held edges, on a
// phase, edges out of order or not numbers, a gap not 8 or 9 eighths by the fit's rule, a residual or a step
// edge's shift over Tmean / 16: the ck edges are not from the reference's ring, or the count
// is wrong).
Spacing phase_spacing_ref(const std::vector<double>& edges, const std::vector<double>& ref_edges,
                          std::size_t min_per_phase = 2, SpacingFit fit = SpacingFit::AllEdges);

}  // namespace pasco

namespace pasco {

// Hand-over timing of a phase mux (spice/pasco_pmux.sp): eight ring phases p_k, their
// restoring inverters r_k = NOT p_k, a pointer held as the Gray code g2 g1 g0 (flops on ck's
// rising edge; position i has the code i ^ (i >> 1)), and eight enable flops, en_i clocked by
// the rising edge of r_((i+S) mod 8), whose stage-1 node e_i_x (the decode of ptr == i) is low
// while the pointer is at i and high otherwise. en_i high is branch i driving the output.
//
// Every signal is read at one threshold LEVEL (the benches pass vdd/2). A signal is high from
// a sample at or above LEVEL and low below it; it changes state only when it goes beyond
// LEVEL + HYST (to high) or below LEVEL - HYST (to low), and each change is timed at its last
// crossing of LEVEL before that, interpolated linearly between the two samples around it (so
// ripple near the level gives one change, and with HYST = 0 every crossing is one).
//
// Pointer steps: every change of a g bit within [FROM, TO]. The old position is the Gray decode
// of the three g levels just before the change, the new one just after; t_ck is ck's last
// rising edge before the change. A fault (thrown, naming the time): no ck edge before it;
// another g change after the same ck edge (two bits, or one bit twice, in one step: the code
// passes through another value, where a Gray pointer changes one bit a step); a new position
// that is not old + 1 mod 8. For each step, two flops f: the clearing flop f = old, whose
// e_f_x must rise, and the setting flop f = new, whose e_f_x must fall. t_s = the first rising
// edge of r_((f+S) mod 8) after t_ck, t_x = the first change of e_f_x in its direction after
// t_ck (none of either in the data: a fault), margin = t_s - t_x (negative when the node
// settles after its sampling edge). The worst step is the one with the least margin over
// both flops (the first such, clearing before setting, on a tie).
//
// Overlap, over [FROM, TO] clipped to the data: the intervals in which two or more en_i are
// above LEVEL (the longest, and their total; 0 when there is none), and the longest in which
// none is (by design a hand-over leaves both phases low and no branch driving for a while).
// A step is in a burst when its ck edge is the one right after the previous step's (steps on
// consecutive ck periods).
//
// Faults (thrown): a missing column pointer, columns of another length than the time, fewer
// than two samples, S outside 0..7, a bad LEVEL or HYST, FROM after TO, a window outside the
// data, no step in the window.
struct PmuxWaves {
    const std::vector<double>* ck = nullptr;
    const std::vector<double>* g[3] = {};    // g[k] is bit k of the code (g0, g1, g2)
    const std::vector<double>* r[8] = {};    // r_k = NOT p_k
    const std::vector<double>* ex[8] = {};   // e_i_x, the stage-1 node of en_i's flop
    const std::vector<double>* en[8] = {};   // en_i
};

struct HandoverStep {
    double t = 0;                  // the g bit's change, s
    double t_ck = 0;               // ck's last rising edge before it, s
    int bit = 0;                   // the g bit that changed
    int old_pos = 0, new_pos = 0;  // 0..7, new_pos = old_pos + 1 mod 8
    // [0] the clearing flop (old_pos, e_x rising), [1] the setting flop (new_pos, e_x falling)
    double t_sample[2] = {}, t_node[2] = {}, margin[2] = {};  // t_s, t_x, t_s - t_x, s
    bool burst = false;            // its ck edge is the one right after the previous step's
};

struct Handover {
    std::vector<HandoverStep> steps;  // in time order
    std::size_t bursts = 0;           // steps with burst set
    double margin = 0;                // least margin, over all steps and both flops, s
    double margin_clear = 0;          // least over the clearing flops, s
    double margin_set = 0;            // least over the setting flops, s
    std::size_t worst = 0;            // the step (index into steps) that set margin
    bool worst_clearing = true;       // and which of its flops
    int worst_flop() const { return worst_clearing ? steps[worst].old_pos : steps[worst].new_pos; }
    double overlap_max = 0;           // longest interval with two or more en_i above LEVEL, s
    double overlap_total = 0;         // total time with two or more above, s
    double none_max = 0;              // longest interval with none above, s
    double from = 0, to = 0;          // the window, clipped to the data, s
};

Handover handover_timing(const std::vector<double>& t, const PmuxWaves& w, double level, int shift = 2,
                         double hyst = 0.0, double from = -kNoLimit, double to = kNoLimit);

}  // namespace pasco
