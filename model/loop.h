// Loop: the event-driven loop around the logic. Between two events every input of the
// analog blocks is constant: the pump's current i (from the PFD's up and dn, the trim and
// vctrl at the interval's start), the band, the hold, the oscillator's noise offset and R1's
// noise voltage. Over such an interval the filter is solved exactly (LoopFilter), and the
// ring's phase
//     phi(t1) = phi(t0) + integral f(band, vctrl(t), vreg(t)) dt + df_noise (t1 - t0)
// is integrated by composite Simpson's rule over vctrl's exact course, in panels no longer
// than half the filter's shortest time constant, half the LDO's start and a sixteenth of the
// supply ripple's period (panel()); the interval itself ends only at an event.
// Events: reference edges (Reference) and their falls half a period later; the PFD's resets
// (Pfd); the counter's reload edges (the time at which the ring's phase reaches the mux's
// next edge, found by Newton's method on the same integral to kEdgeTol); fb edges (a reload
// edge plus the mux's and the retiming flop's delays); and, in a noisy run only, the noise
// grid of kMaxStep (the noise is held over each step). With noise off there is no grid: the
// loop steps from event to event. At a reference edge the PFD takes the edge (if its reset
// pfd_rstb is high), then the logic (Core) clocks with the PFD's up and dn as they were just
// before the edge, and at its fall with them as they are then; its outputs take effect at
// once: ldo_en starts the LDO (and its fall, the sequencer's restart of the LDO, lets vreg
// fall: Ldo), band and trim switch, vc_hold pulls vctrl toward the pump's
// hold level through the hold's resistance (LoopFilter, the pump's current still flowing),
// pfd_rstb releases or resets the PFD, div_rstb the counter (fb). So with pfd_rstb high and
// div_rstb low the PFD's up rises at the next reference edge and stays high, and the pump's
// up current flows into the held node. At an fb edge the PFD takes the fb edge and the logic
// clocks its fb domain. The counter and the mux take the logic's n and sel at the reload
// edge (the logic changed them one fb edge before). At each reset of the PFD the filter gets
// the cycle's charge from the pump's table (ChargePump::cycle_charge) less what the pulses'
// currents delivered. A step of the ratio is the scenario's, between two calls of run_until.
// vreg: the LDO's start and ripple about the ring table's vreg (vco_table_vreg_v), the level
// that the ring bench measured with the LDO carrying the ring (Ldo::set_level).
// What the model knows: the ring's frequency is measured over its table's span of vctrl
// (RingVco::table_lo() .. table_hi(), 0.15 to 0.50 V) and the pump's current over its window
// (ChargePump::window_lo() .. window_hi(), the pump bench's cp_window_lo_v .. cp_window_hi_v).
// vctrl is checked over every interval, at its start and end and at the phase integral's
// panel points (no more than a panel apart, 1 ns at most), against the table's span while the
// ring's frequency reaches the loop (the divider running, vreg above 0, the ring not latched:
// before the divider's release, in the LDO's wait of a cold start, the counter is held and
// the ring's frequency reaches no fb edge and no figure) and against the window while up or
// dn is on.
// The first sample outside either (the crossing found by bisection within its panel) stops the
// run with OutsideTables, which names the time, vctrl and the limit (LoopConfig::outside
// false); with LoopConfig::outside true the run goes on (the table's end slopes continued, the
// pump's guess of ChargePump) and counts the time outside (a panel counts whole when either
// of its ends is outside), for the analysis to flag what depends on it (outside()).
// R1's thermal noise (noisy runs): a voltage of one-sided density 4 k T R1 in series with R1,
// held over each noise step (variance 4 k T R1 / (2 h)), T the corner's temperature.
// Parameters of its own: cp_vchold_v (the hold's level, the pump idle), cp_hold_r_kohm (the
// hold's source resistance; both bench pump), cp_vchold_up_t15_v (the bench's held level with
// up on at trim 15, read to be printed beside the model's), temp_c (the corner's temperature; needed only by
// a noisy run, which fails without it).
#pragma once

#include <cstdint>
#include <functional>
#include <limits>
#include <memory>
#include <stdexcept>
#include <string>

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

// A run that left the ring's measured table or the pump's window (Loop, LoopConfig::outside
// false): what() names the time, vctrl and the limit.
struct OutsideTables : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Where a run went outside what the model knows (LoopConfig::outside true), and vctrl's
// extremes over the samples where it was checked (the divider running or the pump on).
struct Outside {
    double time = 0.0;                                            // s outside
    double time_ring = 0.0, time_pump = 0.0;                      // of it, the table's and the window's
    double t_first = std::numeric_limits<double>::quiet_NaN();    // the first crossing (s)
    double v_first = std::numeric_limits<double>::quiet_NaN();    // vctrl there (V)
    std::string limit_first;                                      // which limit, in words
    std::string key_first;                                        // the same as a key
    double vmin = std::numeric_limits<double>::infinity();
    double vmax = -std::numeric_limits<double>::infinity();
};

struct LoopConfig {
    bool noisy = false;
    // false: a run that leaves the ring's measured table or the pump's window stops
    // (OutsideTables); true: it goes on and counts its time outside (Loop::outside()).
    bool outside = false;
    uint64_t seed = 1;
    double ripple_v_pp = 0.0, ripple_hz = 25e6;   // on vdd
    double t_ref0 = 1e-9;                         // the first reference edge
    // Preset start: LDO settled, both capacitors at vctrl, and the ring's phase set so that the
    // first fb edge comes phase_error seconds after the reference edge that follows the
    // divider's release (positive: fb late, the reference leads).
    // The band and trim of a preset start reach the ring and the pump directly, as the
    // transistor loop bench's static levels do, whatever the logic's band and trim outputs;
    // as there, the logic's ldo_en, vc_hold, pfd_rstb and div_rstb are not wired (the LDO is
    // on, vctrl free, and the divider, the PFD and the logic's rst_n are released together at
    // the second reference edge, kPresetRelease).
    bool preset = false;
    int preset_band = 0, preset_trim = 0;
    double preset_vctrl = 0.325;
    double phase_error = 0.0;
    // A fixed grid (s) even without noise (0: none; the comparison of event-driven stepping
    // with the grid that the model stepped on before).
    double grid = 0.0;
    // The PFD's reset held while vctrl is held (pfd_rstb = div_rstb and not vc_hold) whatever
    // the core says: the shared interface's levels but its forced-up step, for a core that
    // does not have pfd_rstb yet (a what-if; false: the core's pfd_rstb).
    bool pfd_reset_while_held = false;
    // A ring latched in its still state (spice/pasco_vco.sp: the eight main inverters' loop of
    // eight inversions also holds a state in which every pair is common and nothing moves) at
    // its first ring_latched_starts starts of the LDO: its frequency is 0 (no fb edge) until a
    // later start. A start counts when ldo_en rises with vreg at 0 after ldo_en was low for at
    // least Loop::kRingRearm (the ring's start-up timer re-armed), or at the first rise. 0: the
    // ring starts at every start, as its bench proves at a power-up. For the logic's tests of
    // the sequencer's restart of the LDO (pasco_seq).
    int ring_latched_starts = 0;
};

struct RefSample {
    int64_t k;        // reference edge index
    double t;         // its time
    double f_avg;     // the ring's mean frequency over the reference period that ended here
    double vctrl;
    double vmid;      // C1's voltage (the filter's middle node)
    double phase;     // the ring's phase (cycles) at this edge
    CoreOutputs out;  // the logic's outputs after this edge
};

class Loop {
public:
    static constexpr int64_t kPresetRelease = 1;  // the preset start's release: reference edge 1
    // With ldo_en low for at least this long the model takes the ring as powered down from rest,
    // so that the next start counts as a new one (LoopConfig::ring_latched_starts, a ring held
    // still for its first starts): a calculation, forty times vreg's 5 ns fall with en low.
    static constexpr double kRingRearm = 216e-9;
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
    // Divisions whose fb edge would be the first ck edge on a phase that the pointer has just
    // stepped to (n <= d + 1 with d >= 1 steps): the mux's hand-over edge, measured early by
    // the spacing bench, is not modelled, and it reaches fb only in such a division (PhaseMux).
    long divider_fb_on_handover() const { return fb_on_handover_; }
    long events() const { return events_; }
    // vctrl's extremes where it was checked and the time outside the tables (LoopConfig::outside).
    const Outside& outside() const { return outside_; }
    // The pump bench's held level with up on at trim 15 (cp_vchold_up_t15_v), to print beside
    // the model's own (hold_up_level in run.h).
    double hold_up_bench() const { return hold_up_bench_; }
    // The longest panel of the phase integral's Simpson rule (s).
    double panel() const { return panel_; }
    // Observers.
    std::function<void(const RefSample&)> on_ref;
    std::function<void(double t, int64_t k)> on_fb;   // fb edge time and its count
    // The logic's ratio changes (the fractional-word step).
    void set_word(int m, uint32_t f) { core_.set_word(m, f); }

private:
    double freq_at(double dt, double i) const;    // clean frequency dt into the interval + noise
    double clean_at(double dt, double i) const;   // the same without the noise
    double phase_gain(double dt, double i) const; // composite Simpson over [t, t + dt]
    double current() const;
    CoreOutputs core_out() const;  // the core's outputs, pfd_rstb from div_rstb if it has none
    void advance_to(double t1, double i);
    // The check of vctrl over the interval of dt from t_ with the pump's current i (above).
    void check_limits(double dt, double i);
    // The limit that vctrl breaks dt into the interval (nullptr: none), and its key.
    const char* broken(double dt, double i, bool pump, double& v, const char*& key);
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
    Rng pump_rng_, r1_rng_;
    double vhold_, rhold_, hold_up_bench_;
    double r1_noise_ = 0.0;   // 4 k T R1 (V^2/Hz), noisy runs
    double panel_ = 1e-9;
    double q_pulse_ = 0.0;    // the pump's charge since the PFD's last reset (C)

    CoreOutputs out_;
    double t_ = 0.0, phi_ = 0.0, df_noise_ = 0.0;
    double t_noise_next_ = 0.0;
    int64_t k_ref_ = 0;
    double t_ref_next_ = 0.0, t_ref_last_ = 0.0, phi_ref_last_ = 0.0;
    double t_ref_fall_ = std::numeric_limits<double>::infinity();
    bool running_ = false, released_once_ = false;
    int ldo_starts_ = 0;          // the LDO's starts with the ring's start-up re-armed
    bool ring_latched_ = false;   // the ring still (LoopConfig::ring_latched_starts)
    double t_ldo_off_ = -std::numeric_limits<double>::infinity();  // ldo_en's last fall
    int64_t p_next_ = 0;
    double phi_target_ = 0.0, t_last_ck_ = -1.0;
    int eighths_ = 0;  // the division in progress, in eighths
    double t_fb_pending_ = std::numeric_limits<double>::infinity();
    int64_t k_fb_ = 0;
    long fb_on_handover_ = 0;
    long events_ = 0;
    Outside outside_;
    bool ring_out_ = false, pump_out_ = false;  // the last broken() call's: outside the table, the window
};

}  // namespace pasco
