#include "verilated_core.h"

#include <stdexcept>

#include "Vpasco_core.h"
#include "verilated.h"

// Verilator's runtime asks for this when the model has no $time of its own to report.
double sc_time_stamp() { return 0.0; }

namespace pasco {

VerilatedCore::VerilatedCore() : ctx_(std::make_unique<VerilatedContext>()) {
    ctx_->randReset(0);
    top_ = std::make_unique<Vpasco_core>(ctx_.get());
    top_->ref_clk = 0;
    top_->fb_clk = 0;
    top_->rst_n = 0;
    top_->pfd_up = 0;
    top_->pfd_dn = 0;
    top_->reg_we = 0;
    top_->reg_addr = 0;
    top_->reg_wdata = 0;
    top_->preset_i = 0;
    top_->preset_w_i = 0;
    top_->eval();
}

VerilatedCore::~VerilatedCore() {
    if (top_) top_->final();
}

void VerilatedCore::set_rst_n(bool rst_n) {
    top_->rst_n = rst_n ? 1 : 0;
    top_->eval();
}

void VerilatedCore::setup(const CoreSetup& s) {
    s_ = s;
    if (!s.preset)
        throw std::runtime_error("pasco_core: a cold start needs the register block and the sequencer, which the RTL does not have yet");
    if (s.mode == Mode::Spread)
        throw std::runtime_error("pasco_core: spread mode needs the triangle and the register block, which the RTL does not have yet");
    set_word(s.m, s.mode == Mode::Integer ? 0u : s.f);
}

void VerilatedCore::set_word(int m, uint32_t f) {
    if (!s_.preset) throw std::runtime_error("pasco_core: a ratio step outside a preset start needs the register block");
    top_->preset_i = 1;
    top_->preset_w_i = (static_cast<uint32_t>(m) << 19) | (f & 0x7ffff);
    top_->eval();
}

void VerilatedCore::ref_edge(bool pfd_up, bool pfd_dn) {
    top_->pfd_up = pfd_up;
    top_->pfd_dn = pfd_dn;
    if (!writes_.empty()) {
        top_->reg_we = 1;
        top_->reg_addr = writes_.front().first & 0xf;
        top_->reg_wdata = writes_.front().second;
        writes_.pop_front();
    } else {
        top_->reg_we = 0;
    }
    top_->eval();
    top_->ref_clk = 1;
    top_->eval();
    top_->ref_clk = 0;
    top_->eval();
}

void VerilatedCore::fb_edge() {
    top_->fb_clk = 1;
    top_->eval();
    top_->fb_clk = 0;
    top_->eval();
}

CoreOutputs VerilatedCore::out() const {
    CoreOutputs o;
    o.ldo_en = top_->ldo_en;
    o.vc_hold = top_->vc_hold;
    o.div_rstb = top_->div_rstb;
    o.lock = top_->lock;
    o.lol = top_->lol;
    o.cal_fail = top_->cal_fail;
    o.band = top_->band;
    o.trim = top_->trim;
    o.n = top_->n;
    o.sel = top_->sel;
    return o;
}

}  // namespace pasco
