// Known-answer tests of pasco_regs (Verilated, top pasco_regs).
//
//  R1. Reset values read back: CTRL = 1 (fractional), WORD_HI = 12 << 3 (M 12, F 0), F_LO 0,
//      DEPTH 327, OVR = 0x46 (band 6, trim 4), STATUS 0 but its inputs, unknown addresses 0;
//      the read port is combinational (the value in the same cycle as the address).
//  R2. The ratio word commits whole: F_LO alone changes nothing; WORD_HI then commits
//      {M, F[18:16], F_LO}; word_o follows.
//  R3. Refusals, each with its flag and no change: M = 8 and 15 (err_m), N_F 9.9 and 14.0001
//      (err_nf), N_F 9.95 exactly passes and 14 exactly passes, DEPTH 328 (err_depth),
//      mode 3 (err_mode), spread with N_F 9.97 at depth 327 (its bottom 9.920, err_nf) and
//      with N_F 10.0 at 327 (bottom 9.950, passes), integer mode with N_F 9.99 (the divider's
//      ratio 9.875, err_nf); a depth that would put a spread's bottom under 9.95 (err_nf).
//  R4. Flags are sticky and CMD[1] clears them; CMD[0] and CMD[1] give one-cycle pulses.
//  R5. STATUS, SEQ and CAL show their inputs in the documented bits (running in SEQ[7],
//      pfd_rstb in SEQ[8]; CAL the Delta sign-extended: 76 reads 0x004C, -40 reads 0xFFD8).
//  R6. Bits above a field: DEPTH 600 (bit 9 set: it would have been 88), WORD_HI with M = 28
//      (28 << 3: it would have been M = 12), CTRL with bits 15:5 set (0x0021, 0xFFE1), OVR with
//      bits 15:8 (0x01A5), CMD with bits 15:2 (0x0005: no restart; 0x0006: no clear): each
//      refused whole (every register as before, no CMD pulse), err_wide (STATUS[7]) set, with
//      err_depth for DEPTH 600 and err_m and err_nf for M = 28 and no other flag; CMD[1] clears
//      err_wide.
#include <cstdint>
#include <cstdio>
#include <memory>

#include "Vpasco_regs.h"
#include "check.h"
#include "verilated.h"

using pasco_test::check;

namespace {

struct Dut {
    std::unique_ptr<VerilatedContext> ctx{new VerilatedContext};
    std::unique_ptr<Vpasco_regs> top{new Vpasco_regs{ctx.get()}};
    void reset() {
        top->clk = 0;
        top->reg_we = 0;
        top->rst_n = 1;
        top->eval();
        top->rst_n = 0;
        top->eval();
        top->rst_n = 1;
        top->eval();
    }
    void tick() {
        top->clk = 1;
        top->eval();
        top->clk = 0;
        top->eval();
    }
    void wr(int a, int v) {
        top->reg_we = 1;
        top->reg_addr = a;
        top->reg_wdata = v;
        top->eval();
        tick();
        top->reg_we = 0;
        top->eval();
    }
    int rd(int a) {
        top->reg_addr = a;
        top->eval();
        return top->reg_rdata;
    }
    int flags() { return (rd(6) >> 3) & 0x1F; }  // err_m, err_nf, err_depth, err_mode, err_wide
    void set_word(uint32_t w) {
        wr(2, w & 0xFFFF);
        wr(1, w >> 16);
    }
};

uint32_t nf_word(double nf) { return uint32_t(nf * 524288.0 + 0.5); }

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    Dut d;
    d.reset();

    // ---- R1 --------------------------------------------------------------------------------
    {
        int ctrl = d.rd(0), hi = d.rd(1), lo = d.rd(2), dep = d.rd(3), ovr = d.rd(4), st = d.rd(6), x = d.rd(9);
        bool ok = ctrl == 1 && hi == (12 << 3) && lo == 0 && dep == 327 && ovr == 0x46 && st == 0 && x == 0 &&
                  d.top->word_o == (12u << 19) && d.top->mode_o == 1;
        check(ok, "R1: reset reads CTRL=%d WORD_HI=%d F_LO=%d DEPTH=%d OVR=0x%x STATUS=%d addr9=%d", ctrl, hi, lo, dep,
              ovr, st, x);
        std::printf("R1: reset values: %s\n", ok ? "ok" : "FAIL");
    }
    // ---- R2 --------------------------------------------------------------------------------
    {
        d.wr(2, 26214);
        bool same = d.top->word_o == (12u << 19);
        d.wr(1, (12 << 3) | 6);
        bool ok = same && d.top->word_o == 6710886u && d.rd(2) == 26214 && d.rd(1) == ((12 << 3) | 6);
        check(ok, "R2: F_LO alone changed the word (%d), or WORD_HI did not commit 6710886 (got %u)", !same,
              d.top->word_o);
        std::printf("R2: the word commits whole at WORD_HI: %s\n", ok ? "ok" : "FAIL");
    }
    // ---- R3 --------------------------------------------------------------------------------
    struct Try {
        const char* what;
        int addr;       // 1: a word (value = N_F word), 0: CTRL, 3: DEPTH
        uint32_t value;
        int flags;      // expected new flags: bit 0 err_m, 1 err_nf, 2 err_depth, 3 err_mode
        int pre_mode;   // mode to set first (-1: leave)
    };
    const Try tries[] = {
        {"M = 8", 1, (8u << 19) | (7u << 16) | 65535u, 0x3, -1},
        {"M = 15", 1, 15u << 19, 0x3, -1},
        {"N_F 9.9", 1, nf_word(9.9), 0x2, -1},
        {"N_F 14.0001", 1, nf_word(14.0001), 0x2, -1},
        {"N_F 9.95", 1, 5216666, 0x0, -1},
        {"N_F 14", 1, 14u << 19, 0x0, -1},
        {"DEPTH 328", 3, 328, 0x4, -1},
        {"mode 3", 0, 3, 0x8, -1},
        {"spread at N_F 9.97, d 327", 1, nf_word(9.97), 0x2, 2},
        {"spread at N_F 10.0, d 327", 1, 10u << 19, 0x0, 2},
        {"integer at N_F 9.99", 1, nf_word(9.99), 0x2, 0},
        {"integer at N_F 10.0", 1, 10u << 19, 0x0, 0},
    };
    int bad = 0;
    for (const Try& t : tries) {
        d.reset();
        if (t.pre_mode >= 0) {
            d.set_word(12u << 19);
            d.wr(0, t.pre_mode);
        }
        d.wr(5, 2);  // clear
        uint32_t w0 = d.top->word_o;
        int ctrl0 = d.rd(0), dep0 = d.rd(3);
        if (t.addr == 1) d.set_word(t.value);
        else d.wr(t.addr, t.value);
        int f = d.flags();
        bool changed = d.top->word_o != w0 || d.rd(0) != ctrl0 || d.rd(3) != dep0;
        bool ok = f == t.flags && (t.flags ? !changed : changed);
        bad += !ok;
        std::printf("R3: %-28s flags m/nf/depth/mode = %d%d%d%d (expected %d%d%d%d), %s [%s]\n", t.what, f & 1,
                    (f >> 1) & 1, (f >> 2) & 1, (f >> 3) & 1, t.flags & 1, (t.flags >> 1) & 1, (t.flags >> 2) & 1,
                    (t.flags >> 3) & 1, changed ? "taken" : "refused", ok ? "ok" : "FAIL");
    }
    check(bad == 0, "R3: %d of %zu cases wrong", bad, sizeof tries / sizeof tries[0]);
    {
        // a depth that puts a spread's bottom under 9.95: N_F 10.0 spread at 327 passes; at
        // N_F 9.97, depth 100 passes (bottom 9.955), then depth 327 is refused (9.920)
        d.reset();
        d.wr(3, 100);
        d.set_word(nf_word(9.97));
        d.wr(0, 2);
        int f0 = d.flags();
        d.wr(3, 327);
        int f1 = d.flags();
        check(f0 == 0 && f1 == 0x2 && d.rd(3) == 100 && d.top->mode_o == 2,
              "R3: spread depth: flags %d then %d, depth %d, mode %d", f0, f1, d.rd(3), d.top->mode_o);
    }
    // ---- R4 --------------------------------------------------------------------------------
    {
        d.reset();
        d.wr(3, 400);
        d.wr(3, 200);  // a good write does not clear the flag
        int f = d.flags();
        d.top->reg_we = 1;
        d.top->reg_addr = 5;
        d.top->reg_wdata = 3;
        d.top->eval();
        d.tick();
        d.top->reg_we = 0;
        d.top->eval();
        bool pulses = d.top->restart_o && d.top->clear_o;
        d.tick();
        bool gone = !d.top->restart_o && !d.top->clear_o;
        check(f == 0x4 && d.flags() == 0 && pulses && gone && d.rd(3) == 200 && d.rd(5) == 0,
              "R4: sticky %d, cleared %d, pulses %d then %d", f, d.flags(), pulses, gone);
        std::printf("R4: flags sticky, CMD clears them, one-cycle pulses: %s\n",
                    f == 0x4 && d.flags() == 0 && pulses && gone ? "ok" : "FAIL");
    }
    // ---- R5 --------------------------------------------------------------------------------
    {
        d.reset();
        d.top->lock_i = 1;
        d.top->lol_i = 0;
        d.top->cal_fail_i = 1;
        d.top->running_i = 1;
        d.top->band_i = 9;
        d.top->trim_i = 5;
        d.top->seq_state_i = 8;
        d.top->vc_hold_i = 0;
        d.top->div_rstb_i = 1;
        d.top->pfd_rstb_i = 1;
        d.top->ldo_en_i = 1;
        d.top->delta_i = 76;
        int st = d.rd(6), sq = d.rd(7), cal = d.rd(8);
        d.top->delta_i = 0xFD8;  // -40
        int cal_neg = d.rd(8);
        check(st == (1 | 4 | (9 << 8) | (5 << 12)) && sq == (8 | 0x20 | 0x40 | 0x80 | 0x100) && cal == 0x004C &&
              cal_neg == 0xFFD8, "R5: STATUS 0x%04x SEQ 0x%04x CAL 0x%04x 0x%04x", st, sq, cal, cal_neg);
        std::printf("R5: STATUS 0x%04x SEQ 0x%04x CAL 0x%04x (76), 0x%04x (-40)\n", st, sq, cal, cal_neg);
    }
    // ---- R6 --------------------------------------------------------------------------------
    {
        struct Wide { const char* what; int addr; int value; int flags; };
        const Wide ws[] = {{"DEPTH 600", 3, 600, 0x10 | 0x4}, {"WORD_HI M = 28", 1, 28 << 3, 0x10 | 0x1 | 0x2},
                           {"CTRL 0x0021", 0, 0x0021, 0x10}, {"CTRL 0xFFE1", 0, 0xFFE1, 0x10},
                           {"OVR 0x01A5", 4, 0x01A5, 0x10}, {"CMD 0x0005", 5, 0x0005, 0x10}};
        int bad6 = 0;
        for (const Wide& w : ws) {
            d.reset();
            d.wr(4, 0x73);
            const int r0[] = {d.rd(0), d.rd(1), d.rd(2), d.rd(3), d.rd(4)};
            const uint32_t w0 = d.top->word_o;
            d.top->reg_we = 1;
            d.top->reg_addr = w.addr;
            d.top->reg_wdata = w.value;
            d.top->eval();
            d.tick();
            d.top->reg_we = 0;
            d.top->eval();
            const bool pulse = d.top->restart_o || d.top->clear_o;
            const int r1[] = {d.rd(0), d.rd(1), d.rd(2), d.rd(3), d.rd(4)};
            bool same = d.top->word_o == w0;
            for (int i = 0; i < 5; ++i) same &= r0[i] == r1[i];
            const int f = d.flags();
            const bool ok = same && !pulse && f == w.flags && ((d.rd(6) >> 7) & 1);
            bad6 += !ok;
            std::printf("R6: %-16s refused %d, flags wide/mode/depth/nf/m = %d%d%d%d%d (expected %d%d%d%d%d), no pulse %d "
                        "[%s]\n", w.what, same, (f >> 4) & 1, (f >> 3) & 1, (f >> 2) & 1, (f >> 1) & 1, f & 1,
                        (w.flags >> 4) & 1, (w.flags >> 3) & 1, (w.flags >> 2) & 1, (w.flags >> 1) & 1, w.flags & 1,
                        !pulse, ok ? "ok" : "FAIL");
        }
        check(bad6 == 0, "R6: %d of %zu wide writes not refused with their flags", bad6, sizeof ws / sizeof ws[0]);
        // a clear with a bit above CMD's fields is refused too; a plain clear then clears err_wide
        d.reset();
        d.wr(3, 600);
        d.wr(5, 0x0006);
        const int kept = d.flags();
        d.wr(5, 2);
        const int cleared = d.flags();
        check(kept == 0x14 && cleared == 0, "R6: flags after a wide clear 0x%x (0x14), after CMD[1] 0x%x (0)", kept,
              cleared);
        std::printf("R6: a wide CMD clear refused (flags 0x%x kept); CMD[1] clears err_wide (0x%x)\n", kept, cleared);
    }
    return pasco_test::finish("test_regs");
}
