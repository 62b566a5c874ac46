// Loop: the event-driven loop around the logic. Between two events every input of the
// analog blocks is constant: the pump's current i (from the PFD's up and dn, the trim and
// vctrl at the interval's start), the band, the oscillator's noise offset. Over such an
// interval the filter is solved exactly (LoopFilter), and the ring's phase
//     phi(t1) = phi(t0) + integral f(band, vctrl(t), vreg(t)) dt + df_noise (t1 - t0)
// is integrated by Simpson's rule over vctrl's exact course (intervals at most kMaxStep).
// Events: reference edges (Reference) and their falls half a period later; the PFD's resets
// (Pfd); the counter's reload edges (the time at which the ring's phase reaches the mux's
// next edge, found by Newton's method on the same integral to kEdgeTol); fb edges (a reload
// edge plus the mux's and the retiming flop's delays); the noise grid. At a reference edge
// the logic (Core) clocks with the PFD's up and dn as they were just before the edge, and at
// its fall with them as they are then; its outputs take effect at once: ldo_en starts the
// LDO, band and trim switch, vc_hold holds vctrl at the pump's hold voltage (both capacitors,
// the pump's current ignored), div_rstb releases the PFD and the counter. At an fb edge the
// PFD takes the fb edge and the logic clocks its fb domain. The counter and the mux take the
// logic's n and sel at the reload edge (the logic changed them one fb edge before). A step of
// the ratio is the scenario's, between two calls of run_until.
// Parameter of its own: cp_vchold_v (the pump's hold voltage; the pump bench once the hold
// port exists; the middle of the control window by the logic's interface).
#pragma once

#include <cstdint>
#include <functional>
#include <limits>
#include <memory>

#include "charge_pump.h"
#include "core.h"
#include "counter.h"
#include "ldo.h"
#include "loop_filter.h"
#include "noise.h"
#include "params.h"
#include "pfd.h"
#include "phase_mux.h"
#include "reference.h"
#include "retime.h"
#include "ring_vco.h"

namespace pasco {

struct LoopConfig {
    bool noisy = false;
    uint64_t seed = 1;
    double ripple_v_pp = 0.0, ripple_hz = 25e6;   // on vdd
    double t_ref0 = 1e-9;                         // the first reference edge
    // Preset start: LDO settled, both capacitors at vctrl, and the ring's phase set so that the
    // first fb edge comes phase_error seconds after the reference edge that follows the
    // divider's release (positive: fb late, the reference leads).
    // The band and trim of a preset start reach the ring and the pump directly, as the
    // transistor loop bench's static levels do, whatever the logic's band and trim outputs;
    // as there, the logic's ldo_en, vc_hold and div_rstb are not wired (the LDO is on, vctrl
    // free, and the divider, the PFD and the logic's rst_n are released together at the
    // second reference edge, kPresetRelease).
    bool preset = false;
    int preset_band = 0, preset_trim = 0;
    double preset_vctrl = 0.325;
    double phase_error = 0.0;
};

struct RefSample {
    int64_t k;        // reference edge index
    double t;         // its time
    double f_avg;     // the ring's mean frequency over the reference period that ended here
    double vctrl;
    double phase;     // the ring's phase (cycles) at this edge
    CoreOutputs out;  // the logic's outputs after this edge
};

class Loop {
public:
    static constexpr int64_t kPresetRelease = 1;  // the preset start's release: reference edge 1
    Loop(const ParamFile& p, Core& core, const LoopConfig& cfg);
    // Resets the logic, programs it and starts the reference.
    void start(const CoreSetup& s);
    void run_until(double t_end);
    double time() const { return t_; }
    double phase() const { return phi_; }
    double vctrl() const { return filter_.vctrl(); }
    const CoreOutputs& outputs() const { return out_; }
    Reference& reference() { return ref_; }
    const RingVco& vco() const { return vco_; }
    const ChargePump& pump() const { return cp_; }
    const Pfd& pfd() const { return pfd_; }
    const LoopFilter& filter() const { return filter_; }
    long divider_timing_violations() const { return counter_.violations(); }
    long events() const { return events_; }
    // Observers.
    std::function<void(const RefSample&)> on_ref;
    std::function<void(double t, int64_t k)> on_fb;   // fb edge time and its count
    // The logic's ratio changes (the fractional-word step).
    void set_word(int m, uint32_t f) { core_.set_word(m, f); }

private:
    double freq_at(double dt, double i) const;    // clean frequency dt into the interval + noise
    double phase_gain(double dt, double i) const; // Simpson over [t, t + dt]
    double current() const;
    void advance_to(double t1, double i);
    void apply_outputs(const CoreOutputs& oc);
    void ref_edge();
    void reload(double tc);

    Core& core_;
    LoopConfig cfg_;
    LoopFilter filter_;
    RingVco vco_;
    Ldo ldo_;
    Pfd pfd_;
    ChargePump cp_;
    PhaseMux mux_;
    Counter counter_;
    Retime retime_;
    Reference ref_;
    Rng pump_rng_;
    double vhold_;

    CoreOutputs out_;
    double t_ = 0.0, phi_ = 0.0, df_noise_ = 0.0;
    double t_noise_next_ = 0.0;
    int64_t k_ref_ = 0;
    double t_ref_next_ = 0.0, t_ref_last_ = 0.0, phi_ref_last_ = 0.0;
    double t_ref_fall_ = std::numeric_limits<double>::infinity();
    bool running_ = false, released_once_ = false;
    int64_t p_next_ = 0;
    double phi_target_ = 0.0, t_last_ck_ = -1.0;
    int eighths_ = 0;  // the division in progress, in eighths
    double t_fb_pending_ = std::numeric_limits<double>::infinity();
    int64_t k_fb_ = 0;
    long events_ = 0;
};

}  // namespace pasco
