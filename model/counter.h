// Counter: pasco_counter, which counts n periods of ck (8..15) and raises tc for the last.
//
// It takes n at the ck edge at which it reloads (tc high). Released from rstb low (where it
// loads n at every edge), it first reloads at the n-th ck edge after the release. tc leaves
// the counter d_cnt after a ck edge and must be at the retiming flop before the next: a ck
// period (one VCO period, or 9/8 of it while the mux steps) shorter than d_cnt counts as a
// timing violation (reported, not modelled further).
// Parameter: div_counter_delay_ps (ck to tc; a divider bench; none yet).
#pragma once

#include "params.h"

namespace pasco {

class Counter {
public:
    explicit Counter(const ParamFile& p) : d_cnt_(p.get("div_counter_delay_ps", 0.0, 1e4) * 1e-12) {}
    // Takes n (clamped to the counter's 8..15, as the logic also does).
    int reload(int n) { n_ = n < 8 ? 8 : (n > 15 ? 15 : n); return n_; }
    void check_period(double tck) { if (tck < d_cnt_) ++violations_; }
    int n() const { return n_; }
    long violations() const { return violations_; }
private:
    double d_cnt_;
    int n_ = 8;
    long violations_ = 0;
};

}  // namespace pasco
