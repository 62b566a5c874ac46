// pasco_measure: measures clocks in an ngspice wrdata file (written with `set wr_singlescale`
// and `set wr_vecnames`, so that the first line names the columns and the first column is
// time).
//
// Usage: pasco_measure COMMAND FILE [options]
//
// Commands and what each prints on stdout (numbers in SI units unless the name says ps/ppm):
//
//   freq FILE --col NAME --level V [--edge rise|fall] [--hyst V] [--from T0] [--to T1]
//       Mean frequency of the edges in [T0, T1]: (N - 1) / (last edge - first edge).
//         freq_hz = F
//         edges = N
//         first_edge_s = T
//         last_edge_s = T
//
//   tie FILE --col NAME --level V [--edge rise|fall] [--hyst V] [--from T0] [--to T1] [--series]
//       Time-interval error of the edges in [T0, T1] against the ideal clock of the same mean
//       frequency (the least-squares line through edge time against edge index).
//         tie_pp_ps = X
//         tie_rms_ps = X
//         freq_hz = F          (1 / the line's slope)
//         edges = N
//       With --series it prints instead one "t tie_ps" line an edge.
//
//   periods FILE --col NAME --level V [--edge rise|fall] [--hyst V] [--from T0] [--to T1]
//       One period (s) a line: the differences of successive edges in [T0, T1].
//
//   first FILE --col NAME --level V [--edge rise|fall] [--hyst V] [--from T0] [--to T1]
//       The first edge in [T0, T1], for a clock that may have made only one there (the
//       divider's first output edge after its release); no edge in the window is a fault.
//         first_edge_s = T
//         edges = N            (the edges in the window)
//
//   lock FILE --vco NAME --ref NAME --level V --ref-level V --cycles N --ratio NF
//        [--edge rise|fall] [--ref-edge rise|fall] [--hyst V] [--ref-hyst V] [--end-at T]
//       Frequency error over the last N reference periods. The window ends at the last
//       reference edge that a VCO edge follows (with --end-at, the last such edge at or
//       before T) and starts N reference edges earlier; both clocks must still be running at
//       the end of the data.
//         vco_hz = F           (VCO phase advance over the window / the window)
//         ref_hz = F           (N / the window)
//         freq_error_ppm = X   ((vco_hz / (NF * ref_hz) - 1) * 1e6)
//         freq_error_abs_ppm = |X|  (its size, for a limit on the error either way)
//         window_from_s = T
//         window_to_s = T
//         cycles = N
//
//   refavg FILE --vco NAME --ref NAME --level V --ref-level V [--from T0] [--to T1]
//          [--edge rise|fall] [--ref-edge rise|fall] [--hyst V] [--ref-hyst V]
//       For each reference period within [T0, T1] that the VCO's edges span, the VCO's mean
//       frequency over it (its phase, counted from its edges and interpolated linearly
//       between them, advanced over the period, divided by the period), one "t f" line a
//       period, t being the period's midpoint (s) and f in Hz.
//
//   spacing FILE --col NAME --level V --ref NAME --ref-level V [--hyst V] [--ref-hyst V]
//           [--from T0] [--to T1] [--min-per-phase N] [--by-ref] [--held]
//       Systematic spacing error of the eight phases at a phase mux's output: NAME's rising
//       edges in [T0, T1] while the mux walks the phases (each a whole 8 or 9 eighths of the
//       ring's period after the one before; the ring's period guessed from REF's mean
//       frequency over the same window), fitted with one intercept a phase and one slope
//       (pasco::phase_spacing). Every phase needs N edges (default 2).
//       With --by-ref, REF must be one of the ring's phases (p0), and each edge is read as
//       the ring's phase, interpolated linearly between REF's rising edges on either side of
//       it (pasco::phase_spacing_ref): the ring's own phase is the clock, so a ring whose
//       period drifts over the window (a supply still settling) gives no false step errors.
//       REF's edges are taken over the window widened by one and a half of its mean periods
//       on each side, so that the first and last edges are bracketed; an edge that REF's
//       edges do not bracket (REF starting late in the data, say: give --from) is a fault.
//       tvco_ps is then REF's mean period over the edges' span, and the residuals are
//       against the ring's phase.
//       With --held (with or without --by-ref), the fit uses only the held edges, those that
//       end a gap of 8 eighths (the mux holding its phase); the step edges, which end a gap of
//       9 (the first edge after each step, which a mux can make early or late), and the first
//       edge in the window are left out of it, though every edge still sets the count of
//       eighths. Every phase then needs N held edges (a phase visited only within a burst of
//       steps has none: a fault naming it), and the step_edge_shift figures are each step
//       edge's distance from its phase's held place. Without --held they are the step edges'
//       residuals against the fit of all the edges (so pulled toward zero by the step edges'
//       own share of each phase). --held also reads the gaps by the held rule: a gap within
//       0.25 of 8 eighths (more than 7.75, less than 8.25) is held, one from 8.25 to 9.75
//       (inclusive) a step, anything else a fault; without it, each gap must lie within 0.4
//       of 8 or 9 (a held gap holds no spacing error, a step's gap a whole step error, which
//       on a mismatched die reaches several tenths of an eighth; see pasco_measure.h).
//         spacing_sys_rms_ps = X    rms of the eight step errors against Tvco/8
//         spacing_step_max_ps = X   the largest |step error|
//         spacing_offset_rms_ps = X rms of the eight phase offsets
//         step_err_ps_J = X         J = 0..7, the step from phase J to J+1 (phase 0 the first edge's)
//         tvco_ps = X               the fitted period (with --by-ref, REF's mean period)
//         edges = N, steps = N      edges in the window; gaps of 9 eighths among them
//                                   (with --held the fit uses edges - steps - 1 of them)
//         min_edges_per_phase = N   the fewest edges fitted on a phase (with --held, held edges)
//         resid_rms_ps = X, resid_max_ps = X   of the fit (with --by-ref, against REF's phase)
//         step_edge_shift_mean_ps = X   the step edges' mean residual (late positive)
//         step_edge_shift_max_ps = X    the step edge's residual of largest size, signed
//         step_edges = N                the step edges (one a gap of 9 eighths; equal to steps)
//         held_gap_dev_max_eighths = X  the gap counted as 8 farthest from 8: gap - 8 in
//                                       eighths, signed (0 if none); the held rule's margin,
//                                       and with --by-ref beyond 0.05 worth a look
//
//   isf KICKED --ref REF --col NAME --level V --kicks FILE --half-width S --settle N
//       [--hyst V] [--ref-kick K] [--table OUT]
//       The ring's impulse sensitivity from charge kicks (pasco::isf_from_kicks, measure/
//       phase_noise.h): NAME's rising edges in the kicked run KICKED and in the reference run
//       REF (the same deck without kicks), paired edge for edge; FILE holds the kicks' centre
//       times (s), one a line. Each kick's phase shift (cycles, positive: the edges come
//       earlier) from the edge offsets after the kick (from N periods after it) against before.
//       --ref-kick K: REF carries the same kicks times K (default 0: none; -1: the opposite
//       kicks, and the shift is the offsets' over 1 - K = 2).
//         isf_kicks = N
//         isf_period_ps = X          the reference's mean period over the kicks
//         isf_dphi_max_cycles = X    the largest |shift|
//         isf_spread_max_fs = X      the largest spread of the offsets after a kick (settling)
//         isf_phase_gap_max = X      the widest gap between the kicks' phases (cycles), round the cycle
//       With --table, OUT gets one "phase_cycles dphi_cycles t_kick_s spread_s" line a kick.
//
//   ringnoise ISFTABLE --noise FILE --qkick C --nodes N --swing V
//       The ring's free-running phase noise (pasco::ring_noise): ISFTABLE as isf --table writes
//       it, FILE one "phase_cycles c_node_f freq_hz s_a2_per_hz" line a frequency of a bias
//       point (the points uniform in phase), Q the kicks' charge, N equal nodes, V the node's
//       swing. Prints q_max_fc, gamma_rms, gamma_dc, gamma_eff_rms, gamma_eff_dc,
//       s_white_pa2_per_hz, f_flicker_mhz, f_corner_mhz, fit_rms_max, pn_1mhz_dbc_hz,
//       pn_10mhz_dbc_hz, noise_points, isf_points.
//
//   noisefit FILE
//       S(f) = S_w + K / f fitted to FILE's "freq_hz s_a2_per_hz" lines (pasco::fit_white_flicker).
//         s_white_pa2_per_hz = X, k_flicker_a2 = X, f_flicker_mhz = X (K / S_w), fit_rms = X
//
//   pnjitter SPECTRUM --col NAME --from F1 --to F2 --f0 F0
//       The rms jitter of a phase-noise spectrum (pasco::integrate_phase_noise): SPECTRUM a
//       first line "freq_hz NAME...", then rows; column NAME in dBc/Hz, integrated from F1 to
//       F2 Hz with its power law between points: jitter = sqrt(2 * integral) / (2 pi F0).
//         jitter_ps = X
//         pn_integral_dbc = X        10 log10 of the integral
//
//   handover FILE --level V [--shift S] [--prefix P] [--hyst V] [--from T0] [--to T1]
//       The phase mux's hand-over timing (pasco::handover_timing), read from the columns
//       v(ck), v(Pen0)..v(Pen7), v(Pe0_x)..v(Pe7_x), v(Pr0)..v(Pr7), v(Pg0)..v(Pg2) (P defaults
//       to "xpmux.", so v(xpmux.en3), v(xpmux.e3_x), v(xpmux.r5), v(xpmux.g1)), every one at
//       V. Each change of a g bit in [T0, T1] is a pointer step, which must go from position
//       a to a + 1 mod 8 (Gray code, one bit a step). For each, the clearing flop (a, its
//       e_a_x rising) and the setting flop (a + 1, its e_x falling), each clocked by the rising
//       edge of r_((flop + S) mod 8) (S defaults to 2): margin = that edge (the first after ck's
//       last rising edge before the step) - the node's change (the first after the same ck
//       edge), negative when the node settles late. --hyst defaults to a tenth of V.
//         handover_steps = N            pointer steps in the window
//         handover_bursts = N           steps whose ck edge came right after the previous step's
//         handover_margin_ps = X        the least margin, both flops of every step
//         handover_margin_clear_ps = X  the least over the clearing flops
//         handover_margin_set_ps = X    the least over the setting flops
//         handover_worst_t_ns = T       the g change of the step that set handover_margin_ps
//         handover_worst_old = N, handover_worst_new = N   its positions
//         handover_worst_flop = N       its flop that set it (old: clearing, new: setting)
//         handover_overlap_ps = X       the longest interval with two or more en_i above V (0: none)
//         handover_overlap_total_ps = X the total time with two or more above V
//         handover_none_ps = X          the longest interval with no en_i above V (a hand-over's
//                                       gap, by design)
//       No step in the window, a pointer change that is not one step forward, or a sampling
//       edge or node change missing from the data is a fault.
//
//   compare FILE_A --with FILE_B ...: two series compared (measure/series_compare.h).
//
//   help, --help, -h: this text.
//
// Every command also takes --tstop T: the transient's stop time; the data must reach it (to
// 1 ppm), since ngspice can cut an analysis short and still exit 0.
//
// --level and --ref-level are required (the ring's phases swing to vreg, logic to vdd).
// --edge defaults to rise; --hyst (a crossing counts only after the signal has been beyond
// level -/+ hyst since the last one) defaults to 0. Column names match exactly, else without
// regard to case.
//
// Exit status: 0 with the figures printed; 1 for a fault in the data (a missing, empty or
// garbled file, a ragged row, a missing header or column, too few edges for the window, a
// clock that stops inside it), with a message on stderr naming the file and the fault and
// nothing on stdout; 2 for a usage error (unknown command or option, a missing or
// non-numeric value), with a message on stderr.
#include "pasco_measure.h"
#include "phase_noise.h"
#include "series_compare.h"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <sstream>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace {

const char* kHelp =
    "usage: pasco_measure COMMAND FILE [options]\n"
    "FILE is an ngspice wrdata file written with set wr_singlescale and set wr_vecnames.\n"
    "\n"
    "  freq FILE --col NAME --level V [--edge rise|fall] [--hyst V] [--from T0] [--to T1]\n"
    "      mean frequency of the edges in [T0,T1], (N-1)/(last-first); prints\n"
    "      freq_hz = F, edges = N, first_edge_s = T, last_edge_s = T\n"
    "  tie FILE --col NAME --level V [--edge rise|fall] [--hyst V] [--from T0] [--to T1] [--series]\n"
    "      time-interval error against the least-squares ideal clock; prints\n"
    "      tie_pp_ps = X, tie_rms_ps = X, freq_hz = F, edges = N;\n"
    "      with --series, one 't tie_ps' line an edge instead\n"
    "  periods FILE --col NAME --level V [--edge rise|fall] [--hyst V] [--from T0] [--to T1]\n"
    "      one period (s) a line\n"
    "  first FILE --col NAME --level V [--edge rise|fall] [--hyst V] [--from T0] [--to T1]\n"
    "      the first edge in [T0,T1] (one is enough); prints first_edge_s = T, edges = N\n"
    "  lock FILE --vco NAME --ref NAME --level V --ref-level V --cycles N --ratio NF\n"
    "       [--edge rise|fall] [--ref-edge rise|fall] [--hyst V] [--ref-hyst V] [--end-at T]\n"
    "      over the last N reference periods (ending at the last reference edge that a VCO\n"
    "      edge follows, at or before T with --end-at); prints vco_hz = F, ref_hz = F,\n"
    "      freq_error_ppm = X (= (vco_hz/(NF*ref_hz) - 1)*1e6), freq_error_abs_ppm = |X|,\n"
    "      window_from_s = T,\n"
    "      window_to_s = T, cycles = N\n"
    "  refavg FILE --vco NAME --ref NAME --level V --ref-level V [--from T0] [--to T1]\n"
    "         [--edge rise|fall] [--ref-edge rise|fall] [--hyst V] [--ref-hyst V]\n"
    "      the VCO's mean frequency over each reference period (phase interpolated linearly\n"
    "      between VCO edges); one 't f' line a period, t its midpoint (s), f in Hz\n"
    "  spacing FILE --col NAME --level V --ref NAME --ref-level V [--hyst V] [--ref-hyst V]\n"
    "          [--from T0] [--to T1] [--min-per-phase N] [--by-ref] [--held]\n"
    "      systematic eight-phase spacing at a mux output whose edges walk the phases (gaps of\n"
    "      8 or 9 eighths of REF's mean period); prints spacing_sys_rms_ps, spacing_step_max_ps,\n"
    "      spacing_offset_rms_ps, step_err_ps_0..7, tvco_ps, edges, steps, min_edges_per_phase,\n"
    "      resid_rms_ps, resid_max_ps, step_edge_shift_mean_ps, step_edge_shift_max_ps (largest\n"
    "      size, signed) and step_edges (the step edges, ending a gap of 9 eighths, against\n"
    "      their phase's fit); fitted with one period for the window, or with --by-ref\n"
    "      (REF a ring phase) each edge read as the ring's phase, interpolated between REF's\n"
    "      rising edges around it (for a ring whose period drifts); every edge must then lie\n"
    "      between two REF edges, and tvco_ps is REF's mean period; with --held (either way)\n"
    "      the fit uses only the held edges (those ending a gap of 8 eighths; every phase needs\n"
    "      N of them), so the step edges' shifts are against their phase's held place, and a\n"
    "      gap is held within 0.25 of 8 eighths and a step from 8.25 to 9.75 (without --held:\n"
    "      within 0.4 of 8 or 9); held_gap_dev_max_eighths is the held gap farthest from 8\n"
    "      (gap - 8, signed)\n"
    "  handover FILE --level V [--shift S] [--prefix P] [--hyst V] [--from T0] [--to T1]\n"
    "      the phase mux's hand-over: columns v(ck), v(Pen0..7), v(Pe0_x..e7_x), v(Pr0..7),\n"
    "      v(Pg0..2) (P default xpmux.), all at V; each g change in [T0,T1] is a pointer step\n"
    "      a -> a+1 (Gray); margin = rising edge of r_((flop+S) mod 8) (S default 2) minus the\n"
    "      change of e_flop_x (rising for the clearing flop a, falling for the setting flop a+1),\n"
    "      both the first after ck's last rise before the step; --hyst defaults to V/10; prints\n"
    "      handover_steps, handover_bursts, handover_margin_ps, handover_margin_clear_ps,\n"
    "      handover_margin_set_ps, handover_worst_t_ns, handover_worst_old, handover_worst_new,\n"
    "      handover_worst_flop, handover_overlap_ps (longest time with two or more en_i above V),\n"
    "      handover_overlap_total_ps, handover_none_ps (longest with none above V)\n"
    "  isf KICKED --ref REF --col NAME --level V --kicks FILE --half-width S --settle N [--ref-kick K] [--table OUT]\n"
    "      each charge kick's phase shift from NAME's edges, kicked against reference run\n"
    "  ringnoise ISFTABLE --noise FILE --qkick C --nodes N --swing V\n"
    "      the ring's phase noise from the ISF and the node noise at the cycle's bias points\n"
    "  noisefit FILE\n"
    "      white plus flicker fitted to a noise density's \"f s\" lines\n"
    "  pnjitter SPECTRUM --col NAME --from F1 --to F2 --f0 F0\n"
    "      rms jitter of a phase-noise spectrum (dBc/Hz) integrated from F1 to F2\n"
    "  compare FILE_A --with FILE_B --target HZ --from T0 --to T1 [...]\n"
    "      two frequency series compared point by point (measure/series_compare.h)\n"
    "  help  this text\n"
    "\n"
    "--level/--ref-level are required; --edge/--ref-edge default to rise, --hyst/--ref-hyst to 0\n"
    "(a crossing counts only after the signal has been beyond level -/+ hyst since the last).\n"
    "Every command takes --tstop T: fail unless the data reach T s (ngspice can stop early).\n"
    "Exit status: 0 ok; 1 a fault in the data (message on stderr naming the file, nothing on\n"
    "stdout); 2 a usage error.\n";

struct UsageError {
    std::string what;
};

struct Options {
    std::map<std::string, std::string> values;
    std::set<std::string> flags;

    bool has(const std::string& k) const { return values.count(k) > 0; }
    std::string str(const std::string& k) const {
        auto it = values.find(k);
        if (it == values.end()) throw UsageError{"--" + k + " is required"};
        return it->second;
    }
    double num(const std::string& k) const {
        std::string s = str(k);
        const char* b = s.c_str();
        const char* e = b + s.size();
        if (b < e && *b == '+') ++b;
        double x = 0;
        auto r = std::from_chars(b, e, x);
        if (r.ec != std::errc() || r.ptr != e || s.empty() || !std::isfinite(x))
            throw UsageError{"--" + k + " wants a number, not '" + s + "'"};
        return x;
    }
    double num_or(const std::string& k, double dflt) const { return has(k) ? num(k) : dflt; }
    int integer(const std::string& k) const {
        std::string s = str(k);
        int x = 0;
        auto r = std::from_chars(s.c_str(), s.c_str() + s.size(), x);
        if (r.ec != std::errc() || r.ptr != s.c_str() + s.size() || s.empty())
            throw UsageError{"--" + k + " wants a whole number, not '" + s + "'"};
        return x;
    }
    pasco::Edge edge(const std::string& k) const {
        if (!has(k)) return pasco::Edge::Rise;
        std::string s = str(k);
        if (s == "rise") return pasco::Edge::Rise;
        if (s == "fall") return pasco::Edge::Fall;
        throw UsageError{"--" + k + " is rise or fall, not '" + s + "'"};
    }
};

Options parse(int argc, char** argv, int first, const std::set<std::string>& valued,
              const std::set<std::string>& flagged) {
    Options o;
    for (int i = first; i < argc; ++i) {
        std::string a = argv[i];
        if (a.rfind("--", 0) != 0) throw UsageError{"unexpected argument '" + a + "'"};
        std::string k = a.substr(2);
        if (flagged.count(k)) {
            o.flags.insert(k);
            continue;
        }
        if (!valued.count(k)) throw UsageError{"unknown option '" + a + "' for this command"};
        if (i + 1 >= argc) throw UsageError{"'" + a + "' wants a value"};
        if (o.values.count(k)) throw UsageError{"'" + a + "' is given twice"};
        o.values[k] = argv[++i];
    }
    return o;
}

// A fault in the data: the message names the file.
struct DataError {
    std::string what;
};

std::vector<double> edges_of(const pasco::Waveform& w, const std::string& col, double level, pasco::Edge e,
                             double hyst) {
    return pasco::crossings(w.time, w.column(col), level, e, hyst);
}

// With --tstop, the data must reach the transient's stop time (to 1 ppm): ngspice can cut an
// analysis short and still exit 0.
void check_tstop(const pasco::Waveform& w, double tstop) {
    if (w.t_end() < tstop * (1 - 1e-6)) {
        char buf[160];
        std::snprintf(buf, sizeof buf, "the data end at %.9g s, short of --tstop %.9g s (the analysis stopped early)",
                      w.t_end(), tstop);
        throw DataError{w.path + ": " + buf};
    }
}

const char* edge_name(pasco::Edge e) { return e == pasco::Edge::Rise ? "rising" : "falling"; }

std::string clock_name(const std::string& col, pasco::Edge e, double level) {
    char buf[64];
    std::snprintf(buf, sizeof buf, "%.6g", level);
    return "column '" + col + "' (" + edge_name(e) + " edges at " + buf + " V)";
}

// Rows of numbers from PATH (lines starting with '#' and blank lines skipped), each WIDTH wide.
std::vector<std::vector<double>> numeric_rows(const std::string& path, size_t width) {
    std::ifstream in(path);
    if (!in) throw DataError{path + ": cannot open"};
    std::vector<std::vector<double>> rows;
    std::string line;
    int ln = 0;
    while (std::getline(in, line)) {
        ++ln;
        size_t b = line.find_first_not_of(" \t\r");
        if (b == std::string::npos || line[b] == '#') continue;
        std::istringstream r(line);
        std::vector<double> row;
        std::string w;
        while (r >> w) {
            double x = 0;
            if (!pasco::parse_number(w.data(), w.data() + w.size(), x) || !std::isfinite(x))
                throw DataError{path + ":" + std::to_string(ln) + ": '" + w + "' is not a number"};
            row.push_back(x);
        }
        if (row.size() != width)
            throw DataError{path + ":" + std::to_string(ln) + ": ragged row (" + std::to_string(row.size()) + " fields, " + std::to_string(width) + " wanted)"};
        rows.push_back(row);
    }
    if (rows.empty()) throw DataError{path + ": no data rows"};
    return rows;
}

void run_noise(const std::string& cmd, const std::string& file, int argc, char** argv, std::string& out) {
    char line[256];
    auto put = [&](const char* f, double x) {
        std::snprintf(line, sizeof line, f, x);
        out += line;
    };
    if (cmd == "isf") {
        Options o = parse(argc, argv, 3, {"ref", "col", "level", "hyst", "kicks", "half-width", "settle", "table", "tstop", "ref-kick"}, {});
        const std::string col = o.str("col");
        const double level = o.num("level"), hyst = o.num_or("hyst", 0.0);
        const double hw = o.num("half-width"), settle = o.num("settle");
        if (hyst < 0 || hw < 0 || !(settle > 0)) throw UsageError{"--hyst and --half-width must not be negative, --settle must be positive"};
        if (!(o.num_or("ref-kick", 0.0) < 1)) throw UsageError{"--ref-kick must be below 1 (0: no kicks in REF, -1: the opposite kicks)"};
        const std::string ref = o.str("ref"), kf = o.str("kicks");
        std::vector<double> kicks;
        for (const auto& r : numeric_rows(kf, 1)) kicks.push_back(r[0]);
        pasco::Waveform wk = pasco::read_wrdata(file, {col});
        pasco::Waveform wr = pasco::read_wrdata(ref, {col});
        const double tstop = o.num_or("tstop", -pasco::kNoLimit);
        check_tstop(wk, tstop);
        check_tstop(wr, tstop);
        const std::vector<double> ek = edges_of(wk, col, level, pasco::Edge::Rise, hyst);
        const std::vector<double> er = edges_of(wr, col, level, pasco::Edge::Rise, hyst);
        std::vector<pasco::IsfPoint> pts;
        try {
            pts = pasco::isf_from_kicks(er, ek, kicks, hw, settle, o.num_or("ref-kick", 0.0));
        } catch (const pasco::MeasureError& x) {
            throw DataError{file + " against " + ref + ": " + x.what()};
        }
        double dmax = 0, smax = 0;
        for (const auto& p : pts) { dmax = std::max(dmax, std::fabs(p.dphi)); smax = std::max(smax, p.spread); }
        size_t n = std::min(er.size(), ek.size());
        size_t i0 = 0, i1 = n - 1;
        while (i0 + 1 < n && er[i0 + 1] <= kicks.front()) ++i0;
        while (i1 > 0 && er[i1 - 1] >= kicks.back()) --i1;
        put("isf_kicks = %.0f\n", static_cast<double>(pts.size()));
        put("isf_period_ps = %.6f\n", (er[i1] - er[i0]) / static_cast<double>(i1 - i0) * 1e12);
        put("isf_dphi_max_cycles = %.6g\n", dmax);
        put("isf_spread_max_fs = %.4f\n", smax * 1e15);
        // the widest gap between the kicks' phases, round the cycle
        std::vector<double> ph;
        for (const auto& p : pts) ph.push_back(p.phase);
        std::sort(ph.begin(), ph.end());
        double gap = ph.front() + 1 - ph.back();
        for (size_t i = 1; i < ph.size(); ++i) gap = std::max(gap, ph[i] - ph[i - 1]);
        put("isf_phase_gap_max = %.6g\n", gap);
        if (o.has("table")) {
            std::string t = "# phase_cycles dphi_cycles t_kick_s spread_s  (pasco_measure isf " + file + ")\n";
            for (const auto& p : pts) {
                std::snprintf(line, sizeof line, "%.9g %.9g %.12g %.6g\n", p.phase, p.dphi, p.t_kick, p.spread);
                t += line;
            }
            std::ofstream tf(o.str("table"));
            if (!(tf << t) || !(tf.flush())) throw DataError{o.str("table") + ": cannot write"};
        }
        return;
    }
    if (cmd == "ringnoise") {
        Options o = parse(argc, argv, 3, {"noise", "qkick", "nodes", "swing"}, {});
        const double q = o.num("qkick"), swing = o.num("swing");
        const int nodes = o.integer("nodes");
        if (!(q > 0) || !(swing > 0) || nodes < 1) throw UsageError{"--qkick, --swing and --nodes must be positive"};
        std::vector<pasco::IsfPoint> isf;
        for (const auto& r : numeric_rows(file, 4)) {
            pasco::IsfPoint p;
            p.phase = r[0]; p.dphi = r[1]; p.t_kick = r[2]; p.spread = r[3];
            isf.push_back(p);
        }
        const std::string nf = o.str("noise");
        std::vector<pasco::NoisePoint> pts;
        for (const auto& r : numeric_rows(nf, 4)) {
            if (pts.empty() || pts.back().phase != r[0]) {
                for (const auto& p : pts)
                    if (p.phase == r[0]) throw DataError{nf + ": the rows of phase " + pasco::fmt_number(r[0]) + " are not together"};
                pasco::NoisePoint p;
                p.phase = r[0];
                p.c_node = r[1];
                pts.push_back(p);
            } else if (pts.back().c_node != r[1]) {
                throw DataError{nf + ": two capacitances at phase " + pasco::fmt_number(r[0])};
            }
            pts.back().f.push_back(r[2]);
            pts.back().s.push_back(r[3]);
        }
        pasco::RingNoise rn;
        try {
            rn = pasco::ring_noise(isf, q, pts, nodes, swing);
        } catch (const pasco::MeasureError& x) {
            throw DataError{file + ", " + nf + ": " + x.what()};
        }
        put("q_max_fc = %.6g\n", rn.q_max * 1e15);
        put("gamma_rms = %.6g\n", rn.gamma_rms);
        put("gamma_dc = %.6g\n", rn.gamma_dc);
        put("gamma_eff_rms = %.6g\n", rn.gamma_eff_rms);
        put("gamma_eff_dc = %.6g\n", rn.gamma_eff_dc);
        put("s_white_pa2_per_hz = %.6g\n", rn.s_white * 1e24);
        put("f_flicker_mhz = %.6g\n", rn.f_flicker * 1e-6);
        put("f_corner_mhz = %.6g\n", rn.f_corner * 1e-6);
        put("fit_rms_max = %.4g\n", rn.fit_rms_max);
        put("pn_1mhz_dbc_hz = %.4f\n", rn.l_dbc_hz(1e6));
        put("pn_10mhz_dbc_hz = %.4f\n", rn.l_dbc_hz(1e7));
        put("noise_points = %.0f\n", static_cast<double>(pts.size()));
        put("isf_points = %.0f\n", static_cast<double>(isf.size()));
        return;
    }
    if (cmd == "noisefit") {
        parse(argc, argv, 3, {}, {});
        std::vector<double> f, sd;
        for (const auto& r : numeric_rows(file, 2)) { f.push_back(r[0]); sd.push_back(r[1]); }
        pasco::WhiteFlicker w;
        try {
            w = pasco::fit_white_flicker(f, sd);
        } catch (const pasco::MeasureError& x) {
            throw DataError{file + ": " + x.what()};
        }
        put("s_white_pa2_per_hz = %.6g\n", w.s_white * 1e24);
        put("k_flicker_a2 = %.6g\n", w.k_flicker);
        put("f_flicker_mhz = %.6g\n", w.k_flicker / w.s_white * 1e-6);
        put("fit_rms = %.4g\n", w.fit_rms);
        return;
    }
    // pnjitter
    Options o = parse(argc, argv, 3, {"col", "from", "to", "f0"}, {});
    const double f1 = o.num("from"), f2 = o.num("to"), f0 = o.num("f0");
    if (!(f1 > 0) || !(f2 > f1) || !(f0 > 0)) throw UsageError{"--from, --to and --f0 must be positive, --to above --from"};
    std::vector<double> f, l;
    try {
        pasco::read_spectrum(file, o.str("col"), f, l);
        const double in = pasco::integrate_phase_noise(f, l, f1, f2);
        put("jitter_ps = %.6g\n", pasco::jitter_from_phase_noise(in, f0) * 1e12);
        put("pn_integral_dbc = %.4f\n", 10 * std::log10(in));
    } catch (const pasco::MeasureError& x) {
        throw DataError{std::string(x.what()).rfind(file, 0) == 0 ? x.what() : file + ": " + x.what()};
    }
}

// Runs one command, appending its output lines to OUT; figures reach stdout only if it returns.
void run(const std::string& cmd, const std::string& file, int argc, char** argv, std::string& out) {
    char line[256];
    auto put = [&](const char* f, double x) {
        std::snprintf(line, sizeof line, f, x);
        out += line;
    };
    const double inf = pasco::kNoLimit;
    if (cmd == "freq" || cmd == "tie" || cmd == "periods" || cmd == "first") {
        std::set<std::string> valued = {"col", "level", "edge", "hyst", "from", "to", "tstop"};
        std::set<std::string> flagged;
        if (cmd == "tie") flagged.insert("series");
        Options o = parse(argc, argv, 3, valued, flagged);
        const std::string col = o.str("col");
        const double level = o.num("level");
        const pasco::Edge e = o.edge("edge");
        const double hyst = o.num_or("hyst", 0.0);
        const double from = o.num_or("from", -inf), to = o.num_or("to", inf);
        if (hyst < 0) throw UsageError{"--hyst must not be negative"};
        const double tstop = o.num_or("tstop", -inf);
        pasco::Waveform w = pasco::read_wrdata(file, {col});
        check_tstop(w, tstop);
        const std::string what = clock_name(col, e, level);
        try {
            std::vector<double> all = edges_of(w, col, level, e, hyst);
            if (cmd == "first") {
                if (!(from <= to)) throw UsageError{"--from must not be after --to"};
                std::vector<double> in = pasco::in_window(all, from, to);
                if (in.empty())
                    throw pasco::MeasureError(what + ": no edge in the window " + std::to_string(std::max(from, w.t_begin())) +
                                              " to " + std::to_string(std::min(to, w.t_end())) + " s");
                put("first_edge_s = %.12g\n", in.front());
                put("edges = %.0f\n", static_cast<double>(in.size()));
                return;
            }
            std::vector<double> ed =
                pasco::window_edges(all, from, to, w.t_begin(), w.t_end(), cmd == "tie" ? 3 : 2, what);
            if (cmd == "freq") {
                put("freq_hz = %.12g\n", pasco::mean_frequency(ed));
                put("edges = %.0f\n", static_cast<double>(ed.size()));
                put("first_edge_s = %.12g\n", ed.front());
                put("last_edge_s = %.12g\n", ed.back());
            } else if (cmd == "tie") {
                pasco::Tie t = pasco::time_interval_error(ed);
                if (o.flags.count("series")) {
                    for (std::size_t k = 0; k < ed.size(); ++k) {
                        std::snprintf(line, sizeof line, "%.12e %.6f\n", ed[k], t.tie[k] * 1e12);
                        out += line;
                    }
                } else {
                    put("tie_pp_ps = %.6f\n", t.pp * 1e12);
                    put("tie_rms_ps = %.6f\n", t.rms * 1e12);
                    put("freq_hz = %.12g\n", 1.0 / t.period);
                    put("edges = %.0f\n", static_cast<double>(ed.size()));
                }
            } else {
                for (double p : pasco::periods(ed)) put("%.12e\n", p);
            }
        } catch (const pasco::MeasureError& x) {
            throw DataError{file + ": " + x.what()};
        }
        return;
    }
    if (cmd == "lock" || cmd == "refavg") {
        std::set<std::string> valued = {"vco", "ref", "level", "ref-level", "edge", "ref-edge", "hyst", "ref-hyst", "tstop"};
        if (cmd == "lock") {
            valued.insert("cycles");
            valued.insert("ratio");
            valued.insert("end-at");
        } else {
            valued.insert("from");
            valued.insert("to");
        }
        Options o = parse(argc, argv, 3, valued, {});
        const std::string vco = o.str("vco"), ref = o.str("ref");
        const double level = o.num("level"), ref_level = o.num("ref-level");
        const pasco::Edge e = o.edge("edge"), re = o.edge("ref-edge");
        const double hyst = o.num_or("hyst", 0.0), ref_hyst = o.num_or("ref-hyst", 0.0);
        if (hyst < 0 || ref_hyst < 0) throw UsageError{"--hyst and --ref-hyst must not be negative"};
        int cycles = 0;
        double ratio = 0, from = -inf, to = inf, end_at = inf;
        if (cmd == "lock") {
            cycles = o.integer("cycles");
            ratio = o.num("ratio");
            if (cycles < 1) throw UsageError{"--cycles must be 1 or more"};
            if (!(ratio > 0)) throw UsageError{"--ratio must be positive"};
            end_at = o.num_or("end-at", inf);
        } else {
            from = o.num_or("from", -inf);
            to = o.num_or("to", inf);
            if (!(from <= to)) throw UsageError{"--from must not be after --to"};
        }
        if (vco == ref) throw UsageError{"--vco and --ref name the same column"};
        const double tstop = o.num_or("tstop", -inf);
        pasco::Waveform w = pasco::read_wrdata(file, {vco, ref});
        check_tstop(w, tstop);
        try {
            std::vector<double> ve = edges_of(w, vco, level, e, hyst);
            std::vector<double> rfe = edges_of(w, ref, ref_level, re, ref_hyst);
            if (ve.size() < 2) throw pasco::MeasureError(clock_name(vco, e, level) + ": " + std::to_string(ve.size()) + " edge(s)");
            if (rfe.size() < 2) throw pasco::MeasureError(clock_name(ref, re, ref_level) + ": " + std::to_string(rfe.size()) + " edge(s)");
            if (cmd == "lock") {
                pasco::Lock l = pasco::lock_error(ve, rfe, cycles, ratio, w.t_end(), end_at);
                put("vco_hz = %.12g\n", l.vco_hz);
                put("ref_hz = %.12g\n", l.ref_hz);
                put("freq_error_ppm = %.6f\n", l.ppm);
                put("freq_error_abs_ppm = %.6f\n", std::fabs(l.ppm));
                put("window_from_s = %.12g\n", l.from);
                put("window_to_s = %.12g\n", l.to);
                put("cycles = %.0f\n", static_cast<double>(l.cycles));
            } else {
                pasco::check_running(ve, w.t_end(), "VCO " + clock_name(vco, e, level));
                pasco::check_running(rfe, w.t_end(), "reference " + clock_name(ref, re, ref_level));
                std::vector<pasco::RefPeriod> ps = pasco::ref_averaged_frequency(ve, rfe);
                std::size_t n = 0;
                for (const pasco::RefPeriod& p : ps) {
                    if (p.t_start < from || p.t_end > to) continue;
                    std::snprintf(line, sizeof line, "%.12e %.12e\n", p.t_mid(), p.freq);
                    out += line;
                    ++n;
                }
                if (n == 0) throw pasco::MeasureError("no reference period lies within the window and the VCO's edges");
            }
        } catch (const pasco::MeasureError& x) {
            throw DataError{file + ": " + x.what()};
        }
        return;
    }
    if (cmd == "spacing") {
        std::set<std::string> valued = {"col", "level", "ref", "ref-level", "hyst", "ref-hyst", "from", "to",
                                        "min-per-phase", "tstop"};
        Options o = parse(argc, argv, 3, valued, {"by-ref", "held"});
        const bool by_ref = o.flags.count("by-ref") > 0;
        const pasco::SpacingFit fit =
            o.flags.count("held") > 0 ? pasco::SpacingFit::HeldOnly : pasco::SpacingFit::AllEdges;
        const std::string col = o.str("col"), ref = o.str("ref");
        const double level = o.num("level"), ref_level = o.num("ref-level");
        const double hyst = o.num_or("hyst", 0.0), ref_hyst = o.num_or("ref-hyst", 0.0);
        if (hyst < 0 || ref_hyst < 0) throw UsageError{"--hyst and --ref-hyst must not be negative"};
        const double from = o.num_or("from", -inf), to = o.num_or("to", inf);
        if (!(from <= to)) throw UsageError{"--from must not be after --to"};
        const int mpp = o.has("min-per-phase") ? o.integer("min-per-phase") : 2;
        if (mpp < 2) throw UsageError{"--min-per-phase must be 2 or more"};
        if (col == ref) throw UsageError{"--col and --ref name the same column"};
        const double tstop = o.num_or("tstop", -inf);
        pasco::Waveform w = pasco::read_wrdata(file, {col, ref});
        check_tstop(w, tstop);
        try {
            const pasco::Edge e = pasco::Edge::Rise;
            std::vector<double> ck = pasco::window_edges(edges_of(w, col, level, e, hyst), from, to, w.t_begin(),
                                                         w.t_end(), 8 * static_cast<std::size_t>(mpp),
                                                         clock_name(col, e, level));
            const std::vector<double> rf_all = edges_of(w, ref, ref_level, e, ref_hyst);
            std::vector<double> rf = pasco::window_edges(rf_all, from, to, w.t_begin(), w.t_end(), 2,
                                                         clock_name(ref, e, ref_level));
            const double tref = 1.0 / pasco::mean_frequency(rf);
            pasco::Spacing sp;
            if (by_ref) {
                // REF's edges over the window widened on each side, so that REF's edges just
                // before the first edge and just after the last are among them.
                const double lo = std::max(from, w.t_begin()), hi = std::min(to, w.t_end());
                sp = pasco::phase_spacing_ref(ck, pasco::in_window(rf_all, lo - 1.5 * tref, hi + 1.5 * tref),
                                              static_cast<std::size_t>(mpp), fit);
            } else {
                sp = pasco::phase_spacing(ck, tref, static_cast<std::size_t>(mpp), fit);
            }
            put("spacing_sys_rms_ps = %.4f\n", sp.step_rms * 1e12);
            put("spacing_step_max_ps = %.4f\n", sp.step_max * 1e12);
            put("spacing_offset_rms_ps = %.4f\n", sp.offset_rms * 1e12);
            for (int j = 0; j < 8; ++j) {
                std::snprintf(line, sizeof line, "step_err_ps_%d = %.4f\n", j, sp.step_err[j] * 1e12);
                out += line;
            }
            put("tvco_ps = %.6f\n", sp.period * 1e12);
            put("edges = %.0f\n", static_cast<double>(ck.size()));
            put("steps = %.0f\n", static_cast<double>(sp.steps));
            std::size_t mn = sp.count[0];
            for (int j = 1; j < 8; ++j) mn = std::min(mn, sp.count[j]);
            put("min_edges_per_phase = %.0f\n", static_cast<double>(mn));
            put("resid_rms_ps = %.4f\n", sp.resid_rms * 1e12);
            put("resid_max_ps = %.4f\n", sp.resid_max * 1e12);
            put("step_edge_shift_mean_ps = %.4f\n", sp.step_edge_shift_mean * 1e12);
            put("step_edge_shift_max_ps = %.4f\n", sp.step_edge_shift_max * 1e12);
            put("step_edges = %.0f\n", static_cast<double>(sp.step_edges));
            put("held_gap_dev_max_eighths = %.5f\n", sp.held_gap_dev_max);
        } catch (const pasco::MeasureError& x) {
            throw DataError{file + ": " + x.what()};
        }
        return;
    }
    if (cmd == "handover") {
        std::set<std::string> valued = {"level", "shift", "prefix", "hyst", "from", "to", "tstop"};
        Options o = parse(argc, argv, 3, valued, {});
        const double level = o.num("level");
        const int shift = o.has("shift") ? o.integer("shift") : 2;
        if (shift < 0 || shift > 7) throw UsageError{"--shift must be 0..7"};
        const std::string p = o.has("prefix") ? o.str("prefix") : "xpmux.";
        const double hyst = o.num_or("hyst", 0.1 * std::fabs(level));
        if (hyst < 0) throw UsageError{"--hyst must not be negative"};
        const double from = o.num_or("from", -inf), to = o.num_or("to", inf);
        if (!(from <= to)) throw UsageError{"--from must not be after --to"};
        const double tstop = o.num_or("tstop", -inf);
        auto col = [&](const std::string& n) { return "v(" + p + n + ")"; };
        std::vector<std::string> cols = {"v(ck)"};
        for (int i = 0; i < 8; ++i) cols.push_back(col("en" + std::to_string(i)));
        for (int i = 0; i < 8; ++i) cols.push_back(col("e" + std::to_string(i) + "_x"));
        for (int i = 0; i < 8; ++i) cols.push_back(col("r" + std::to_string(i)));
        for (int k = 0; k < 3; ++k) cols.push_back(col("g" + std::to_string(k)));
        pasco::Waveform w = pasco::read_wrdata(file, cols);
        check_tstop(w, tstop);
        try {
            pasco::PmuxWaves pw;
            pw.ck = &w.column("v(ck)");
            for (int i = 0; i < 8; ++i) {
                pw.en[i] = &w.column(col("en" + std::to_string(i)));
                pw.ex[i] = &w.column(col("e" + std::to_string(i) + "_x"));
                pw.r[i] = &w.column(col("r" + std::to_string(i)));
            }
            for (int k = 0; k < 3; ++k) pw.g[k] = &w.column(col("g" + std::to_string(k)));
            pasco::Handover h = pasco::handover_timing(w.time, pw, level, shift, hyst, from, to);
            const pasco::HandoverStep& s = h.steps[h.worst];
            put("handover_steps = %.0f\n", static_cast<double>(h.steps.size()));
            put("handover_bursts = %.0f\n", static_cast<double>(h.bursts));
            put("handover_margin_ps = %.4f\n", h.margin * 1e12);
            put("handover_margin_clear_ps = %.4f\n", h.margin_clear * 1e12);
            put("handover_margin_set_ps = %.4f\n", h.margin_set * 1e12);
            put("handover_worst_t_ns = %.6f\n", s.t * 1e9);
            put("handover_worst_old = %.0f\n", static_cast<double>(s.old_pos));
            put("handover_worst_new = %.0f\n", static_cast<double>(s.new_pos));
            put("handover_worst_flop = %.0f\n", static_cast<double>(h.worst_flop()));
            put("handover_overlap_ps = %.4f\n", h.overlap_max * 1e12);
            put("handover_overlap_total_ps = %.4f\n", h.overlap_total * 1e12);
            put("handover_none_ps = %.4f\n", h.none_max * 1e12);
        } catch (const pasco::MeasureError& x) {
            throw DataError{file + ": " + x.what()};
        }
        return;
    }
    if (cmd == "isf" || cmd == "ringnoise" || cmd == "pnjitter" || cmd == "noisefit") {
        run_noise(cmd, file, argc, argv, out);
        return;
    }
    throw UsageError{"unknown command '" + cmd + "'"};
}

}  // namespace

int main(int argc, char** argv) {
    if (argc >= 2 && (std::strcmp(argv[1], "help") == 0 || std::strcmp(argv[1], "--help") == 0 ||
                      std::strcmp(argv[1], "-h") == 0)) {
        std::fputs(kHelp, stdout);
        return 0;
    }
    if (argc >= 2 && std::strcmp(argv[1], "compare") == 0) return pasco::series_compare_main(argc, argv);
    if (argc < 3) {
        std::fprintf(stderr, "pasco_measure: a command and a file are needed\n%s", kHelp);
        return 2;
    }
    const std::string cmd = argv[1], file = argv[2];
    for (int i = 2; i < argc; ++i)
        if (std::strcmp(argv[i], "--help") == 0 || std::strcmp(argv[i], "-h") == 0) {
            std::fputs(kHelp, stdout);
            return 0;
        }
    std::string out;
    try {
        run(cmd, file, argc, argv, out);
    } catch (const UsageError& u) {
        std::fprintf(stderr, "pasco_measure %s: %s (see pasco_measure --help)\n", cmd.c_str(), u.what.c_str());
        return 2;
    } catch (const DataError& d) {
        std::fprintf(stderr, "pasco_measure %s: %s\n", cmd.c_str(), d.what.c_str());
        return 1;
    } catch (const pasco::MeasureError& x) {  // from the reader: the message has the path
        std::fprintf(stderr, "pasco_measure %s: %s\n", cmd.c_str(), x.what());
        return 1;
    } catch (const std::exception& x) {
        std::fprintf(stderr, "pasco_measure %s: %s: %s\n", cmd.c_str(), file.c_str(), x.what());
        return 1;
    }
    if (std::fputs(out.c_str(), stdout) < 0 || std::fflush(stdout) != 0) {
        std::fprintf(stderr, "pasco_measure %s: %s: cannot write the output\n", cmd.c_str(), file.c_str());
        return 1;
    }
    return 0;
}
