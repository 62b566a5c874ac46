// Pfd: pasco_pfd, the tri-state phase-frequency detector with a delay in its reset.
//
// up rises at a rising edge of ref, dn at a rising edge of fb. Once both are high (at the
// later edge, t_b), the reset clears them: up falls at t_b + d_up and dn at t_b + d_dn, d_up
// and d_dn the bench's shortest pulses at zero phase error (its reset delay through each
// side). An edge that arrives while its side is high or in reset is lost, as it is in the
// NAND latch held by the reset. With rstb low (the logic's pfd_rstb) both are held low. So for a
// phase error e > 0 (ref first) the up pulse lasts e + d_up and the dn pulse d_dn; at each reset
// the PFD gives that pair's error e = t(fb edge) - t(ref edge) (error()), from which the pump
// takes the cycle's charge (ChargePump::cycle_charge). With rstb high and no fb edge (the
// divider held in reset) up rises at the next reference edge and stays high. Not modelled: the pulses'
// edges (the pump's current is switched at once), the dependence of the reset delay on
// supply and load within a corner.
// Parameters: pfd_up_min_ps, pfd_dn_min_ps (bench pump's up/dn pulse at zero error).
#pragma once

#include <limits>

#include "params.h"

namespace pasco {

class Pfd {
public:
    explicit Pfd(const ParamFile& p);
    void set_rstb(bool rstb);
    void ref_edge(double t);
    void fb_edge(double t);
    // The next time at which a side falls (infinity if none is due).
    double next_event() const;
    // Clears each side whose fall is due at or before t; true if a reset ended (both low).
    bool fire(double t);
    bool up() const { return up_; }
    bool dn() const { return dn_; }
    // The phase error of the pair whose reset last ended (s; positive: ref first).
    double error() const { return t_dn_rise_ - t_up_rise_; }
    double d_up() const { return d_up_; }
    double d_dn() const { return d_dn_; }
private:
    void both_high(double t);
    double d_up_, d_dn_;
    bool rstb_ = false, up_ = false, dn_ = false, in_reset_ = false;
    double t_up_fall_ = std::numeric_limits<double>::infinity();
    double t_dn_fall_ = std::numeric_limits<double>::infinity();
    double t_up_rise_ = 0.0, t_dn_rise_ = 0.0;
};

}  // namespace pasco
