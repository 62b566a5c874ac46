// StubCore: a C++ stand-in for pasco_core with the divider's logic alone, for the loop's tests
// and for runs without the RTL. It has no sequencer, lock detector or register block: after
// rst_n's release it enables the LDO at once and releases the divider (div_rstb) and the PFD
// (pfd_rstb) together at the second reference edge, with the band and trim of the setup (a preset start only). On each fb edge,
// as pasco_mash and pasco_divctl: the word w = M 2^19 + F clamped to N_F 9.95 .. 14, then
//     K = floor(w / 2^16) + y = 8 M + Fi + y,   sel <= (sel + K) mod 8,   n <= floor(K / 8)
// y the output of a MASH 1-1-1 with 16-bit accumulators on w's low 16 bits, its first
// accumulator reset to 1 as pasco_mash's (zero in integer mode, where the MASH is cleared and held: the ratio is then K/8 with Fi's eighths).
// Spread mode: the word W = M 2^19 + F follows a triangle of 8000 reference cycles from W0
// down to W0 (1 - depth) and back (taken in the fb domain at each fb edge).
#pragma once

#include "core.h"

namespace pasco {

class StubCore : public Core {
public:
    std::string name() const override { return "stub"; }
    void set_rst_n(bool rst_n) override;
    void setup(const CoreSetup& s) override;
    void set_word(int m, uint32_t f) override { m_ = m; f_ = f; }
    void ref_edge(bool pfd_up, bool pfd_dn) override;
    void fb_edge() override;
    CoreOutputs out() const override { return out_; }
    bool drives_pfd_rstb() const override { return true; }
    bool busy() const override { return false; }
private:
    CoreSetup s_;
    CoreOutputs out_;
    bool rst_n_ = false, started_ = false;
    int m_ = 12;
    uint32_t f_ = 0;
    long ref_count_ = 0;
    uint64_t w_now_ = 0;   // the spread word at the last reference edge
    uint32_t a1_ = 1, a2_ = 0, a3_ = 0;
    int c2d_ = 0, c3d_ = 0, c3dd_ = 0;
};

}  // namespace pasco
