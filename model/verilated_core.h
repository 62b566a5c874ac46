// VerilatedCore: the logic itself, rtl/pasco_core.sv Verilated (Vpasco_core), behind Core.
// Each reference rising edge drives ref_clk high with pfd_up, pfd_dn and the next queued
// register write on the port (reg_we, reg_addr, reg_wdata) set before it; its falling edge,
// half a period later, drives ref_clk low with up and dn as they are then (the lock
// detector samples them on the falling edge); each fb edge drives fb_clk high and low. rst_n is driven explicitly (the Verilated model is
// two-state; every register starts at 0, --x-initial 0).
// Registers (rtl/pasco_regs.sv): a cold start writes F_LO, WORD_HI, DEPTH and CTRL (mode)
// from the fourth reference edge after rst_n's release (the register block's reset is
// released on the second), then reads STATUS and fails if a write was refused; a ratio step
// writes F_LO and WORD_HI. The sequencer starts by itself after the reset (LDO wait, band
// search, trim, close, lock).
// Preset start: the strap preset_i high and the ratio word on preset_w_i = {M, F}
// (N_F = w / 2^19), as the transistor loop bench starts, with OVR = the preset band and trim
// and CTRL's trim override set; the fb domain runs on the pins in fractional mode, so integer
// mode there is the word with F's fine part cleared (the seeded MASH dithers about it with a
// zero mean) and spread mode is refused; a ratio step changes the pins.
// pfd_rstb: the port once pasco_core has it; until then div_rstb (verilated_core.cpp).
#pragma once

#include <deque>
#include <memory>
#include <utility>

#include "core.h"

class Vpasco_core;
class VerilatedContext;

namespace pasco {

class VerilatedCore : public Core {
public:
    VerilatedCore();
    ~VerilatedCore() override;
    std::string name() const override { return "pasco_core"; }
    void set_rst_n(bool rst_n) override;
    void setup(const CoreSetup& s) override;
    void set_word(int m, uint32_t f) override;
    void ref_edge(bool pfd_up, bool pfd_dn) override;
    void ref_fall(bool pfd_up, bool pfd_dn) override;
    void fb_edge() override;
    CoreOutputs out() const override;
    bool drives_pfd_rstb() const override { return true; }
    bool busy() const override { return !writes_.empty(); }
    // The CAL register (read on the port between edges: a read changes no state).
    int cal_delta() override;
    // True if the Verilated pasco_core has its own pfd_rstb port (else the PFD follows div_rstb).
    static bool has_pfd_rstb_port();
private:
    void queue_word(int m, uint32_t f);
    std::unique_ptr<VerilatedContext> ctx_;
    std::unique_ptr<Vpasco_core> top_;
    std::deque<std::pair<int, uint16_t>> writes_;
    CoreSetup s_;
    uint32_t word_ = 0;          // the ratio word last written
    long edges_ = 0;             // reference edges since rst_n's release
    bool check_pending_ = false; // STATUS to be read once the writes are made
};

}  // namespace pasco
