// The model's analyses: a transient scenario and the bandwidth analysis. Each prints
// `key = value` lines to `out`.
#pragma once

#include <cmath>
#include <iosfwd>
#include <memory>
#include <vector>

#include "charge_pump.h"
#include "core.h"
#include "params.h"
#include "pfd.h"
#include "ring_vco.h"
#include "scenario.h"

namespace pasco {

// A new core of the scenario's kind ("verilated" fails if the model was built without it).
std::unique_ptr<Core> make_core(const std::string& kind);
bool have_verilated_core();

// Prints the transient figures (see the program's usage). Returns the number of figures that
// could not be found: no lock from the logic's detector (not counted with the stub, which has
// none), a loop not settled by the end (before and after a step).
int run_transient(const ParamFile& p, const Scenario& s, std::ostream& out);
int run_bandwidth(const ParamFile& p, const Scenario& s, std::ostream& out);

// The preset start's band and control voltage for ratio nf: the band whose frequency at the
// middle of the control window (0.325 V) is nearest nf f_ref, and the vctrl at which that band
// gives nf f_ref at the LDO's vreg (bisection on the ring's table).
void choose_preset(const ParamFile& p, double nf, int& band, double& vctrl);

// The model's held level with the pump's up on at a trim (the gain measurement's forced-up
// step at the logic's GAIN_TRIM; trim 15 for hold_up_level_v, beside the bench's
// cp_vchold_up_t15_v): vctrl settled on the filter held at cp_vchold_v through cp_hold_r_kohm (V).
double hold_up_level(const ParamFile& p, int trim = 15);

// The ring's mean gain (Hz/V) of band `band` over the chord from va to vb, at the vreg where
// the loop's LDO settles (the ring table's own, RingVco::table_vreg(): Loop), so that kvreg
// does not enter it.
double chord_gain(const RingVco& vco, int band, double va, double vb);

// The pump's noise on-time a reference cycle of t_ref at vctrl v (s), the sum of its two sides'
// pulses as the loop's own are at lock: the PFD's shortest up and dn pulses (its reset delays)
// and, on the side that leads, the static phase error (ChargePump::static_error), so
// d_up + d_dn + |static error|.
double pump_noise_on_time(const Pfd& pfd, const ChargePump& cp, double v, double t_ref);

// A lock point of the bandwidth analysis, for its distance from the hold level Vh
// (cp_vchold_v, where the band search holds vctrl): vctrl (V) at lock in the run at ratio M,
// and which run it is: spread_end 0 a bandwidth run (vctrl's mean over the last window of its
// lock wait), +1 and -1 a spread run's top and bottom (the largest and the smallest of vctrl's
// window means over its last triangle).
struct LockPoint {
    int m = 0;
    int spread_end = 0;
    double vctrl_v = NAN;
};
// The lock point farthest from vh: its index in pts (-1 if pts holds no finite vctrl) and its
// vctrl - vh (V, signed). Of points equally far, the first.
struct FromHold {
    int index = -1;
    double dv = NAN;
};
FromHold farthest_from_hold(const std::vector<LockPoint>& pts, double vh);

}  // namespace pasco
