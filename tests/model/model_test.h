// Support for the loop model's known-answer tests: counted checks, the development parameter
// file with keys replaced, and a way to run pasco_model and read what it printed. Each test is
// one executable, given the program, a scratch folder and the cases folder; it exits non-zero
// if any check failed, if no check ran, or if it threw.
#pragma once

#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>

#include "params.h"

namespace mt {

inline int& failures() { static int n = 0; return n; }
inline int& checks() { static int n = 0; return n; }

inline void check(bool ok, const std::string& what, const char* file, int line) {
    ++checks();
    if (!ok) {
        ++failures();
        std::fprintf(stderr, "FAIL %s:%d: %s\n", file, line, what.c_str());
    }
}
inline std::string num(double x) {
    char b[64];
    std::snprintf(b, sizeof b, "%.10g", x);
    return b;
}
#define CHECK(cond) mt::check((cond), #cond, __FILE__, __LINE__)
#define CHECK_NEAR(got, want, tol)                                                                       \
    do {                                                                                                 \
        const double g_ = (got), w_ = (want), t_ = (tol);                                                \
        mt::check(std::isfinite(g_) && std::fabs(g_ - w_) <= t_,                                         \
                  std::string(#got) + " = " + mt::num(g_) + ", want " + mt::num(w_) + " +- " + mt::num(t_), \
                  __FILE__, __LINE__);                                                                   \
    } while (0)

struct Args {
    std::string program, scratch, cases;
};

inline int run_test(const char* name, int argc, char** argv, const std::function<void(const Args&)>& body) {
    if (argc < 4) {
        std::fprintf(stderr, "%s: usage: %s PROGRAM SCRATCH CASES\n", name, argv[0]);
        return 2;
    }
    Args a{argv[1], argv[2], argv[3]};
    try {
        body(a);
    } catch (const std::exception& e) {
        std::fprintf(stderr, "FAIL %s: exception: %s\n", name, e.what());
        ++failures();
    }
    std::printf("%s: %d checks, %d failed\n", name, checks(), failures());
    if (checks() == 0) return 1;
    return failures() == 0 ? 0 : 1;
}

inline std::string read_text(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::stringstream ss;
    ss << in.rdbuf();
    return ss.str();
}

inline void write_text(const std::string& path, const std::string& text) {
    std::ofstream out(path);
    out << text;
    if (!out) throw std::runtime_error("cannot write " + path);
}

// The development parameters with some keys set to other values.
inline pasco::ParamFile dev_params(const Args& a, const std::map<std::string, double>& set = {}) {
    pasco::ParamFile p = pasco::ParamFile::load(a.cases + "/dev_params.txt");
    for (const auto& kv : set) p = p.with(kv.first, kv.second);
    return p;
}

struct Result {
    int status = -1;
    std::string out, err;
    std::map<std::string, std::string> figures;
    double fig(const std::string& k) const {
        auto it = figures.find(k);
        if (it == figures.end()) throw std::runtime_error("no figure " + k + " in the output:\n" + out);
        return std::stod(it->second);
    }
};

// Runs `program args...` with stdout and stderr to files in the scratch folder.
inline Result run(const Args& a, const std::string& args, const std::string& tag) {
    const std::string o = a.scratch + "/" + tag + ".out", e = a.scratch + "/" + tag + ".err";
    const std::string cmd = "'" + a.program + "' " + args + " > '" + o + "' 2> '" + e + "'";
    const int rc = std::system(cmd.c_str());
    Result r;
    r.status = WIFEXITED(rc) ? WEXITSTATUS(rc) : -1;
    r.out = read_text(o);
    r.err = read_text(e);
    std::istringstream in(r.out);
    std::string line;
    while (std::getline(in, line)) {
        const size_t eq = line.find(" = ");
        if (eq != std::string::npos) r.figures[line.substr(0, eq)] = line.substr(eq + 3);
    }
    return r;
}

// One classical Runge-Kutta step of h for a two-state system (x2, x1) whose derivatives
// deriv(x2, x1, d2, d1) gives: the reference against which the tests hold the filter's exact
// solutions.
template <class Deriv>
void rk4_step(const Deriv& deriv, double& x2, double& x1, double h) {
    double a2, a1, b2, b1, c2, c1, d2, d1;
    deriv(x2, x1, a2, a1);
    deriv(x2 + 0.5 * h * a2, x1 + 0.5 * h * a1, b2, b1);
    deriv(x2 + 0.5 * h * b2, x1 + 0.5 * h * b1, c2, c1);
    deriv(x2 + h * c2, x1 + h * c1, d2, d1);
    x2 += h / 6 * (a2 + 2 * b2 + 2 * c2 + d2);
    x1 += h / 6 * (a1 + 2 * b1 + 2 * c1 + d1);
}

}  // namespace mt
