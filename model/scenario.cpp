#include "scenario.h"

#include <fstream>
#include <sstream>
#include <stdexcept>

#include "params.h"

namespace pasco {

static double as_num(const std::string& v, const std::string& key, const std::string& where) {
    double x;
    if (!parse_number(v, x)) throw std::runtime_error(where + ": " + key + " = \"" + v + "\" is not a number");
    return x;
}
static long as_int(const std::string& v, const std::string& key, const std::string& where) {
    const double x = as_num(v, key, where);
    if (x != static_cast<double>(static_cast<long>(x))) throw std::runtime_error(where + ": " + key + " = \"" + v + "\" is not an integer");
    return static_cast<long>(x);
}
static std::string one_of(const std::string& v, const std::string& key, const std::string& where,
                          std::initializer_list<const char*> ok) {
    for (const char* o : ok)
        if (v == o) return v;
    std::string list;
    for (const char* o : ok) list += std::string(list.empty() ? "" : " | ") + o;
    throw std::runtime_error(where + ": " + key + " = \"" + v + "\" is not one of " + list);
}
// A list key of numbers (words apart by spaces; it may be empty), each word read by conv
// (as_num or as_int) and each number within lo .. hi, else an error that names the key, the
// whole value and what each must be ("each M must be 10 to 14").
template <typename T, typename Conv>
static std::vector<T> bounded_list(const std::string& v, const std::string& key, const std::string& where,
                                   const char* each, double lo, double hi, Conv conv) {
    std::vector<T> out;
    std::istringstream in(v);
    std::string w;
    while (in >> w) {
        const auto x = conv(w, key, where);
        if (!(x >= lo && x <= hi)) {
            std::ostringstream range;
            range << lo << " to " << hi;
            throw std::runtime_error(where + ": " + key + " = \"" + v + "\": each " + each + " must be " + range.str());
        }
        out.push_back(static_cast<T>(x));
    }
    return out;
}

void Scenario::set(const std::string& key, const std::string& v, const std::string& where) {
    if (key == "analysis") analysis = one_of(v, key, where, {"transient", "bandwidth"});
    else if (key == "core") core = one_of(v, key, where, {"verilated", "stub"});
    else if (key == "start") start = one_of(v, key, where, {"cold", "preset"});
    else if (key == "mode") {
        const std::string s = one_of(v, key, where, {"integer", "fractional", "spread"});
        mode = s == "integer" ? Mode::Integer : s == "fractional" ? Mode::Fractional : Mode::Spread;
    } else if (key == "m") m = static_cast<int>(as_int(v, key, where));
    else if (key == "f") f = as_int(v, key, where);
    else if (key == "spread_depth_pct") spread_depth_pct = as_num(v, key, where);
    else if (key == "preset_file") preset_file = v;
    else if (key == "corner") corner = v;
    else if (key == "preset_band") preset_band = static_cast<int>(as_int(v, key, where));
    else if (key == "preset_trim") preset_trim = static_cast<int>(as_int(v, key, where));
    else if (key == "preset_vctrl_v") preset_vctrl_v = as_num(v, key, where);
    else if (key == "phase_error_ns") phase_error_ns = as_num(v, key, where);
    else if (key == "t_end_us") t_end_us = as_num(v, key, where);
    else if (key == "step_time_us") step_time_us = as_num(v, key, where);
    else if (key == "step_fb_edge") step_fb_edge = as_int(v, key, where);
    else if (key == "step_m") step_m = static_cast<int>(as_int(v, key, where));
    else if (key == "step_f") step_f = as_int(v, key, where);
    else if (key == "ripple_mv_pp") ripple_mv_pp = as_num(v, key, where);
    else if (key == "ripple_mhz") ripple_mhz = as_num(v, key, where);
    else if (key == "noise") noise = as_int(v, key, where) != 0;
    else if (key == "seed") seed = as_int(v, key, where);
    else if (key == "grid_ps") grid_ps = as_num(v, key, where);
    else if (key == "pfd_rstb") pfd_rstb = one_of(v, key, where, {"core", "unheld"});
    else if (key == "outside") outside = one_of(v, key, where, {"stop", "flag"});
    else if (key == "ring_latched_starts") ring_latched_starts = static_cast<int>(as_int(v, key, where));
    else if (key == "window_cycles") window_cycles = static_cast<int>(as_int(v, key, where));
    else if (key == "settle_tol_ppm") settle_tol_ppm = as_num(v, key, where);
    else if (key == "jitter_window_us") jitter_window_us = as_num(v, key, where);
    else if (key == "series") series = v;
    else if (key == "noise_spectrum") noise_spectrum = v;
    else if (key == "series_every") series_every = static_cast<int>(as_int(v, key, where));
    else if (key == "bw_m") {
        bw_m.clear();
        std::istringstream in(v);
        std::string w;
        while (in >> w) bw_m.push_back(static_cast<int>(as_int(w, key, where)));
        if (bw_m.empty()) throw std::runtime_error(where + ": bw_m is empty");
    } else if (key == "bw_spread_m") {
        bw_spread_m = bounded_list<int>(v, key, where, "M", 10, 14, as_int);   // may be empty: no spread runs
    } else if (key == "bw_ring_scales") {
        bw_ring_scales = bounded_list<double>(v, key, where, "factor", 0.8, 1.2, as_num);   // may be empty: no scaled rings
    } else if (key == "bw_spread_us") bw_spread_us = as_num(v, key, where);
    else if (key == "bw_pm_ps") bw_pm_ps = as_num(v, key, where);
    else if (key == "bw_f_min_mhz") bw_f_min_mhz = as_num(v, key, where);
    else if (key == "bw_f_max_mhz") bw_f_max_mhz = as_num(v, key, where);
    else if (key == "bw_points") bw_points = static_cast<int>(as_int(v, key, where));
    else if (key == "bw_settle_us") bw_settle_us = as_num(v, key, where);
    else if (key == "bw_measure_us") bw_measure_us = as_num(v, key, where);
    else if (key == "bw_measure_frac_us") bw_measure_frac_us = as_num(v, key, where);
    else if (key == "bw_lock_us") bw_lock_us = as_num(v, key, where);
    else throw std::runtime_error(where + ": unknown scenario key \"" + key + "\"");
}

void Scenario::read_presets() {
    const std::string where = "preset file " + preset_file;
    if (corner.empty()) throw std::runtime_error("scenario: preset_file " + preset_file + " needs corner (tt, ss_hot, ff_cold: the parameter file's corner)");
    std::ifstream in(preset_file);
    if (!in) throw std::runtime_error(where + ": cannot be opened");
    std::string line;
    int no = 0, found = 0;
    while (std::getline(in, line)) {
        ++no;
        const std::string body = trim(line.substr(0, line.find('#')));
        if (body.empty()) continue;
        std::istringstream ws(body);
        std::string c, b, t, v, st, extra;
        const std::string at = where + ", line " + std::to_string(no);
        if (!(ws >> c >> b >> t >> v >> st) || (ws >> extra))
            throw std::runtime_error(at + ": not \"corner band trim vctrl_V ref_step_ns\"");
        if (c != corner) continue;
        if (found) throw std::runtime_error(at + ": corner " + corner + " is given twice (first on line " + std::to_string(found) + ")");
        found = no;
        const long band = as_int(b, "band", at), tr = as_int(t, "trim", at);
        const double vc = as_num(v, "vctrl", at);
        // the transistor bench's reference step at the release (its means of placing the start's
        // phase error): checked, not used; the model takes that phase error as phase_error_ns
        const double step = as_num(st, "ref_step_ns", at);
        if (band < 0 || band > 15 || tr < 0 || tr > 15 || !(vc > 0.0 && vc < 2.0) || !(step > -1.0 && step < 3.0))
            throw std::runtime_error(at + ": band " + b + ", trim " + t + ", vctrl " + v + ", ref_step_ns " + st +
                                     " out of range (0..15, 0..15, 0..2 V, -1..3 ns)");
        preset_band = static_cast<int>(band);
        preset_trim = static_cast<int>(tr);
        preset_vctrl_v = vc;
    }
    if (!found) throw std::runtime_error(where + ": no line for corner " + corner);
}

Scenario Scenario::load(const std::string& path, const std::vector<std::string>& overrides) {
    Scenario s;
    std::ifstream in(path);
    if (!in) throw std::runtime_error("scenario file " + path + ": cannot be opened");
    std::string line;
    int no = 0;
    while (std::getline(in, line)) {
        ++no;
        std::string body = trim(line.substr(0, line.find('#')));
        if (body.empty()) continue;
        const std::string where = "scenario file " + path + ", line " + std::to_string(no);
        const size_t eq = body.find('=');
        if (eq == std::string::npos) throw std::runtime_error(where + ": no '=' in \"" + body + "\"");
        const std::string key = trim(body.substr(0, eq));
        std::string val = trim(body.substr(eq + 1));
        // A relative preset file in a scenario file: from the scenario file's folder.
        if (key == "preset_file" && !val.empty() && val[0] != '/') {
            const size_t slash = path.rfind('/');
            if (slash != std::string::npos) val = path.substr(0, slash + 1) + val;
        }
        s.set(key, val, where);
    }
    for (const auto& o : overrides) {
        const size_t eq = o.find('=');
        if (eq == std::string::npos) throw std::runtime_error("command line: \"" + o + "\" is not key=value");
        s.set(trim(o.substr(0, eq)), trim(o.substr(eq + 1)), "command line");
    }
    if (s.start == "preset" && !s.preset_file.empty()) s.read_presets();
    if (s.m < 9 || s.m > 14) throw std::runtime_error("scenario: m = " + std::to_string(s.m) + " is outside 9..14");
    if (s.f < 0 || s.f >= (1L << 19)) throw std::runtime_error("scenario: f is outside 0 .. 2^19-1");
    if (s.step_f < 0 || s.step_f >= (1L << 19)) throw std::runtime_error("scenario: step_f is outside 0 .. 2^19-1");
    if (s.step_fb_edge != -1 && s.step_fb_edge < 2) throw std::runtime_error("scenario: step_fb_edge must be 2 or more (or -1: none)");
    if (s.step_fb_edge > 0 && s.step_time_us >= 0) throw std::runtime_error("scenario: step_fb_edge and step_time_us are two places for one step: give one");
    if (s.window_cycles < 1 || s.series_every < 1 || s.bw_points < 2) throw std::runtime_error("scenario: window_cycles, series_every must be >= 1 and bw_points >= 2");
    // The bandwidth analysis's figures are a loop's at its lock point: it always stops at the
    // model's limits (model/README.md, What the model knows).
    if (s.analysis == "bandwidth" && s.outside != "stop")
        throw std::runtime_error("scenario: outside = " + s.outside + " is for transient runs; the bandwidth analysis stops at its limits");
    return s;
}

}  // namespace pasco
