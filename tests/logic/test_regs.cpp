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
//  R7. A DEPTH write with bits above the field in spread mode: its spread-bottom check reads the
//      value as written, not its low 9 bits. 0x264 (612; its low bits 100) at N_F 9.97, where
//      DEPTH 100 passes (bottom 9.955) and 612 would put the bottom at 9.877: refused with
//      err_wide, err_depth and err_nf. 0x80C8 (32968; its low bits 200) at N_F 14.0: 200 passes,
//      the value as written would put the bottom at 6.96: err_nf too. The reverse (a written
//      value that passes while its low 9 bits fail) cannot happen: the low bits are less than
//      the value and the bottom falls as d grows. Every one of the 65024 values with a bit above
//      the field, at five words in spread mode (N_F at 9.95's word, 9.97, 10.0, 12.0, 14.0),
//      against the reference rule (below): no disagreement, no value of the reverse kind, and
//      the count of the first kind (truncation passes, value fails) printed.
//  R8. 400000 random writes (fixed seed; CTRL, WORD_HI, F_LO, DEPTH, OVR and CMD, with values
//      drawn near the limits and with bits above the fields) against a reference of the register
//      block written here from the register map's rules, each write after a clear of the flags:
//      after each write the five sticky flags, every rw register, the word and the CMD pulses
//      (after a disagreement the reference goes on from the block's state, so each write counts
//      once); 0 disagreements expected, the count printed with the number of wide DEPTH writes
//      in spread mode whose low 9 bits pass and whose written value fails the bottom (each of
//      them a disagreement when the bottom was computed from the low 9 bits: 44114).
#include <cstdint>
#include <cstdio>
#include <memory>
#include <random>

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

// The register block's write rules, from the register map (docs/architecture.md, "Registers"),
// written here without the RTL's signals: a write to CTRL, WORD_HI or DEPTH is judged on the
// value as written, every bit of it; a write with a bit above its register's fields is refused
// and sets err_wide; a refused write changes nothing but the flags.
struct RefRegs {
    int mode = 1, preset = 0, band_ovr = 0, trim_ovr = 0;
    uint32_t word = 12u << 19, f_lo = 0, depth = 327;
    int ovr_band = 6, ovr_trim = 4;
    int flags = 0;              // bit 0 err_m, 1 err_nf, 2 err_depth, 3 err_mode, 4 err_wide
    bool restart = false, clear = false;

    // 9.95 <= x / 2^19, exactly: 100 x >= 995 * 2^19
    static bool at_least_995(uint64_t x) { return 100 * x >= 995ull * 524288ull; }
    // the spread's bottom for a word and a depth as written: the triangle's lowest word,
    // x - floor(x d / 2^16) (pasco_triangle), at or above 9.95
    static bool bottom_ok(uint64_t x, uint64_t d) { return at_least_995(x - (x * d) / 65536); }
    // the flags that the candidate (mode, word, depth) as written would raise
    static int judge(int mode, uint64_t word, uint64_t d) {
        const uint64_t m = word >> 19;
        const uint64_t ratio = mode == 0 ? (word >> 16) << 16 : word;  // integer: M + F[18:16]/8
        int f = 0;
        if (m < 9 || m > 14) f |= 1;
        if (!at_least_995(ratio) || ratio > 14ull * 524288ull || (mode == 2 && !bottom_ok(word, d))) f |= 2;
        if (d > 327) f |= 4;
        if (mode == 3) f |= 8;
        return f;
    }
    // bits above the fields: CTRL[15:5], WORD_HI[15:7], DEPTH[15:9], OVR[15:8], CMD[15:2]
    static bool wide_of(int a, uint32_t v) {
        switch (a) {
            case 0: return v >> 5;
            case 1: return v >> 7;
            case 3: return v >> 9;
            case 4: return v >> 8;
            case 5: return v >> 2;
            default: return false;
        }
    }
    void write(int a, uint32_t v) {
        restart = clear = false;
        const bool wide = wide_of(a, v);
        int errs = 0;
        if (a == 0) errs = judge(int(v & 3), word, depth);
        else if (a == 1) errs = judge(mode, (uint64_t(v) << 16) | f_lo, depth);
        else if (a == 3) errs = judge(mode, word, v);
        if (wide || errs) {
            flags |= errs | (wide ? 16 : 0);
            return;
        }
        switch (a) {
            case 0: mode = int(v & 3); preset = (v >> 2) & 1; band_ovr = (v >> 3) & 1; trim_ovr = (v >> 4) & 1; break;
            case 1: word = ((v & 0x7F) << 16) | f_lo; break;
            case 2: f_lo = v & 0xFFFF; break;
            case 3: depth = v; break;
            case 4: ovr_band = int(v & 15); ovr_trim = int((v >> 4) & 15); break;
            case 5:
                restart = v & 1;
                clear = (v >> 1) & 1;
                if (clear) flags = 0;
                break;
            default: break;
        }
    }
};

// the block's state against the reference's after a write: true when they agree
bool agrees(Dut& d, const RefRegs& r) {
    const bool pulses = bool(d.top->restart_o) == r.restart && bool(d.top->clear_o) == r.clear;
    return pulses && d.flags() == r.flags &&
           d.rd(0) == (r.mode | r.preset << 2 | r.band_ovr << 3 | r.trim_ovr << 4) &&
           d.rd(1) == int(r.word >> 16) && d.rd(2) == int(r.word & 0xFFFF) && d.rd(3) == int(r.depth) &&
           d.rd(4) == (r.ovr_band | r.ovr_trim << 4) && d.top->word_o == r.word && d.top->depth_o == r.depth &&
           d.top->mode_o == r.mode;
}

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
    // ---- R7 --------------------------------------------------------------------------------
    {
        // spread at a word with DEPTH first set to dep0 (so that the state passes), the flags cleared
        auto spread_at = [&](uint32_t w, int dep0) {
            d.reset();
            d.wr(3, dep0);
            d.set_word(w);
            d.wr(0, 2);
            d.wr(5, 2);
        };
        struct Wide { const char* what; uint32_t word; int dep0; int value; };
        const Wide ws[] = {{"0x264 at N_F 9.97", nf_word(9.97), 100, 0x264},
                           {"0x80C8 at N_F 14.0", 14u << 19, 200, 0x80C8}};
        int bad7 = 0;
        for (const Wide& w : ws) {
            spread_at(w.word, w.dep0);
            const int f0 = d.flags();
            const uint32_t low = uint32_t(w.value) & 0x1FF;
            const bool low_passes = RefRegs::judge(2, w.word, low) == 0;
            const bool value_fails = !RefRegs::bottom_ok(w.word, uint32_t(w.value));
            d.wr(3, w.value);
            const int f = d.flags();
            // err_wide, err_depth and err_nf; no err_m, no err_mode; DEPTH and the mode kept
            const bool ok = f0 == 0 && low_passes && value_fails && f == (0x10 | 0x4 | 0x2) && d.rd(3) == w.dep0 &&
                            d.top->mode_o == 2 && d.top->word_o == w.word;
            bad7 += !ok;
            std::printf("R7: DEPTH %-20s (low 9 bits %3u pass %d, the value's bottom fails %d): flags "
                        "wide/mode/depth/nf/m = %d%d%d%d%d (expected 10110), DEPTH kept %d [%s]\n", w.what, low,
                        low_passes, value_fails, (f >> 4) & 1, (f >> 3) & 1, (f >> 2) & 1, (f >> 1) & 1, f & 1,
                        d.rd(3) == w.dep0, ok ? "ok" : "FAIL");
        }
        check(bad7 == 0, "R7: %d of 2 wide DEPTH writes in spread without their err_nf", bad7);
        // every wide value at five words, in spread mode from DEPTH 0 (each state passes)
        const uint32_t words[] = {5216666u, nf_word(9.97), 10u << 19, 12u << 19, 14u << 19};
        long disagree = 0, first_kind = 0, reverse_kind = 0, writes = 0;
        for (uint32_t w : words) {
            spread_at(w, 0);
            RefRegs ref;
            ref.write(3, 0);
            ref.write(2, w & 0xFFFF);
            ref.write(1, w >> 16);
            ref.write(0, 2);
            ref.write(5, 2);
            disagree += !agrees(d, ref);
            for (uint32_t v = 0x200; v <= 0xFFFF; ++v) {
                const bool low_bottom = RefRegs::bottom_ok(w, v & 0x1FF);
                const bool val_bottom = RefRegs::bottom_ok(w, v);
                first_kind += low_bottom && !val_bottom;
                reverse_kind += !low_bottom && val_bottom;
                d.wr(3, int(v));
                ref.write(3, v);
                ++writes;
                disagree += !agrees(d, ref);
                d.wr(5, 2);
                ref.write(5, 2);
            }
        }
        const bool ok = disagree == 0 && reverse_kind == 0 && first_kind > 0 && writes == 5 * 65024;
        check(ok, "R7: %ld wide DEPTH writes at 5 words: %ld disagree with the reference, %ld whose low bits pass "
                  "and value fails, %ld of the reverse kind", writes, disagree, first_kind, reverse_kind);
        std::printf("R7: every wide DEPTH value (0x200..0xFFFF) at 5 words in spread: %ld writes, %ld disagree with "
                    "the reference; low 9 bits pass and the value fails %ld, the reverse %ld [%s]\n", writes, disagree,
                    first_kind, reverse_kind, ok ? "ok" : "FAIL");
    }
    // ---- R8 --------------------------------------------------------------------------------
    {
        d.reset();
        RefRegs ref;
        std::mt19937 rng(20261222u);  // fixed seed
        auto pick = [&](uint32_t n) { return uint32_t(rng() % n); };
        long disagree = 0, kind = 0, spread_writes = 0;
        const long n_writes = 400000;
        for (long i = 0; i < n_writes; ++i) {
            const uint32_t r = pick(100);
            int a;
            uint32_t v;
            if (r < 15) {           // CTRL: spread half the time, some with bits above the field
                a = 0;
                v = pick(10) == 0 ? pick(65536) : (pick(2) ? 2u : pick(4)) | (pick(8) << 2);
            } else if (r < 35) {    // WORD_HI: M 9 .. 14 mostly (9.875 .. 10.125 often), some wide
                a = 1;
                const uint32_t q = pick(10);
                v = q == 0 ? pick(65536) : q < 4 ? (9u << 3) | 7u : q < 6 ? (10u << 3) : ((8 + pick(8)) << 3) | pick(8);
            } else if (r < 55) {    // F_LO
                a = 2;
                v = pick(65536);
            } else if (r < 85) {    // DEPTH: in the field, anywhere, or low bits that pass with high bits set
                a = 3;
                const uint32_t q = pick(10);
                v = q < 4 ? pick(512) : q < 7 ? pick(65536) : ((1 + pick(127)) << 9) | pick(328);
            } else if (r < 92) {    // OVR
                a = 4;
                v = pick(8) == 0 ? pick(65536) : pick(256);
            } else {                // CMD: mostly a clear
                a = 5;
                v = pick(8) == 0 ? pick(65536) : 2u | pick(2);
            }
            if (a == 3 && ref.mode == 2 && (v >> 9)) {
                ++spread_writes;
                kind += RefRegs::bottom_ok(ref.word, v & 0x1FF) && !RefRegs::bottom_ok(ref.word, v);
            }
            // the flags cleared first (a write of CMD[1], in both), so that each write's flags are its own
            d.wr(5, 2);
            ref.write(5, 2);
            d.wr(a, int(v));
            ref.write(a, v);
            if (!agrees(d, ref)) {
                if (disagree < 3)
                    check(false, "R8: write %ld (addr %d, 0x%04x): flags 0x%x, reference 0x%x", i, a, v, d.flags(),
                          ref.flags);
                ++disagree;
                // go on from the block's state, so that each write is counted on its own
                const int ctrl = d.rd(0), ovr = d.rd(4);
                ref.flags = d.flags();
                ref.mode = ctrl & 3;
                ref.preset = (ctrl >> 2) & 1;
                ref.band_ovr = (ctrl >> 3) & 1;
                ref.trim_ovr = (ctrl >> 4) & 1;
                ref.word = d.top->word_o;
                ref.depth = d.top->depth_o;
                ref.ovr_band = ovr & 15;
                ref.ovr_trim = (ovr >> 4) & 15;
            }
        }
        check(disagree == 0, "R8: %ld of %ld random writes disagree with the reference", disagree, n_writes);
        std::printf("R8: %ld random writes (seed 20261222) against the reference rule: %ld disagree; %ld wide DEPTH "
                    "writes in spread, %ld of them with low 9 bits that pass and a value that fails the bottom [%s]\n",
                    n_writes, disagree, spread_writes, kind, disagree == 0 ? "ok" : "FAIL");
    }
    return pasco_test::finish("test_regs");
}
