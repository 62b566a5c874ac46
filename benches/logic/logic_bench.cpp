// pasco_logic_bench: the logic's self-checking bench, closed around the loop model.
//
// What it is. A C++ program that links the loop model's classes (model/: Loop and its blocks,
// ParamFile, RingVco) and the Verilated pasco_core (rtl/, Verilated into the model's library),
// wrapped here in BenchCore, which gives the bench the whole register port (any write, any
// read) and the fst output, where the model's own VerilatedCore writes only a scenario's
// registers. Every case runs the logic cycle by cycle in the model's event-driven loop at a
// corner's parameter file and checks its outputs, registers and the ring's frequency against
// expectations worked out from the parameters and the logic's documented behaviour
// (docs/architecture.md, "The logic"). It prints one line a case, "case NAME: pass|fail" with
// what it measured, then `failures = N`, the number of failed cases.
//
// Usage: pasco_logic_bench CASES_DIR [--only PREFIX] [--plant KEY=VALUE ...]
//   CASES_DIR   holds corner_tt.txt, corner_ss_hot.txt, corner_ff_cold.txt (the parameter files,
//               tests/cases/model/corner_params.py)
//   --only      run the cases whose names start with PREFIX (repeatable)
//   --plant     replace one expectation by a wrong one (the bench's own tests: a planted
//               expectation must make its cases fail). Keys: lock_max_us, band_offset,
//               fst_min_cycles, period_cycles, depth_scale, calfail_band_swap, relock_max_us,
//               freq_tol_ppm, restarts (the LDO's restarts expected in restart_C and
//               deadring_C: 1).
// Exit status: 0 every case ran (whatever it found: the figure is `failures`; a case whose loop
// left the model's limits, the ring's table or the pump's window, ran and failed); 2 a usage or
// parameter-file error (no figure printed); 3 a case could not run (any other exception in the
// model or the logic): that case is listed as failed and counted, the rest still run, and the
// status is 3 so that the run is not taken for a clean one.
//
// Cases (a corner's name in each; tt, ss_hot, ff_cold):
//   cold_C_nfX      cold start, fractional, N_F = 9.95, 10.3, 11.6, 12.8, 13.45 (F not 0) and 14:
//                   lock within 20 us of the reset's release (the cold-start row's limit); fst
//                   high from ldo_en's rising edge for at least 32 reference cycles (128 ns),
//                   then low, once; the band the search's rule gives for the ring's table at the
//                   hold voltage (c + 1, c the highest code faster than N_F f_ref, within the
//                   count's resolution; 15 or 0 at the ends) and whose span over the pump's window holds the target; every
//                   division K within 8M + F[18:16] - 3 .. + 4 and their mean within 0.01 of
//                   8 N_F after lock; the ring's mean frequency over the last 2000 cycles within
//                   10 ppm of N_F f_ref (the run ends 15.5 us after a cold start's latest close,
//                   COLD_CLOSE_MAX cycles: the window starts 7.5 us after it); lock held, no lol, no cal_fail, no divider timing
//                   violation, vctrl inside the pump's window.
//                   The start's sequence: ldo_en from the ref domain's release (within four
//                   edges), vc_hold high and lock low until the loop's closing, div_rstb low
//                   through the LDO's 1250 cycles, vc_hold high to the gain measurement's N1, then low,
//                   and div_rstb high from the close; pfd_rstb low before the close but for the
//                   forced-up step (GAIN_SETTLE cycles high, div_rstb low), high from the close. (The trim is not checked against the table
//                   here: tests/logic/test_gain_table.cpp holds the table, test_seq.cpp the rule.)
//   preset_tt       the preset start through the registers (OVR band and trim 5, CTRL preset and
//                   trim override, CMD restart, in the LDO's wait): closed 1252 to 1262 cycles
//                   after the restart's write,
//                   no search, OVR's band and trim, lock, 10 ppm.
//   integer_C       integer mode, M = 11, F = 3*2^16 + 12345: the fine part dropped, every K after
//                   lock 91 exactly, the frequency within 1 ppm of 11.375 f_ref over the last
//                   2000 cycles of a run as long as a cold start's.
//   spread_C_nfX    spread mode at N_F = 10.0 and 14.0, depth register 327: the triangle on the
//                   frequency (100-cycle means after lock): period 8000 reference cycles within
//                   0.5 %, depth within 0.45 .. 0.55 % and within 2 % of 327/2^16, mean within
//                   100 ppm of N_F f_ref (1 - depth / 2), lock held through it, no lol.
//   relock_C_pJ     a reference phase jump of J ns (+3 at each corner, -3 at tt) once locked:
//                   lock dropped within 8 cycles, lol set, lock back within RELOCK_WAIT (2048
//                   cycles) without a new search (vc_hold stays low, the band kept), lol sticky
//                   until CMD's clear, the frequency within 10 ppm at the end.
//   research_C      a ratio step once locked, 14 to 10.0, outside the band's reach down to 0 V (the
//                   premise, checked): lock lost, lol set, a new search (vc_hold high again) after
//                   RELOCK_WAIT, the band the search's rule gives for 10.0, lock again within
//                   28.2 us of the step (the search's and the gain's cycles and the cold-start
//                   row's allowance after a close: case_research), 10 ppm. The step takes vctrl
//                   beyond the ring's table and the pump's window: this case alone runs on there
//                   (the model's outside = flag) and notes how long; any other case that leaves
//                   them cannot run.
//   badwrite_tt_frac  once locked at 12.8 (5.5 us after a cold start's latest close): WORD_HI with M = 8 and M = 15 (err_m, and err_nf:
//                   N_F is then outside 9.95 .. 14 too), N_F 9.9 and 14.01 (err_nf), DEPTH 328
//                   and 511 (err_depth), CTRL mode 3 (err_mode): each refused with its flags
//                   and no other, the word reading back as before, every K
//                   within 99 .. 106 throughout (12.8's), lock held, 10 ppm at the end.
//   badwrite_tt_spread  spread at 12.8 with DEPTH 200 (0.305 %): a word of N_F 9.97 (the
//                   triangle's bottom below 9.95) and DEPTH 400 (0.61 %) refused (err_nf,
//                   err_depth); every K within 99 .. 106 after them; the triangle measured after
//                   them still 12.8's top and 200's depth.
//   badwrite_tt_mode  fractional at N_F 9.96, then CTRL spread (the bottom below 9.95): refused
//                   (err_nf), the mode reads fractional, the frequency flat (100-cycle means
//                   within 50 ppm of each other over 40 us).
//   calfail_C_slow, calfail_C_fast  the ring's every table point times 0.4 (N_F 14: the
//                   target above every band) and times 2 (N_F 9.95: below every band), the end
//                   band at the hold voltage beyond the search's reach (REACH, 24 edges of 128):
//                   cal_fail within 1 + LDO_WAIT + 5 (SETTLE + WINDOW + 1) + 2 = 1978 reference
//                   cycles of the release, the state FAIL, then held 20 us: band 0 (slow) or 15
//                   (fast), ldo_en high, vc_hold high with vctrl at the hold voltage within 1 mV,
//                   div_rstb low and no fb edge, no lock; a restart (CMD) clears cal_fail and
//                   fails again within the same bound. These rings run, so the search counts
//                   edges: no restart of the LDO (ldo_en never falls).
//   restart_C       the ring latched (still, no fb edge) at its first start of the LDO and
//                   running after a restart (the model's LoopConfig::ring_latched_starts = 1; a
//                   start counts when ldo_en rises with vreg at 0 after 216 ns low, the ring's
//                   start-up timer re-armed): the first search counts no fb edge, ldo_en falls
//                   once, 1975 cycles after it rose (LDO_WAIT and five counts), stays low
//                   RESTART_OFF (64) cycles with vc_hold high, div_rstb and pfd_rstb low and SEQ
//                   state 13, and rises with fst again (at least 32 cycles high; two pulses in
//                   all); then a cold start from the LDO's wait: the search's band, lock within
//                   RETRY_CLOSE_MAX cycles (25.32 us) plus the cold-start row's allowance after
//                   a close (20 us less COLD_CLOSE_MAX's 17.164 us: 28.156 us), 10 ppm at the
//                   end (its 2000-cycle window from 7.5 us after RETRY_CLOSE_MAX), lock held, no
//                   lol, cal_fail never set.
//   deadring_C      a ring that never runs (latched at every start): one restart of the LDO as
//                   in restart_C, then cal_fail within CAL_FAIL_BOUND (4017) cycles of the
//                   release, band 0, the state FAIL, held to 20 us with ldo_en high (no second
//                   restart), vc_hold high, div_rstb low, no fb edge, no lock.
// The logic's constants (REACH, WINDOW, LDO_WAIT, RELOCK_WAIT, the cal-fail bound, the
// triangle's period) are read from the Verilated pasco_core (Vpasco_core_pasco_core::NAME),
// not copied here. The gain measurement needs a model with the hold's source resistance and
// the PFD's own reset (pfd_rstb, the forced-up step); the cases run on whatever model/ holds.
// Run time: about half a minute on one core (benches/logic.sh prints it).
#include <chrono>
#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <deque>
#include <exception>
#include <functional>
#include <map>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "Vpasco_core.h"
#include "Vpasco_core_pasco_core.h"
#include "bench_measure.h"
#include "core.h"
#include "ldo.h"
#include "loop.h"
#include "params.h"
#include "ring_vco.h"
#include "verilated.h"

using namespace pasco;
using logic_bench::measure_triangle;
using logic_bench::Triangle;

namespace {

// ---- the logic with its whole register port --------------------------------------------------
namespace reg {
constexpr int kCtrl = 0x0, kWordHi = 0x1, kFLo = 0x2, kDepth = 0x3, kCmd = 0x5, kStatus = 0x6, kSeq = 0x7;
constexpr uint16_t kLock = 1, kLol = 2, kCalFail = 4, kErrM = 8, kErrNf = 16, kErrDepth = 32, kErrMode = 64;
constexpr uint16_t kErrs = kErrM | kErrNf | kErrDepth | kErrMode;
}  // namespace reg

class BenchCore : public Core {
public:
    BenchCore() : ctx_(std::make_unique<VerilatedContext>()) {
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
    // the thread's context set to this core's own before its model goes (as VerilatedCore does:
    // the model's scopes unregister from the thread's current context)
    ~BenchCore() override {
        Verilated::threadContextp(ctx_.get());
        top_->final();
        top_.reset();
    }
    std::string name() const override { return "pasco_core (logic bench)"; }
    void set_rst_n(bool rst_n) override {
        if (!rst_n) edges_ = 0;
        top_->rst_n = rst_n ? 1 : 0;
        top_->eval();
    }
    // A cold start's registers: F_LO, WORD_HI, DEPTH (depth_raw), CTRL (the mode).
    void setup(const CoreSetup& s) override {
        const uint16_t mode = s.mode == Mode::Integer ? 0 : s.mode == Mode::Fractional ? 1 : 2;
        queue_word(s.m, s.f);
        write(reg::kDepth, depth_raw);
        write(reg::kCtrl, mode);
    }
    void set_word(int m, uint32_t f) override { queue_word(m, f); }
    void queue_word(int m, uint32_t f) {
        const uint32_t w = (static_cast<uint32_t>(m & 15) << 19) | (f & 0x7ffff);
        write(reg::kFLo, static_cast<uint16_t>(w & 0xffff));
        write(reg::kWordHi, static_cast<uint16_t>(w >> 16));
    }
    void write(int addr, uint16_t data) { writes_.push_back({addr, data}); }
    uint16_t read(int addr) {
        top_->reg_addr = addr & 0xf;
        top_->eval();
        return top_->reg_rdata;
    }
    void ref_edge(bool pfd_up, bool pfd_dn) override {
        top_->pfd_up = pfd_up;
        top_->pfd_dn = pfd_dn;
        if (top_->rst_n) ++edges_;
        // the register block leaves its reset on the second edge: writes from the fourth
        if (!writes_.empty() && edges_ >= 4) {
            if ((writes_.front().first & 0xf) == reg::kCmd) last_cmd_edge = edges_ - 1;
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
        top_->reg_we = 0;
        top_->eval();
    }
    void ref_fall(bool pfd_up, bool pfd_dn) override {
        top_->pfd_up = pfd_up;
        top_->pfd_dn = pfd_dn;
        top_->eval();
        top_->ref_clk = 0;
        top_->eval();
    }
    void fb_edge() override {
        top_->fb_clk = 1;
        top_->eval();
        top_->fb_clk = 0;
        top_->eval();
    }
    CoreOutputs out() const override {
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
        o.pfd_rstb = top_->pfd_rstb;
        return o;
    }
    // pasco_core's own pfd_rstb resets the PFD (without this the loop would reset the PFD with
    // div_rstb, as before the PFD had its own reset: the pump would then run during the band
    // search and N0 with vctrl held, and be idle in the forced-up step)
    bool drives_pfd_rstb() const override { return true; }
    bool busy() const override { return !writes_.empty(); }
    bool fst() const { return top_->fst; }
    uint16_t depth_raw = 327;
    long last_cmd_edge = -1;     // the reference edge (from 0) of the last CMD write

private:
    std::unique_ptr<VerilatedContext> ctx_;
    std::unique_ptr<Vpasco_core> top_;
    std::deque<std::pair<int, uint16_t>> writes_;
    long edges_ = 0;
};

// ---- expectations (the planted ones replace them in the bench's own tests) ------------------
struct Expect {
    double lock_max_us = 20.0;      // the cold-start row's limit
    int band_offset = 0;            // added to the expected band
    int fst_min_cycles = 32;        // 128 ns (spice/pasco_bias.sp)
    double period_cycles = Vpasco_core_pasco_core::TRI_PERIOD;  // 8000: 31.25 kHz
    double depth_scale = 1.0;       // the expected depth's factor
    int calfail_band_swap = 0;      // 1: expect band 15 where 0 is due and back
    double relock_max_us = Vpasco_core_pasco_core::RELOCK_WAIT * 4e-3;
    double freq_tol_ppm = 10.0;
    int restarts = 1;               // the LDO's restarts in restart_C and deadring_C
};

constexpr double kTref = 4e-9;
// the logic's own constants, read from the Verilated pasco_core (rtl/pasco_core.sv)
using Vc = Vpasco_core_pasco_core;
constexpr int kCalFailBound = static_cast<int>(Vc::CAL_FAIL_BOUND);  // a search's FAIL bound
constexpr int kReach = static_cast<int>(Vc::REACH);                  // edges of WINDOW
constexpr int kWindow = static_cast<int>(Vc::WINDOW);                // the search's window
constexpr int kLdoWait = static_cast<int>(Vc::LDO_WAIT);
constexpr int kRelockWait = static_cast<int>(Vc::RELOCK_WAIT);
constexpr int kHoldSettle = static_cast<int>(Vc::HOLD_SETTLE);
constexpr int kColdCloseMax = static_cast<int>(Vc::COLD_CLOSE_MAX);  // a cold start's latest close
constexpr int kRestartOff = static_cast<int>(Vc::RESTART_OFF);        // the LDO's restart: ldo_en low
constexpr int kRetryCloseMax = static_cast<int>(Vc::RETRY_CLOSE_MAX); // a restarted start's latest close
// ldo_en's rise to the LDO's restart: the LDO's wait and five counts (SET, SETTLE, WINDOW each)
constexpr int kSearch5 = static_cast<int>(Vc::LDO_WAIT + 5 * (1 + Vc::SETTLE + Vc::WINDOW));
// Times after a cold start's latest close. Before the gain measurement the sequencer closed the
// loop 2625 cycles (10.5 us) after the release, and the cases were timed from it: a cold start's
// run ended at 26 us (its 2000-cycle window starting 7.5 us after the close), and the writes of
// badwrite_tt_frac came at 16 us, 5.5 us after it. The gain measurement (N0, the forced-up step,
// N1) closes the loop 1521 cycles later (4146, or 4291 when the SAR ends on code 0), and the loop
// then pulls in from V1 rather than from Vh; so those times are kept from the close: the same
// settle, not a shorter one. A figure measured before the close would test the start's tail.
constexpr double kColdCloseUs = kColdCloseMax * kTref * 1e6;   // 17.164 us
constexpr double kColdEndUs = kColdCloseUs + 15.5;             // 32.664 us: the window from 7.5 us after it
constexpr double kLockedUs = kColdCloseUs + 5.5;               // 22.664 us: locked, settled

enum SeqState { S_IDLE = 0, S_LDO, S_SET, S_SETTLE, S_COUNT, S_TRIM, S_CLOSE, S_LOCKWAIT, S_RUN, S_RELOCK, S_FAIL, S_PRESET,
                S_FORCE, S_OFF };

// ---- one run of the loop around BenchCore -------------------------------------------------------
struct Sample {
    double t, f, v;
    CoreOutputs o;
    bool fst;
    int seq;
};

struct Sim {
    ParamFile p;
    BenchCore core;
    std::unique_ptr<Loop> loop;
    std::vector<Sample> s;
    std::vector<double> tk;     // fb edge times with a K
    std::vector<int> k;         // the division that the pair at that edge gives
    int sel_prev = -1;
    long fb_edges = 0;

    // outside: the run goes on where vctrl leaves the ring's measured table or the pump's
    // window (the model's LoopConfig::outside), for a case whose premise takes it there; any
    // other case that leaves them stops there and cannot run (model/README.md).
    Sim(const ParamFile& p0, Mode mode, int m, uint32_t f, uint16_t depth_raw, int latched_starts = 0, bool outside = false)
        : p(p0) {
        LoopConfig cfg;
        cfg.ring_latched_starts = latched_starts;
        cfg.outside = outside;
        loop = std::make_unique<Loop>(p, core, cfg);
        p.require_all_used();
        core.depth_raw = depth_raw;
        loop->on_ref = [this](const RefSample& r) {
            const int seq = core.read(reg::kSeq) & 0xf;
            s.push_back({r.t, r.f_avg, r.vctrl, r.out, core.fst(), seq});
            if (!r.out.div_rstb) sel_prev = -1;
        };
        loop->on_fb = [this](double t, int64_t) {
            ++fb_edges;
            const CoreOutputs o = core.out();
            if (sel_prev >= 0) {
                k.push_back(logic_bench::division_k(o.n, o.sel, sel_prev));
                tk.push_back(t);
            }
            sel_prev = o.sel;
        };
        CoreSetup cs;
        cs.mode = mode;
        cs.m = m;
        cs.f = f;
        loop->start(cs);
    }
    void run_until_us(double t_us) { loop->run_until(t_us * 1e-6); }
    // index of the first sample at or after t_us
    size_t at(double t_us) const {
        size_t i = 0;
        while (i < s.size() && s[i].t < t_us * 1e-6) ++i;
        return i;
    }
    // the first time lock rose and then held until sample `until` (exclusive); NaN if not
    double lock_time_us(size_t from, size_t until) const {
        double t = NAN;
        for (size_t i = until; i-- > from;) {
            if (!s[i].o.lock) break;
            t = s[i].t * 1e6;
        }
        return t;
    }
    double mean_f(size_t a, size_t b) const {
        double sum = 0;
        for (size_t i = a; i < b; ++i) sum += s[i].f;
        return b > a ? sum / static_cast<double>(b - a) : NAN;
    }
    // the last n samples' mean frequency against nf f_ref, in ppm
    double err_ppm(double nf, size_t n) const {
        const size_t b = s.size(), a = b > n ? b - n : 0;
        return (mean_f(a, b) / (nf * 250e6) - 1) * 1e6;
    }
    std::vector<double> freqs(size_t a, size_t b) const {
        std::vector<double> f;
        for (size_t i = a; i < b && i < s.size(); ++i) f.push_back(s[i].f);
        return f;
    }
};

// ---- the expected band: the search's rule on the ring's table --------------------------------
// Each trial counts fb's edges over WINDOW reference cycles with vctrl held: more than WINDOW
// keeps the code's bit (the ring fast). So the SAR ends on c, the highest code whose frequency
// at the hold voltage exceeds N_F f_ref, and the band taken is c + 1 (slow at the hold
// voltage), 15 if code 15 is fast, 0 if no code is; within the count's resolution (2/WINDOW
// either side) either neighbour is taken as right.
struct BandCheck {
    int lo = -1, hi = -1;   // the acceptable codes
};

BandCheck expected_band(const ParamFile& p, double nf) {
    RingVco vco(p, 0, false);
    Ldo ldo(p);
    const double vh = p.get("cp_vchold_v"), target = nf * 250e6, vreg = ldo.nominal();
    int c_lo = -1, c_hi = -1;   // the SAR's end, c, for a surely and a maybe fast count
    for (int b = 0; b < RingVco::kBands; ++b) {
        const double f = vco.freq(b, vh, vreg);
        if (f > target * (1 + 2.0 / kWindow)) c_lo = b;
        if (f > target * (1 - 2.0 / kWindow)) c_hi = b;
    }
    BandCheck c;
    c.lo = c_lo < 0 ? 0 : std::min(c_lo + 1, 15);
    c.hi = c_hi < 0 ? 0 : std::min(c_hi + 1, 15);
    if (c_lo < 0 && c_hi >= 0) c.lo = 0;
    return c;
}

bool band_reaches(const ParamFile& p, int band, double nf) {
    RingVco vco(p, 0, false);
    Ldo ldo(p);
    const double target = nf * 250e6;
    return vco.freq(band, p.get("cp_window_lo_v"), ldo.nominal()) <= target &&
           vco.freq(band, p.get("cp_window_hi_v"), ldo.nominal()) >= target;
}

// ---- reporting ---------------------------------------------------------------------------------
struct Result {
    bool pass = true;
    std::string detail;
    void need(bool ok, const std::string& what) {
        if (!ok) {
            pass = false;
            detail += (detail.empty() ? "" : "; ") + std::string("FAILED ") + what;
        }
    }
    void note(const std::string& what) { detail += (detail.empty() ? "" : "; ") + what; }
};

std::string fmt(const char* f, ...) __attribute__((format(printf, 1, 2)));
std::string fmt(const char* f, ...) {
    char b[512];
    va_list ap;
    va_start(ap, f);
    std::vsnprintf(b, sizeof b, f, ap);
    va_end(ap);
    return b;
}

// fst: rose with ldo_en (the same sample), held at least min cycles, fell, never rose again
void check_fst(const Sim& sim, int min_cycles, Result& r) {
    size_t i_ldo = sim.s.size(), i_rise = sim.s.size(), i_fall = sim.s.size();
    int rises = 0;
    bool prev = false;
    for (size_t i = 0; i < sim.s.size(); ++i) {
        if (sim.s[i].o.ldo_en && i_ldo == sim.s.size()) i_ldo = i;
        if (sim.s[i].fst && !prev) { ++rises; if (i_rise == sim.s.size()) i_rise = i; }
        if (!sim.s[i].fst && prev && i_fall == sim.s.size()) i_fall = i;
        prev = sim.s[i].fst;
    }
    const long high = static_cast<long>(i_fall) - static_cast<long>(i_rise);
    r.note(fmt("fst high %ld cycles from ldo_en's edge", high));
    r.need(i_ldo < sim.s.size() && i_rise == i_ldo, "fst rising with ldo_en");
    r.need(rises == 1 && i_fall < sim.s.size(), "fst one pulse");
    r.need(high >= min_cycles, fmt("fst high for at least %d cycles", min_cycles));
}

// the start's sequence: ldo_en high from the ref domain's release (within the first four
// edges) on; div_rstb low through the LDO's wait (LDO_WAIT cycles); vc_hold high and lock low
// until the gain measurement's N1 (the first sample after the forced-up step), then vc_hold low
// to the end; pfd_rstb (the PFD's own reset) low before the close but in the forced-up step
// (FORCE), where it is high with div_rstb low; vc_hold low and div_rstb and pfd_rstb high from
// the closing (the first sample in LOCKWAIT) on, both low in the sample before it (CLOSE)
void check_start(const Sim& sim, Result& r) {
    size_t i_close = 0, i_ldo = sim.s.size(), i_n1 = 0;
    for (size_t i = 0; i < sim.s.size(); ++i)
        if (sim.s[i].seq == S_LOCKWAIT) { i_close = i; break; }
    for (size_t i = 0; i < sim.s.size(); ++i)
        if (sim.s[i].o.ldo_en) { i_ldo = i; break; }
    for (size_t i = 1; i < sim.s.size(); ++i)
        if (sim.s[i - 1].seq == S_FORCE && sim.s[i].seq != S_FORCE) { i_n1 = i; break; }
    bool ok = i_close > static_cast<size_t>(kLdoWait) && i_ldo <= 3 && i_n1 > 0 && i_n1 < i_close;
    for (size_t i = 0; ok && i < i_n1; ++i) ok = (i < i_ldo || sim.s[i].o.ldo_en) && sim.s[i].o.vc_hold && !sim.s[i].o.lock;
    for (size_t i = i_n1; ok && i < i_close; ++i) ok = !sim.s[i].o.vc_hold && !sim.s[i].o.lock;
    for (size_t i = 0; ok && i < i_ldo + static_cast<size_t>(kLdoWait); ++i) ok = !sim.s[i].o.div_rstb;
    for (size_t i = i_close; ok && i < sim.s.size(); ++i) ok = sim.s[i].o.ldo_en && !sim.s[i].o.vc_hold && sim.s[i].o.div_rstb;
    r.need(ok, "the start's sequence (ldo_en, vc_hold, div_rstb, lock before the closing)");
    long force = 0, pfd_off = 0;
    for (size_t i = 0; i < i_close; ++i) {
        const bool in_force = sim.s[i].seq == S_FORCE;
        force += in_force;
        pfd_off += in_force ? !(sim.s[i].o.pfd_rstb && !sim.s[i].o.div_rstb) : sim.s[i].o.pfd_rstb;
    }
    bool pfd_ok = i_close > 0 && pfd_off == 0 && force == static_cast<long>(Vc::GAIN_SETTLE) && !sim.s[i_close - 1].o.pfd_rstb &&
                  !sim.s[i_close - 1].o.div_rstb;
    for (size_t i = i_close; pfd_ok && i < sim.s.size(); ++i) pfd_ok = sim.s[i].o.pfd_rstb;
    r.note(fmt("ldo_en at edge %ld, N1 from edge %ld, loop closed at edge %ld, pfd_rstb high with div_rstb low %ld cycles "
               "(forced up), %ld samples off", static_cast<long>(i_ldo), static_cast<long>(i_n1), static_cast<long>(i_close),
               force, pfd_off));
    r.need(pfd_ok, "pfd_rstb: low before the close but in the forced-up step, rising with div_rstb at the close");
}

double nf_of(int m, uint32_t f) { return (static_cast<double>(m) * 524288.0 + f) / 524288.0; }

// ---- cases -----------------------------------------------------------------------------------
struct Ctx {
    std::map<std::string, ParamFile> corner;
    Expect e;
};

Result case_cold(const Ctx& c, const std::string& corner, int m, uint32_t f) {
    Result r;
    const ParamFile& p = c.corner.at(corner);
    const double nf = nf_of(m, f);
    Sim sim(p, Mode::Fractional, m, f, 327);
    sim.run_until_us(kColdEndUs);
    const double tl = sim.lock_time_us(0, sim.s.size());
    const CoreOutputs& o = sim.s.back().o;
    const BandCheck bc = expected_band(p, nf);
    const int want_lo = bc.lo + c.e.band_offset, want_hi = bc.hi + c.e.band_offset;
    const double err = sim.err_ppm(nf, 2000);
    r.note(fmt("lock %.3f us, band %d (search's rule %d..%d), trim %d, error %.3f ppm", tl, o.band, want_lo, want_hi,
               o.trim, err));
    r.need(std::isfinite(tl) && tl <= c.e.lock_max_us, fmt("lock within %.3g us", c.e.lock_max_us));
    r.need(o.band >= want_lo && o.band <= want_hi, "the searched band");
    r.need(band_reaches(p, o.band, nf), "the band's span holding the target");
    r.need(std::fabs(err) <= c.e.freq_tol_ppm, fmt("frequency within %.3g ppm", c.e.freq_tol_ppm));
    r.need(o.lock && !o.lol && !o.cal_fail, "lock held, no lol, no cal_fail");
    r.need(sim.loop->divider_timing_violations() == 0, "no divider timing violation");
    const double v = sim.loop->vctrl();
    r.need(v > p.get("cp_window_lo_v") && v < p.get("cp_window_hi_v"), "vctrl inside the pump's window");
    check_fst(sim, c.e.fst_min_cycles, r);
    check_start(sim, r);
    // divisions after lock
    const int base = 8 * m + static_cast<int>(f >> 16);
    long n = 0, out = 0;
    double sum = 0;
    for (size_t i = 0; i < sim.k.size(); ++i) {
        if (sim.tk[i] * 1e6 < tl) continue;
        ++n;
        sum += sim.k[i];
        out += sim.k[i] < base - 3 || sim.k[i] > base + 4;
    }
    const double kmean = n ? sum / n : NAN;
    r.note(fmt("mean K %.4f over %ld divisions (8 N_F %.4f)", kmean, n, 8 * nf));
    r.need(n > 1000 && out == 0, "every K within 8M + F[18:16] -3..+4");
    r.need(std::fabs(kmean - 8 * nf) < 0.01, "mean K within 0.01 of 8 N_F");
    return r;
}

// the preset start through the registers: OVR's band and trim, CTRL's preset and trim
// override, a restart: the LDO's wait, then the loop closed at once (no search) on OVR's codes
Result case_preset(const Ctx& c, const std::string& corner) {
    Result r;
    const ParamFile& p = c.corner.at(corner);
    const int m = 12;
    const uint32_t f = 419430;
    const double nf = nf_of(m, f);
    const BandCheck bc = expected_band(p, nf);
    const int band = bc.lo + c.e.band_offset, trim = 5;
    Sim sim(p, Mode::Fractional, m, f, 327);
    sim.core.write(0x4, static_cast<uint16_t>(band | (trim << 4)));
    sim.core.write(reg::kCtrl, 1 | 4 | 16);  // fractional, preset, trim override
    sim.core.write(reg::kCmd, 1);            // restart
    sim.run_until_us(20.0);
    // sample i is reference edge i; the restart's write is taken at edge i_rs
    const size_t i_rs = sim.core.last_cmd_edge > 0 ? static_cast<size_t>(sim.core.last_cmd_edge) : 0;
    size_t i_close = 0;
    bool searched = false;
    for (size_t i = 0; i < sim.s.size(); ++i) {
        if (i_rs && i > i_rs && !i_close && sim.s[i].seq == S_LOCKWAIT) i_close = i;
        searched |= sim.s[i].seq == S_SET || sim.s[i].seq == S_COUNT;
    }
    const CoreOutputs& o = sim.s.back().o;
    const double tl = sim.lock_time_us(0, sim.s.size());
    const double err = sim.err_ppm(nf, 2000);
    const long t_close = i_close && i_rs ? static_cast<long>(i_close - i_rs) : -1;
    r.note(fmt("restart at edge %ld, loop closed %ld cycles later, band %d, trim %d, lock %.3f us, error %.3f ppm",
               static_cast<long>(i_rs), t_close, o.band, o.trim, tl, err));
    // the write's edge, restart_o a cycle later, the LDO's 1250 cycles, PRESET, TRIM, CLOSE's 8
    r.need(!searched && t_close >= kLdoWait + 2 && t_close <= kLdoWait + 12, "closed at once after the LDO's wait, no search");
    r.need(o.band == band && o.trim == trim, "OVR's band and trim");
    r.need(std::isfinite(tl) && o.lock && !o.lol, "lock");
    r.need(std::fabs(err) <= c.e.freq_tol_ppm, "frequency at the end");
    return r;
}

Result case_integer(const Ctx& c, const std::string& corner) {
    Result r;
    const ParamFile& p = c.corner.at(corner);
    const int m = 11;
    const uint32_t f = 3u * 65536u + 12345u;
    const double nf = 11.375;
    Sim sim(p, Mode::Integer, m, f, 327);
    sim.run_until_us(kColdEndUs);
    const double tl = sim.lock_time_us(0, sim.s.size());
    const double err = sim.err_ppm(nf, 2000);
    long n = 0, off = 0;
    for (size_t i = 0; i < sim.k.size(); ++i)
        if (sim.tk[i] * 1e6 >= tl) { ++n; off += sim.k[i] != 91; }
    r.note(fmt("lock %.3f us, band %d, error %.4f ppm, %ld divisions after lock, %ld not 91", tl, sim.s.back().o.band, err, n,
               off));
    r.need(std::isfinite(tl) && tl <= c.e.lock_max_us, "lock");
    r.need(n > 1000 && off == 0, "every K 91 (the MASH held, F's fine part dropped)");
    r.need(std::fabs(err) <= 1.0, "frequency within 1 ppm of 11.375 f_ref");
    r.need(sim.s.back().o.lock && !sim.s.back().o.lol, "lock held");
    return r;
}

// the triangle over [a, end): period, depth, mean against the expectation
void check_triangle(const Sim& sim, size_t a, double nf, double depth_reg, const Expect& e, Result& r, bool spec_depth) {
    const Triangle t = measure_triangle(sim.freqs(a, sim.s.size()), 100);
    const double want = depth_reg / 65536.0 * e.depth_scale;
    r.note(fmt("triangle (%d falling crossings): period %.1f cycles, depth %.4f %% (register %.4f %%), top %.6f GHz, mean %.2f ppm off",
               t.crossings, t.period, t.depth * 100, want * 100, t.top * 1e-9,
               (t.mean / (nf * 250e6 * (1 - t.depth / 2)) - 1) * 1e6));
    r.need(t.valid, "a triangle of two whole periods");
    if (!t.valid) return;
    r.need(std::fabs(t.period - e.period_cycles) <= 0.005 * e.period_cycles, fmt("period %.0f cycles within 0.5 %%", e.period_cycles));
    if (spec_depth) r.need(t.depth >= 0.0045 && t.depth <= 0.0055, "depth within 0.45 .. 0.55 %");
    r.need(std::fabs(t.depth / want - 1) <= 0.02, "depth within 2 % of the register's");
    r.need(std::fabs(t.top / (nf * 250e6) - 1) <= 2e-4, "top at N_F f_ref within 200 ppm");
    r.need(std::fabs(t.mean / (nf * 250e6 * (1 - t.depth / 2)) - 1) <= 1e-4, "mean within 100 ppm of N_F f_ref (1 - depth/2)");
}

Result case_spread(const Ctx& c, const std::string& corner, int m, uint32_t f) {
    Result r;
    const ParamFile& p = c.corner.at(corner);
    const double nf = nf_of(m, f);
    Sim sim(p, Mode::Spread, m, f, 327);
    sim.run_until_us(150.0);  // over four periods after lock: three falling crossings at least
    const double tl = sim.lock_time_us(0, sim.s.size());
    r.note(fmt("lock %.3f us", tl));
    r.need(std::isfinite(tl) && tl <= c.e.lock_max_us, "lock, held to the end");
    r.need(!sim.s.back().o.lol && !sim.s.back().o.cal_fail, "no lol, no cal_fail");
    if (std::isfinite(tl)) check_triangle(sim, sim.at(tl + 2.0), nf, 327, c.e, r, true);
    return r;
}

// a reference phase step of jump_s at t_us: a sinusoidal modulation of 1 Hz whose crest is at
// t_us (it moves by under 1e-6 of the step over the rest of the run)
void phase_step(Loop& loop, double t_us, double jump_s) { loop.reference().set_modulation(jump_s, 1.0, t_us * 1e-6 - 0.25); }

Result case_relock(const Ctx& c, const std::string& corner, double jump_ns) {
    Result r;
    const ParamFile& p = c.corner.at(corner);
    const int m = 12;
    const uint32_t f = 419430;
    const double nf = nf_of(m, f);
    Sim sim(p, Mode::Fractional, m, f, 327);
    sim.run_until_us(20.0);
    const size_t i0 = sim.s.size();
    const bool locked = sim.s.back().o.lock && !sim.s.back().o.lol;
    const int band0 = sim.s.back().o.band;
    phase_step(*sim.loop, 20.0, jump_ns * 1e-9);
    sim.run_until_us(34.0);
    size_t i_drop = 0, i_back = 0;
    bool hold_rose = false, searched = false;
    for (size_t i = i0; i < sim.s.size(); ++i) {
        if (!i_drop && !sim.s[i].o.lock) i_drop = i;
        if (i_drop && !i_back && sim.s[i].o.lock) i_back = i;
        hold_rose |= sim.s[i].o.vc_hold;
        searched |= sim.s[i].seq == S_SET || sim.s[i].seq == S_COUNT;
    }
    const bool lol_after = i_drop && sim.s[i_drop + 4 < sim.s.size() ? i_drop + 4 : i_drop].o.lol;
    const bool lol_end = sim.s.back().o.lol;
    const double t_back = i_back ? (sim.s[i_back].t - sim.s[i_drop].t) * 1e6 : NAN;
    // the clear: CMD[1]
    sim.core.write(reg::kCmd, 2);
    sim.run_until_us(35.0);
    const uint16_t st = sim.core.read(reg::kStatus);
    const double err = sim.err_ppm(nf, 2000);
    r.note(fmt("jump %+.1f ns: lock dropped %ld cycles after it, back %.3f us later, band %d (was %d), error %.3f ppm",
               jump_ns, i_drop ? static_cast<long>(i_drop - i0) : -1L, t_back, sim.s.back().o.band, band0, err));
    r.need(locked, "locked before the jump");
    r.need(i_drop && i_drop - i0 <= 8, "lock dropped within 8 cycles");
    r.need(lol_after, "lol set");
    r.need(std::isfinite(t_back) && t_back <= c.e.relock_max_us, fmt("lock back within %.4g us", c.e.relock_max_us));
    r.need(!hold_rose && !searched && sim.s.back().o.band == band0, "no new search");
    r.need(lol_end, "lol sticky until the clear");
    r.need(!(st & reg::kLol) && (st & reg::kLock), "lol cleared by CMD, lock kept");
    r.need(std::fabs(err) <= c.e.freq_tol_ppm, "frequency at the end");
    return r;
}

// The step is from 14 to 10.0: the band that the search takes for 14 cannot come down to 10.0's
// frequency at any vctrl down to 0 V (checked: the case's premise). From 12.8, as this case was
// before, the band is now c + 1, one code slower than the search's c (slow at the hold level,
// so that the loop locks above it, in the gain measurement's chord): at tt band 7, which the
// model's ring table, extrapolated below 0.15 V, takes down to 10.0's 2.5 GHz between 0 V and the
// pump's window (0.101 V), where the model's pump keeps part of its down current (it falls to 0
// at 0 V): the loop relocked there without a search.
// The new search's time: RELOCK_WAIT, then the first count HOLD_SETTLE cycles after vc_hold
// rose and the rest as in a cold start after its LDO wait, then the pull-in and the lock flag,
// allowed what the cold-start row allows a cold start after its latest close:
//     bound = (RELOCK_WAIT + 8 + HOLD_SETTLE + COLD_CLOSE_MAX - 1 - LDO_WAIT) cycles
//             + (20 us - COLD_CLOSE_MAX cycles) = 28.2 us from the step.
// The run goes on 15.5 us after the new search's latest close, as a cold
// start's does.
Result case_research(const Ctx& c, const std::string& corner) {
    Result r;
    const ParamFile& p = c.corner.at(corner);
    // The step takes vctrl toward 0 V, beyond the ring's table and the pump's window (the
    // premise): the plant goes on there with the model's guesses, and the note says how long;
    // what is judged is the logic's answer (lock lost, lol, the new search and its lock).
    Sim sim(p, Mode::Fractional, 14, 0, 327, 0, true);
    sim.run_until_us(kLockedUs);
    const double t_step = kLockedUs;
    const size_t i0 = sim.s.size();
    const bool locked = sim.s.back().o.lock;
    const int band0 = sim.s.back().o.band;
    const double nf = 10.0;
    {
        RingVco vco(p, 0, false);
        Ldo ldo(p);
        const double f0v = vco.freq(band0, 0.0, ldo.nominal());
        r.need(f0v > nf * 250e6, fmt("band %d at 0 V (%.4f GHz) above 10.0's 2.5 GHz (the case's premise)", band0, f0v * 1e-9));
    }
    const double research_us = (kRelockWait + 8 + kHoldSettle + kColdCloseMax - 1 - kLdoWait) * kTref * 1e6;
    const double bound_us = research_us + (20.0 - kColdCloseUs);
    sim.core.set_word(10, 0);
    sim.run_until_us(t_step + research_us + 15.5);
    size_t i_drop = 0, i_hold = 0;
    for (size_t i = i0; i < sim.s.size(); ++i) {
        if (!i_drop && !sim.s[i].o.lock) i_drop = i;
        if (!i_hold && sim.s[i].o.vc_hold) i_hold = i;
    }
    const size_t i_back = sim.s.size() - 1;
    const double tl = sim.lock_time_us(i0, sim.s.size());
    const BandCheck bc = expected_band(p, nf);
    const int band = sim.s.back().o.band;
    const double err = sim.err_ppm(nf, 2000);
    const long wait = i_hold && i_drop ? static_cast<long>(i_hold - i_drop) : -1;
    r.note(fmt("step to 10.0 from band %d: lock dropped after %ld cycles, search %ld cycles after that, band %d (rule %d..%d), "
               "lock %.3f us after the step (bound %.3f), error %.3f ppm; vctrl outside the ring's table or the pump's "
               "window for %.3f us (the model's guesses there), down to %.4f V", band0, i_drop ? static_cast<long>(i_drop - i0) : -1L,
               wait, band, bc.lo + c.e.band_offset, bc.hi + c.e.band_offset, tl - t_step, bound_us, err,
               sim.loop->outside().time * 1e6, sim.loop->outside().vmin));
    r.need(locked, "locked before the step");
    r.need(i_drop > 0 && sim.s.back().o.lol, "lock lost, lol set");
    r.need(wait >= kRelockWait && wait <= kRelockWait + 16, "a new search after RELOCK_WAIT");
    r.need(band >= bc.lo + c.e.band_offset && band <= bc.hi + c.e.band_offset, "the searched band for 10.0");
    r.need(std::isfinite(tl) && tl - t_step <= bound_us && sim.s[i_back].o.lock, fmt("lock again within %.3g us", bound_us));
    r.need(std::fabs(err) <= c.e.freq_tol_ppm, "frequency at the end");
    return r;
}

// a write and the flags it must raise: run 0.2 us, read STATUS, clear the flags
struct BadWrite {
    const char* what;
    std::vector<std::pair<int, uint16_t>> writes;
    uint16_t flags;
};

Result case_badwrite_frac(const Ctx& c) {
    Result r;
    const ParamFile& p = c.corner.at("tt");
    Sim sim(p, Mode::Fractional, 12, 419430, 327);
    sim.run_until_us(kLockedUs);
    const double nf = nf_of(12, 419430);
    const bool locked = sim.s.back().o.lock;
    const uint16_t hi0 = sim.core.read(reg::kWordHi), lo0 = sim.core.read(reg::kFLo);
    const uint32_t f99 = static_cast<uint32_t>(0.9 * 524288), f1401 = static_cast<uint32_t>(0.01 * 524288) + 1;
    const std::vector<BadWrite> bw = {
        {"M 8", {{reg::kFLo, 26214}, {reg::kWordHi, (8 << 3) | 6}}, reg::kErrM | reg::kErrNf},
        {"M 15", {{reg::kFLo, 0}, {reg::kWordHi, 15 << 3}}, reg::kErrM | reg::kErrNf},
        {"N_F 9.9", {{reg::kFLo, f99 & 0xffff}, {reg::kWordHi, static_cast<uint16_t>((9 << 3) | (f99 >> 16))}}, reg::kErrNf},
        {"N_F 14.01", {{reg::kFLo, f1401 & 0xffff}, {reg::kWordHi, static_cast<uint16_t>((14 << 3) | (f1401 >> 16))}}, reg::kErrNf},
        {"DEPTH 328", {{reg::kDepth, 328}}, reg::kErrDepth},
        {"DEPTH 511", {{reg::kDepth, 511}}, reg::kErrDepth},
        {"mode 3", {{reg::kCtrl, 3}}, reg::kErrMode},
    };
    double t = kLockedUs;
    int bad = 0;
    std::string seen;
    for (const BadWrite& b : bw) {
        for (const auto& w : b.writes) sim.core.write(w.first, w.second);
        t += 0.2;
        sim.run_until_us(t);
        const uint16_t st = sim.core.read(reg::kStatus);
        const bool same = sim.core.read(reg::kWordHi) == hi0 && sim.core.read(reg::kFLo) == lo0 &&
                          sim.core.read(reg::kCtrl) == 1 && sim.core.read(reg::kDepth) == 327;
        const bool ok = (st & reg::kErrs) == b.flags && same;
        if (!ok) ++bad;
        seen += fmt("%s%s 0x%02x", seen.empty() ? "" : ", ", b.what, (st & reg::kErrs) >> 3);
        sim.core.write(reg::kCmd, 2);
        t += 0.1;
        sim.run_until_us(t);
        if (sim.core.read(reg::kStatus) & reg::kErrs) ++bad;
    }
    sim.run_until_us(t + 10.0);
    long n = 0, off = 0;
    for (size_t i = 0; i < sim.k.size(); ++i)
        if (sim.tk[i] * 1e6 >= kLockedUs) { ++n; off += sim.k[i] < 99 || sim.k[i] > 106; }
    bool lock_held = true;
    for (size_t i = sim.at(kLockedUs); i < sim.s.size(); ++i) lock_held &= sim.s[i].o.lock && !sim.s[i].o.lol;
    const double err = sim.err_ppm(nf, 2000);
    r.note(fmt("flags (err_mode..err_m) %s; %ld divisions after the writes, %ld outside 99..106; error %.3f ppm", seen.c_str(), n,
               off, err));
    r.need(locked, "locked before the writes");
    r.need(bad == 0, "each write refused with its flag alone, the registers unchanged, the flags cleared by CMD");
    r.need(n > 1000 && off == 0, "no refused value at the divider");
    r.need(lock_held, "lock held through the writes");
    r.need(std::fabs(err) <= c.e.freq_tol_ppm, "frequency at the end");
    return r;
}

Result case_badwrite_spread(const Ctx& c) {
    Result r;
    const ParamFile& p = c.corner.at("tt");
    const double nf = nf_of(12, 419430);
    Sim sim(p, Mode::Spread, 12, 419430, 200);
    sim.run_until_us(20.0);
    const uint32_t f997 = static_cast<uint32_t>(0.97 * 524288);
    sim.core.write(reg::kFLo, f997 & 0xffff);
    sim.core.write(reg::kWordHi, static_cast<uint16_t>((9 << 3) | (f997 >> 16)));
    sim.run_until_us(20.2);
    const uint16_t st1 = sim.core.read(reg::kStatus) & reg::kErrs;
    sim.core.write(reg::kCmd, 2);
    sim.core.write(reg::kDepth, 400);
    sim.run_until_us(20.4);
    const uint16_t st2 = sim.core.read(reg::kStatus) & reg::kErrs;
    const bool regs = sim.core.read(reg::kDepth) == 200 && sim.core.read(reg::kCtrl) == 2 &&
                      ((static_cast<uint32_t>(sim.core.read(reg::kWordHi)) << 16) | sim.core.read(reg::kFLo)) == (12u << 19) + 419430u;
    sim.run_until_us(160.0);
    r.note(fmt("flags after the word 0x%02x, after DEPTH 400 0x%02x", st1 >> 3, st2 >> 3));
    r.need(st1 == reg::kErrNf, "N_F 9.97 in spread refused with err_nf");
    r.need(st2 == reg::kErrDepth, "DEPTH 400 refused with err_depth");
    r.need(regs, "the registers unchanged");
    r.need(sim.s.back().o.lock && !sim.s.back().o.lol, "lock held");
    // 12.8 down by 0.305 % is 12.761: K = 102 + y (-3..+4) throughout; 9.97 would give 79..86
    long n = 0, off = 0;
    for (size_t i = 0; i < sim.k.size(); ++i)
        if (sim.tk[i] * 1e6 >= 20.0) { ++n; off += sim.k[i] < 99 || sim.k[i] > 106; }
    r.note(fmt("%ld divisions after the writes, %ld outside 99..106", n, off));
    r.need(n > 1000 && off == 0, "no refused value at the divider");
    check_triangle(sim, sim.at(21.0), nf, 200, c.e, r, false);  // from the writes to the end, 139 us
    return r;
}

Result case_badwrite_mode(const Ctx& c) {
    Result r;
    const ParamFile& p = c.corner.at("tt");
    const uint32_t f = static_cast<uint32_t>(std::ceil(0.96 * 524288));
    const double nf = nf_of(9, f);
    Sim sim(p, Mode::Fractional, 9, f, 327);
    sim.run_until_us(20.0);
    const bool locked = sim.s.back().o.lock;
    sim.core.write(reg::kCtrl, 2);
    sim.run_until_us(20.2);
    const uint16_t st = sim.core.read(reg::kStatus) & reg::kErrs;
    const uint16_t ctrl = sim.core.read(reg::kCtrl);
    sim.run_until_us(62.0);
    double lo = 1e300, hi = 0;
    std::vector<double> fs = sim.freqs(sim.at(22.0), sim.s.size());
    for (size_t i = 99; i < fs.size(); ++i) {
        const double mm = logic_bench::window_mean(fs, i, 100);
        lo = std::min(lo, mm);
        hi = std::max(hi, mm);
    }
    const double span = (hi - lo) / (nf * 250e6) * 1e6;
    r.note(fmt("N_F %.6f: flags 0x%02x, CTRL %d, 100-cycle means span %.2f ppm over 40 us", nf, st >> 3, ctrl, span));
    r.need(locked, "locked before the write");
    r.need(st == reg::kErrNf && ctrl == 1, "spread refused with err_nf, the mode still fractional");
    r.need(fs.size() > 9000 && span < 50, "no triangle: the frequency flat within 50 ppm");
    r.need(std::fabs(sim.err_ppm(nf, 2000)) <= c.e.freq_tol_ppm, "frequency at the end");
    return r;
}

Result case_calfail(const Ctx& c, const std::string& corner, bool slow) {
    Result r;
    ParamFile p = c.corner.at(corner);
    // 0.4 and 2: the end band at the hold voltage beyond the search's reach (pasco_seq's REACH,
    // 24 edges of 128) at every corner, so the search itself must fail.
    const double k = slow ? 0.4 : 2.0;
    const char* pts[] = {"0p15", "0p25", "0p325", "0p4", "0p5"};
    for (int b = 0; b < 16; ++b)
        for (const char* v : pts) {
            const std::string key = "vco_f_b" + std::to_string(b) + "_" + v + "_ghz";
            p = p.with(key, p.get(key) * k);
        }
    const int m = slow ? 14 : 9;
    const uint32_t f = slow ? 0 : 498074;  // 14 or 9.95
    const double nf = nf_of(m, f);
    {
        // the premise: the target outside every band over the whole window
        RingVco vco(p, 0, false);
        Ldo ldo(p);
        bool outside = true;
        for (int b = 0; b < 16; ++b) outside &= !band_reaches(p, b, nf);
        r.need(outside, "the target outside every band (the case's premise)");
        const double fe = vco.freq(slow ? 0 : 15, p.get("cp_vchold_v"), ldo.nominal()), target = nf * 250e6;
        const double edges = kWindow * fe / target;
        r.need(slow ? edges < kWindow - kReach : edges > kWindow + kReach,
               fmt("the end band at the hold voltage beyond the search's reach (%.1f edges of %d, reach %d; the case's premise)",
                   edges, kWindow, kReach));
    }
    Sim sim(p, Mode::Fractional, m, f, 327);
    sim.run_until_us(32.0);
    size_t i_fail = 0;
    for (size_t i = 0; i < sim.s.size(); ++i)
        if (sim.s[i].o.cal_fail) { i_fail = i; break; }
    int want = slow ? 0 : 15;
    if (c.e.calfail_band_swap) want = 15 - want;
    bool held = i_fail > 0;
    long fb_after = 0;
    const double vh = p.get("cp_vchold_v");
    // vctrl held at the hold level: never farther from it than 1 mV or than at FAIL's entry,
    // whichever is larger (7.3 us after the power-up from 0 V it may still be about 1 mV short:
    // the hold's time constant (Rh + R1) C1 is 1.5 us at ss_hot), and within 1 mV at the end
    // (docs/notes/logic-bench-calfail-hold-settle.md)
    const double dv0 = i_fail + 1 < sim.s.size() ? std::fabs(sim.s[i_fail + 1].v - vh) : 0.0;
    for (size_t i = i_fail + 1; i_fail && i < sim.s.size(); ++i) {
        const Sample& s = sim.s[i];
        held &= s.o.cal_fail && s.seq == S_FAIL && s.o.band == want && s.o.ldo_en && s.o.vc_hold && !s.o.div_rstb &&
                !s.o.lock && std::fabs(s.v - vh) <= std::max(dv0, 1e-3) + 1e-6;
    }
    held &= i_fail > 0 && std::fabs(sim.s.back().v - vh) < 1e-3;
    const long fb_at_fail = sim.fb_edges;
    sim.run_until_us(33.0);
    fb_after = sim.fb_edges - fb_at_fail;
    // the index of the reference edge: sample i is edge i (the first sample is edge 0)
    r.note(fmt("%s ring, N_F %.4f: cal_fail at reference edge %ld (bound %d), band %d, vctrl %.4f V (hold %.4f)",
               slow ? "slow" : "fast", nf, static_cast<long>(i_fail), kCalFailBound, sim.s.back().o.band, sim.s.back().v, vh));
    r.need(i_fail > 0 && static_cast<long>(i_fail) <= kCalFailBound, "cal_fail within the bound");
    r.need(held, fmt("FAIL held: band %d, ldo_en, vc_hold at the hold voltage, div_rstb low, no lock", want));
    r.need(fb_after == 0, "no fb edge in FAIL");
    long en_falls = 0;  // the ring ran (the search counted edges): no restart of the LDO
    for (size_t i = 1; i < sim.s.size(); ++i) en_falls += sim.s[i - 1].o.ldo_en && !sim.s[i].o.ldo_en;
    r.need(en_falls == 0, "no restart of the LDO (ldo_en never fell)");
    // a restart: cal_fail cleared at once, then FAIL again within the bound
    sim.core.write(reg::kCmd, 1);
    const size_t i_rs = sim.s.size();
    sim.run_until_us(33.05);
    bool cleared = false;
    for (size_t i = i_rs; i < sim.s.size(); ++i) cleared |= !sim.s[i].o.cal_fail;
    sim.run_until_us(33.0 + (kCalFailBound + 8) * kTref * 1e6);
    size_t i_again = 0;
    for (size_t i = i_rs + 2; i < sim.s.size(); ++i)
        if (sim.s[i].o.cal_fail) { i_again = i; break; }
    r.note(fmt("after a restart: cal_fail again %ld cycles later", i_again ? static_cast<long>(i_again - i_rs) : -1L));
    r.need(cleared && i_again > 0 && static_cast<long>(i_again - i_rs) <= kCalFailBound, "a restart clears cal_fail and fails again within the bound");
    return r;
}

// the LDO's restarts: ldo_en's falls after its first rise, the cycles it is low, fst's pulses
struct Restarts {
    int falls = 0, fst_pulses = 0;
    size_t i_rise = 0, i_fall = 0, i_back = 0;   // ldo_en's first rise, its first fall, its rise again
    long low = 0, low_ok = 0, fst_short = 0;     // cycles low, of them at the restart's levels; short pulses
};
Restarts restarts(const Sim& sim, int fst_min) {
    Restarts q;
    bool seen = false, fst_prev = false;
    long fst_len = 0;
    for (size_t i = 0; i < sim.s.size(); ++i) {
        const CoreOutputs& o = sim.s[i].o;
        if (o.ldo_en && !seen) { seen = true; q.i_rise = i; }
        if (seen && i > 0 && sim.s[i - 1].o.ldo_en && !o.ldo_en && ++q.falls == 1) q.i_fall = i;
        if (seen && i > 0 && !sim.s[i - 1].o.ldo_en && o.ldo_en && q.falls == 1 && !q.i_back) q.i_back = i;
        if (seen && !o.ldo_en) {
            ++q.low;
            q.low_ok += o.vc_hold && !o.div_rstb && !o.pfd_rstb && sim.s[i].seq == S_OFF && !o.cal_fail;
        }
        const bool f = sim.s[i].fst;
        if (f && !fst_prev) { ++q.fst_pulses; fst_len = 0; }
        if (f) ++fst_len;
        if (!f && fst_prev && fst_len < fst_min) ++q.fst_short;
        fst_prev = f;
    }
    return q;
}
void check_restart(const Sim& sim, const Expect& e, Result& r) {
    const Restarts q = restarts(sim, e.fst_min_cycles);
    r.note(fmt("ldo_en rose at edge %ld, fell %d times (first at edge %ld, %ld after), low %ld cycles (%ld with vc_hold "
               "high, div_rstb and pfd_rstb low, SEQ 13), rose again at edge %ld; fst %d pulses",
               static_cast<long>(q.i_rise), q.falls, static_cast<long>(q.i_fall), static_cast<long>(q.i_fall - q.i_rise),
               q.low, q.low_ok, static_cast<long>(q.i_back), q.fst_pulses));
    r.need(q.falls == e.restarts, fmt("ldo_en fell %d times (the LDO's restarts)", e.restarts));
    r.need(q.falls == 0 || static_cast<long>(q.i_fall - q.i_rise) == kSearch5,
           fmt("the restart %d cycles after ldo_en rose", kSearch5));
    r.need(q.low == static_cast<long>(e.restarts) * kRestartOff && q.low_ok == q.low,
           fmt("ldo_en low %d cycles a restart, vc_hold high, div_rstb and pfd_rstb low", kRestartOff));
    r.need(q.fst_pulses == 1 + e.restarts && q.fst_short == 0 && (q.falls == 0 || sim.s[q.i_back].fst),
           fmt("fst rising with ldo_en at each rise, at least %d cycles each", e.fst_min_cycles));
}

// a ring latched at its first start (running after the LDO's restart) or at every start (dead)
Result case_restart(const Ctx& c, const std::string& corner, bool dead) {
    Result r;
    const ParamFile& p = c.corner.at(corner);
    const int m = 12;
    const uint32_t f = 419430;
    const double nf = nf_of(m, f);
    const double close_us = kRetryCloseMax * kTref * 1e6;           // 25.32 us
    const double lock_max_us = close_us + (c.e.lock_max_us - kColdCloseUs);
    Sim sim(p, Mode::Fractional, m, f, 327, dead ? 1000 : 1);
    sim.run_until_us(dead ? 20.0 : close_us + 15.5);
    check_restart(sim, c.e, r);
    if (!dead) {
        const double tl = sim.lock_time_us(0, sim.s.size());
        const CoreOutputs& o = sim.s.back().o;
        const BandCheck bc = expected_band(p, nf);
        const int want_lo = bc.lo + c.e.band_offset, want_hi = bc.hi + c.e.band_offset;
        const double err = sim.err_ppm(nf, 2000);
        long fails = 0;
        for (const Sample& s : sim.s) fails += s.o.cal_fail;
        r.note(fmt("lock %.3f us (limit %.3f), band %d (search's rule %d..%d), error %.3f ppm", tl, lock_max_us, o.band,
                   want_lo, want_hi, err));
        r.need(std::isfinite(tl) && tl <= lock_max_us, fmt("lock within %.4g us", lock_max_us));
        r.need(o.band >= want_lo && o.band <= want_hi, "the searched band");
        r.need(band_reaches(p, o.band, nf), "the band's span holding the target");
        r.need(std::fabs(err) <= c.e.freq_tol_ppm, fmt("frequency within %.3g ppm", c.e.freq_tol_ppm));
        r.need(o.lock && !o.lol && fails == 0, "lock held, no lol, cal_fail never set");
        return r;
    }
    size_t i_fail = 0;
    for (size_t i = 0; i < sim.s.size(); ++i)
        if (sim.s[i].o.cal_fail) { i_fail = i; break; }
    bool held = i_fail > 0;
    for (size_t i = i_fail + 1; i_fail && i < sim.s.size(); ++i) {
        const Sample& s = sim.s[i];
        held &= s.o.cal_fail && s.seq == S_FAIL && s.o.band == 0 && s.o.ldo_en && s.o.vc_hold && !s.o.div_rstb && !s.o.lock;
    }
    r.note(fmt("cal_fail at reference edge %ld (bound %d), held to %.1f us, %ld fb edges in all", static_cast<long>(i_fail),
               kCalFailBound, sim.s.back().t * 1e6, sim.fb_edges));
    r.need(i_fail > 0 && static_cast<long>(i_fail) <= kCalFailBound, "cal_fail within the bound");
    r.need(held, "FAIL held: band 0, ldo_en, vc_hold, div_rstb low, no lock");
    r.need(sim.fb_edges == 0, "no fb edge");
    return r;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        std::fprintf(stderr, "usage: pasco_logic_bench CASES_DIR [--only PREFIX] [--plant KEY=VALUE]\n");
        return 2;
    }
    Verilated::commandArgs(1, argv);
    Ctx c;
    std::vector<std::string> only;
    for (int i = 2; i < argc; ++i) {
        const std::string a = argv[i];
        if (a == "--only" && i + 1 < argc) {
            only.push_back(argv[++i]);
        } else if (a == "--plant" && i + 1 < argc) {
            const std::string kv = argv[++i];
            const size_t eq = kv.find('=');
            if (eq == std::string::npos) { std::fprintf(stderr, "pasco_logic_bench: --plant wants KEY=VALUE\n"); return 2; }
            const std::string k = kv.substr(0, eq);
            char* end = nullptr;
            const double v = std::strtod(kv.c_str() + eq + 1, &end);
            if (!end || *end || !std::isfinite(v)) { std::fprintf(stderr, "pasco_logic_bench: --plant %s: not a number\n", kv.c_str()); return 2; }
            if (k == "lock_max_us") c.e.lock_max_us = v;
            else if (k == "band_offset") c.e.band_offset = static_cast<int>(v);
            else if (k == "fst_min_cycles") c.e.fst_min_cycles = static_cast<int>(v);
            else if (k == "period_cycles") c.e.period_cycles = v;
            else if (k == "depth_scale") c.e.depth_scale = v;
            else if (k == "calfail_band_swap") c.e.calfail_band_swap = static_cast<int>(v);
            else if (k == "relock_max_us") c.e.relock_max_us = v;
            else if (k == "freq_tol_ppm") c.e.freq_tol_ppm = v;
            else if (k == "restarts") c.e.restarts = static_cast<int>(v);
            else { std::fprintf(stderr, "pasco_logic_bench: --plant: unknown key %s\n", k.c_str()); return 2; }
            std::printf("planted expectation: %s set to %g\n", k.c_str(), v);
        } else {
            std::fprintf(stderr, "pasco_logic_bench: unknown argument %s\n", a.c_str());
            return 2;
        }
    }
    const std::vector<std::string> corners = {"tt", "ss_hot", "ff_cold"};
    for (const std::string& k : corners) {
        const std::string path = std::string(argv[1]) + "/corner_" + k + ".txt";
        try {
            c.corner.emplace(k, ParamFile::load(path));
        } catch (const std::exception& e) {
            std::fprintf(stderr, "pasco_logic_bench: %s\n", e.what());
            return 2;
        }
    }

    std::vector<std::pair<std::string, std::function<Result()>>> cases;
    struct Ratio { int m; uint32_t f; const char* name; };
    const std::vector<Ratio> cold = {{9, 498074, "9.95"}, {10, 157286, "10.3"}, {11, 314573, "11.6"},
                                     {12, 419430, "12.8"}, {13, 235930, "13.45"}, {14, 0, "14"}};
    for (const std::string& k : corners)
        for (const Ratio& q : cold)
            cases.push_back({"cold_" + k + "_nf" + q.name, [&c, k, q] { return case_cold(c, k, q.m, q.f); }});
    for (const std::string& k : corners) cases.push_back({"integer_" + k, [&c, k] { return case_integer(c, k); }});
    cases.push_back({"preset_tt", [&c] { return case_preset(c, "tt"); }});
    for (const std::string& k : corners) {
        cases.push_back({"spread_" + k + "_nf10", [&c, k] { return case_spread(c, k, 10, 0); }});
        cases.push_back({"spread_" + k + "_nf14", [&c, k] { return case_spread(c, k, 14, 0); }});
    }
    for (const std::string& k : corners) cases.push_back({"relock_" + k + "_p3", [&c, k] { return case_relock(c, k, 3.0); }});
    cases.push_back({"relock_tt_m3", [&c] { return case_relock(c, "tt", -3.0); }});
    for (const std::string& k : corners) cases.push_back({"research_" + k, [&c, k] { return case_research(c, k); }});
    cases.push_back({"badwrite_tt_frac", [&c] { return case_badwrite_frac(c); }});
    cases.push_back({"badwrite_tt_spread", [&c] { return case_badwrite_spread(c); }});
    cases.push_back({"badwrite_tt_mode", [&c] { return case_badwrite_mode(c); }});
    for (const std::string& k : corners) {
        cases.push_back({"calfail_" + k + "_slow", [&c, k] { return case_calfail(c, k, true); }});
        cases.push_back({"calfail_" + k + "_fast", [&c, k] { return case_calfail(c, k, false); }});
    }
    for (const std::string& k : corners) cases.push_back({"restart_" + k, [&c, k] { return case_restart(c, k, false); }});
    for (const std::string& k : corners) cases.push_back({"deadring_" + k, [&c, k] { return case_restart(c, k, true); }});

    std::printf("logic bench: pasco_core (Verilated) closed around the loop model; parameters %s/corner_{tt,ss_hot,ff_cold}.txt\n",
                argv[1]);
    int failures = 0, crashed = 0, ran = 0;
    const auto w0 = std::chrono::steady_clock::now();
    for (auto& cs : cases) {
        bool sel = only.empty();
        for (const std::string& o : only) sel |= cs.first.compare(0, o.size(), o) == 0;
        if (!sel) continue;
        ++ran;
        Result r;
        try {
            r = cs.second();
        } catch (const OutsideTables& e) {
            // the loop drove vctrl out of the ring's measured table or the pump's window, which
            // no case expects of the logic under test (the research_* cases, which leave on
            // purpose, run on past the limits): the case ran, and failed
            r.pass = false;
            r.detail = std::string("the loop left the model's limits: ") + e.what();
        } catch (const std::exception& e) {
            r.pass = false;
            r.detail = std::string("could not run: ") + e.what();
            ++crashed;
        }
        if (!r.pass) ++failures;
        std::printf("case %s: %s (%s)\n", cs.first.c_str(), r.pass ? "pass" : "fail", r.detail.c_str());
        std::fflush(stdout);
    }
    const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - w0).count();
    if (ran == 0) {
        std::fprintf(stderr, "pasco_logic_bench: no case selected\n");
        return 2;
    }
    std::printf("cases run: %d, wall time %.1f s\n", ran, wall);
    std::printf("failures = %d\n", failures);
    return crashed ? 3 : 0;
}
