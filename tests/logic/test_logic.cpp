// Known-answer tests of pasco_logic, the d_cosim wrapper of pasco_core (Verilated, top
// pasco_logic), in the start that the transistor loop deck uses: the op_start strap high and
// software's writes on the register port.
//
// Vectors (rtl/pasco_logic.sv): in[0] ref_clk, in[1] fb_clk, in[2] rst_n, in[3] pfd_up,
// in[4] pfd_dn, in[5] op_start, in[6] reg_we, in[10:7] reg_addr, in[26:11] reg_wdata;
// out[3:0] n, out[6:4] sel, out[10:7] band, out[14:11] trim, out[15] ldo_en inverted,
// out[16] vc_hold, out[17] div_rstb, out[18] lock, out[19] lol, out[20] cal_fail, out[21] fst,
// out[22] pfd_rstb.
// Writes are set up while ref is low and taken at its rising edge; the ref domain leaves its
// reset on its second edge, so the first write is on the third. The fb domain (released by
// div_rstb) leaves its reset on the second fb edge after the release, so after edges 1 and 2
// the pair is still the reset pair (n = floor(N_F), sel = 0); the pair after edge t >= 3 was
// computed with y = 0 at t = 3 and with the MASH's y[t-4] after that.
//
//  W1. The fields, with op_start high: before any edge and while waiting, out[15] (en
//      inverted), out[16] (vc_hold), out[17] (div_rstb), out[21] (fst) and out[22] (pfd_rstb)
//      are 0; a write of
//      OVR = 0xA5 through in[26:6] gives band 5 on out[10:7] and trim 10 on out[14:11] one
//      edge after it is taken; after the ratio word (M = 10, F = 7*2^16), CTRL (fractional,
//      preset, trim override) and CMD's restart, div_rstb and pfd_rstb rise together 4 edges
//      after the edge that took the restart's write, and after fb edge 3 K = 87: out[6:0] = 0x7A.
//      With op_start low (a chip's cold start) out[15] is 0 and out[16] and out[21] are 1
//      after the first edge once the ref domain runs (en, hold and the fast start high).
//  W2. The first 20000 pairs after the release equal those built from the independent MASH
//      reference and K = 8M + Fi + y, for several (M, F) inside the specification, written
//      through the registers, some with nonzero F[18:16].
//  W3. in[3], in[4] and the status bits: with pfd_up and pfd_dn low after the close, lock
//      (out[18]) rises after 128 clean samples; pfd_dn high for 4 cycles drops it and sets lol
//      (out[19]); after a new restart, with pfd_up held high, no lock comes and the lock wait's
//      timeout ends in FAIL: cal_fail (out[20]) high, vc_hold high, div_rstb and pfd_rstb low.
#include <cstdint>
#include <cstdio>
#include <memory>
#include <vector>

#include "Vpasco_logic.h"
#include "check.h"
#include "divider_expect.h"
#include "mash_reference.h"
#include "verilated.h"

using pasco_test::check;

namespace {

struct Dut {
    std::unique_ptr<VerilatedContext> ctx{new VerilatedContext};
    std::unique_ptr<Vpasco_logic> top{new Vpasco_logic{ctx.get()}};
    int ref = 0, fb = 0, rst_n = 0, up = 0, dn = 0, op = 1;
    uint32_t we = 0, addr = 0, wdata = 0;
    long ref_edges = 0;

    void drive() {
        top->in = uint32_t(ref) | uint32_t(fb) << 1 | uint32_t(rst_n) << 2 | uint32_t(up) << 3 | uint32_t(dn) << 4 |
                  uint32_t(op) << 5 | (we & 1) << 6 | (addr & 0xF) << 7 | (wdata & 0xFFFF) << 11;
        top->eval();
    }
    uint32_t out() const { return top->out; }
    int bit(int i) const { return (top->out >> i) & 1; }
    void reset(int op_start) {
        op = op_start;
        ref = fb = up = dn = 0;
        we = addr = wdata = 0;
        rst_n = 1;
        drive();
        rst_n = 0;
        drive();
        rst_n = 1;
        drive();
        ref_edges = 0;
    }
    // one reference cycle: ref falls (the write port's levels change), then rises
    void ref_cycle(bool write = false, uint32_t a = 0, uint32_t d = 0) {
        ref = 0;
        we = write;
        addr = write ? a : 0;
        wdata = write ? d : 0;
        drive();
        ref = 1;
        drive();
        ++ref_edges;
    }
    void wr(uint32_t a, uint32_t d) { ref_cycle(true, a, d); }
    void fb_edge() {
        fb = 1;
        drive();
        fb = 0;
        drive();
    }
    int n() const { return int(top->out & 0xF); }
    int sel() const { return int((top->out >> 4) & 0x7); }
    // software's preset start, as the loop deck writes it: OVR, F_LO, WORD_HI, CTRL, CMD; then
    // reference cycles until div_rstb is high; returns the cycles from the restart's edge
    long start(uint32_t m, uint32_t f, uint32_t band, uint32_t trim) {
        reset(1);
        ref_cycle();
        ref_cycle();
        wr(4, band | trim << 4);
        wr(2, f & 0xFFFF);
        wr(1, (m << 3) | (f >> 16));
        wr(0, 1u | 1u << 2 | 1u << 4);
        wr(5, 1);
        long c = 0;
        while (!bit(17) && c < 100) {
            ref_cycle();
            ++c;
        }
        return c;
    }
};

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    Dut d;

    // ---- W1 ------------------------------------------------------------------------------
    {
        d.reset(1);
        int off = d.bit(15) + d.bit(16) + d.bit(17) + d.bit(21) + d.bit(22);
        d.ref_cycle();
        d.ref_cycle();
        off += d.bit(15) + d.bit(16) + d.bit(17) + d.bit(21) + d.bit(22);
        d.wr(4, 0xA5);
        d.ref_cycle();
        const int band = int((d.out() >> 7) & 0xF), trim = int((d.out() >> 11) & 0xF);
        off += d.bit(15) + d.bit(16) + d.bit(17) + d.bit(21) + d.bit(22);
        d.wr(2, 7u * 65536u & 0xFFFF);
        d.wr(1, (10u << 3) | 7u);
        d.wr(0, 1u | 1u << 2 | 1u << 4);
        d.wr(5, 1);
        long c = 0;
        while (!d.bit(17) && c < 100) {
            off += d.bit(15) + d.bit(16) + d.bit(21) + d.bit(22);
            d.ref_cycle();
            ++c;
        }
        const bool rel = d.bit(17) && d.bit(22) && !d.bit(16) && !d.bit(15) && !d.bit(21);
        d.fb_edge();
        d.fb_edge();
        d.fb_edge();
        const uint32_t o7 = d.out() & 0x7F;
        const bool ok = off == 0 && band == 5 && trim == 10 && c == 4 && rel && o7 == 0x7A;
        check(ok, "W1: op_start: %d bits off, band %d (5) trim %d (10), released %ld edges after the restart (4) "
                  "%d, out[6:0] 0x%02x (0x7A)",
              off, band, trim, c, rel, o7);
        std::printf("W1: op_start: en, hold, rstb, fst at the operating point's levels; OVR through in[26:6]: band %d, "
                    "trim %d; released %ld edges after the restart; after fb edge 3 out[6:0] = 0x%02x [%s]\n",
                    band, trim, c, o7, ok ? "ok" : "FAIL");
        // a chip's cold start: en, hold and fst high once the ref domain runs
        d.reset(0);
        d.ref_cycle();
        d.ref_cycle();
        d.ref_cycle();
        const bool cold = d.bit(15) == 0 && d.bit(16) == 1 && d.bit(17) == 0 && d.bit(21) == 1;
        check(cold, "W1: cold start: out[15] %d (0), out[16] %d (1), out[17] %d (0), out[21] %d (1)", d.bit(15),
              d.bit(16), d.bit(17), d.bit(21));
        std::printf("W1: op_start low (cold start): en (out[15] = 0), vc_hold and fst high [%s]\n", cold ? "ok" : "FAIL");
    }

    // ---- W2 ------------------------------------------------------------------------------
    using Case = pasco_ref::DividerCase;
    const auto& cases = pasco_ref::kDividerCases;
    for (const Case& c : cases) {
        const uint32_t fi = c.f >> 16, x = c.f & 0xFFFF;
        const int edges = 20000;
        const long rel = d.start(c.m, c.f, 6, 9);
        const int mism = pasco_ref::divider_mismatches(
            "W2", c.m, c.f, edges, [&] { d.fb_edge(); }, [&] { return int(d.n()); }, [&] { return int(d.sel()); });
        check(rel == 4 && mism == 0, "W2 M=%u F=%u: released after %ld (4); %d of %d pairs differ", c.m, c.f, rel,
              mism, edges);
        std::printf("W2: M=%2u F=%6u (Fi=%u x=%5u) through the registers: %d pairs against the reference, "
                    "mismatches %d\n", c.m, c.f, fi, x, edges, mism);
    }

    // ---- W3 ------------------------------------------------------------------------------
    {
        d.start(12, 419430, 6, 9);
        long c = 0;
        while (!d.bit(18) && c < 400) {
            d.ref_cycle();
            ++c;
        }
        const bool locked = d.bit(18) && !d.bit(19);
        d.dn = 1;
        for (int i = 0; i < 4; ++i) d.ref_cycle();
        d.dn = 0;
        for (int i = 0; i < 3; ++i) d.ref_cycle();
        const bool lost = !d.bit(18) && d.bit(19);
        // a restart with pfd_up held high: no lock, the lock wait's timeout
        d.up = 1;
        d.wr(5, 1);
        long t = 0;
        while (!d.bit(20) && t < 4000) {
            d.ref_cycle();
            ++t;
        }
        const bool failed = d.bit(20) && d.bit(16) && !d.bit(17) && !d.bit(22) && !d.bit(18);
        d.up = 0;
        const bool ok = locked && c >= 128 && c <= 140 && lost && failed && t > 2500 && t < 2530;
        check(ok, "W3: lock after %ld cycles %d, lost %d, FAIL after %ld cycles %d", c, locked, lost, t, failed);
        std::printf("W3: lock (out[18]) %ld cycles after the release; dn (in[4]) high 4 cycles: lock drops, lol "
                    "(out[19]); up (in[3]) held high after a restart: FAIL after %ld cycles, cal_fail (out[20]), "
                    "vc_hold high, div_rstb low [%s]\n", c, t, ok ? "ok" : "FAIL");
    }
    return pasco_test::finish("test_logic");
}
