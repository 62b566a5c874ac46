#include "loop.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>

#include "constants.h"

namespace pasco {

static constexpr double kInf = std::numeric_limits<double>::infinity();

Loop::Loop(const ParamFile& p, Core& core, const LoopConfig& cfg)
    : core_(core),
      cfg_(cfg),
      filter_(p),
      vco_(p, cfg.seed * 4 + 1, cfg.noisy),
      ldo_(p),
      pfd_(p),
      cp_(p),
      mux_(p),
      counter_(p),
      retime_(p),
      ref_(p, cfg.seed * 4 + 2, cfg.noisy),
      pump_rng_(cfg.seed * 4 + 3),
      r1_rng_(cfg.seed * 4 + 4),
      vhold_(p.get("cp_vchold_v", 0.0, 2.0)),
      rhold_(p.get("cp_hold_r_kohm", 1e-3, 1e6) * 1e3),
      hold_up_bench_(p.get("cp_vchold_up_t15_v", 0.0, 2.0)) {
    ldo_.set_ripple(cfg.ripple_v_pp / 2.0, cfg.ripple_hz);
    // The ring's vreg once the LDO has settled is the ring table's own (the ring bench ran the
    // LDO with the ring as its load, as the loop does): kvreg acts on vreg's start and ripple
    // only, not on the difference between the LDO bench's vreg and the table's.
    ldo_.set_level(vco_.table_vreg());
    // R1's noise needs the corner's temperature: a noisy run fails without it.
    if (cfg.noisy || p.has("temp_c")) {
        const double t_k = p.get("temp_c", -kZeroCelsius, 1000.0) + kZeroCelsius;
        if (cfg.noisy) r1_noise_ = 4 * kBoltzmann * t_k * filter_.r1();
    }
    // The panel: half the shortest time constant of vctrl (free: tau; held: the fast
    // eigenvalue, about (Rh || R1) C2) and of vreg's start, a sixteenth of the ripple's period.
    LoopFilter held = filter_;
    held.set_hold(true, vhold_, rhold_);
    panel_ = std::min({kMaxPanel, 0.5 * filter_.tau(), 0.5 / std::fabs(held.hold_l_fast()), 0.5 * ldo_.tau()});
    if (cfg.ripple_v_pp != 0.0 && cfg.ripple_hz > 0) panel_ = std::min(panel_, 1.0 / (16.0 * cfg.ripple_hz));
}

CoreOutputs Loop::core_out() const {
    CoreOutputs o = core_.out();
    if (!core_.drives_pfd_rstb()) o.pfd_rstb = o.div_rstb;  // a core without the PFD's own reset
    if (cfg_.pfd_reset_while_held) o.pfd_rstb = o.div_rstb && !o.vc_hold;
    return o;
}

void Loop::start(const CoreSetup& s) {
    core_.set_rst_n(false);
    out_ = core_out();
    // A cold start releases rst_n before the first reference edge; a preset start at its
    // release edge, with the divider (as the transistor bench's rstb does both).
    if (!cfg_.preset) core_.set_rst_n(true);
    core_.setup(s);
    if (cfg_.preset) {
        ldo_.preset_on();
        filter_.set(cfg_.preset_vctrl, cfg_.preset_vctrl);
        out_.band = cfg_.preset_band;
        out_.trim = cfg_.preset_trim;
        out_.vc_hold = out_.pfd_rstb = out_.div_rstb = false;
        out_.ldo_en = true;
        cp_.set_trim(cfg_.preset_trim);
    }
    filter_.set_hold(out_.vc_hold, vhold_, rhold_);
    pfd_.set_rstb(out_.pfd_rstb);
    q_pulse_ = 0.0;
    ref_.start(cfg_.t_ref0);
    k_ref_ = 0;
    t_ref_next_ = ref_.edge(0);
    t_ref_last_ = 0.0;
    phi_ref_last_ = 0.0;
    t_ = 0.0;
    // The noise grid runs only in a noisy run (or when a grid is asked for).
    t_noise_next_ = cfg_.noisy || cfg_.grid > 0 ? 0.0 : kInf;
}

double Loop::current() const { return cp_.current(pfd_.up(), pfd_.dn(), filter_.vctrl()); }

double Loop::clean_at(double dt, double i) const {
    if (ring_latched_) return 0.0;
    return vco_.freq(out_.band, filter_.vctrl_at(dt, i), ldo_.vreg(t_ + dt));
}

double Loop::freq_at(double dt, double i) const { return clean_at(dt, i) + df_noise_; }

double Loop::phase_gain(double dt, double i) const {
    if (dt <= 0) return 0.0;
    // Composite Simpson's rule on vctrl's exact course (LoopFilter's closed form).
    const int m = std::max(1, static_cast<int>(std::ceil(dt / panel_ - 1e-9)));
    const double h = dt / m;
    double sum = 0.0, fa = clean_at(0.0, i);
    for (int k = 0; k < m; ++k) {
        const double fm = clean_at((k + 0.5) * h, i), fb = clean_at((k + 1) * h, i);
        sum += h / 6.0 * (fa + 4.0 * fm + fb);
        fa = fb;
    }
    return sum + df_noise_ * dt;
}

const char* Loop::broken(double dt, double i, bool pump, double& v, const char*& key) {
    v = filter_.vctrl_at(dt, i);
    const bool ring = running_ && !ring_latched_ && ldo_.vreg(t_ + dt) > 0.0;
    if (ring || pump) {
        outside_.vmin = std::min(outside_.vmin, v);
        outside_.vmax = std::max(outside_.vmax, v);
    }
    ring_out_ = ring && (v < vco_.table_lo() || v > vco_.table_hi());
    pump_out_ = pump && (v < cp_.window_lo() || v > cp_.window_hi());
    if (ring && v < vco_.table_lo()) { key = "ring_table_lo"; return "below the ring table's first point"; }
    if (ring && v > vco_.table_hi()) { key = "ring_table_hi"; return "above the ring table's last point"; }
    if (pump && v < cp_.window_lo()) { key = "pump_window_lo"; return "below the pump's window (cp_window_lo_v) with the pump on"; }
    if (pump && v > cp_.window_hi()) { key = "pump_window_hi"; return "above the pump's window (cp_window_hi_v) with the pump on"; }
    key = "";
    return nullptr;
}

void Loop::check_limits(double dt, double i) {
    const bool pump = pfd_.up() || pfd_.dn();
    const int m = std::max(1, static_cast<int>(std::ceil(dt / panel_ - 1e-9)));
    const double h = dt / m;
    double v = 0.0;
    const char* key = "";
    const char* prev = broken(0.0, i, pump, v, key);
    bool ring0 = ring_out_, pump0 = pump_out_;
    for (int k = 0; k < m; ++k) {
        double v1 = 0.0;
        const char* key1 = "";
        const char* now = broken((k + 1) * h, i, pump, v1, key1);
        const bool ring1 = ring_out_, pump1 = pump_out_;
        if (ring0 || ring1) outside_.time_ring += h;
        if (pump0 || pump1) outside_.time_pump += h;
        ring0 = ring1;
        pump0 = pump1;
        if (prev || now) {
            outside_.time += h;
            if (!std::isfinite(outside_.t_first)) {
                // The crossing: the start of the panel if it is outside there, else by bisection.
                double a = k * h, b = (k + 1) * h, vb = v1;
                const char* lim = now;
                const char* lkey = key1;
                if (prev) { b = a; vb = v; lim = prev; lkey = key; }
                else {
                    for (int it = 0; it < 40; ++it) {
                        const double c = 0.5 * (a + b);
                        double vc = 0.0;
                        const char* kc = "";
                        const char* l = broken(c, i, pump, vc, kc);
                        if (l) { b = c; vb = vc; lim = l; lkey = kc; } else a = c;
                    }
                }
                outside_.t_first = t_ + b;
                outside_.v_first = vb;
                outside_.limit_first = lim;
                outside_.key_first = lkey;
                if (!cfg_.outside) {
                    const bool ring = std::string(lkey).rfind("ring", 0) == 0;
                    char msg[320];
                    std::snprintf(msg, sizeof msg,
                                  "the run left what the model knows at t = %.4f us: vctrl = %.4f V, %s (%s %.4f .. %.4f V); "
                                  "no figure of this analysis is given",
                                  outside_.t_first * 1e6, vb, lim, ring ? "the table's span" : "the window",
                                  ring ? vco_.table_lo() : cp_.window_lo(), ring ? vco_.table_hi() : cp_.window_hi());
                    throw OutsideTables(msg);
                }
            }
        }
        prev = now;
        v = v1;
        key = key1;
    }
}

void Loop::advance_to(double t1, double i) {
    const double dt = t1 - t_;
    if (dt <= 0) return;
    check_limits(dt, i);
    phi_ += phase_gain(dt, i);
    filter_.advance(dt, i);
    if (pfd_.up() || pfd_.dn()) q_pulse_ += (i - cp_.leak()) * dt;
    if (cfg_.noisy && cp_.noise_density() > 0 && (pfd_.up() || pfd_.dn())) {
        const double sides = (pfd_.up() ? 1.0 : 0.0) + (pfd_.dn() ? 1.0 : 0.0);
        filter_.kick(cp_.noise_density() * std::sqrt(0.5 * dt * sides) * pump_rng_.normal());
    }
    t_ = t1;
}

void Loop::apply_outputs(const CoreOutputs& oc) {
    CoreOutputs o = oc;
    if (cfg_.preset) {
        // As in the transistor loop bench: band and trim are static levels, the LDO is on,
        // vctrl is not held, and the divider and the PFD are released at the release edge
        // (the deck's own rstb), whatever the logic's outputs say.
        o.band = cfg_.preset_band;
        o.trim = cfg_.preset_trim;
        o.ldo_en = true;
        o.vc_hold = false;
        o.div_rstb = o.pfd_rstb = k_ref_ > kPresetRelease;
    }
    if (o.ldo_en && !out_.ldo_en) {
        // a start with the ring's start-up re-armed: vreg at 0 after ldo_en was low long enough
        if (ldo_.vreg(t_) == 0.0 && t_ - t_ldo_off_ >= kRingRearm) {
            ++ldo_starts_;
            ring_latched_ = ldo_starts_ <= cfg_.ring_latched_starts;
        }
        ldo_.enable(t_);
    }
    if (!o.ldo_en && out_.ldo_en) {
        ldo_.disable(t_);
        t_ldo_off_ = t_;
    }
    cp_.set_trim(o.trim);
    const bool release = o.div_rstb && !out_.div_rstb;
    const bool hold = !o.div_rstb && out_.div_rstb;
    const bool pfd_change = o.pfd_rstb != out_.pfd_rstb;
    const bool hold_change = o.vc_hold != out_.vc_hold;
    out_ = o;
    if (hold_change) filter_.set_hold(o.vc_hold, vhold_, rhold_);
    if (pfd_change) {
        pfd_.set_rstb(o.pfd_rstb);
        q_pulse_ = 0.0;
    }
    if (hold) {
        running_ = false;
        t_fb_pending_ = kInf;
    }
    if (release) {
        running_ = true;
        // The counter loads n at every edge while held; it first reloads at the n-th ck edge
        // after the release.
        const int n = counter_.reload(o.n);
        p_next_ = mux_.first_edge_after(phi_) + 8 * (n - 1);
        phi_target_ = mux_.edge_phase(p_next_);
        t_last_ck_ = -1.0;
        eighths_ = 0;
        if (cfg_.preset && !released_once_) {
            // Place the ring's phase so that this first reload's fb edge lands phase_error
            // after the next reference edge, at the ring's present frequency.
            const double f0 = freq_at(0.0, 0.0);
            const double t_fb = t_ref_next_ + cfg_.phase_error;
            const double t_ck = t_fb - mux_.delay() - retime_.delay();
            if (f0 <= 0 || t_ck <= t_) throw std::runtime_error("preset start: the ring is not running or the phase error is too negative");
            // The crossing must come after the n-th edge: find p_next_ whose edge is at t_ck.
            const double shifted = phi_target_ - f0 * (t_ck - t_);
            phi_ref_last_ += shifted - phi_;  // the shift is a start condition, not a frequency
            phi_ = shifted;
        }
        released_once_ = true;
    }
}

void Loop::ref_edge() {
    RefSample s;
    s.k = k_ref_;
    s.t = t_;
    s.f_avg = t_ > t_ref_last_ ? (phi_ - phi_ref_last_) / (t_ - t_ref_last_) : 0.0;
    t_ref_last_ = t_;
    phi_ref_last_ = phi_;
    // The logic's flops sample up and dn as they were just before this edge.
    const bool up = pfd_.up(), dn = pfd_.dn();
    pfd_.ref_edge(t_);  // nothing while pfd_rstb holds it in reset
    if (cfg_.preset && k_ref_ == kPresetRelease) core_.set_rst_n(true);
    core_.ref_edge(up, dn);
    t_ref_fall_ = t_ + 0.5 * ref_.period();
    ++k_ref_;
    t_ref_next_ = ref_.edge(k_ref_);
    if (!(t_ref_next_ > t_)) throw std::runtime_error("reference edges out of order (jitter larger than a period?)");
    apply_outputs(core_out());
    s.vctrl = filter_.vctrl();
    s.vmid = filter_.vmid();
    s.phase = phi_;
    s.out = out_;
    if (on_ref) on_ref(s);
}

void Loop::reload(double tc) {
    // The ck edge of index p_next_: the counter takes n and the mux sel.
    // The ring's period over the division that ends here, against the counter's delay.
    if (t_last_ck_ >= 0 && eighths_ > 0) counter_.check_period((tc - t_last_ck_) * 8.0 / eighths_);
    t_last_ck_ = tc;
    const int n = counter_.reload(out_.n);
    const int d = mux_.reload(p_next_, out_.sel);
    // The pointer steps on the division's ck edges 1 .. d (the target takes sel on this one),
    // so its first edges on a new phase are edges 2 .. d + 1, and its fb edge is edge n: a
    // hand-over's first edge only if n <= d + 1 (n = 8 with d = 7; the logic asks n >= 9).
    if (d > 0 && n <= d + 1) ++fb_on_handover_;
    eighths_ = 8 * n + d;
    p_next_ += eighths_;
    phi_target_ = mux_.edge_phase(p_next_);
    if (t_fb_pending_ != kInf) throw std::runtime_error("two fb edges pending: a division shorter than the divider's delay");
    t_fb_pending_ = tc + mux_.delay() + retime_.delay();
}

void Loop::run_until(double t_end) {
    while (t_ < t_end) {
        if (t_noise_next_ <= t_) {
            const double h = cfg_.grid > 0 ? cfg_.grid : kMaxStep;
            df_noise_ = vco_.noise_step(h);
            if (r1_noise_ > 0) filter_.set_noise(std::sqrt(r1_noise_ / (2.0 * h)) * r1_rng_.normal());
            t_noise_next_ = t_ + h;
        }
        double tn = std::min({t_end, t_ref_next_, t_ref_fall_, pfd_.next_event(), t_fb_pending_, t_noise_next_});
        const double i = current();
        ++events_;
        if (running_) {
            const double gain = phase_gain(tn - t_, i);
            if (phi_ + gain >= phi_target_) {
                // Newton's method on phi(t) = target within [t_, tn], kept inside the bracket.
                double lo = t_, hi = tn, tc = t_ + (phi_target_ - phi_) / std::max(freq_at(0.0, i), 1.0);
                tc = std::clamp(tc, lo, hi);
                for (int it = 0; it < 60; ++it) {
                    const double g = phi_ + phase_gain(tc - t_, i) - phi_target_;
                    if (g >= 0) hi = tc; else lo = tc;
                    const double f = freq_at(tc - t_, i);
                    double next = f > 0 ? tc - g / f : 0.5 * (lo + hi);
                    if (!(next > lo && next < hi)) next = 0.5 * (lo + hi);
                    if (std::fabs(next - tc) < kEdgeTol || hi - lo < kEdgeTol) { tc = next; break; }
                    tc = next;
                }
                advance_to(tc, i);
                phi_ = phi_target_;
                reload(tc);
                continue;
            }
        }
        advance_to(tn, i);
        if (t_ >= pfd_.next_event()) {
            const double v = filter_.vctrl();
            if (pfd_.fire(t_)) {
                // The cycle's charge from the pump's table, less what the pulses delivered.
                filter_.kick(cp_.cycle_charge(pfd_.error(), v) - q_pulse_);
                q_pulse_ = 0.0;
            }
        }
        if (t_ >= t_fb_pending_) {
            t_fb_pending_ = kInf;
            if (running_) {
                pfd_.fb_edge(t_);
                core_.fb_edge();
                // The fb domain's outputs (n, sel) are read at the next reload; the ref
                // domain's do not change on fb.
                const CoreOutputs o = core_.out();
                out_.n = o.n;
                out_.sel = o.sel;
                if (on_fb) on_fb(t_, k_fb_);
                ++k_fb_;
            }
        }
        if (t_ >= t_ref_fall_) {
            t_ref_fall_ = kInf;
            core_.ref_fall(pfd_.up(), pfd_.dn());
        }
        if (t_ >= t_ref_next_) ref_edge();
    }
}

}  // namespace pasco
