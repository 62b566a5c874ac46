// The model's analyses: a transient scenario and the bandwidth analysis. Each prints
// `key = value` lines to `out`.
#pragma once

#include <iosfwd>
#include <memory>

#include "core.h"
#include "params.h"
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

// The model's held level with the pump's up on at trim 15 (the gain measurement's forced-up
// step): vctrl settled on the filter held at cp_vchold_v through cp_hold_r_kohm (V).
double hold_up_level(const ParamFile& p);

}  // namespace pasco
