// VerilatedCore: the logic itself, rtl/pasco_core.sv Verilated (Vpasco_core), behind Core.
// Each reference edge drives ref_clk high and low with pfd_up, pfd_dn and the next queued
// register write on the port (reg_we, reg_addr, reg_wdata) set before the rising edge; each
// fb edge drives fb_clk high and low. rst_n is driven explicitly (the Verilated model is
// two-state; every register starts at 0, --x-initial 0).
// Preset start: the strap preset_i high and the ratio word on preset_w_i = {M, F}
// (N_F = w / 2^19), as the transistor loop bench starts; a ratio step changes preset_w_i.
// Integer mode in a preset start is the word M 2^19 (F = 0). What the RTL does not have yet
// fails with a message: a cold start and the modes other than a preset's need the register
// block and the sequencer.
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
    void fb_edge() override;
    CoreOutputs out() const override;
    bool busy() const override { return !writes_.empty(); }
private:
    std::unique_ptr<VerilatedContext> ctx_;
    std::unique_ptr<Vpasco_core> top_;
    std::deque<std::pair<int, uint16_t>> writes_;
    CoreSetup s_;
};

}  // namespace pasco
