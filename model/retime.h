// Retime: pasco_retime, the flop that samples tc on ck, so that fb rises d_rt after the ck edge
// at which the counter reloads (the mux's edge), not after the counter's delay.
// Parameter: div_retime_delay_ps (ck to fb; a divider bench; none yet).
#pragma once

#include "params.h"

namespace pasco {

class Retime {
public:
    explicit Retime(const ParamFile& p) : d_rt_(p.get("div_retime_delay_ps", 0.0, 1e4) * 1e-12) {}
    double delay() const { return d_rt_; }
private:
    double d_rt_;
};

}  // namespace pasco
