// LoopFilter: pasco_lpf, R1 in series with C1 from vctrl to vss, C2 from vctrl to vss, with the
// pump's hold (vc_hold) as a source Vh behind a resistance Rh on vctrl while it is on.
//
// Driven by the pump's current I (constant between two events), with v2 = vctrl (on C2), v1 on
// C1 and e the thermal noise of R1 as a voltage in series with it (constant between events):
//     C2 dv2/dt = I - (v2 - v1 - e)/R1 [+ (Vh - v2)/Rh while held],   C1 dv1/dt = (v2 - v1 - e)/R1.
// Exact solution over an interval of length t (no time step).
// Free (hold off): the charge Q = C1 v1 + C2 v2 grows as Q(t) = Q0 + I t, and the difference
// d = v2 - v1 relaxes with
//     tau = R1 C1 C2 / (C1 + C2),   d(t) = d_inf + (d0 - d_inf) exp(-t/tau),   d_inf = e + I R1 C1 / (C1 + C2),
// so that v2 = (Q + C1 d)/(C1 + C2) and v1 = (Q - C2 d)/(C1 + C2).
// Held: the state x = (v2, v1) goes to x_inf = (Vh + I Rh, Vh + I Rh - e) as x - x_inf =
// exp(A t) (x0 - x_inf), A = [[-(1/Rh + 1/R1)/C2, 1/(R1 C2)], [1/(R1 C1), -1/(R1 C1)]], whose two
// eigenvalues are real and negative (det A = 1/(Rh R1 C1 C2) > 0): exp(A t) by Sylvester's
// formula. The slow one is about -1/((Rh + R1) C1) (1.0 us at tt), the fast one about
// -1/((Rh || R1) C2) (2 ns).
// Parameters (the corner's values, rscale and cscale applied, as the bench's deck has them):
// lpf_r1_kohm, lpf_c1_pf, lpf_c2_pf. The hold's Vh and Rh come from the pump's keys (Loop).
// The wire load on the middle node (0.15 fF against C1's 30 pF) is left out.
#pragma once

#include "params.h"

namespace pasco {

class LoopFilter {
public:
    explicit LoopFilter(const ParamFile& p);
    LoopFilter(double r1_ohm, double c1_f, double c2_f);

    // Sets both capacitors' voltages (a preset start holds both at vctrl).
    void set(double vctrl, double vmid) { v2_ = vctrl; v1_ = vmid; }
    // The hold: on, pulling vctrl toward vh through rh (ohm); off, vctrl free.
    void set_hold(bool on, double vh, double rh);
    bool held() const { return hold_; }
    // R1's thermal noise as a series voltage (V), held until the next call.
    void set_noise(double e_v) { e_ = e_v; }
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
    // The held system's eigenvalues (1/s, both negative; l_fast < l_slow < 0).
    double hold_l_fast() const { return l1_; }
    double hold_l_slow() const { return l2_; }

private:
    void state_at(double dt, double i_a, double& v2, double& v1) const;
    double r1_, c1_, c2_, tau_;
    double v2_ = 0.0, v1_ = 0.0, e_ = 0.0;
    bool hold_ = false;
    double vh_ = 0.0, rh_ = 1.0;
    double a_[4] = {0, 0, 0, 0};  // A, row major
    double l1_ = 0.0, l2_ = 0.0;
};

}  // namespace pasco
