// Core: the loop's view of the logic, pasco_core (rtl/pasco_core.sv), through its agreed ports:
// ref_clk and fb_clk edges, rst_n, the PFD's up and dn (sampled by the lock detector), the
// register port, and the outputs ldo_en, band, trim, vc_hold, pfd_rstb (the PFD's own reset),
// div_rstb (the counter's and the fb domain's), n, sel, lock, lol, cal_fail. Two implementations: VerilatedCore (the RTL itself) and StubCore (a C++ stand-in
// with the divider's logic alone, for the loop's own tests and for runs without the RTL).
#pragma once

#include <cstdint>
#include <string>

namespace pasco {

enum class Mode { Integer, Fractional, Spread };

struct CoreOutputs {
    bool ldo_en = false, vc_hold = false, pfd_rstb = false, div_rstb = false;
    bool lock = false, lol = false, cal_fail = false;
    int band = 0, trim = 0, n = 8, sel = 0;
};

// What a scenario asks of the logic; each core turns it into its own register writes.
struct CoreSetup {
    Mode mode = Mode::Fractional;
    int m = 12;                  // 9..14
    uint32_t f = 0;              // 0 .. 8*2^16-1
    double spread_depth = 0.005; // down-spread depth as a fraction (spread mode)
    bool preset = false;         // start from band and trim below with the loop closed at once
    int band = 0, trim = 0;
};

class Core {
public:
    virtual ~Core() = default;
    virtual std::string name() const = 0;
    // rst_n (asynchronous, active low).
    virtual void set_rst_n(bool rst_n) = 0;
    // Programs the registers (after rst_n's release; a core may spread the writes over the
    // next reference edges).
    virtual void setup(const CoreSetup& s) = 0;
    // A new ratio {M, F} (the fractional-word step); written over the next reference edges.
    virtual void set_word(int m, uint32_t f) = 0;
    // A rising edge of ref_clk, with up and dn as the PFD has them just before it.
    virtual void ref_edge(bool pfd_up, bool pfd_dn) = 0;
    // The falling edge half a period later (the lock detector samples up and dn there).
    virtual void ref_fall(bool pfd_up, bool pfd_dn) { (void)pfd_up; (void)pfd_dn; }
    // One rising edge of fb_clk (and its fall).
    virtual void fb_edge() = 0;
    virtual CoreOutputs out() const = 0;
    // True while register writes wait to be made.
    virtual bool busy() const = 0;
    // True if out() sets pfd_rstb. A core written before the PFD had its own reset leaves it
    // false, and the loop then resets the PFD with div_rstb, as the PFD was wired then.
    virtual bool drives_pfd_rstb() const { return false; }
    // The last gain measurement's Delta = N1 - N0 in fb edges (the CAL register), or
    // kNoDelta where the core has no such register.
    static constexpr int kNoDelta = -100000;
    virtual int cal_delta() { return kNoDelta; }
};

}  // namespace pasco
