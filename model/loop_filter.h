// LoopFilter: pasco_lpf, R1 in series with C1 from vctrl to vss, C2 from vctrl to vss.
//
// Driven by the pump's current I (constant between two events), with v2 = vctrl (on C2) and
// v1 on C1:
//     C2 dv2/dt = I - (v2 - v1)/R1,      C1 dv1/dt = (v2 - v1)/R1.
// Exact solution over an interval of length t (no time step): the charge Q = C1 v1 + C2 v2
// grows as Q(t) = Q0 + I t, and the difference d = v2 - v1 relaxes with
//     tau = R1 C1 C2 / (C1 + C2),   d(t) = d_inf + (d0 - d_inf) exp(-t/tau),   d_inf = I R1 C1 / (C1 + C2),
// so that v2 = (Q + C1 d)/(C1 + C2) and v1 = (Q - C2 d)/(C1 + C2).
// Parameters (the corner's values, rscale and cscale applied, as the bench's deck has them):
// lpf_r1_kohm, lpf_c1_pf, lpf_c2_pf. The wire load on the middle node (0.15 fF against C1's
// 100 pF) is left out.
#pragma once

#include "params.h"

namespace pasco {

class LoopFilter {
public:
    explicit LoopFilter(const ParamFile& p);
    LoopFilter(double r1_ohm, double c1_f, double c2_f);

    // Sets both capacitors' voltages (a preset start holds both at vctrl).
    void set(double vctrl, double vmid) { v2_ = vctrl; v1_ = vmid; }
    // Advances by dt seconds under the constant current i_a (positive into vctrl).
    void advance(double dt, double i_a);
    // vctrl at dt seconds into an interval of constant current i_a, without advancing.
    double vctrl_at(double dt, double i_a) const;
    // vctrl at the start, middle and end of an interval dt of constant current i_a.
    void course(double dt, double i_a, double& v0, double& vm, double& v1) const;
    // Adds a charge q (coulomb) to vctrl's node at once (the pump's charge kicks).
    void kick(double q) { v2_ += q / c2_; }

    double vctrl() const { return v2_; }
    double vmid() const { return v1_; }
    double r1() const { return r1_; }
    double c1() const { return c1_; }
    double c2() const { return c2_; }
    double tau() const { return tau_; }

private:
    double r1_, c1_, c2_, tau_;
    double v2_ = 0.0, v1_ = 0.0;
};

}  // namespace pasco
