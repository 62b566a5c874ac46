// Pasco measurement library: see pasco_measure.h.
#include "pasco_measure.h"

#include <algorithm>
#include <cerrno>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <memory>
#include <sstream>

namespace pasco {

namespace {

std::string fmt(double x) {
    char buf[64];
    std::snprintf(buf, sizeof buf, "%.9g", x);
    return buf;
}

std::string lower(std::string s) {
    for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

bool is_blank(char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v'; }

// Splits [b, e) at blanks into TOKENS (pointer pairs); returns the count.
struct Token {
    const char* b;
    const char* e;
};
void split(const char* b, const char* e, std::vector<Token>& tokens) {
    tokens.clear();
    const char* p = b;
    while (p < e) {
        while (p < e && is_blank(*p)) ++p;
        if (p >= e) break;
        const char* s = p;
        while (p < e && !is_blank(*p)) ++p;
        tokens.push_back({s, p});
    }
}

bool parse_number(const Token& tk, double& out) { return pasco::parse_number(tk.b, tk.e, out); }

std::string show(const Token& tk) {
    std::string s(tk.b, tk.e);
    if (s.size() > 40) s = s.substr(0, 40) + "...";
    return s;
}

class Reader {
public:
    Reader(const std::string& path, const std::vector<std::string>& wanted, Waveform& w)
        : path_(path), wanted_(wanted), w_(w) {}

    void line(const char* b, const char* e) {
        ++lineno_;
        split(b, e, tok_);
        if (tok_.empty()) return;  // blank lines carry nothing
        if (!have_header_) {
            header();
            return;
        }
        if (tok_.size() != w_.names.size())
            fail("line " + std::to_string(lineno_) + ": ragged row, " + std::to_string(tok_.size()) +
                 " fields where the header names " + std::to_string(w_.names.size()));
        for (std::size_t i = 0; i < tok_.size(); ++i) {
            double x;
            if (!parse_number(tok_[i], x)) {
                std::string what = "line " + std::to_string(lineno_) + ", column '" + w_.names[i] +
                                   "': '" + show(tok_[i]) + "' is not a number";
                if (i == 0 && tok_[i].b < tok_[i].e && !std::isdigit(static_cast<unsigned char>(*tok_[i].b)) &&
                    *tok_[i].b != '-' && *tok_[i].b != '.')
                    what += " (a second header? appendwrite adds one per wrdata)";
                fail(what);
            }
            if (!std::isfinite(x))
                fail("line " + std::to_string(lineno_) + ", column '" + w_.names[i] + "': '" + show(tok_[i]) +
                     "' is not a finite number");
            if (i == 0) {
                if (w_.rows > 0 && x < last_t_)
                    fail("line " + std::to_string(lineno_) + ": time goes back, " + fmt(x) + " s after " +
                         fmt(last_t_) + " s");
                last_t_ = x;
                w_.time.push_back(x);
            }
            int slot = slot_of_[i];
            if (slot >= 0) w_.data[static_cast<std::size_t>(slot)].push_back(x);
        }
        ++w_.rows;
    }

    void finish() {
        if (lineno_ == 0 || !have_header_) fail("empty file (no header, no data)");
        if (w_.rows == 0) fail("no data rows after the header");
        if (w_.rows < 2) fail("only one data row; a waveform needs two or more");
    }

    [[noreturn]] void fail(const std::string& what) const { throw MeasureError(path_ + ": " + what); }

private:
    void header() {
        double dummy;
        if (parse_number(tok_[0], dummy))
            fail("missing header: line " + std::to_string(lineno_) +
                 " is numbers (set wr_vecnames before wrdata)");
        for (const Token& tk : tok_) w_.names.emplace_back(tk.b, tk.e);
        if (w_.names[0] != "time")
            fail("the first column is '" + w_.names[0] + "', not 'time' (a transient written with set wr_singlescale is expected)");
        for (std::size_t i = 1; i < w_.names.size(); ++i)
            if (w_.names[i] == "time")
                fail("column 'time' appears more than once: wrdata was run without set wr_singlescale");
        slot_of_.assign(w_.names.size(), -1);
        w_.loaded.clear();
        w_.data.clear();
        for (const std::string& want : wanted_) {
            std::size_t col = find(want);
            w_.loaded.push_back(want);
            w_.data.emplace_back();
            if (slot_of_[col] >= 0)
                fail("column '" + want + "' is asked for twice");
            slot_of_[col] = static_cast<int>(w_.data.size() - 1);
        }
        have_header_ = true;
    }

    std::size_t find(const std::string& want) const {
        std::vector<std::size_t> hits;
        for (std::size_t i = 0; i < w_.names.size(); ++i)
            if (w_.names[i] == want) hits.push_back(i);
        if (hits.empty())
            for (std::size_t i = 0; i < w_.names.size(); ++i)
                if (lower(w_.names[i]) == lower(want)) hits.push_back(i);
        if (hits.size() > 1) fail("column '" + want + "' matches " + std::to_string(hits.size()) + " columns");
        if (hits.empty()) {
            std::string all;
            for (const std::string& n : w_.names) all += (all.empty() ? "" : ", ") + n;
            fail("no column '" + want + "' (the header has: " + all + ")");
        }
        return hits[0];
    }

    std::string path_;
    const std::vector<std::string>& wanted_;
    Waveform& w_;
    std::vector<Token> tok_;
    std::vector<int> slot_of_;
    bool have_header_ = false;
    std::size_t lineno_ = 0;
    double last_t_ = 0;
};

}  // namespace

bool parse_number(const char* b, const char* e, double& out) {
    if (b < e && *b == '+') ++b;  // from_chars takes no leading '+'
    auto r = std::from_chars(b, e, out);
    return r.ec == std::errc() && r.ptr == e && b < e;
}

std::string fmt_number(double x) { return fmt(x); }

const std::vector<double>& Waveform::column(const std::string& name) const {
    for (std::size_t i = 0; i < loaded.size(); ++i)
        if (loaded[i] == name) return data[i];
    if (name == "time") return time;
    throw MeasureError(path + ": column '" + name + "' was not read");
}

Waveform read_wrdata(const std::string& path, const std::vector<std::string>& columns) {
    Waveform w;
    w.path = path;
    std::unique_ptr<std::FILE, int (*)(std::FILE*)> f(std::fopen(path.c_str(), "rb"), &std::fclose);
    if (!f) throw MeasureError(path + ": cannot open: " + std::strerror(errno));
    Reader rd(path, columns, w);
    constexpr std::size_t kBlock = 1 << 22;
    std::vector<char> buf(kBlock);
    std::size_t have = 0;  // bytes of an unfinished line kept at the front of buf
    for (;;) {
        if (have == buf.size()) buf.resize(buf.size() * 2);  // a very long line
        std::size_t got = std::fread(buf.data() + have, 1, buf.size() - have, f.get());
        if (got == 0) {
            if (std::ferror(f.get())) rd.fail(std::string("read error: ") + std::strerror(errno));
            break;
        }
        const char* b = buf.data();
        const char* end = buf.data() + have + got;
        const char* p = b;
        for (;;) {
            const char* nl = static_cast<const char*>(std::memchr(p, '\n', static_cast<std::size_t>(end - p)));
            if (!nl) break;
            rd.line(p, nl);
            p = nl + 1;
        }
        have = static_cast<std::size_t>(end - p);
        std::memmove(buf.data(), p, have);
    }
    if (have > 0) rd.line(buf.data(), buf.data() + have);  // last line without a newline
    rd.finish();
    return w;
}

std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v, double level,
                              Edge edge, double hyst) {
    if (t.size() != v.size()) throw MeasureError("crossings: time and value lengths differ");
    if (!(hyst >= 0) || !std::isfinite(level)) throw MeasureError("crossings: bad level or hysteresis");
    const double s = edge == Edge::Rise ? 1.0 : -1.0;  // a falling crossing of v is a rising one of -v
    std::vector<double> out;
    bool armed = false;
    const std::size_t n = t.size();
    for (std::size_t i = 0; i + 1 < n; ++i) {
        const double u0 = s * (v[i] - level);
        if (u0 < -hyst) armed = true;
        if (!armed || !(u0 < 0)) continue;
        const double u1 = s * (v[i + 1] - level);
        if (u1 >= 0) {
            const double frac = -u0 / (u1 - u0);  // u1 > u0 here, so no division by zero
            out.push_back(t[i] + frac * (t[i + 1] - t[i]));
            armed = false;
        }
    }
    return out;
}

std::vector<double> in_window(const std::vector<double>& edges, double from, double to) {
    std::vector<double> out;
    for (double e : edges)
        if (e >= from && e <= to) out.push_back(e);
    return out;
}

std::vector<double> window_edges(const std::vector<double>& edges, double from, double to, double t_begin,
                                 double t_end, std::size_t min_edges, const std::string& what) {
    if (!(from <= to)) throw MeasureError("the window's start " + fmt(from) + " s is after its end " + fmt(to) + " s");
    if (from > t_end || to < t_begin)
        throw MeasureError("the window " + fmt(from) + " to " + fmt(to) + " s lies outside the data (" +
                           fmt(t_begin) + " to " + fmt(t_end) + " s)");
    std::vector<double> w = in_window(edges, from, to);
    if (w.size() < std::max<std::size_t>(min_edges, 2))
        throw MeasureError(what + ": " + std::to_string(w.size()) + " edge(s) in the window " + fmt(std::max(from, t_begin)) +
                           " to " + fmt(std::min(to, t_end)) + " s, " + std::to_string(std::max<std::size_t>(min_edges, 2)) +
                           " or more needed");
    const double mean_period = (w.back() - w.front()) / static_cast<double>(w.size() - 1);
    const double end = std::min(to, t_end);
    if (end - w.back() > 2 * mean_period)
        throw MeasureError(what + ": the last edge in the window is at " + fmt(w.back()) + " s, " +
                           fmt((end - w.back()) / mean_period) + " mean periods before the window's end at " +
                           fmt(end) + " s (the clock stopped)");
    if (from > t_begin && w.front() - from > 2 * mean_period)
        throw MeasureError(what + ": the first edge in the window is at " + fmt(w.front()) + " s, " +
                           fmt((w.front() - from) / mean_period) + " mean periods after the window's start at " +
                           fmt(from) + " s (the clock started late or paused)");
    return w;
}

double mean_frequency(const std::vector<double>& edges) {
    if (edges.size() < 2)
        throw MeasureError("mean frequency needs two edges or more, there are " + std::to_string(edges.size()));
    const double span = edges.back() - edges.front();
    if (!(span > 0)) throw MeasureError("the edges span no time");
    return static_cast<double>(edges.size() - 1) / span;
}

std::vector<double> periods(const std::vector<double>& edges) {
    if (edges.size() < 2)
        throw MeasureError("periods need two edges or more, there are " + std::to_string(edges.size()));
    std::vector<double> p(edges.size() - 1);
    for (std::size_t i = 0; i + 1 < edges.size(); ++i) p[i] = edges[i + 1] - edges[i];
    return p;
}

double peak_to_peak(const std::vector<double>& x) {
    if (x.empty()) throw MeasureError("peak-to-peak of no values");
    auto mm = std::minmax_element(x.begin(), x.end());
    return *mm.second - *mm.first;
}

Tie time_interval_error(const std::vector<double>& edges) {
    const std::size_t n = edges.size();
    if (n < 3) throw MeasureError("TIE needs three edges or more, there are " + std::to_string(n));
    // Centre both axes (and take times from the first edge) so that the sums keep their digits.
    const double t0 = edges.front();
    const double kbar = 0.5 * static_cast<double>(n - 1);
    double tsum = 0;
    for (double e : edges) tsum += e - t0;
    const double tbar = tsum / static_cast<double>(n);
    double skk = 0, skt = 0;
    for (std::size_t k = 0; k < n; ++k) {
        const double dk = static_cast<double>(k) - kbar;
        skk += dk * dk;
        skt += dk * (edges[k] - t0 - tbar);
    }
    Tie r;
    r.period = skt / skk;
    r.offset = t0 + tbar - r.period * kbar;
    r.tie.resize(n);
    double ss = 0;
    for (std::size_t k = 0; k < n; ++k) {
        const double dk = static_cast<double>(k) - kbar;
        r.tie[k] = (edges[k] - t0 - tbar) - r.period * dk;
        ss += r.tie[k] * r.tie[k];
    }
    if (!(r.period > 0)) throw MeasureError("the edges span no time");
    r.pp = peak_to_peak(r.tie);
    r.rms = std::sqrt(ss / static_cast<double>(n));
    return r;
}

double phase_at(const std::vector<double>& edges, double t) {
    if (edges.size() < 2) throw MeasureError("phase needs two edges or more");
    if (t < edges.front() || t > edges.back())
        throw MeasureError("phase asked at " + fmt(t) + " s, outside the edges (" + fmt(edges.front()) + " to " +
                           fmt(edges.back()) + " s)");
    auto it = std::upper_bound(edges.begin(), edges.end(), t);  // first edge after t
    const std::size_t j = static_cast<std::size_t>(it - edges.begin()) - 1;  // last edge <= t
    if (j + 1 >= edges.size()) return static_cast<double>(j);
    const double dt = edges[j + 1] - edges[j];
    return static_cast<double>(j) + (dt > 0 ? (t - edges[j]) / dt : 0.0);
}

void check_running(const std::vector<double>& edges, double t_end, const std::string& what) {
    if (edges.size() < 2)
        throw MeasureError(what + ": " + std::to_string(edges.size()) + " edge(s), too few for a clock");
    const double mean_period = (edges.back() - edges.front()) / static_cast<double>(edges.size() - 1);
    if (t_end - edges.back() > 2 * mean_period)
        throw MeasureError(what + ": the last edge is at " + fmt(edges.back()) + " s, " +
                           fmt((t_end - edges.back()) / mean_period) + " mean periods before the end of the data at " +
                           fmt(t_end) + " s (the clock stopped)");
}

std::vector<RefPeriod> ref_averaged_frequency(const std::vector<double>& vco_edges,
                                              const std::vector<double>& ref_edges) {
    if (vco_edges.size() < 2) throw MeasureError("the VCO has fewer than two edges");
    if (ref_edges.size() < 2) throw MeasureError("the reference has fewer than two edges");
    std::vector<RefPeriod> out;
    for (std::size_t k = 0; k + 1 < ref_edges.size(); ++k) {
        const double a = ref_edges[k], b = ref_edges[k + 1];
        if (a < vco_edges.front() || b > vco_edges.back()) continue;
        RefPeriod p;
        p.t_start = a;
        p.t_end = b;
        p.freq = (phase_at(vco_edges, b) - phase_at(vco_edges, a)) / (b - a);
        out.push_back(p);
    }
    if (out.empty()) throw MeasureError("no reference period lies within the VCO's edges");
    return out;
}

Lock lock_error(const std::vector<double>& vco_edges, const std::vector<double>& ref_edges, int cycles,
                double ratio, double t_end, double end_at) {
    if (cycles < 1) throw MeasureError("cycles must be 1 or more");
    if (!(ratio > 0) || !std::isfinite(ratio)) throw MeasureError("the ratio must be a positive number");
    check_running(ref_edges, t_end, "reference");
    check_running(vco_edges, t_end, "VCO");
    // The last reference edge that a VCO edge follows (the data may end between a reference
    // edge and the VCO's next one).
    std::size_t last = ref_edges.size() - 1;
    while (ref_edges[last] > vco_edges.back()) {
        if (last == 0) throw MeasureError("no reference edge lies within the VCO's edges");
        --last;
    }
    // A window asked to end earlier ends at the last reference edge at or before end_at.
    while (ref_edges[last] > end_at) {
        if (last == 0) throw MeasureError("no reference edge lies at or before " + fmt(end_at) + " s");
        --last;
    }
    const std::size_t need = static_cast<std::size_t>(cycles);
    if (last < need)
        throw MeasureError("the window needs " + std::to_string(need + 1) + " reference edges, there are " +
                           std::to_string(last + 1) + " up to the VCO's last edge");
    Lock r;
    r.cycles = cycles;
    r.from = ref_edges[last - need];
    r.to = ref_edges[last];
    if (r.from < vco_edges.front())
        throw MeasureError("the window starts at " + fmt(r.from) + " s, before the VCO's first edge at " +
                           fmt(vco_edges.front()) + " s: too few VCO edges for " + std::to_string(cycles) +
                           " reference cycles");
    const double span = r.to - r.from;
    if (!(span > 0)) throw MeasureError("the window spans no time");
    r.ref_hz = static_cast<double>(cycles) / span;
    r.vco_hz = (phase_at(vco_edges, r.to) - phase_at(vco_edges, r.from)) / span;
    r.ppm = (r.vco_hz / (ratio * r.ref_hz) - 1.0) * 1e6;
    return r;
}

}  // namespace pasco

namespace pasco {

namespace {

// The whole number of eighths (8 or 9) that GAP (in eighths of OF_WHAT) before edge K (at T)
// is; anything else throws. Every edge's rule (AllEdges): within 0.4 of 8 or 9. The held rule
// (HELD_ONLY): held (8) if more than 7.75 and less than 8.25, a step (9) from 8.25 to 9.75,
// both included (see the header).
long spacing_gap(double gap, std::size_t k, double t, const char* of_what, bool held_only) {
    if (held_only) {
        if (gap > 8 - kSpacingHeldTol && gap < 8 + kSpacingHeldTol) return 8;
        if (gap >= 8 + kSpacingHeldTol && gap <= 10 - kSpacingHeldTol) return 9;
        char buf[400];
        std::snprintf(buf, sizeof buf,
                      "phase spacing: the gap before edge %zu (t = %.6g s) is %.3f eighths of %s, not 8 or 9 "
                      "by the held-only rule (held: more than %.2f and less than %.2f; a step: %.2f to %.2f "
                      "inclusive): a glitch, a missed edge, a backward step, a step error beyond %.2f of an "
                      "eighth, or a wrong period",
                      k, t, gap, of_what, 8 - kSpacingHeldTol, 8 + kSpacingHeldTol, 8 + kSpacingHeldTol,
                      10 - kSpacingHeldTol, 1 - kSpacingHeldTol);
        throw MeasureError(buf);
    }
    const long n = std::lround(gap);
    if ((n != 8 && n != 9) || std::fabs(gap - static_cast<double>(n)) > 0.4) {
        char buf[240];
        std::snprintf(buf, sizeof buf,
                      "phase spacing: the gap before edge %zu (t = %.6g s) is %.3f eighths of %s, "
                      "not 8 or 9 (a glitch, a missed edge, a backward step or a wrong period)",
                      k, t, gap, of_what);
        throw MeasureError(buf);
    }
    return n;
}

// Notes GAP (eighths), counted as N, in held_gap_dev_max: the held gap farthest from 8, signed.
void spacing_held_dev(Spacing& s, long n, double gap) {
    if (n != 8) return;
    const double dev = gap - 8;
    if (std::fabs(dev) > std::fabs(s.held_gap_dev_max)) s.held_gap_dev_max = dev;
}

// The step errors and their figures from the offsets.
void spacing_steps(Spacing& s) {
    double d2 = 0, o2 = 0;
    for (int j = 0; j < 8; ++j) {
        s.step_err[j] = s.offset[(j + 1) % 8] - s.offset[j];
        d2 += s.step_err[j] * s.step_err[j];
        o2 += s.offset[j] * s.offset[j];
        s.step_max = std::max(s.step_max, std::fabs(s.step_err[j]));
    }
    s.step_rms = std::sqrt(d2 / 8);
    s.offset_rms = std::sqrt(o2 / 8);
}

void spacing_too_few(std::size_t n, std::size_t min_per_phase) {
    if (n < 8 * min_per_phase)
        throw MeasureError("phase spacing: " + std::to_string(n) + " edges, fewer than " +
                           std::to_string(8 * min_per_phase) + " (eight phases, " + std::to_string(min_per_phase) +
                           " a phase)");
}

void spacing_phase_count(const Spacing& s, std::size_t min_per_phase, bool held_only) {
    for (int j = 0; j < 8; ++j)
        if (s.count[j] < min_per_phase) {
            if (held_only)
                throw MeasureError("phase spacing: phase " + std::to_string(j) + " (counted from the first edge's) has " +
                                   std::to_string(s.count[j]) + " held edge(s) (edges that end a gap of 8 eighths), "
                                   "fewer than " + std::to_string(min_per_phase) +
                                   ": the mux does not hold every phase (one visited only within a burst of "
                                   "steps has none)");
            throw MeasureError("phase spacing: phase " + std::to_string(j) + " (counted from the first edge's) has " +
                               std::to_string(s.count[j]) + " edge(s), fewer than " + std::to_string(min_per_phase) +
                               ": the walk does not cover the eight phases");
        }
}

// Whether edge K goes into the fit: every edge, or (held only) those that end a gap of 8.
bool spacing_fitted(const std::vector<long>& gap, std::size_t k, bool held_only) {
    return !held_only || (k > 0 && gap[k] == 8);
}

// The residuals: RESID(k) for edge K against its phase's fit. The fitted edges give resid_rms
// and resid_max, the step edges (those that end a gap of 9) their shifts; either over LIMIT is
// a fault (WHAT names the residual in the message, HINT its likely cause).
template <class Resid>
void spacing_residuals(Spacing& s, const std::vector<long>& gap, bool held_only, double limit, const char* what,
                       const char* hint, Resid resid) {
    double r2 = 0, shift_sum = 0;
    for (std::size_t k = 0; k < gap.size(); ++k) {
        const double r = resid(k);
        if (spacing_fitted(gap, k, held_only)) {
            r2 += r * r;
            s.resid_max = std::max(s.resid_max, std::fabs(r));
        }
        if (k > 0 && gap[k] == 9) {
            ++s.step_edges;
            shift_sum += r;
            if (std::fabs(r) > std::fabs(s.step_edge_shift_max)) s.step_edge_shift_max = r;
        }
    }
    s.resid_rms = std::sqrt(r2 / static_cast<double>(s.fitted));
    if (s.step_edges > 0) s.step_edge_shift_mean = shift_sum / static_cast<double>(s.step_edges);
    const double worst = std::max(s.resid_max, std::fabs(s.step_edge_shift_max));
    if (worst > limit) {
        char buf[320];
        std::snprintf(buf, sizeof buf, "phase spacing: %s %s is %.4g s, over T/16 = %.4g s%s",
                      worst == s.resid_max ? "a residual" : "a step edge's shift", what, worst, limit, hint);
        throw MeasureError(buf);
    }
}

}  // namespace

Spacing phase_spacing(const std::vector<double>& edges, double tvco_guess, std::size_t min_per_phase,
                      SpacingFit fit) {
    if (!(tvco_guess > 0) || !std::isfinite(tvco_guess))
        throw MeasureError("phase spacing: the period guess must be a positive number");
    if (min_per_phase < 2) min_per_phase = 2;
    const bool held = fit == SpacingFit::HeldOnly;
    spacing_too_few(edges.size(), min_per_phase);
    const double eighth = tvco_guess / 8;
    std::vector<long> e(edges.size(), 0), gap(edges.size(), 0);
    Spacing s;
    for (std::size_t k = 0; k < edges.size(); ++k) {
        if (!std::isfinite(edges[k])) throw MeasureError("phase spacing: edge " + std::to_string(k) + " is not a number");
        if (k == 0) continue;
        const double g = (edges[k] - edges[k - 1]) / eighth;
        if (!(g > 0)) throw MeasureError("phase spacing: edge " + std::to_string(k) + " is not after the one before");
        gap[k] = spacing_gap(g, k, edges[k], "the period guess", held);
        spacing_held_dev(s, gap[k], g);
        if (gap[k] == 9) ++s.steps;
        e[k] = e[k - 1] + gap[k];
    }
    // Means of e and t on each phase over the edges fitted, then the common slope.
    double se[8] = {}, st[8] = {};
    for (std::size_t k = 0; k < edges.size(); ++k) {
        if (!spacing_fitted(gap, k, held)) continue;
        const int j = static_cast<int>(e[k] % 8);
        ++s.count[j];
        ++s.fitted;
        se[j] += static_cast<double>(e[k]);
        st[j] += edges[k] - edges[0];
    }
    spacing_phase_count(s, min_per_phase, held);
    for (int j = 0; j < 8; ++j) {
        se[j] /= static_cast<double>(s.count[j]);
        st[j] /= static_cast<double>(s.count[j]);
    }
    double sxy = 0, sxx = 0;
    for (std::size_t k = 0; k < edges.size(); ++k) {
        if (!spacing_fitted(gap, k, held)) continue;
        const int j = static_cast<int>(e[k] % 8);
        const double dx = static_cast<double>(e[k]) - se[j], dy = edges[k] - edges[0] - st[j];
        sxy += dx * dy;
        sxx += dx * dx;
    }
    if (!(sxx > 0)) throw MeasureError("phase spacing: every phase has its edges at one eighth only");
    const double slope = sxy / sxx;
    s.period = 8 * slope;
    double c[8], cm = 0;
    for (int j = 0; j < 8; ++j) {
        c[j] = st[j] - slope * se[j];
        cm += c[j] / 8;
    }
    for (int j = 0; j < 8; ++j) s.offset[j] = c[j] - cm;
    spacing_residuals(s, gap, held, s.period / 16, "of the fit", "", [&](std::size_t k) {
        return edges[k] - edges[0] - c[e[k] % 8] - slope * static_cast<double>(e[k]);
    });
    spacing_steps(s);
    return s;
}

Spacing phase_spacing_ref(const std::vector<double>& edges, const std::vector<double>& ref_edges,
                          std::size_t min_per_phase, SpacingFit fit) {
    if (min_per_phase < 2) min_per_phase = 2;
    const bool held = fit == SpacingFit::HeldOnly;
    const std::size_t nr = ref_edges.size();
    if (nr < 2)
        throw MeasureError("phase spacing: " + std::to_string(nr) + " reference edge(s), fewer than two");
    for (std::size_t i = 0; i < nr; ++i) {
        if (!std::isfinite(ref_edges[i]))
            throw MeasureError("phase spacing: reference edge " + std::to_string(i) + " is not a number");
        if (i > 0 && !(ref_edges[i] > ref_edges[i - 1]))
            throw MeasureError("phase spacing: reference edge " + std::to_string(i) + " (t = " + fmt(ref_edges[i]) +
                               " s) is not after the one before");
    }
    spacing_too_few(edges.size(), min_per_phase);
    // Each ck edge's bracket [r_i, r_(i+1)] and ring phase x.
    std::vector<double> x(edges.size());
    std::size_t ia = 0, ib = 0;  // the brackets of the first and last ck edges (r_ia, r_(ib+1))
    for (std::size_t k = 0; k < edges.size(); ++k) {
        const double t = edges[k];
        if (!std::isfinite(t)) throw MeasureError("phase spacing: edge " + std::to_string(k) + " is not a number");
        if (k > 0 && !(t > edges[k - 1]))
            throw MeasureError("phase spacing: edge " + std::to_string(k) + " is not after the one before");
        if (t < ref_edges.front() || t > ref_edges.back())
            throw MeasureError("phase spacing: edge " + std::to_string(k) + " (t = " + fmt(t) + " s) lies " +
                               (t < ref_edges.front() ? "before the first" : "after the last") +
                               " reference edge (" + fmt(ref_edges.front()) + " to " + fmt(ref_edges.back()) +
                               " s): the reference edges must bracket every edge measured");
        std::size_t i = static_cast<std::size_t>(std::upper_bound(ref_edges.begin(), ref_edges.end(), t) -
                                                 ref_edges.begin());  // first reference edge after t
        i = std::min(i, nr - 1) - 1;  // r_i <= t <= r_(i+1)
        x[k] = static_cast<double>(i) + (t - ref_edges[i]) / (ref_edges[i + 1] - ref_edges[i]);
        if (k == 0) ia = i;
        ib = i;
    }
    // The reference's periods over the span: their mean, and no missed or extra edge.
    const double tmean = (ref_edges[ib + 1] - ref_edges[ia]) / static_cast<double>(ib + 1 - ia);
    for (std::size_t i = ia + 1; i <= ib; ++i) {
        const double a = ref_edges[i] - ref_edges[i - 1], b = ref_edges[i + 1] - ref_edges[i];
        if (b > 1.25 * a || a > 1.25 * b) {
            char buf[280];
            std::snprintf(buf, sizeof buf,
                          "phase spacing: the reference periods before and after the reference edge at t = %.6g s "
                          "are %.4g s and %.4g s, more than 25 %% apart (a missed or extra reference edge)",
                          ref_edges[i], a, b);
            throw MeasureError(buf);
        }
    }
    std::vector<long> e(edges.size(), 0), gap(edges.size(), 0);
    Spacing s;
    for (std::size_t k = 1; k < edges.size(); ++k) {
        const double g = 8 * (x[k] - x[k - 1]);
        gap[k] = spacing_gap(g, k, edges[k], "the local reference period", held);
        spacing_held_dev(s, gap[k], g);
        if (gap[k] == 9) ++s.steps;
        e[k] = e[k - 1] + gap[k];
    }
    // With the slope known, each phase's intercept is its mean of x - e/8 over the edges fitted
    // (in periods, taken from the first edge's phase so that the sums keep their digits).
    double c[8] = {};
    for (std::size_t k = 0; k < edges.size(); ++k) {
        if (!spacing_fitted(gap, k, held)) continue;
        const int j = static_cast<int>(e[k] % 8);
        ++s.count[j];
        ++s.fitted;
        c[j] += (x[k] - x[0]) - static_cast<double>(e[k]) / 8;
    }
    spacing_phase_count(s, min_per_phase, held);
    double cm = 0;
    for (int j = 0; j < 8; ++j) {
        c[j] /= static_cast<double>(s.count[j]);
        cm += c[j] / 8;
    }
    s.period = tmean;
    for (int j = 0; j < 8; ++j) s.offset[j] = (c[j] - cm) * tmean;
    spacing_residuals(s, gap, held, s.period / 16, "against the reference's phase",
                      " (the edges are not from the reference's ring, or a count is wrong)", [&](std::size_t k) {
        return ((x[k] - x[0]) - static_cast<double>(e[k]) / 8 - c[e[k] % 8]) * tmean;
    });
    spacing_steps(s);
    return s;
}

}  // namespace pasco

namespace pasco {

namespace {

// One change of state of a signal about a level (see handover_timing in the header).
struct Change {
    double t;
    bool rising;
};

std::string ns(double t) {
    char buf[64];
    std::snprintf(buf, sizeof buf, "%.6g ns", t * 1e9);
    return buf;
}

// The changes of state of V: high from a sample at or above LEVEL, low below; a change only
// once V goes beyond LEVEL + HYST (up) or below LEVEL - HYST (down), timed at its last crossing
// of LEVEL before that. HIGH0 is the state at the first sample. The changes alternate.
std::vector<Change> level_changes(const std::vector<double>& t, const std::vector<double>& v, double level,
                                  double hyst, bool& high0) {
    std::vector<Change> out;
    bool high = v[0] >= level;
    high0 = high;
    double tc = t[0];  // set by a crossing before it is used (a change needs one)
    for (std::size_t i = 0; i + 1 < t.size(); ++i) {
        const double a = v[i], b = v[i + 1];
        const double dt = t[i + 1] - t[i];
        if (!high) {
            if (a < level && b >= level) tc = t[i] + (level - a) / (b - a) * dt;
            if (b >= level + hyst) {
                out.push_back({tc, true});
                high = true;
            }
        } else {
            if (a >= level && b < level) tc = t[i] + (a - level) / (a - b) * dt;
            if (b < level - hyst) {
                out.push_back({tc, false});
                high = false;
            }
        }
    }
    return out;
}

std::vector<double> times_of(const std::vector<Change>& ch, bool rising) {
    std::vector<double> out;
    for (const Change& c : ch)
        if (c.rising == rising) out.push_back(c.t);
    return out;
}

// The first of the sorted times X strictly after T; false if there is none.
bool first_after(const std::vector<double>& x, double t, double& out) {
    auto it = std::upper_bound(x.begin(), x.end(), t);
    if (it == x.end()) return false;
    out = *it;
    return true;
}

int gray_position(int code) {
    int b = code;
    b ^= b >> 1;
    b ^= b >> 2;
    return b & 7;
}

std::string code_str(int code) {
    std::string s;
    for (int k = 2; k >= 0; --k) s += (code >> k & 1) ? '1' : '0';
    return s;
}

}  // namespace

Handover handover_timing(const std::vector<double>& t, const PmuxWaves& w, double level, int shift, double hyst,
                         double from, double to) {
    const std::string me = "hand-over: ";
    if (t.size() < 2) throw MeasureError(me + "fewer than two samples");
    if (!std::isfinite(level)) throw MeasureError(me + "the level is not a number");
    if (!(hyst >= 0) || !std::isfinite(hyst)) throw MeasureError(me + "the hysteresis must be a number, 0 or more");
    if (shift < 0 || shift > 7) throw MeasureError(me + "the shift S must be 0..7, not " + std::to_string(shift));
    if (!(from <= to)) throw MeasureError(me + "the window's start " + fmt(from) + " s is after its end " + fmt(to) + " s");
    if (from > t.back() || to < t.front())
        throw MeasureError(me + "the window " + fmt(from) + " to " + fmt(to) + " s lies outside the data (" +
                           fmt(t.front()) + " to " + fmt(t.back()) + " s)");
    auto need = [&](const std::vector<double>* v, const std::string& name) -> const std::vector<double>& {
        if (!v) throw MeasureError(me + "no column for " + name);
        if (v->size() != t.size())
            throw MeasureError(me + name + " has " + std::to_string(v->size()) + " samples, the time " +
                               std::to_string(t.size()));
        return *v;
    };
    auto changes = [&](const std::vector<double>* v, const std::string& name, bool* high0 = nullptr) {
        bool h = false;
        std::vector<Change> c = level_changes(t, need(v, name), level, hyst, h);
        if (high0) *high0 = h;
        return c;
    };
    const std::vector<double> ck = times_of(changes(w.ck, "ck"), true);
    std::vector<double> r_rise[8], ex_rise[8], ex_fall[8];
    const std::vector<double>* en[8];
    for (int i = 0; i < 8; ++i) {
        const std::string k = std::to_string(i);
        r_rise[i] = times_of(changes(w.r[i], "r" + k), true);
        std::vector<Change> x = changes(w.ex[i], "e" + k + "_x");
        ex_rise[i] = times_of(x, true);
        ex_fall[i] = times_of(x, false);
        en[i] = &need(w.en[i], "en" + k);
    }
    // Every change of every g bit, in time order, and the code before the first.
    struct GChange {
        double t;
        int bit;
        bool rising;
    };
    std::vector<GChange> gc;
    int code = 0;
    for (int k = 0; k < 3; ++k) {
        bool h = false;
        for (const Change& c : changes(w.g[k], "g" + std::to_string(k), &h)) gc.push_back({c.t, k, c.rising});
        if (h) code |= 1 << k;
    }
    std::stable_sort(gc.begin(), gc.end(), [](const GChange& a, const GChange& b) { return a.t < b.t; });

    Handover h;
    h.from = std::max(from, t.front());
    h.to = std::min(to, t.back());
    std::size_t prev_k = 0;
    for (std::size_t j = 0; j < gc.size(); ++j) {
        const GChange& c = gc[j];
        const int before = code;
        code = c.rising ? (code | 1 << c.bit) : (code & ~(1 << c.bit));
        if (c.t < from || c.t > to) continue;
        const std::string what = "g" + std::to_string(c.bit) + (c.rising ? " rises" : " falls") + " at " + ns(c.t);
        auto it = std::lower_bound(ck.begin(), ck.end(), c.t);  // the first ck edge at or after the change
        if (it == ck.begin()) throw MeasureError(me + what + " with no rising edge of ck before it");
        const std::size_t k = static_cast<std::size_t>(it - ck.begin()) - 1;
        const double t_ck = ck[k];
        const bool next_before_ck = j + 1 < gc.size() && (k + 1 >= ck.size() || gc[j + 1].t < ck[k + 1]);
        if ((j > 0 && gc[j - 1].t > t_ck) || next_before_ck) {
            const GChange& o = next_before_ck ? gc[j + 1] : gc[j - 1];
            throw MeasureError(me + what + " and g" + std::to_string(o.bit) + (o.rising ? " rises" : " falls") +
                               " at " + ns(o.t) + ", both after the ck edge at " + ns(t_ck) +
                               ": the pointer changed twice in one step (a Gray pointer changes one bit a step)");
        }
        HandoverStep s;
        s.t = c.t;
        s.t_ck = t_ck;
        s.bit = c.bit;
        s.old_pos = gray_position(before);
        s.new_pos = gray_position(code);
        if (s.new_pos != (s.old_pos + 1) % 8)
            throw MeasureError(me + what + ": the pointer goes from position " + std::to_string(s.old_pos) + " (" +
                               code_str(before) + ") to " + std::to_string(s.new_pos) + " (" + code_str(code) +
                               "), not to " + std::to_string((s.old_pos + 1) % 8) +
                               " (a Gray pointer steps forward by one, one bit a step)");
        for (int side = 0; side < 2; ++side) {
            const int f = side == 0 ? s.old_pos : s.new_pos;
            const int ri = (f + shift) % 8;
            const std::string fl = "the " + std::string(side == 0 ? "clearing" : "setting") + " flop " +
                                   std::to_string(f) + " of the step at " + ns(c.t);
            if (!first_after(r_rise[ri], t_ck, s.t_sample[side]))
                throw MeasureError(me + fl + ": no rising edge of r" + std::to_string(ri) + " after the ck edge at " +
                                   ns(t_ck) + " in the data");
            if (!first_after(side == 0 ? ex_rise[f] : ex_fall[f], t_ck, s.t_node[side]))
                throw MeasureError(me + fl + ": e" + std::to_string(f) + "_x does not " +
                                   (side == 0 ? "rise" : "fall") + " after the ck edge at " + ns(t_ck) +
                                   " in the data");
            s.margin[side] = s.t_sample[side] - s.t_node[side];
        }
        s.burst = !h.steps.empty() && k == prev_k + 1;
        if (s.burst) ++h.bursts;
        prev_k = k;
        h.steps.push_back(s);
    }
    if (h.steps.empty())
        throw MeasureError(me + "no pointer step (no change of g0, g1 or g2) in the window " + ns(h.from) + " to " +
                           ns(h.to));
    h.margin = h.margin_clear = h.margin_set = kNoLimit;
    for (std::size_t i = 0; i < h.steps.size(); ++i) {
        const HandoverStep& s = h.steps[i];
        for (int side = 0; side < 2; ++side) {
            double& m = side == 0 ? h.margin_clear : h.margin_set;
            m = std::min(m, s.margin[side]);
            if (s.margin[side] < h.margin) {
                h.margin = s.margin[side];
                h.worst = i;
                h.worst_clearing = side == 0;
            }
        }
    }

    // Overlap: sweep the window, each en_i above LEVEL or not, its crossings interpolated.
    const double w0 = h.from, w1 = h.to;
    std::size_t i = static_cast<std::size_t>(std::upper_bound(t.begin(), t.end(), w0) - t.begin());
    if (i == 0) i = 1;
    if (i >= t.size()) i = t.size() - 1;
    --i;  // t[i] <= w0 < t[i + 1] (or the last segment)
    bool on[8];
    int count = 0;
    for (int j = 0; j < 8; ++j) {
        const std::vector<double>& v = *en[j];
        const double dt = t[i + 1] - t[i];
        double x = v[i];
        if (dt > 0 && w0 > t[i]) x = v[i] + (v[i + 1] - v[i]) * std::min(1.0, (w0 - t[i]) / dt);
        on[j] = x > level;
        count += on[j];
    }
    double ov_start = w0, none_start = w0;
    auto apply = [&](double tc, int j, bool now) {
        const int before = count;
        if (on[j] == now) return;
        on[j] = now;
        count += now ? 1 : -1;
        if (before < 2 && count >= 2) ov_start = tc;
        if (before >= 2 && count < 2) {
            h.overlap_max = std::max(h.overlap_max, tc - ov_start);
            h.overlap_total += tc - ov_start;
        }
        if (before == 0 && count > 0) h.none_max = std::max(h.none_max, tc - none_start);
        if (before > 0 && count == 0) none_start = tc;
    };
    struct Ev {
        double t;
        int j;
        bool now;
    };
    std::vector<Ev> ev;
    for (; i + 1 < t.size() && t[i] < w1; ++i) {
        ev.clear();
        for (int j = 0; j < 8; ++j) {
            const double a = (*en[j])[i], b = (*en[j])[i + 1];
            if ((a > level) == (b > level)) continue;
            const double tc = t[i] + (level - a) / (b - a) * (t[i + 1] - t[i]);
            if (tc > w0 && tc <= w1) ev.push_back({tc, j, b > level});
        }
        std::sort(ev.begin(), ev.end(), [](const Ev& a, const Ev& b) { return a.t < b.t; });
        for (const Ev& e : ev) apply(e.t, e.j, e.now);
    }
    if (count >= 2) {
        h.overlap_max = std::max(h.overlap_max, w1 - ov_start);
        h.overlap_total += w1 - ov_start;
    }
    if (count == 0) h.none_max = std::max(h.none_max, w1 - none_start);
    return h;
}

}  // namespace pasco
