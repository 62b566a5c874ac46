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

Spacing phase_spacing(const std::vector<double>& edges, double tvco_guess, std::size_t min_per_phase) {
    if (!(tvco_guess > 0) || !std::isfinite(tvco_guess))
        throw MeasureError("phase spacing: the period guess must be a positive number");
    if (min_per_phase < 2) min_per_phase = 2;
    if (edges.size() < 8 * min_per_phase)
        throw MeasureError("phase spacing: " + std::to_string(edges.size()) + " edges, fewer than " +
                           std::to_string(8 * min_per_phase) + " (eight phases, " + std::to_string(min_per_phase) +
                           " a phase)");
    const double eighth = tvco_guess / 8;
    std::vector<long> e(edges.size(), 0);
    Spacing s;
    for (std::size_t k = 0; k < edges.size(); ++k) {
        if (!std::isfinite(edges[k])) throw MeasureError("phase spacing: edge " + std::to_string(k) + " is not a number");
        if (k == 0) continue;
        const double gap = (edges[k] - edges[k - 1]) / eighth;
        if (!(gap > 0)) throw MeasureError("phase spacing: edge " + std::to_string(k) + " is not after the one before");
        const long n = std::lround(gap);
        if ((n != 8 && n != 9) || std::fabs(gap - static_cast<double>(n)) > 0.4) {
            char buf[200];
            std::snprintf(buf, sizeof buf,
                          "phase spacing: the gap before edge %zu (t = %.6g s) is %.3f eighths of the period guess, "
                          "not 8 or 9 (a glitch, a missed edge, a backward step or a wrong period)",
                          k, edges[k], gap);
            throw MeasureError(buf);
        }
        if (n == 9) ++s.steps;
        e[k] = e[k - 1] + n;
    }
    // Means of e and t on each phase, then the common slope.
    double se[8] = {}, st[8] = {};
    for (std::size_t k = 0; k < edges.size(); ++k) {
        const int j = static_cast<int>(e[k] % 8);
        ++s.count[j];
        se[j] += static_cast<double>(e[k]);
        st[j] += edges[k] - edges[0];
    }
    for (int j = 0; j < 8; ++j) {
        if (s.count[j] < min_per_phase)
            throw MeasureError("phase spacing: phase " + std::to_string(j) + " (counted from the first edge's) has " +
                               std::to_string(s.count[j]) + " edge(s), fewer than " + std::to_string(min_per_phase) +
                               ": the walk does not cover the eight phases");
        se[j] /= static_cast<double>(s.count[j]);
        st[j] /= static_cast<double>(s.count[j]);
    }
    double sxy = 0, sxx = 0;
    for (std::size_t k = 0; k < edges.size(); ++k) {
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
    double r2 = 0;
    for (std::size_t k = 0; k < edges.size(); ++k) {
        const int j = static_cast<int>(e[k] % 8);
        const double r = edges[k] - edges[0] - c[j] - slope * static_cast<double>(e[k]);
        r2 += r * r;
        s.resid_max = std::max(s.resid_max, std::fabs(r));
    }
    s.resid_rms = std::sqrt(r2 / static_cast<double>(edges.size()));
    if (s.resid_max > s.period / 16) {
        char buf[160];
        std::snprintf(buf, sizeof buf, "phase spacing: a residual of the fit is %.4g s, over T/16 = %.4g s",
                      s.resid_max, s.period / 16);
        throw MeasureError(buf);
    }
    double d2 = 0, o2 = 0;
    for (int j = 0; j < 8; ++j) {
        s.step_err[j] = s.offset[(j + 1) % 8] - s.offset[j];
        d2 += s.step_err[j] * s.step_err[j];
        o2 += s.offset[j] * s.offset[j];
        s.step_max = std::max(s.step_max, std::fabs(s.step_err[j]));
    }
    s.step_rms = std::sqrt(d2 / 8);
    s.offset_rms = std::sqrt(o2 / 8);
    return s;
}

}  // namespace pasco
