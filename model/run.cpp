#include "run.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <complex>
#include <fstream>
#include <iomanip>
#include <limits>
#include <ostream>
#include <sstream>
#include <stdexcept>
#include <vector>

#include "constants.h"
#include "ldo.h"
#include "loop.h"
#include "loop_filter.h"
#include "loop_noise.h"
#include "charge_pump.h"
#include "pfd.h"
#include "rtl_constants.h"
#include "ring_vco.h"
#include "small_signal.h"
#include "stub_core.h"
#ifdef PASCO_HAVE_VERILATED
#include "verilated_core.h"
#endif

namespace pasco {

bool have_verilated_core() {
#ifdef PASCO_HAVE_VERILATED
    return true;
#else
    return false;
#endif
}

std::unique_ptr<Core> make_core(const std::string& kind) {
    if (kind == "stub") return std::make_unique<StubCore>();
#ifdef PASCO_HAVE_VERILATED
    if (kind == "verilated") return std::make_unique<VerilatedCore>();
#endif
    throw std::runtime_error("core \"" + kind + "\" is not built into this program (the RTL's pasco_core was not Verilated)");
}

void choose_preset(const ParamFile& p, double nf, int& band, double& vctrl) {
    RingVco vco(p, 0, false);
    Ldo ldo(p);
    ldo.set_level(vco.table_vreg());  // as the loop runs it (Loop)
    const double fref = p.get("ref_freq_mhz") * 1e6;
    const double target = nf * fref;
    if (band < 0) {
        double best = 1e300;
        for (int b = 0; b < RingVco::kBands; ++b) {
            const double d = std::fabs(vco.freq(b, 0.325, ldo.nominal()) - target);
            if (d < best) { best = d; band = b; }
        }
    }
    double lo = 0.0, hi = p.get("vdd_v");
    if (vco.freq(band, lo, ldo.nominal()) > target || vco.freq(band, hi, ldo.nominal()) < target)
        throw std::runtime_error("preset: band " + std::to_string(band) + " cannot reach the ratio's frequency");
    for (int k = 0; k < 100; ++k) {
        const double mid = 0.5 * (lo + hi);
        if (vco.freq(band, mid, ldo.nominal()) < target) lo = mid; else hi = mid;
    }
    vctrl = 0.5 * (lo + hi);
}

// The ratio that the logic gives for {M, F} in a mode: the word clamped to N_F 9.95 .. 14
// (pasco_divctl); in integer mode the MASH is held, leaving F's integer eighths.
static double ratio(Mode mode, int m, long f) {
    long w = (static_cast<long>(m) << 19) + f;
    w = std::clamp(w, rtl::kWordMin, rtl::kWordMax);
    return mode == Mode::Integer ? static_cast<double>(w >> 16) / 8.0 : static_cast<double>(w) / 524288.0;
}

double hold_up_level(const ParamFile& p, int trim) {
    // The filter held (Vh behind Rh) with the pump's up on at the trim, from Vh on both
    // capacitors, in steps of 10 ns (the current taken at each step's start) for 40 us, 40
    // of the hold's slow time constants at tt.
    LoopFilter f(p);
    Pfd pfd(p);
    ChargePump cp(p);
    cp.set_trim(trim);
    const double vh = p.get("cp_vchold_v", 0.0, 2.0), rh = p.get("cp_hold_r_kohm", 1e-3, 1e6) * 1e3;
    f.set(vh, vh);
    f.set_hold(true, vh, rh);
    for (int k = 0; k < 4000; ++k) f.advance(10e-9, cp.current(true, false, f.vctrl()));
    return f.vctrl();
}

double chord_gain(const RingVco& vco, int band, double va, double vb) {
    const double vreg = vco.table_vreg();
    return (vco.freq(band, vb, vreg) - vco.freq(band, va, vreg)) / (vb - va);
}

double pump_noise_on_time(const Pfd& pfd, const ChargePump& cp, double v, double t_ref) {
    return pfd.d_up() + pfd.d_dn() + std::fabs(cp.static_error(v, t_ref));
}

FromHold farthest_from_hold(const std::vector<LockPoint>& pts, double vh) {
    FromHold r;
    for (size_t i = 0; i < pts.size(); ++i) {
        const double dv = pts[i].vctrl_v - vh;
        if (!std::isfinite(dv)) continue;
        if (r.index < 0 || std::fabs(dv) > std::fabs(r.dv)) {
            r.index = static_cast<int>(i);
            r.dv = dv;
        }
    }
    return r;
}

namespace {

// Where the PFD's reset comes from in this run: the logic's own pfd_rstb port ("port"), the
// logic's div_rstb (a logic without the port), the stub's, or the what-if "unheld".
std::string pfd_rstb_source(const Scenario& s, const Core& c) {
    if (s.pfd_rstb == "unheld") return "unheld";
    if (c.name() == "stub") return "stub";
#ifdef PASCO_HAVE_VERILATED
    if (s.core == "verilated") return VerilatedCore::has_pfd_rstb_port() ? "port" : "div_rstb";
#endif
    return c.drives_pfd_rstb() ? "port" : "div_rstb";
}

struct Built {
    std::unique_ptr<Core> core;
    std::unique_ptr<Loop> loop;
    CoreSetup setup;
    double hold_up_model = NAN, hold_up_bench = NAN;
};

// nf_preset: the ratio for which a preset start picks its band and vctrl.
Built build(const ParamFile& p, const Scenario& s, int m, long f, Mode mode, double nf_preset) {
    Built b;
    b.core = make_core(s.core);
    LoopConfig cfg;
    cfg.noisy = s.noise;
    cfg.seed = static_cast<uint64_t>(s.seed);
    cfg.ripple_v_pp = s.ripple_mv_pp * 1e-3;
    cfg.ripple_hz = s.ripple_mhz * 1e6;
    cfg.preset = s.start == "preset";
    cfg.phase_error = s.phase_error_ns * 1e-9;
    if (s.grid_ps < 0) throw std::runtime_error("scenario: grid_ps must be >= 0");
    cfg.grid = s.grid_ps * 1e-12;
    cfg.pfd_reset_while_held = s.pfd_rstb == "unheld";
    cfg.outside = s.outside == "flag";
    if (s.ring_latched_starts < 0) throw std::runtime_error("scenario: ring_latched_starts must be >= 0");
    cfg.ring_latched_starts = s.ring_latched_starts;
    b.setup.mode = mode;
    b.setup.m = m;
    b.setup.f = static_cast<uint32_t>(f);
    b.setup.spread_depth = s.spread_depth_pct / 100.0;
    b.setup.preset = cfg.preset;
    b.setup.trim = s.preset_trim;
    if (cfg.preset) {
        int band = s.preset_band;
        double v = s.preset_vctrl_v;
        if (band < 0 || v < 0) {
            // The ring's own table picks what the scenario leaves open.
            double vv;
            choose_preset(p, nf_preset, band, vv);
            if (v < 0) v = vv;
        }
        b.setup.band = band;
        cfg.preset_band = band;
        cfg.preset_trim = s.preset_trim;
        cfg.preset_vctrl = v;
    }
    b.loop = std::make_unique<Loop>(p, *b.core, cfg);
    b.hold_up_model = hold_up_level(p);
    b.hold_up_bench = b.loop->hold_up_bench();
    p.require_all_used();
    return b;
}

struct Trace {
    std::vector<double> t, f, v, ph;
    std::vector<CoreOutputs> o;
};

// Mean of f over the `w` cycles that end at index i (inclusive).
double window_mean(const std::vector<double>& f, size_t i, int w) {
    const size_t a = i + 1 >= static_cast<size_t>(w) ? i + 1 - w : 0;
    double s = 0;
    for (size_t k = a; k <= i; ++k) s += f[k];
    return s / static_cast<double>(i + 1 - a);
}

// vctrl's time mean over the w reference cycles that end at index i (inclusive), from C1's
// voltage v1 at the reference edges: v1 barely moves within a cycle (a pulse's charge moves it
// by q/C1), and C1 dv1/dt = (vctrl - v1)/R1 (noise off) makes vctrl's time mean v1's plus
// R1 C1 times v1's slope over the window. vctrl itself, sampled at the reference's edges,
// catches the pulses' course on C2 (with fb first, the dn side's I e / C2 at the edge).
double vctrl_mean(const std::vector<double>& t, const std::vector<double>& v1, size_t i, int w, double r1c1) {
    const size_t a = i + 1 >= static_cast<size_t>(w) ? i + 1 - w : 0;
    const double slope = t[i] > t[a] ? (v1[i] - v1[a]) / (t[i] - t[a]) : 0.0;
    return window_mean(v1, i, w) + r1c1 * slope;
}

std::string fmt(double x, int prec = 6) {
    if (!std::isfinite(x)) return "none";
    std::ostringstream o;
    o << std::setprecision(prec) << x;
    return o.str();
}

// The hold's level with the pump's up on at trim 15: the model's own (hold_up_level) beside
// the pump bench's (cp_vchold_up_t15_v).
void print_hold(const Built& b, std::ostream& out) {
    out << "hold_up_level_v = " << fmt(b.hold_up_model) << "\n";
    out << "hold_up_bench_v = " << fmt(b.hold_up_bench) << "\n";
    out << "hold_up_diff_mv = " << fmt((b.hold_up_model - b.hold_up_bench) * 1e3, 4) << "\n";
}

}  // namespace

int run_transient(const ParamFile& p, const Scenario& s, std::ostream& out) {
    const auto wall0 = std::chrono::steady_clock::now();
    Built b = build(p, s, s.m, s.f, s.mode, ratio(s.mode, s.m, s.f));
    Loop& loop = *b.loop;
    const double fref = loop.reference().freq();
    Trace tr;
    std::ofstream series;
    if (!s.series.empty()) {
        series.open(s.series);
        if (!series) throw std::runtime_error("cannot write the series file " + s.series);
        series << "# t_us f_vco_hz vctrl_v band trim lock ldo_en vc_hold div_rstb pfd_rstb  (f_vco: the ring's mean frequency over the reference cycle that ends at t)\n";
        series << std::setprecision(10);
    }
    long kseries = 0;
    loop.on_ref = [&](const RefSample& r) {
        tr.t.push_back(r.t);
        tr.f.push_back(r.f_avg);
        tr.v.push_back(r.vctrl);
        tr.ph.push_back(r.phase);
        tr.o.push_back(r.out);
        if (series.is_open() && (kseries++ % s.series_every) == 0)
            series << r.t * 1e6 << ' ' << r.f_avg << ' ' << r.vctrl << ' ' << r.out.band << ' ' << r.out.trim << ' '
                   << r.out.lock << ' ' << r.out.ldo_en << ' ' << r.out.vc_hold << ' ' << r.out.div_rstb << ' '
                   << r.out.pfd_rstb << '\n';
    };
    loop.start(b.setup);
    const double t_end = s.t_end_us * 1e-6;
    const bool step_fb = s.step_fb_edge > 0;
    const bool step = step_fb || (s.step_time_us >= 0 && s.step_time_us * 1e-6 < t_end);
    size_t k_step = 0;
    double t_step = t_end;  // where the word changed
    if (step_fb) {
        // after fb edge step_fb_edge - 1 (on_fb counts the divider's edges from 0)
        bool stepped = false;
        loop.on_fb = [&](double, int64_t k) {
            if (!stepped && k + 2 == s.step_fb_edge) {
                loop.set_word(s.step_m, static_cast<uint32_t>(s.step_f));
                k_step = tr.t.size();
                t_step = loop.time();
                stepped = true;
            }
        };
        loop.run_until(t_end);
        loop.on_fb = nullptr;
        if (!stepped)
            throw std::runtime_error("scenario: the run ended before fb edge " + std::to_string(s.step_fb_edge - 1) +
                                     ", after which step_fb_edge changes the word");
    } else if (step) {
        loop.run_until(s.step_time_us * 1e-6);
        k_step = tr.t.size();
        t_step = loop.time();
        loop.set_word(s.step_m, static_cast<uint32_t>(s.step_f));
    }
    loop.run_until(t_end);
    const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - wall0).count();

    const double nf0 = ratio(s.mode, s.m, s.f);
    const double nf1 = step ? ratio(s.mode, s.step_m, s.step_f) : nf0;
    const size_t n = tr.t.size();
    if (n < static_cast<size_t>(s.window_cycles) + 2) throw std::runtime_error("the run is shorter than the mean frequency's window");

    out << "core = " << b.core->name() << "\n";
    out << "start = " << s.start << "\n";
    out << "pfd_rstb_from = " << pfd_rstb_source(s, *b.core) << "\n";
    out << "n_f = " << fmt(nf1, 10) << "\n";
    out << "t_end_us = " << fmt(s.t_end_us) << "\n";
    // The core's lock: the first reference edge after which it stays high to the end.
    double t_lock = NAN;
    for (size_t k = n; k-- > 0;) {
        if (!tr.o[k].lock) break;
        t_lock = tr.t[k];
    }
    out << "lock_time_us = " << fmt(t_lock * 1e6) << "\n";
    int fails = 0;
    if (!std::isfinite(t_lock) && b.core->name() != "stub") ++fails;  // the stub has no lock detector
    // Settling: the last reference edge at which the window's mean frequency is off by more
    // than the tolerance (against the ratio in force), after the start or the step.
    // Over reference edges k0 .. k1-1; NaN if the window's mean is still off at k1-1.
    auto settle_after = [&](size_t k0, size_t k1, double nf) {
        const double target = nf * fref;
        double t_last = std::numeric_limits<double>::quiet_NaN();
        if (k1 < k0 + s.window_cycles + 1) return t_last;
        for (size_t k = k0 + s.window_cycles; k < k1; ++k) {
            const double e = (window_mean(tr.f, k, s.window_cycles) / target - 1) * 1e6;
            if (std::fabs(e) > s.settle_tol_ppm) t_last = tr.t[k];
        }
        const double e_end = (window_mean(tr.f, k1 - 1, s.window_cycles) / target - 1) * 1e6;
        if (std::fabs(e_end) > s.settle_tol_ppm) return std::numeric_limits<double>::quiet_NaN();  // not settled by the end
        return std::isfinite(t_last) ? t_last - (k0 ? tr.t[k0] : 0.0) : 0.0;
    };
    if (s.mode != Mode::Spread) {
        // The settling time beside the lock time: the last reference edge at which the mean
        // over window_cycles is off by more than settle_tol_ppm, from t = 0 as lock_time_us.
        const double ts0 = settle_after(0, step ? k_step : n, nf0);
        out << "settle_time_us = " << fmt(ts0 * 1e6) << "\n";
        out << "settle_tol_ppm = " << fmt(s.settle_tol_ppm) << "\n";
        out << "settle_window_cycles = " << s.window_cycles << "\n";
        if (!step && !std::isfinite(ts0)) ++fails;
        const double e = (window_mean(tr.f, n - 1, s.window_cycles) / (nf1 * fref) - 1) * 1e6;
        out << "freq_error_ppm = " << fmt(e) << "\n";
        out << "freq_error_abs_ppm = " << fmt(std::fabs(e)) << "\n";
        if (step) {
            const double ts1 = settle_after(k_step, n, nf1);
            out << "settle_after_step_us = " << fmt(ts1 * 1e6) << "\n";
            if (!std::isfinite(ts1)) ++fails;
        }
    } else {
        // Over the last whole triangle (rtl::kTriangleCycles, 8000 reference cycles): the window
        // mean's largest and smallest frequency, and their depth. The mean is compared with the
        // triangle's middle at the depth that the registers programme (floor(d 2^16) / 2^16,
        // at most 327 / 2^16 = 0.499 %), not the depth asked for.
        const size_t per = static_cast<size_t>(rtl::kTriangleCycles);
        const double d_prog = rtl::programmed_depth(s.spread_depth_pct / 100.0);
        if (n < per + s.window_cycles) {
            out << "spread_depth_pct = none\n";
        } else {
            double fmax = 0, fmin = 1e300, fsum = 0;
            for (size_t k = n - per; k < n; ++k) {
                const double m = window_mean(tr.f, k, s.window_cycles);
                fmax = std::max(fmax, m);
                fmin = std::min(fmin, m);
                fsum += tr.f[k];
            }
            out << "spread_fmax_hz = " << fmt(fmax, 10) << "\n";
            out << "spread_fmin_hz = " << fmt(fmin, 10) << "\n";
            out << "spread_depth_pct = " << fmt((fmax - fmin) / (nf1 * fref) * 100) << "\n";
            out << "spread_depth_programmed_pct = " << fmt(d_prog * 100) << "\n";
            out << "spread_mean_error_ppm = " << fmt((fsum / per / (nf1 * fref * (1 - d_prog / 2)) - 1) * 1e6) << "\n";
        }
    }
    if (s.jitter_window_us > 0 && s.mode == Mode::Spread) {
        // The triangle's own phase is not a jitter: the figure is for spread off.
        out << "tie_rms_ps = none\ntie_pp_ps = none\n";
    } else if (s.jitter_window_us > 0) {
        // The ring's phase at the reference's edges over the window, a straight line removed
        // (least squares): its rms over the fitted frequency is the jitter from about 1/window
        // up, every frequency above f_ref/2 aliased in (the sampling does not change the
        // variance). From the parameter file's noise figures and the MASH's shaped phase.
        const double t0 = tr.t[n - 1] - s.jitter_window_us * 1e-6;
        size_t a = n - 1;
        while (a > 0 && tr.t[a - 1] >= t0) --a;
        const size_t m = n - a;
        if (m < 16 || tr.t[a] < 0) throw std::runtime_error("jitter_window_us is longer than the run");
        double sx = 0, sy = 0, sxx = 0, sxy = 0;
        for (size_t k = a; k < n; ++k) {
            const double x = tr.t[k] - tr.t[a], y = tr.ph[k] - tr.ph[a];
            sx += x; sy += y; sxx += x * x; sxy += x * y;
        }
        const double mm = static_cast<double>(m);
        const double slope = (mm * sxy - sx * sy) / (mm * sxx - sx * sx), icpt = (sy - slope * sx) / mm;
        double ss = 0, rmax = -1e300, rmin = 1e300;
        for (size_t k = a; k < n; ++k) {
            const double r = (tr.ph[k] - tr.ph[a]) - (icpt + slope * (tr.t[k] - tr.t[a]));
            ss += r * r;
            rmax = std::max(rmax, r);
            rmin = std::min(rmin, r);
        }
        out << "tie_rms_ps = " << fmt(std::sqrt(ss / mm) / slope * 1e12) << "\n";
        out << "tie_pp_ps = " << fmt((rmax - rmin) / slope * 1e12) << "\n";
        out << "tie_window_us = " << fmt(s.jitter_window_us) << "\n";
    }
    double t_held_end = NAN;
    if (s.start == "cold") {
        // The held search: the first stretch of reference edges with vctrl held and the divider
        // running (the band search's counts); vctrl's change over it, and whether the PFD was
        // in reset all along (pfd_rstb low: the pump idle) or not.
        size_t a = 0;
        while (a < n && !(tr.o[a].vc_hold && tr.o[a].div_rstb)) ++a;
        size_t z = a;
        bool pfd_reset = true;
        while (z < n && tr.o[z].vc_hold && tr.o[z].div_rstb) {
            if (tr.o[z].pfd_rstb) pfd_reset = false;
            ++z;
        }
        if (z > a + 1) {
            t_held_end = tr.t[z - 1];
            out << "held_search_us = " << fmt((tr.t[z - 1] - tr.t[a]) * 1e6) << "\n";
            out << "held_search_start_vctrl_v = " << fmt(tr.v[a]) << "\n";
            out << "held_search_drift_mv = " << fmt((tr.v[z - 1] - tr.v[a]) * 1e3, 4) << "\n";
            double vmin = 1e300, vmax = -1e300;
            for (size_t k = a; k < z; ++k) { vmin = std::min(vmin, tr.v[k]); vmax = std::max(vmax, tr.v[k]); }
            out << "held_search_span_mv = " << fmt((vmax - vmin) * 1e3, 4) << "\n";
            out << "held_search_pfd_reset = " << (pfd_reset ? 1 : 0) << "\n";
        } else {
            out << "held_search_us = none\nheld_search_drift_mv = none\n";
        }
    }
    print_hold(b, out);
    const CoreOutputs& o = loop.outputs();
    out << "final_vctrl_v = " << fmt(loop.vctrl()) << "\n";
    out << "final_band = " << o.band << "\n";
    out << "final_trim = " << o.trim << "\n";
    out << "lock = " << o.lock << "\n";
    out << "lol = " << o.lol << "\n";
    out << "cal_fail = " << o.cal_fail << "\n";
    out << "divider_timing_violations = " << loop.divider_timing_violations() << "\n";
    out << "divider_fb_on_handover = " << loop.divider_fb_on_handover() << "\n";
    // What the model knows (Loop: the ring's table while it runs, the pump's window while it
    // conducts): vctrl's extremes where it was checked, and the time outside (0 unless the
    // scenario says outside = flag: a run that leaves them stops).
    const Outside& ox = loop.outside();
    out << "vctrl_min_v = " << fmt(ox.vmin) << "\n";
    out << "vctrl_max_v = " << fmt(ox.vmax) << "\n";
    out << "time_outside_tables_us = " << fmt(ox.time * 1e6) << "\n";
    if (s.outside == "flag") {
        out << "time_outside_ring_table_us = " << fmt(ox.time_ring * 1e6) << "\n";
        out << "time_outside_pump_window_us = " << fmt(ox.time_pump * 1e6) << "\n";
        const bool left = std::isfinite(ox.t_first);
        out << "outside_tables = " << (left ? 1 : 0) << "\n";
        std::string flagged;
        if (left) {
            out << "outside_tables_first_us = " << fmt(ox.t_first * 1e6) << "\n";
            out << "outside_tables_first_vctrl_v = " << fmt(ox.v_first) << "\n";
            out << "outside_tables_first_limit = " << ox.key_first << "\n";
            // The figures whose measurement ends after the first crossing rest on what the
            // model did outside its tables: the settling before a step if it came first, the
            // held search if it ended after it, and every figure of the run's end.
            auto add = [&](const char* k) { flagged += (flagged.empty() ? "" : " ") + std::string(k); };
            if (s.mode != Mode::Spread && (!step || ox.t_first < t_step)) add("settle_time_us");
            if (step && s.mode != Mode::Spread) add("settle_after_step_us");
            add("lock_time_us");
            if (s.mode != Mode::Spread) add("freq_error_ppm");
            else add("spread_depth_pct spread_mean_error_ppm");
            if (s.jitter_window_us > 0) add("tie_rms_ps tie_pp_ps");
            if (std::isfinite(t_held_end) && ox.t_first < t_held_end) add("held_search_drift_mv held_search_span_mv");
            add("final_vctrl_v final_band final_trim lock lol cal_fail");
        }
        out << "outside_tables_flagged = " << (flagged.empty() ? "none" : flagged) << "\n";
    }
    out << "events = " << loop.events() << "\n";
    out << "wall_s = " << fmt(wall, 4) << "\n";
    out << "speed_us_per_s = " << fmt(s.t_end_us / wall, 4) << "\n";
    return fails;
}

namespace {

// The transfer from the reference's phase to fb's at fm, from a run already locked: the
// reference is modulated by amp seconds at fm; after a settle, the complex amplitudes of the
// modulation and of fb's edge displacement over whole periods give H = Cf / Cr.
std::complex<double> measure_h(Loop& loop, double fm, double amp, double settle, double measure) {
    const double t0 = loop.time();
    Reference& ref = loop.reference();
    ref.set_modulation(amp, fm, t0);
    loop.run_until(t0 + std::max(settle, 3.0 / fm));
    const double tm = loop.time();
    const double len = std::ceil(std::max(measure, 4.0 / fm) * fm) / fm;
    std::vector<double> tfb, tref;
    loop.on_fb = [&](double t, int64_t) { tfb.push_back(t); };
    loop.on_ref = [&](const RefSample& r) { tref.push_back(ref.ideal(r.k)); };
    loop.run_until(tm + len);
    loop.on_fb = nullptr;
    loop.on_ref = nullptr;
    ref.set_modulation(0.0, 0.0, 0.0);
    const double T = ref.period();
    const size_t nfb = tfb.size();
    if (nfb < 16) throw std::runtime_error("bandwidth: too few fb edges in the window");
    // fb's displacement against a uniform grid; the mean is removed.
    std::vector<double> e(nfb), ti(nfb);
    double mean = 0;
    for (size_t j = 0; j < nfb; ++j) {
        ti[j] = tfb[0] + static_cast<double>(j) * T;
        e[j] = tfb[j] - ti[j];
        mean += e[j];
    }
    mean /= static_cast<double>(nfb);
    std::complex<double> cf = 0, cr = 0;
    const double w = 2 * kPi * fm;
    for (size_t j = 0; j < nfb; ++j) cf += (e[j] - mean) * std::polar(1.0, -w * ti[j]);
    for (double t : tref) cr += Reference::modulation_at(t, amp, fm, t0) * std::polar(1.0, -w * t);
    cr *= static_cast<double>(nfb) / static_cast<double>(tref.size());
    return cf / cr;
}

}  // namespace

int run_bandwidth(const ParamFile& p, const Scenario& s, std::ostream& out) {
    // The bandwidth analysis's figures are a loop's at its lock point: a run that leaves the
    // ring's table or the pump's window has none to give, so it always stops (Loop).
    if (s.outside != "stop")
        throw std::runtime_error("scenario: outside = " + s.outside + " is for transient runs; the bandwidth analysis stops at its limits");
    const auto wall0 = std::chrono::steady_clock::now();
    double vmin_all = INFINITY, vmax_all = -INFINITY;
    double sim_total = 0;
    double bw_min = 1e300, bw_max = 0, pk_max = -1e300;
    std::ofstream series;
    if (!s.series.empty()) {
        series.open(s.series);
        if (!series) throw std::runtime_error("cannot write the series file " + s.series);
        series << "# m f_mod_hz h_mag_db h_phase_deg  (the linearised run's transfer, reference phase to fb)\n";
    }
    int fails = 0;
    // The lock points (vctrl at lock) of every run, for their distance from the hold level.
    const double vh = p.get("cp_vchold_v", 0.0, 2.0);
    std::vector<LockPoint> locks;
    {
        // The ring's phase noise that the noise parameters give (RingVco: from the ISF).
        RingVco vco(p, 0, false);
        out << "vco_pn_1mhz_dbc_hz = " << fmt(vco.phase_noise_dbc_hz(1e6), 5) << "\n";
        out << "vco_pn_corner_mhz = " << fmt(vco.noise_corner() * 1e-6, 4) << "\n";
    }
    // One bandwidth run at M on the parameters pp; k the figures' infix ("_m9"); full: every
    // figure (the nominal ring), else those of a scaled ring (band, trim, Delta, vctrl, gain,
    // the run's bandwidth and peaking). Returns the run's bandwidth (Hz), NaN if none.
    auto one = [&](const ParamFile& pp, int m, const std::string& k, bool full) -> double {
        // Integer mode at M; below the specification's span of N_F (9.95 .. 14, which the
        // register block enforces and pasco_divctl clamps to) the lowest ratio, N_F = 9.95
        // (the word rtl::kWordMin = 5216666 / 2^19), in fractional mode.
        const long w = static_cast<long>(m) << 19;
        const bool low = w < rtl::kWordMin;
        Built b = low ? build(pp, s, 9, rtl::kWordMin - (9L << 19), Mode::Fractional, rtl::kWordMin / 524288.0)
                      : build(pp, s, m, 0, Mode::Integer, std::min(static_cast<double>(m), 14.0));
        Loop& loop = *b.loop;
        const double fref = loop.reference().freq();
        std::vector<double> f, tv, v1;
        loop.on_ref = [&](const RefSample& r) { f.push_back(r.f_avg); tv.push_back(r.t); v1.push_back(r.vmid); };
        loop.start(b.setup);
        loop.run_until(s.bw_lock_us * 1e-6);
        loop.on_ref = nullptr;
        vmin_all = std::min(vmin_all, loop.outside().vmin);
        vmax_all = std::max(vmax_all, loop.outside().vmax);
        // The ratio that the logic gave (the RTL clamps N_F to 9.95 .. 14: M = 9 runs at 9.95),
        // from the mean frequency; locked if two successive windows agree within the tolerance
        // and the ratio is within 1 of M (M = 9's 9.95 included; a band or lock gone wrong
        // lands farther off).
        const size_t nf = f.size();
        if (nf < 2 * static_cast<size_t>(s.window_cycles) + 2) throw std::runtime_error("bandwidth: bw_lock_us is shorter than two windows");
        const double fa = window_mean(f, nf - 1, s.window_cycles), fb = window_mean(f, nf - 1 - s.window_cycles, s.window_cycles);
        const double n_eff = fa / fref;
        const double drift = (fa / fb - 1) * 1e6;
        out << "bw" << k << "_n = " << fmt(n_eff, 8) << "\n";
        out << "bw" << k << "_lock_drift_ppm = " << fmt(drift) << "\n";
        if (std::fabs(drift) > s.settle_tol_ppm || std::fabs(n_eff - m) > 1.0) {
            out << "bw" << k << "_run_mhz = none\n";
            sim_total += loop.time();
            return NAN;
        }
        if (full && m == s.bw_m.front()) print_hold(b, out);
        const CoreOutputs o = loop.outputs();
        const double v = loop.vctrl();
        // The detector's gain from the pump's charge table at the static error (ChargePump::kpd),
        // not its static current (printed beside it).
        const double kpd = loop.pump().kpd(v, 1.0 / fref);
        SmallSignal ss{kpd, loop.vco().kvco(o.band, v), n_eff,
                       loop.filter().r1(), loop.filter().c1(), loop.filter().c2()};
        out << "bw" << k << "_band = " << o.band << "\n";
        out << "bw" << k << "_trim = " << o.trim << "\n";
        if (const int d = b.core->cal_delta(); d != Core::kNoDelta) out << "bw" << k << "_delta = " << d << "\n";
        out << "bw" << k << "_vctrl_v = " << fmt(v) << "\n";
        if (full) {
        // The lock point: vctrl's time mean over the lock wait's last window, against Vh.
        const double r1c1 = loop.filter().r1() * loop.filter().c1();
        const double vlock = vctrl_mean(tv, v1, nf - 1, s.window_cycles, r1c1);
        out << "bw" << k << "_vlock_v = " << fmt(vlock) << "\n";
        out << "bw" << k << "_vlock_from_hold_mv = " << fmt((vlock - vh) * 1e3, 5) << "\n";
        locks.push_back({m, 0, vlock});
        }
        out << "bw" << k << "_icp_ua = " << fmt(loop.pump().icp(v) * 1e6) << "\n";
        out << "bw" << k << "_kpd_ua = " << fmt(kpd * 1e6) << "\n";
        out << "bw" << k << "_static_error_ps = " << fmt(loop.pump().static_error(v, 1.0 / fref) * 1e12, 4) << "\n";
        out << "bw" << k << "_kvco_ghz_per_v = " << fmt(ss.kvco_hz_per_v * 1e-9) << "\n";
        // The band's frequency at the hold level over the target's, less 1 (what the search's
        // counts at Vh see: D0 / GAIN_WIN where the band is taken by the reach).
        out << "bw" << k << "_hold_share_pct = " << fmt((loop.vco().freq(o.band, pp.get("cp_vchold_v"), loop.vco().table_vreg()) / (n_eff * fref) - 1) * 100, 4) << "\n";
        // The gain measurement's chord at this band: the ring's gain from the hold level Vh to
        // V1, the held level with the pump's up on at the logic's forced trim (GAIN_TRIM), and
        // the gain at the lock point over it (1: the chord measures the lock point's gain; above
        // 1 the chord's gain is lower, and the trim comes out larger); also for trim 15's chord.
        if (full) {
            const double vh = pp.get("cp_vchold_v");
            auto chord = [&](int t) { return chord_gain(loop.vco(), o.band, vh, hold_up_level(pp, t)); };
            const double c0 = chord(rtl::kGainTrim), c15 = chord(15);
            out << "bw" << k << "_chord_mv = " << fmt((hold_up_level(pp, rtl::kGainTrim) - vh) * 1e3, 4) << "\n";
            out << "bw" << k << "_chord_gain_ratio = " << fmt(ss.kvco_hz_per_v / c0, 4) << "\n";
            out << "bw" << k << "_chord15_gain_ratio = " << fmt(ss.kvco_hz_per_v / c15, 4) << "\n";
        }
        if (full) {
        out << "bw" << k << "_eq_mhz = " << fmt(ss.bandwidth() * 1e-6) << "\n";
        out << "peaking" << k << "_eq_db = " << fmt(ss.peaking_db(), 4) << "\n";
        out << "pm" << k << "_eq_deg = " << fmt(ss.phase_margin_deg(), 4) << "\n";
        // The jitter from 10 kHz to f_ref/2 with the parameter file's noise figures (ring,
        // reference, pump on for the PFD's two shortest pulses a cycle and the static error on
        // the leading side: pump_noise_on_time).
        // R1's thermal noise, 4 k T R1 at the corner's temperature (temp_c; without it the
        // figures that need it are none).
        const double f0 = n_eff * fref;
        const double s_r1 = pp.has("temp_c") ? 4 * kBoltzmann * (pp.get("temp_c") + kZeroCelsius) * loop.filter().r1() : NAN;
        const double ton = pump_noise_on_time(loop.pfd(), loop.pump(), v, 1.0 / fref);
        out << "bw" << k << "_pump_on_ps = " << fmt(ton * 1e12, 4) << "\n";
        out << "jitter" << k << "_eq_ps = "
            << fmt(ss.jitter(f0, loop.vco().noise_sw(), loop.vco().noise_corner(), loop.reference().jitter_param(), fref,
                             loop.pump().noise_density(), ton, 1e4, fref / 2, s_r1) * 1e12, 4)
            << "\n";
        out << "jitter" << k << "_r1_eq_ps = "
            << fmt(ss.jitter(f0, 0.0, 0.0, 0.0, fref, 0.0, ton, 1e4, fref / 2, s_r1) * 1e12, 4) << "\n";
        // The analytic noise stage's spectrum at 3.5 GHz (M = 14, integer mode: spread off), for
        // the bench's integration (pasco_measure pnjitter): every source from the parameter file.
        if (!s.noise_spectrum.empty() && m == 14) {
            if (!std::isfinite(s_r1)) throw std::runtime_error("noise_spectrum: the parameter file has no temp_c (R1's noise)");
            LoopNoise ln;
            ln.ss = ss;
            ln.f0 = f0;
            ln.fref = fref;
            ln.vco_sw = loop.vco().noise_sw();
            ln.vco_fc = loop.vco().noise_corner();
            if (loop.vco().footer_sv() < 0) throw std::runtime_error("noise_spectrum: the parameter file has no vco_footer_noise_nv_rthz");
            ln.foot_sv = loop.vco().footer_sv();
            ln.foot_fc = loop.vco().footer_corner();
            ln.cp_in = loop.pump().noise_density();
            const double cpf = loop.pump().noise_flicker_corner();
            if (cpf < 0) throw std::runtime_error("noise_spectrum: the parameter file has no cp_noise_flicker_corner_mhz");
            ln.cp_kf = ln.cp_in * ln.cp_in * cpf;
            ln.cp_duty = ton * fref;
            ln.s_r1 = s_r1;
            ln.ref_sigma = loop.reference().jitter_param();
            std::ofstream sp(s.noise_spectrum);
            if (!sp) throw std::runtime_error("cannot write the noise spectrum " + s.noise_spectrum);
            ln.write(sp, 1e3, 1e9, 20);
            out << "noise_f0_hz = " << fmt(f0, 9) << "\n";
            out << "noise_kpd_ua = " << fmt(ss.icp_a * 1e6, 6) << "\n";
            out << "noise_kvco_ghz_per_v = " << fmt(ss.kvco_hz_per_v * 1e-9, 6) << "\n";
            out << "noise_pump_duty = " << fmt(ln.cp_duty, 5) << "\n";
            out << "noise_vco_pn_1mhz_dbc_hz = " << fmt(10 * std::log10(ln.vco_free(1e6)), 5) << "\n";
            out << "noise_vco_pn_10mhz_dbc_hz = " << fmt(10 * std::log10(ln.vco_free(1e7)), 5) << "\n";
        }
        }
        // The linearised run: |H| on a logarithmic sweep, then bisection on the -3 dB crossing.
        // At a fractional ratio (M = 9) over bw_measure_frac_us, long enough for the MASH's
        // dither of fb's edges to average out of the modulation's amplitude; integer ratios,
        // which have no dither, over bw_measure_us.
        const double amp = s.bw_pm_ps * 1e-12;
        const double t_meas = (low ? s.bw_measure_frac_us : s.bw_measure_us) * 1e-6;
        out << "bw" << k << "_measure_us = " << fmt(t_meas * 1e6) << "\n";
        std::vector<double> fm(s.bw_points), db(s.bw_points);
        for (int i = 0; i < s.bw_points; ++i) {
            fm[i] = s.bw_f_min_mhz * 1e6 * std::pow(s.bw_f_max_mhz / s.bw_f_min_mhz, i / (s.bw_points - 1.0));
            const std::complex<double> h = measure_h(loop, fm[i], amp, s.bw_settle_us * 1e-6, t_meas);
            db[i] = 20 * std::log10(std::abs(h));
            if (series.is_open()) series << m << ' ' << fm[i] << ' ' << db[i] << ' ' << std::arg(h) * 180 / kPi << '\n';
        }
        const double m3 = 10 * std::log10(0.5);
        int ic = -1;
        for (int i = 0; i + 1 < s.bw_points; ++i)
            if (db[i] >= m3 && db[i + 1] < m3) ic = i;
        double bw = NAN;
        if (ic >= 0) {
            double lo = fm[ic], hi = fm[ic + 1], dlo = db[ic], dhi = db[ic + 1];
            for (int it = 0; it < 5; ++it) {
                const double mid = std::sqrt(lo * hi);
                const double d = 20 * std::log10(std::abs(measure_h(loop, mid, amp, s.bw_settle_us * 1e-6, t_meas)));
                if (d >= m3) { lo = mid; dlo = d; } else { hi = mid; dhi = d; }
            }
            // Within the last bracket, |H| in dB is taken as linear in log f.
            const double x = dlo > dhi ? (dlo - m3) / (dlo - dhi) : 0.5;
            bw = lo * std::pow(hi / lo, x);
        }
        // Peaking: the largest point, refined by a parabola in log f through it and its neighbours.
        int ib = static_cast<int>(std::max_element(db.begin(), db.end()) - db.begin());
        double pk = db[ib];
        if (ib > 0 && ib + 1 < s.bw_points) {
            const double y0 = db[ib - 1], y1 = db[ib], y2 = db[ib + 1];
            const double den = y0 - 2 * y1 + y2;
            if (den < 0) pk = y1 - (y2 - y0) * (y2 - y0) / (8 * den);
        }
        out << "bw" << k << "_run_mhz = " << fmt(bw * 1e-6) << "\n";
        out << "peaking" << k << "_run_db = " << fmt(pk, 4) << "\n";
        if (full) pk_max = std::max(pk_max, pk);
        sim_total += loop.time();
        return bw;
    };
    for (int m : s.bw_m) {
        const double bw = one(p, m, "_m" + std::to_string(m), true);
        if (std::isfinite(bw)) { bw_min = std::min(bw_min, bw); bw_max = std::max(bw_max, bw); }
        else ++fails;
    }
    // The scaled rings (bw_ring_scales): every band table's frequencies times the factor, the
    // same runs; a run with no figure counts as a figure not found.
    double sc_min = 1e300, sc_max = 0;
    for (double x : s.bw_ring_scales) {
        char tag[32];
        std::snprintf(tag, sizeof tag, "%.4g", x);
        std::string t = tag;
        for (char& c : t) if (c == '.') c = 'p';
        const ParamFile pp = p.scaled("vco_f_b", "_ghz", x);
        for (int m : s.bw_m) {
            const double bw = one(pp, m, "_ring_" + t + "_m" + std::to_string(m), false);
            if (std::isfinite(bw)) { sc_min = std::min(sc_min, bw); sc_max = std::max(sc_max, bw); }
            else ++fails;
        }
    }
    if (!s.bw_ring_scales.empty()) {
        out << "bw_ring_scaled_min_mhz = " << fmt(sc_min < 1e300 ? sc_min * 1e-6 : NAN) << "\n";
        out << "bw_ring_scaled_max_mhz = " << fmt(sc_max > 0 ? sc_max * 1e-6 : NAN) << "\n";
    }
    // Spread runs (bw_spread_m): vctrl at both ends of the spread, the largest and the smallest
    // of its window means (vctrl_mean) over the last triangle (rtl::kTriangleCycles reference
    // cycles), the ring's frequency rising with vctrl in every band. A run whose mean frequency
    // over that triangle is off N_F (1 - d/2) (d the programmed depth) by more than
    // settle_tol_ppm gives no lock point (and counts as a figure not found).
    for (int m : s.bw_spread_m) {
        Built b = build(p, s, m, 0, Mode::Spread, static_cast<double>(m));
        Loop& loop = *b.loop;
        const double fref = loop.reference().freq();
        std::vector<double> f, tv, v1;
        loop.on_ref = [&](const RefSample& r) { f.push_back(r.f_avg); tv.push_back(r.t); v1.push_back(r.vmid); };
        loop.start(b.setup);
        loop.run_until(s.bw_spread_us * 1e-6);
        loop.on_ref = nullptr;
        sim_total += loop.time();
        vmin_all = std::min(vmin_all, loop.outside().vmin);
        vmax_all = std::max(vmax_all, loop.outside().vmax);
        const std::string k = "bw_spread_m" + std::to_string(m);
        const size_t per = static_cast<size_t>(rtl::kTriangleCycles), n = f.size();
        const double r1c1 = loop.filter().r1() * loop.filter().c1();
        double err = NAN, hi = NAN, lo = NAN;
        if (n >= per + static_cast<size_t>(s.window_cycles)) {
            double fsum = 0;
            hi = -1e300;
            lo = 1e300;
            for (size_t i = n - per; i < n; ++i) {
                fsum += f[i];
                const double w = vctrl_mean(tv, v1, i, s.window_cycles, r1c1);
                hi = std::max(hi, w);
                lo = std::min(lo, w);
            }
            const double d = rtl::programmed_depth(s.spread_depth_pct / 100.0);
            err = (fsum / per / (m * fref * (1 - d / 2)) - 1) * 1e6;
        }
        out << k << "_band = " << loop.outputs().band << "\n";
        out << k << "_mean_error_ppm = " << fmt(err) << "\n";
        if (!(std::fabs(err) <= s.settle_tol_ppm)) {
            out << k << "_vlock_hi_v = none\n" << k << "_vlock_lo_v = none\n";
            ++fails;
            continue;
        }
        out << k << "_vlock_hi_v = " << fmt(hi) << "\n";
        out << k << "_vlock_lo_v = " << fmt(lo) << "\n";
        locks.push_back({m, 1, hi});
        locks.push_back({m, -1, lo});
    }
    // The lock point farthest from the hold level over every run above.
    {
        const FromHold far = farthest_from_hold(locks, vh);
        out << "vlock_hold_v = " << fmt(vh) << "\n";
        if (far.index >= 0) {
            const LockPoint& lp = locks[static_cast<size_t>(far.index)];
            out << "vlock_from_hold_mv = " << fmt(std::fabs(far.dv) * 1e3, 5) << "\n";
            out << "vlock_from_hold_signed_mv = " << fmt(far.dv * 1e3, 5) << "\n";
            out << "vlock_from_hold_vctrl_v = " << fmt(lp.vctrl_v) << "\n";
            out << "vlock_from_hold_m = " << lp.m << "\n";
            out << "vlock_from_hold_spread_end = " << lp.spread_end << "\n";
        } else {
            out << "vlock_from_hold_mv = none\n";
        }
    }
    const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - wall0).count();
    out << "bw_min_mhz = " << fmt(bw_min < 1e300 ? bw_min * 1e-6 : NAN) << "\n";
    out << "bw_max_mhz = " << fmt(bw_max > 0 ? bw_max * 1e-6 : NAN) << "\n";
    out << "peaking_max_db = " << fmt(pk_max > -1e300 ? pk_max : NAN, 4) << "\n";
    // vctrl's extremes over every run of the analysis where it was checked (Loop), all within
    // the ring's table and the pump's window (a run that leaves them stops)
    out << "vctrl_min_v = " << fmt(vmin_all) << "\n";
    out << "vctrl_max_v = " << fmt(vmax_all) << "\n";
    out << "wall_s = " << fmt(wall, 4) << "\n";
    out << "speed_us_per_s = " << fmt(sim_total * 1e6 / wall, 4) << "\n";
    return fails;
}

}  // namespace pasco
