// Support for the measurement code's known-answer tests: checks that count failures,
// synthetic clocks written as ngspice's wrdata writes them, and a way to run the tool and
// read what it printed. Each test is one executable; it exits non-zero if any check
// failed, if a file it needs cannot be made or read, or if it throws.
#pragma once

#include <spawn.h>
#include <sys/wait.h>
#include <fcntl.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

extern char** environ;

namespace tl {

constexpr double kPi = 3.14159265358979323846;

inline int& failures() {
    static int n = 0;
    return n;
}
inline int& checks() {
    static int n = 0;
    return n;
}

inline void check(bool ok, const std::string& what, const char* file, int line) {
    ++checks();
    if (!ok) {
        ++failures();
        std::fprintf(stderr, "FAIL %s:%d: %s\n", file, line, what.c_str());
    }
}
#define CHECK(cond) tl::check((cond), #cond, __FILE__, __LINE__)
#define CHECK_MSG(cond, msg) tl::check((cond), std::string(#cond) + ": " + (msg), __FILE__, __LINE__)

inline std::string num(double x) {
    char b[64];
    std::snprintf(b, sizeof b, "%.12g", x);
    return b;
}

// |got - want| <= tol, with both values in the message.
#define CHECK_NEAR(got, want, tol)                                                                      \
    do {                                                                                                \
        const double g_ = (got), w_ = (want), t_ = (tol);                                               \
        tl::check(std::fabs(g_ - w_) <= t_,                                                             \
                  std::string(#got) + " = " + tl::num(g_) + ", want " + tl::num(w_) + " +- " + tl::num(t_), \
                  __FILE__, __LINE__);                                                                  \
    } while (0)

// got within PPM parts per million of want.
inline bool within_ppm(double got, double want, double ppm) {
    return std::isfinite(got) && std::fabs(got / want - 1.0) <= ppm * 1e-6;
}

inline int finish(const char* name) {
    std::printf("%s: %d checks, %d failed\n", name, checks(), failures());
    if (checks() == 0) {
        std::printf("%s: no check ran\n", name);
        return 1;
    }
    return failures() == 0 ? 0 : 1;
}

// Wraps a test body: a thrown exception is a failure, never a pass.
inline int run_test(const char* name, const std::function<void()>& body) {
    try {
        body();
    } catch (const std::exception& e) {
        std::fprintf(stderr, "FAIL %s: exception: %s\n", name, e.what());
        ++failures();
    }
    return finish(name);
}

// ---- Synthetic clocks ------------------------------------------------------------------

enum class Shape { Linear, Cosine };

// A clock given by its edge centres: rise[k] and fall[k] alternate. At a centre the signal
// is half-way between vlow and vhigh; each edge takes tr, centred on its time.
struct Clock {
    std::vector<double> rise, fall;
    double vlow = 0, vhigh = 0.55, tr = 20e-12;
    Shape shape = Shape::Cosine;
};

// A steady clock: first rise at t0, period T, high for duty*T, edges up to t_last.
inline Clock steady(double T, double t0, double duty, double t_last, double vhigh, double tr,
                    Shape shape = Shape::Cosine) {
    Clock c;
    c.vhigh = vhigh;
    c.tr = tr;
    c.shape = shape;
    for (long k = 0;; ++k) {
        double r = t0 + static_cast<double>(k) * T;
        if (r > t_last) break;
        c.rise.push_back(r);
        if (r + duty * T <= t_last) c.fall.push_back(r + duty * T);
    }
    return c;
}

// A clock from a list of rise centres, each falling DUTY of the way to the next rise.
inline Clock from_rises(const std::vector<double>& rises, double duty, double vhigh, double tr,
                        Shape shape = Shape::Cosine) {
    Clock c;
    c.vhigh = vhigh;
    c.tr = tr;
    c.shape = shape;
    c.rise = rises;
    for (std::size_t k = 0; k + 1 < rises.size(); ++k) c.fall.push_back(rises[k] + duty * (rises[k + 1] - rises[k]));
    return c;
}

// Evaluates a clock at increasing times.
class ClockCursor {
public:
    explicit ClockCursor(const Clock& c) : c_(c) {
        for (double r : c.rise) ev_.push_back({r, true});
        for (double f : c.fall) ev_.push_back({f, false});
        std::sort(ev_.begin(), ev_.end(), [](const Ev& a, const Ev& b) { return a.t < b.t; });
        for (std::size_t i = 0; i + 1 < ev_.size(); ++i)
            if (ev_[i].rise == ev_[i + 1].rise || ev_[i + 1].t - ev_[i].t <= c.tr)
                throw std::runtime_error("synthetic clock: edges do not alternate or overlap");
    }
    double at(double t) {
        while (next_ < ev_.size() && ev_[next_].t - 0.5 * c_.tr <= t) ++next_;
        const double lo = c_.vlow, hi = c_.vhigh;
        if (next_ == 0) return (ev_.empty() || ev_[0].rise) ? lo : hi;
        const Ev& e = ev_[next_ - 1];
        const double u = (t - (e.t - 0.5 * c_.tr)) / c_.tr;
        if (u >= 1) return e.rise ? hi : lo;
        const double s = c_.shape == Shape::Linear ? u : 0.5 * (1 - std::cos(kPi * u));
        return e.rise ? lo + (hi - lo) * s : hi - (hi - lo) * s;
    }

private:
    struct Ev {
        double t;
        bool rise;
    };
    const Clock& c_;
    std::vector<Ev> ev_;
    std::size_t next_ = 0;
};

// Writes TEXT to PATH as it is (a test's input file), or throws.
inline void write_text(const std::string& path, const std::string& text) {
    std::ofstream o(path);
    o << text;
    if (!o) throw std::runtime_error("cannot write " + path);
}

// The "x y" pairs of a two-column table (lines that are empty or begin with '#' skipped).
inline std::vector<std::pair<double, double>> read_pairs(const std::string& path) {
    std::vector<std::pair<double, double>> v;
    std::ifstream in(path);
    std::string line;
    while (std::getline(in, line)) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream s(line);
        double x = 0, y = 0;
        s >> x >> y;
        v.emplace_back(x, y);
    }
    return v;
}

// Writes PATH as ngspice's wrdata does with wr_singlescale and wr_vecnames: a header line
// " time            v(a) ...", then " %.8e " fields. Time steps are drawn between step_min
// and step_max from a fixed seed, as a variable-step transient would take them; values are
// taken at the time as printed, so the file is self-consistent to its digits.
inline void write_wrdata(const std::string& path, const std::vector<std::string>& names,
                         const std::vector<Clock>& clocks, double t_end, double step_min, double step_max,
                         std::uint64_t seed = 12345) {
    if (names.size() != clocks.size()) throw std::runtime_error("write_wrdata: names and clocks differ");
    std::FILE* f = std::fopen(path.c_str(), "w");
    if (!f) throw std::runtime_error("cannot write " + path);
    std::vector<ClockCursor> cur;
    cur.reserve(clocks.size());
    for (const Clock& c : clocks) cur.emplace_back(c);
    std::fprintf(f, " %-15s", "time");
    for (const std::string& n : names) std::fprintf(f, " %-15s", n.c_str());
    std::fputc('\n', f);
    std::uint64_t s = seed;
    double t = 0;
    char tb[32];
    for (;;) {
        std::snprintf(tb, sizeof tb, "% .8e", t);
        const double tp = std::strtod(tb, nullptr);
        std::fputs(tb, f);
        std::fputc(' ', f);
        for (ClockCursor& c : cur) std::fprintf(f, "% .8e ", c.at(tp));
        std::fputc('\n', f);
        if (t >= t_end) break;
        s = s * 6364136223846793005ULL + 1442695040888963407ULL;
        const double u = static_cast<double>(s >> 11) / 9007199254740992.0;
        t = std::min(t_end, t + step_min + (step_max - step_min) * u);
    }
    if (std::fclose(f) != 0) throw std::runtime_error("cannot finish " + path);
}

// ---- Running the tool ------------------------------------------------------------------

struct Run {
    int code = -1;  // exit status; -1 if it did not exit normally
    std::string out, err;
};

inline std::string slurp(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    std::stringstream ss;
    ss << in.rdbuf();
    return ss.str();
}

// Runs ARGS[0] with ARGS, stdout and stderr caught in files under SCRATCH.
inline Run run(const std::vector<std::string>& args, const std::string& scratch) {
    static int serial = 0;
    const std::string base = scratch + "/run" + std::to_string(++serial);
    const std::string o = base + ".out", e = base + ".err";
    posix_spawn_file_actions_t fa;
    posix_spawn_file_actions_init(&fa);
    posix_spawn_file_actions_addopen(&fa, 1, o.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    posix_spawn_file_actions_addopen(&fa, 2, e.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    std::vector<char*> argv;
    for (const std::string& a : args) argv.push_back(const_cast<char*>(a.c_str()));
    argv.push_back(nullptr);
    pid_t pid;
    Run r;
    int rc = posix_spawn(&pid, argv[0], &fa, nullptr, argv.data(), environ);
    posix_spawn_file_actions_destroy(&fa);
    if (rc != 0) throw std::runtime_error("cannot start " + args[0]);
    int st = 0;
    if (waitpid(pid, &st, 0) != pid) throw std::runtime_error("lost " + args[0]);
    r.code = WIFEXITED(st) ? WEXITSTATUS(st) : -1;
    r.out = slurp(o);
    r.err = slurp(e);
    return r;
}

// The number printed as "NAME = number" on a line of OUT; throws if there is none, if it
// appears twice, or if it does not parse whole.
inline double value(const std::string& out, const std::string& name) {
    std::istringstream in(out);
    std::string line;
    int found = 0;
    double v = 0;
    const std::string key = name + " = ";
    while (std::getline(in, line)) {
        if (line.compare(0, key.size(), key) != 0) continue;
        const std::string s = line.substr(key.size());
        char* end = nullptr;
        v = std::strtod(s.c_str(), &end);
        if (end == s.c_str() || *end != '\0') throw std::runtime_error("'" + line + "' does not parse");
        ++found;
    }
    if (found != 1) throw std::runtime_error("'" + name + " = ' appears " + std::to_string(found) + " times in:\n" + out);
    return v;
}

// Every line of OUT as numbers; throws on a line that does not parse.
inline std::vector<std::vector<double>> rows(const std::string& out) {
    std::vector<std::vector<double>> r;
    std::istringstream in(out);
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream ls(line);
        std::vector<double> v;
        std::string tok;
        while (ls >> tok) {
            char* end = nullptr;
            double x = std::strtod(tok.c_str(), &end);
            if (end == tok.c_str() || *end != '\0') throw std::runtime_error("'" + line + "' does not parse");
            v.push_back(x);
        }
        if (v.empty()) throw std::runtime_error("an empty output line");
        r.push_back(v);
    }
    return r;
}

inline bool contains(const std::string& s, const std::string& part) { return s.find(part) != std::string::npos; }

inline bool readable(const std::string& path) { return access(path.c_str(), R_OK) == 0; }

// Arguments every test takes: the tool, a scratch folder in the build tree, the committed
// cases folder, then any the test wants (EXTRA of them).
struct Args {
    std::string tool, scratch, cases;
    std::vector<std::string> extra;
};
inline Args args(int argc, char** argv, int extra = 0) {
    if (argc != 4 + extra) {
        std::fprintf(stderr, "FAIL: usage: %s TOOL SCRATCH_DIR CASES_DIR (and %d more)\n", argv[0], extra);
        std::exit(2);
    }
    Args a{argv[1], argv[2], argv[3], {}};
    for (int i = 4; i < argc; ++i) a.extra.push_back(argv[i]);
    if (access(a.tool.c_str(), X_OK) != 0) {
        std::fprintf(stderr, "FAIL: the tool %s is not there\n", a.tool.c_str());
        std::exit(1);
    }
    return a;
}

}  // namespace tl
