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
//           [--from T0] [--to T1] [--min-per-phase N]
//       Systematic spacing error of the eight phases at a phase mux's output: NAME's rising
//       edges in [T0, T1] while the mux walks the phases (each a whole 8 or 9 eighths of the
//       ring's period after the one before; the ring's period guessed from REF's mean
//       frequency over the same window), fitted with one intercept a phase and one slope
//       (pasco::phase_spacing). Every phase needs N edges (default 2).
//         spacing_sys_rms_ps = X    rms of the eight step errors against Tvco/8
//         spacing_step_max_ps = X   the largest |step error|
//         spacing_offset_rms_ps = X rms of the eight phase offsets
//         step_err_ps_J = X         J = 0..7, the step from phase J to J+1 (phase 0 the first edge's)
//         tvco_ps = X               the fitted period
//         edges = N, steps = N      edges fitted; gaps of 9 eighths among them
//         min_edges_per_phase = N
//         resid_rms_ps = X, resid_max_ps = X   of the fit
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
#include "series_compare.h"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <cstring>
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
    "          [--from T0] [--to T1] [--min-per-phase N]\n"
    "      systematic eight-phase spacing at a mux output whose edges walk the phases (gaps of\n"
    "      8 or 9 eighths of REF's mean period); prints spacing_sys_rms_ps, spacing_step_max_ps,\n"
    "      spacing_offset_rms_ps, step_err_ps_0..7, tvco_ps, edges, steps, min_edges_per_phase,\n"
    "      resid_rms_ps, resid_max_ps\n"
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
        Options o = parse(argc, argv, 3, valued, {});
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
            std::vector<double> rf = pasco::window_edges(edges_of(w, ref, ref_level, e, ref_hyst), from, to,
                                                         w.t_begin(), w.t_end(), 2, clock_name(ref, e, ref_level));
            pasco::Spacing sp = pasco::phase_spacing(ck, 1.0 / pasco::mean_frequency(rf), static_cast<std::size_t>(mpp));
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
        } catch (const pasco::MeasureError& x) {
            throw DataError{file + ": " + x.what()};
        }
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
