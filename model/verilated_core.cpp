#include "verilated_core.h"

#include "rtl_constants.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "Vpasco_core.h"
#include "verilated.h"

// Verilator's runtime asks for this when the model has no $time of its own to report.
double sc_time_stamp() { return 0.0; }

namespace pasco {

namespace {
// pfd_rstb: pasco_core's output once the RTL has it (the shared interface puts it at the end of
// the port list). Until then the Verilated model has no such member and the PFD's reset is
// taken from div_rstb, as the PFD was wired before (spice/pasco_pll.sp: Xpfd on rstb): the
// same level at every edge but for the gain measurement's forced-up step, which that RTL does
// not have. The overloads pick the port when the generated class has it.
template <typename T>
auto pfd_rstb_of(const T& top, int) -> decltype(static_cast<bool>(top.pfd_rstb)) {
    return top.pfd_rstb;
}
template <typename T>
bool pfd_rstb_of(const T& top, long) {
    return top.div_rstb;  // no pfd_rstb port yet: div_rstb (see above)
}
template <typename T>
auto has_port(const T* t, int) -> decltype(static_cast<void>(t->pfd_rstb), true) { return true; }
template <typename T>
bool has_port(const T*, long) { return false; }
}  // namespace

bool VerilatedCore::has_pfd_rstb_port() { return has_port(static_cast<const Vpasco_core*>(nullptr), 0); }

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

// The model's scopes unregister themselves from the thread's current context
// (Verilated::threadContextp(), VerilatedScope's destructor), which is the context constructed
// last, not necessarily this core's: with two cores alive at once and the later destroyed first,
// the earlier one's model would erase its scopes from a freed context and wait on its mutex for
// ever (docs/notes/model-verilated-context.md). So the thread's context is set to this core's
// own before its model is finished and destroyed.
VerilatedCore::~VerilatedCore() {
    if (!top_) return;
    Verilated::threadContextp(ctx_.get());
    top_->final();
    top_.reset();
}

void VerilatedCore::set_rst_n(bool rst_n) {
    if (!rst_n) edges_ = 0;
    top_->rst_n = rst_n ? 1 : 0;
    top_->eval();
}

// The register map: rtl/pasco_regs.sv's localparams A_CTRL (0x0), A_WORD_HI (0x1), A_F_LO (0x2),
// A_DEPTH (0x3), A_OVR (0x4) and A_STATUS (0x6), CTRL's trim override (bit 4) and STATUS's five
// sticky error bits (3 to 7, rd_status); docs/architecture.md, "Registers", gives the same map.
// pasco_regs does not expose them to Verilator (they are not public parameters of pasco_core,
// as model/rtl_constants.h's are), so they are written here from that RTL, and checked against
// it at every cold start: the word is read back through WORD_HI and F_LO, and STATUS's error
// bits must stay clear (ref_edge), so a word's register that has moved fails the run.
namespace reg {
constexpr int kCtrl = 0x0, kWordHi = 0x1, kFLo = 0x2, kDepth = 0x3, kOvr = 0x4, kStatus = 0x6, kCal = 0x8;
constexpr uint16_t kCtrlTrimOvr = 1u << 4;
constexpr uint16_t kStatusErrs = 0x1f << 3;  // err_m, err_nf, err_depth, err_mode, err_wide (sticky)
}  // namespace reg

void VerilatedCore::setup(const CoreSetup& s) {
    s_ = s;
    const uint16_t mode = s.mode == Mode::Integer ? 0 : s.mode == Mode::Fractional ? 1 : 2;
    const uint16_t depth = static_cast<uint16_t>(rtl::depth_code(s.spread_depth));
    if (s.preset) {
        // The strap and the pins: the fb domain runs on them, fractional; integer mode is the
        // word with F's fine part cleared (the seeded MASH then dithers about it).
        if (s.mode == Mode::Spread)
            throw std::runtime_error("pasco_core: a preset start runs on the preset pins in fractional mode; spread needs a cold start");
        top_->preset_i = 1;
        const uint32_t f = s.mode == Mode::Integer ? (s.f & 0x70000u) : s.f;
        top_->preset_w_i = (static_cast<uint32_t>(s.m) << 19) | (f & 0x7ffff);
        top_->eval();
        queue_word(s.m, f);  // the registers' M feeds the trim table
        writes_.push_back({reg::kOvr, static_cast<uint16_t>((s.band & 15) | ((s.trim & 15) << 4))});
        writes_.push_back({reg::kCtrl, static_cast<uint16_t>(1 | reg::kCtrlTrimOvr)});
    } else {
        queue_word(s.m, s.f);
        writes_.push_back({reg::kDepth, depth});
        writes_.push_back({reg::kCtrl, mode});
        // Read back once written: a refused write or another register map fails the run.
        // (A preset start's writes are not read back: its band and trim reach the analog
        // blocks directly and its word comes from the pins.)
        check_pending_ = true;
    }
}

void VerilatedCore::set_word(int m, uint32_t f) {
    if (s_.preset) {
        top_->preset_w_i = (static_cast<uint32_t>(m) << 19) | (f & 0x7ffff);
        top_->eval();
        return;
    }
    queue_word(m, f);
    check_pending_ = true;
}

void VerilatedCore::queue_word(int m, uint32_t f) {
    // F_LO holds F[15:0] until WORD_HI commits the word: WORD_HI is the word's bits 22:16,
    // {M, F[18:16]} (pasco_regs: word = {wdata[6:0], F_LO}).
    const uint32_t w = (static_cast<uint32_t>(m) << 19) | (f & 0x7ffff);
    writes_.push_back({reg::kFLo, static_cast<uint16_t>(w & 0xffff)});
    writes_.push_back({reg::kWordHi, static_cast<uint16_t>(w >> 16)});
    word_ = w;
}

void VerilatedCore::ref_edge(bool pfd_up, bool pfd_dn) {
    top_->pfd_up = pfd_up;
    top_->pfd_dn = pfd_dn;
    // The ref domain leaves its reset on the second reference edge after rst_n rises
    // (pasco_core's u_rst_ref, a pasco_rstsync: two flops), so the third edge is the first that
    // can take a write; the model writes from the fourth (edges_ counts the edges with rst_n
    // high), one edge later than the loop deck's software (LOOP_WRITE_EDGE = 3 in
    // benches/lib/loop_deck.sh). A logic whose domain left reset later would drop the first
    // writes (the word's: F_LO, WORD_HI), which the word's read-back below catches.
    if (top_->rst_n) ++edges_;
    if (!writes_.empty() && edges_ >= 4) {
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
    if (writes_.empty() && check_pending_ && edges_ >= 4) {
        // Every write taken? The register block refuses a value outside the specification and
        // sets a sticky error flag in STATUS.
        check_pending_ = false;
        top_->reg_we = 0;
        top_->reg_addr = reg::kStatus;
        top_->eval();
        const uint16_t st = top_->reg_rdata;
        if (st & reg::kStatusErrs) {
            char m[160];
            std::snprintf(m, sizeof m, "pasco_core: the register block refused a write (STATUS 0x%04x: err_m, err_nf, err_depth, err_mode, err_wide in bits 3 to 7)", st);
            throw std::runtime_error(m);
        }
        // The word reads back as written (WORD_HI its bits 22:16, F_LO its bits 15:0).
        top_->reg_addr = reg::kWordHi;
        top_->eval();
        const uint32_t hi = top_->reg_rdata;
        top_->reg_addr = reg::kFLo;
        top_->eval();
        const uint32_t w = (hi << 16) | top_->reg_rdata;
        if (word_ != 0 && w != word_) {
            char m[160];
            std::snprintf(m, sizeof m, "pasco_core: the ratio word reads back as 0x%06x, written 0x%06x (the register map differs)", w, word_);
            throw std::runtime_error(m);
        }
    }
}

int VerilatedCore::cal_delta() {
    // CAL: Delta in bits 11:0, its sign repeated in bits 15:12 (rtl/pasco_regs.sv).
    const auto we = top_->reg_we;
    const auto addr = top_->reg_addr;
    top_->reg_we = 0;
    top_->reg_addr = reg::kCal;
    top_->eval();
    const int d = static_cast<int16_t>(top_->reg_rdata);
    top_->reg_we = we;
    top_->reg_addr = addr;
    top_->eval();
    return d;
}

void VerilatedCore::ref_fall(bool pfd_up, bool pfd_dn) {
    top_->pfd_up = pfd_up;
    top_->pfd_dn = pfd_dn;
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
    o.pfd_rstb = pfd_rstb_of(*top_, 0);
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
