#include "loop.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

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
      cp_(p, pfd_.d_up(), pfd_.d_dn()),
      mux_(p),
      counter_(p),
      retime_(p),
      ref_(p, cfg.seed * 4 + 2, cfg.noisy),
      pump_rng_(cfg.seed * 4 + 3),
      vhold_(p.get("cp_vchold_v", 0.0, 2.0)) {
    ldo_.set_ripple(cfg.ripple_v_pp / 2.0, cfg.ripple_hz);
}

void Loop::start(const CoreSetup& s) {
    core_.set_rst_n(false);
    out_ = core_.out();
    // A cold start releases rst_n before the first reference edge; a preset start at its
    // release edge, with the divider (as the transistor bench's rstb does both).
    if (!cfg_.preset) core_.set_rst_n(true);
    core_.setup(s);
    if (cfg_.preset) {
        ldo_.preset_on();
        filter_.set(cfg_.preset_vctrl, cfg_.preset_vctrl);
        out_.band = cfg_.preset_band;
        out_.trim = cfg_.preset_trim;
        cp_.set_trim(cfg_.preset_trim);
    }
    ref_.start(cfg_.t_ref0);
    k_ref_ = 0;
    t_ref_next_ = ref_.edge(0);
    t_ref_last_ = 0.0;
    phi_ref_last_ = 0.0;
    t_ = 0.0;
    t_noise_next_ = 0.0;
}

double Loop::current() const {
    if (out_.vc_hold) return 0.0;
    return cp_.current(pfd_.up(), pfd_.dn(), filter_.vctrl());
}

double Loop::freq_at(double dt, double i) const {
    const double v = out_.vc_hold ? vhold_ : filter_.vctrl_at(dt, i);
    return vco_.freq(out_.band, v, ldo_.vreg(t_ + dt)) + df_noise_;
}

double Loop::phase_gain(double dt, double i) const {
    if (dt <= 0) return 0.0;
    if (out_.vc_hold) return dt / 6.0 * (freq_at(0.0, i) + 4.0 * freq_at(0.5 * dt, i) + freq_at(dt, i));
    // Simpson's rule on vctrl's exact course (LoopFilter's closed form, one exponential).
    double v0, vm, v1;
    filter_.course(dt, i, v0, vm, v1);
    const double r0 = ldo_.vreg(t_), rm = ldo_.vreg(t_ + 0.5 * dt), r1 = ldo_.vreg(t_ + dt);
    const int b = out_.band;
    return dt / 6.0 * (vco_.freq(b, v0, r0) + 4.0 * vco_.freq(b, vm, rm) + vco_.freq(b, v1, r1)) + df_noise_ * dt;
}

void Loop::advance_to(double t1, double i) {
    const double dt = t1 - t_;
    if (dt <= 0) return;
    phi_ += phase_gain(dt, i);
    if (out_.vc_hold) {
        filter_.set(vhold_, vhold_);
    } else {
        filter_.advance(dt, i);
        if (cfg_.noisy && cp_.noise_density() > 0 && (pfd_.up() || pfd_.dn())) {
            const double sides = (pfd_.up() ? 1.0 : 0.0) + (pfd_.dn() ? 1.0 : 0.0);
            filter_.kick(cp_.noise_density() * std::sqrt(0.5 * dt * sides) * pump_rng_.normal());
        }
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
        o.div_rstb = k_ref_ > kPresetRelease;
    }
    if (o.ldo_en && !out_.ldo_en) ldo_.enable(t_);
    if (!o.ldo_en && out_.ldo_en) ldo_.disable();
    cp_.set_trim(o.trim);
    const bool release = o.div_rstb && !out_.div_rstb;
    const bool hold = !o.div_rstb && out_.div_rstb;
    out_ = o;
    if (o.vc_hold) filter_.set(vhold_, vhold_);
    if (hold) {
        running_ = false;
        pfd_.set_rstb(false);
        t_fb_pending_ = kInf;
    }
    if (release) {
        running_ = true;
        pfd_.set_rstb(true);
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
    if (running_) pfd_.ref_edge(t_);
    if (cfg_.preset && k_ref_ == kPresetRelease) core_.set_rst_n(true);
    core_.ref_edge(up, dn);
    t_ref_fall_ = t_ + 0.5 * ref_.period();
    ++k_ref_;
    t_ref_next_ = ref_.edge(k_ref_);
    if (!(t_ref_next_ > t_)) throw std::runtime_error("reference edges out of order (jitter larger than a period?)");
    apply_outputs(core_.out());
    s.vctrl = filter_.vctrl();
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
    eighths_ = 8 * n + d;
    p_next_ += eighths_;
    phi_target_ = mux_.edge_phase(p_next_);
    if (t_fb_pending_ != kInf) throw std::runtime_error("two fb edges pending: a division shorter than the divider's delay");
    t_fb_pending_ = tc + mux_.delay() + retime_.delay();
}

void Loop::run_until(double t_end) {
    while (t_ < t_end) {
        if (t_noise_next_ <= t_) {
            df_noise_ = vco_.noise_step(kMaxStep);
            t_noise_next_ = t_ + kMaxStep;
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
            if (pfd_.fire(t_) && !out_.vc_hold) filter_.kick(cp_.reset_charge(v));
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
