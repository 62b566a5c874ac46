// PhaseMux: pasco_pmux, which picks one of the ring's eight phases as the counter's clock ck.
//
// Phase p_k rises at ring phase j + k/8 + e_k cycles (j an integer), e_k its measured spacing
// error as a fraction of the VCO period: ck's edges are indexed by eighths, the edge of index
// P = 8 j + k at ring phase P/8 + e_(P mod 8), reaching ck d_mux later. On the ck edge at which
// the counter reloads (ld = tc), the target takes sel; on each later ck edge while
// ptr != target, ptr steps by one, so that the mux moves d = (sel - ptr) mod 8 eighths forward
// in the next d VCO periods (never back, never more than one a period; the counter's n >= 8 > d
// periods leave it time). The mux has no reset: the model starts it at ptr = target = 0.
// The hand-over's first edge: the first ck edge on the phase that ptr has stepped to comes
// early (the branch that takes over starts from another state of its inner nodes; the bench
// spacing's step_edge_shift_*, 1 to 5 ps at ss_hot with mismatch). The model leaves it out:
// the steps come on the division's ck edges 1 .. d, their first edges are edges 2 .. d + 1,
// and fb rises on edge n >= 9 (the logic's K >= 76), a held edge; only n = 8 with d = 7 would
// put fb on a hand-over, and the loop counts such divisions (Loop::divider_fb_on_handover;
// docs/notes/handover-first-edge.md).
// Parameters: div_phase_err_p<k>_ps (k 0..7), the error of p_k's edge at ck against k/8 of the
// period, measured at div_phase_err_ghz, and taken as that fraction of the period at any
// frequency; div_mux_delay_ps, from a phase's edge to ck's (a divider bench; none yet).
#pragma once

#include <array>
#include <cstdint>

#include "params.h"

namespace pasco {

class PhaseMux {
public:
    explicit PhaseMux(const ParamFile& p);
    // Ring phase (cycles) of the edge of index P.
    double edge_phase(int64_t p) const;
    // The first edge index at or after ring phase phi (cycles) on the current ptr.
    int64_t first_edge_after(double phi) const;
    // At a reload edge of index p: takes sel; returns the eighths that the next division adds.
    int reload(int64_t p, int sel);
    int ptr() const { return ptr_; }
    double delay() const { return d_mux_; }
private:
    std::array<double, 8> err_{};   // fractions of the period
    double d_mux_;
    int ptr_ = 0;
};

}  // namespace pasco
