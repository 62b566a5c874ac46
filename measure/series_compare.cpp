// Comparison of two frequency series (see series_compare.h).
#include "series_compare.h"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace pasco {

namespace {

// a finite number, whole (pasco_measure's parser, and no inf or nan)
bool parse_finite(const std::string& s, double& x) {
    return parse_number(s.c_str(), s.c_str() + s.size(), x) && std::isfinite(x);
}

std::string g(double x) { return fmt_number(x); }

}  // namespace

Series read_series(const std::string& path, int col, double time_scale) {
    if (col < 2) throw MeasureError(path + ": the value column must be 2 or more (column 1 is time)");
    if (!(time_scale > 0) || !std::isfinite(time_scale)) throw MeasureError(path + ": the time scale must be positive");
    std::ifstream in(path);
    if (!in) throw MeasureError(path + ": cannot read the series file");
    Series s;
    s.path = path;
    std::string line;
    std::size_t lineno = 0, fields = 0;
    while (std::getline(in, line)) {
        ++lineno;
        std::size_t p = line.find_first_not_of(" \t\r");
        if (p == std::string::npos || line[p] == '#') continue;
        std::istringstream ls(line);
        std::vector<double> v;
        std::string tok;
        while (ls >> tok) {
            double x = 0;
            if (!parse_finite(tok, x))
                throw MeasureError(path + ":" + std::to_string(lineno) + ": '" + tok + "' is not a finite number");
            v.push_back(x);
        }
        if (fields == 0) {
            fields = v.size();
            if (fields < static_cast<std::size_t>(col))
                throw MeasureError(path + ":" + std::to_string(lineno) + ": " + std::to_string(fields) +
                                   " field(s), no column " + std::to_string(col));
        } else if (v.size() != fields) {
            throw MeasureError(path + ":" + std::to_string(lineno) + ": " + std::to_string(v.size()) + " fields, " +
                               std::to_string(fields) + " on the lines before (a ragged row)");
        }
        const double t = v[0] * time_scale;
        if (!s.t.empty() && !(t > s.t.back()))
            throw MeasureError(path + ":" + std::to_string(lineno) + ": the time does not rise");
        s.t.push_back(t);
        s.v.push_back(v[static_cast<std::size_t>(col) - 1]);
    }
    if (in.bad()) throw MeasureError(path + ": a read error");
    if (s.t.size() < 2) throw MeasureError(path + ": " + std::to_string(s.t.size()) + " point(s): a series needs two or more");
    return s;
}

SeriesComparison compare_series(const Series& a, const Series& b, double shift, double from, double to, double tol,
                                double target, std::size_t min_points) {
    if (!(from < to)) throw MeasureError("compare: the window's start must lie before its end");
    if (!(target > 0) || !std::isfinite(target)) throw MeasureError("compare: the target must be positive");
    if (!(tol > 0) || !std::isfinite(tol)) throw MeasureError("compare: the tolerance must be positive");
    std::vector<std::size_t> ia;
    for (std::size_t k = 0; k < a.t.size(); ++k)
        if (a.t[k] >= from && a.t[k] <= to) ia.push_back(k);
    if (ia.size() < std::max<std::size_t>(min_points, 2))
        throw MeasureError(a.path + ": " + std::to_string(ia.size()) + " point(s) in the window " + g(from) + " to " +
                           g(to) + " s, fewer than " + std::to_string(std::max<std::size_t>(min_points, 2)));
    // A's coverage of the window: no gap longer than 1.5 median spacings.
    std::vector<double> gaps;
    for (std::size_t j = 1; j < ia.size(); ++j) gaps.push_back(a.t[ia[j]] - a.t[ia[j - 1]]);
    std::vector<double> sorted = gaps;
    std::nth_element(sorted.begin(), sorted.begin() + sorted.size() / 2, sorted.end());
    const double spacing = sorted[sorted.size() / 2];
    const double gap_max = 1.5 * spacing;
    if (a.t[ia.front()] - from > gap_max)
        throw MeasureError(a.path + ": the first point in the window lies at " + g(a.t[ia.front()]) + " s, " +
                           g(a.t[ia.front()] - from) + " s after its start (the series starts late)");
    if (to - a.t[ia.back()] > gap_max)
        throw MeasureError(a.path + ": the last point in the window lies at " + g(a.t[ia.back()]) + " s, " +
                           g(to - a.t[ia.back()]) + " s before its end (the series stops early)");
    for (std::size_t j = 0; j < gaps.size(); ++j)
        if (gaps[j] > gap_max)
            throw MeasureError(a.path + ": a gap of " + g(gaps[j]) + " s after the point at " + g(a.t[ia[j]]) +
                               " s, against a median spacing of " + g(spacing) + " s (a missing point)");
    if (tol >= 0.5 * spacing)
        throw MeasureError("compare: the tolerance " + g(tol) + " s is not below half of the spacing " + g(spacing) + " s");

    SeriesComparison c;
    double sum2 = 0, sum = 0;
    bool first = true;
    for (std::size_t k : ia) {
        const double t = a.t[k];
        // B's points within tol of t, B's times moved by shift
        auto lo = std::lower_bound(b.t.begin(), b.t.end(), t - tol - shift);
        std::size_t n = 0, jb = 0;
        for (auto it = lo; it != b.t.end() && *it + shift <= t + tol; ++it) {
            if (std::fabs(*it + shift - t) <= tol) {
                ++n;
                jb = static_cast<std::size_t>(it - b.t.begin());
            }
        }
        if (n == 0)
            throw MeasureError(b.path + ": no point within " + g(tol) + " s of " + g(t) + " s (" + a.path +
                               "'s point), its times moved by " + g(shift) + " s");
        if (n > 1)
            throw MeasureError(b.path + ": " + std::to_string(n) + " points within " + g(tol) + " s of " + g(t) +
                               " s: the match is not unique");
        const double fa = a.v[k], fb = b.v[jb];
        const double d = fb - fa;
        sum += d;
        sum2 += d * d;
        if (first || std::fabs(d) > c.max_diff) {
            c.max_diff = std::fabs(d);
            c.max_diff_at = t;
        }
        if (first || std::fabs(fa - target) > std::fabs(c.a_peak)) {
            c.a_peak = fa - target;
            c.a_peak_at = t;
        }
        if (first || std::fabs(fb - target) > std::fabs(c.b_peak)) {
            c.b_peak = fb - target;
            c.b_peak_at = t;
        }
        first = false;
        ++c.points;
    }
    c.rms_diff = std::sqrt(sum2 / static_cast<double>(c.points));
    c.mean_diff = sum / static_cast<double>(c.points);
    if (!(std::fabs(c.a_peak) > 0))
        throw MeasureError(a.path + ": the series never leaves the target in the window: no peak error to scale by");
    c.rms_share = c.rms_diff / std::fabs(c.a_peak);
    c.max_share = c.max_diff / std::fabs(c.a_peak);
    return c;
}

namespace {

struct Usage {
    std::string what;
};

double num(const std::map<std::string, std::string>& o, const std::string& k, double dflt, bool required) {
    auto it = o.find(k);
    if (it == o.end()) {
        if (required) throw Usage{"--" + k + " is required"};
        return dflt;
    }
    double x = 0;
    if (!parse_finite(it->second, x)) throw Usage{"--" + k + " wants a number, not '" + it->second + "'"};
    return x;
}

int whole(const std::map<std::string, std::string>& o, const std::string& k, int dflt) {
    auto it = o.find(k);
    if (it == o.end()) return dflt;
    int x = 0;
    const std::string& s = it->second;
    auto r = std::from_chars(s.c_str(), s.c_str() + s.size(), x);
    if (r.ec != std::errc() || r.ptr != s.c_str() + s.size() || s.empty())
        throw Usage{"--" + k + " wants a whole number, not '" + s + "'"};
    return x;
}

}  // namespace

int series_compare_main(int argc, char** argv) {
    std::string out;
    try {
        if (argc < 3) throw Usage{"a file is needed: compare FILE_A --with FILE_B --target HZ --from T0 --to T1"};
        const std::string fa = argv[2];
        const std::vector<std::string> keys = {"with", "target", "from", "to", "shift", "tol", "a-col", "b-col",
                                               "a-time-scale", "b-time-scale", "min-points", "step"};
        std::map<std::string, std::string> o;
        for (int i = 3; i < argc; ++i) {
            const std::string arg = argv[i];
            if (arg.rfind("--", 0) != 0) throw Usage{"unexpected argument '" + arg + "'"};
            const std::string k = arg.substr(2);
            if (std::find(keys.begin(), keys.end(), k) == keys.end()) throw Usage{"unknown option '" + arg + "' for compare"};
            if (i + 1 >= argc) throw Usage{"'" + arg + "' wants a value"};
            if (o.count(k)) throw Usage{"'" + arg + "' is given twice"};
            o[k] = argv[++i];
        }
        if (!o.count("with")) throw Usage{"--with is required"};
        const std::string fb = o["with"];
        const double target = num(o, "target", 0, true), from = num(o, "from", 0, true), to = num(o, "to", 0, true);
        const double shift = num(o, "shift", 0, false);
        const double sa = num(o, "a-time-scale", 1, false), sb = num(o, "b-time-scale", 1, false);
        const int ca = whole(o, "a-col", 2), cb = whole(o, "b-col", 2), mp = whole(o, "min-points", 3);
        if (!(target > 0)) throw Usage{"--target must be positive"};
        if (!(from < to)) throw Usage{"--from must lie before --to"};
        if (ca < 2 || cb < 2) throw Usage{"--a-col and --b-col are 2 or more (column 1 is time)"};
        if (!(sa > 0) || !(sb > 0)) throw Usage{"--a-time-scale and --b-time-scale must be positive"};
        if (mp < 2) throw Usage{"--min-points must be 2 or more"};
        if (o.count("tol") && !(num(o, "tol", 0, true) > 0)) throw Usage{"--tol must be positive"};
        const bool has_step = o.count("step") > 0;
        const double step = has_step ? num(o, "step", 0, true) : 0.0;
        if (has_step && !(std::fabs(step) > 0)) throw Usage{"--step must not be 0"};
        try {
            Series a = read_series(fa, ca, sa);
            Series b = read_series(fb, cb, sb);
            double tol = 0;
            if (o.count("tol")) {
                tol = num(o, "tol", 0, true);
            } else {
                std::vector<double> gaps;
                double last = 0;
                bool any = false;
                for (double t : a.t)
                    if (t >= from && t <= to) {
                        if (any) gaps.push_back(t - last);
                        last = t;
                        any = true;
                    }
                if (gaps.empty()) throw MeasureError(fa + ": fewer than two points in the window " + g(from) + " to " + g(to) + " s");
                std::nth_element(gaps.begin(), gaps.begin() + gaps.size() / 2, gaps.end());
                tol = 0.25 * gaps[gaps.size() / 2];
            }
            SeriesComparison c = compare_series(a, b, shift, from, to, tol, target, static_cast<std::size_t>(mp));
            char line[160];
            auto put = [&](const char* f, double x) {
                std::snprintf(line, sizeof line, f, x);
                out += line;
            };
            put("points = %.0f\n", static_cast<double>(c.points));
            put("rms_diff_pct = %.4f\n", c.rms_share * 100);
            put("max_diff_pct = %.4f\n", c.max_share * 100);
            put("rms_diff_ppm = %.3f\n", c.rms_diff / target * 1e6);
            put("max_diff_ppm = %.3f\n", c.max_diff / target * 1e6);
            put("mean_diff_ppm = %.3f\n", c.mean_diff / target * 1e6);
            put("max_diff_at_s = %.9e\n", c.max_diff_at);
            put("a_peak_error_ppm = %.3f\n", c.a_peak / target * 1e6);
            put("a_peak_at_s = %.9e\n", c.a_peak_at);
            put("b_peak_error_ppm = %.3f\n", c.b_peak / target * 1e6);
            put("b_peak_at_s = %.9e\n", c.b_peak_at);
            if (has_step) {
                // the disagreement as a share of a stated step's size (its sign does not count)
                put("step_hz = %.6g\n", step);
                put("step_rms_diff_pct = %.4f\n", c.rms_diff / std::fabs(step) * 100);
                put("step_max_diff_pct = %.4f\n", c.max_diff / std::fabs(step) * 100);
            }
        } catch (const MeasureError& x) {
            std::fprintf(stderr, "pasco_measure compare: %s\n", x.what());
            return 1;
        }
    } catch (const Usage& u) {
        std::fprintf(stderr, "pasco_measure compare: %s (see measure/series_compare.h)\n", u.what.c_str());
        return 2;
    } catch (const std::exception& x) {
        std::fprintf(stderr, "pasco_measure compare: %s\n", x.what());
        return 1;
    }
    if (std::fputs(out.c_str(), stdout) < 0 || std::fflush(stdout) != 0) {
        std::fprintf(stderr, "pasco_measure compare: cannot write the output\n");
        return 1;
    }
    return 0;
}

}  // namespace pasco
