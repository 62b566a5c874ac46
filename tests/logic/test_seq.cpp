// Known-answer tests of pasco_seq (Verilated, top pasco_seq, default parameters: LDO_WAIT
// 1250, SETTLE 16, WINDOW 256, CLOSE_RST 8, LOCK_TIMEOUT 2500, RELOCK_WAIT 2048), around a
// behavioural ring and divider written here: with the divider released (div_rstb high) fb's
// edges accrue at f(band) / (N_F * 250 MHz) a reference cycle, f(b) = F0 / (1 + 0.06 b) at
// mid-window, and the count restarts from 0 while div_rstb is low (as the core's Gray count
// does with the fb domain's reset). table_trim is driven as (band + 3) mod 16, so the test
// sees which band the trim was looked up for.
//
//  Q1. Cold start, F0 = 5 GHz, N_F 12.8 (3.2 GHz): ldo_en rises at the release; vc_hold high
//      and div_rstb low for the LDO's 1250 cycles; the search picks band 9 (f = 3.289 GHz,
//      the highest code still faster than 3.2; band 10 gives 3.125), the trim is the table's
//      for band 9; the loop closes (vc_hold low and div_rstb high on the same edge, after
//      div_rstb low for 8 cycles); with lock given, running rises. Every cycle count is
//      checked against the one worked out from the parameters.
//  Q2. A search that cannot succeed, too fast (F0 = 50 GHz: even band 15 runs fast): FAIL
//      with cal_fail, band 15, ldo_en high, vc_hold high, div_rstb low, within the stated
//      bound, held for 20000 cycles; a restart clears cal_fail and starts again.
//  Q3. A dead ring (no fb edges): FAIL with band 0, within the same bound.
//  Q4. The preset pin: band from OVR (11), the table's trim for it, the loop closed 11 cycles
//      after the release (IDLE, PRESET, TRIM and CLOSE's 8 cycles), no search. With trim
//      override: OVR's trim.
//  Q5. Band override (a register bit): no search, band from OVR.
//  Q6. No lock within 2500 cycles of closing: FAIL, the loop opened as in Q2.
//  Q7. Relock: lock dropped in RUN and back within 2048 cycles: RUN again, no search; lock
//      gone longer: the band is searched again (vc_hold high) and the loop closed anew.
//  Q8. A restart with preset (CTRL) set: the LDO's wait, then the preset path.
//  Q9. The bias's fast start: fst low in reset, high from the edge at which ldo_en rises
//      (the first after the release) for exactly FST_CYCLES = 36 reference periods (the
//      bias needs at least 32, 128 ns), then low through the search, the close and a restart
//      (ldo_en stays high); the same in the preset pin's start.
//  Q11. The start from an operating point (op_start high, preset_pin low): from reset, before
//      any edge, ldo_en high and fst, vc_hold and div_rstb low, band and trim 0; waiting in
//      IDLE for 50 cycles at those levels, band and trim OVR's from the first cycle on and a
//      new OVR's one cycle after it changes; a restart with preset (CTRL) set closes the loop
//      4 cycles after the restart's cycle (PRESET, TRIM, and CLOSE's first cycle: no LDO wait,
//      no hold of div_rstb, which has been low since reset), on OVR's band and, with trim
//      override, trim; ldo_en high, fst low and vc_hold low at every
//      cycle up to the close, and band never off OVR's; after the close vc_hold follows the
//      sequencer again (the lock timeout's FAIL raises it). A restart without preset is a cold
//      start (the LDO's wait), fst still low, and its close holds div_rstb low for 8 cycles. With the strap low Q1 to Q10 hold as before.
//  Q10. The end bands' reach (REACH = 48 edges of 256, 18.75 %): band 15 counted 16 % fast at
//      the hold voltage is taken and the loop closed on it (it can still reach the target lower
//      in the window), 24 % fast ends in FAIL within the search's bound; band 0 16 % slow is
//      taken, 24 % slow ends in FAIL.
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <memory>

#include "Vpasco_seq.h"
#include "check.h"
#include "verilated.h"

using pasco_test::check;

namespace {

enum { S_IDLE = 0, S_LDO, S_SET, S_SETTLE, S_COUNT, S_TRIM, S_CLOSE, S_LOCKWAIT, S_RUN, S_RELOCK, S_FAIL, S_PRESET };

struct Plant {
    double f0 = 5e9, nf = 12.8;
    bool dead = false;
    double acc = 0;  // fb edges, fractional
};

struct Dut {
    std::unique_ptr<VerilatedContext> ctx{new VerilatedContext};
    std::unique_ptr<Vpasco_seq> top{new Vpasco_seq{ctx.get()}};
    Plant p;
    bool lock_in = false;
    long cyc = 0;

    void reset(bool preset_pin = false, bool op_start = false) {
        top->clk = 0;
        top->preset_pin = preset_pin;
        top->op_start = op_start;
        top->preset_reg = 0;
        top->band_ovr = 0;
        top->trim_ovr = 0;
        top->ovr_band = 11;
        top->ovr_trim = 13;
        top->restart = 0;
        top->lock = 0;
        top->fb_count = 0;
        top->rst_n = 1;
        top->eval();
        top->rst_n = 0;
        top->eval();
        top->rst_n = 1;
        top->eval();
        p.acc = 0;
        cyc = 0;
        lock_in = false;
        drive();
    }
    void drive() {
        top->table_trim = (top->band_o + 3) & 0xF;
        top->lock = lock_in;
        top->fb_count = uint32_t(p.acc) & 0xFFF;
        top->eval();
    }
    void cycle() {
        drive();
        top->clk = 1;
        top->eval();
        top->clk = 0;
        ++cyc;
        // the plant: fb edges over this reference cycle
        if (top->div_rstb && !p.dead) p.acc += (p.f0 / (1 + 0.06 * top->band_o)) / (p.nf * 250e6);
        if (!top->div_rstb) p.acc = 0;
        drive();
    }
    int st() const { return top->state_o; }
    // runs until the state is s (or limit cycles); returns the cycles taken, -1 if not reached
    long until(int s, long limit) {
        long c0 = cyc;
        while (cyc - c0 < limit) {
            if (st() == s) return cyc - c0;
            cycle();
        }
        return st() == s ? cyc - c0 : -1;
    }
};

const long kSearch = 5 * (1 + 16 + 256);  // five counts: SET, SETTLE, COUNT

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    Dut d;

    // ---- Q1 ---------------------------------------------------------------------------------
    {
        d.reset();
        d.cycle();  // IDLE -> LDO
        bool ldo_ok = d.top->ldo_en && d.top->vc_hold && !d.top->div_rstb && d.st() == S_LDO;
        long t_ldo = d.until(S_SET, 5000);
        long t_search = d.until(S_TRIM, 5000);
        int band = d.top->band_o;
        d.cycle();  // TRIM -> CLOSE
        int trim = d.top->trim_o;
        bool open_in_close = !d.top->div_rstb && d.top->vc_hold;
        long t_close = d.until(S_LOCKWAIT, 100);
        bool closed = d.top->div_rstb && !d.top->vc_hold;
        for (int i = 0; i < 300; ++i) d.cycle();
        bool no_run_yet = d.st() == S_LOCKWAIT && !d.top->running;
        d.lock_in = true;
        long t_lock = d.until(S_RUN, 10);
        bool running = d.top->running && d.top->lockdet_en && !d.top->cal_fail;
        bool ok = ldo_ok && t_ldo == 1250 && t_search == kSearch && band == 9 && trim == 12 && open_in_close &&
                  t_close == 8 && closed && no_run_yet && t_lock == 1 && running;
        check(ok, "Q1: ldo %d, LDO wait %ld (1250), search %ld (%ld), band %d (9), trim %d (12), close %ld (8) "
                  "closed %d, run %d", ldo_ok, t_ldo, t_search, kSearch, band, trim, t_close, closed, running);
        std::printf("Q1: cold start: LDO wait %ld cycles, search %ld cycles -> band %d, trim %d (table), close %ld "
                    "cycles, running on lock [%s]\n", t_ldo, t_search, band, trim, t_close, ok ? "ok" : "FAIL");
    }
    // ---- Q2, Q3 -----------------------------------------------------------------------------
    const long bound = 1 + 1250 + kSearch + 2;  // IDLE, LDO, the five counts, the decision
    for (int q = 2; q <= 3; ++q) {
        d.reset();
        d.p.f0 = q == 2 ? 50e9 : 5e9;
        d.p.dead = q == 3;
        long t = d.until(S_FAIL, 20000);
        int want_band = q == 2 ? 15 : 0;
        bool st = d.top->cal_fail && d.top->band_o == want_band && d.top->ldo_en && d.top->vc_hold &&
                  !d.top->div_rstb && !d.top->running && d.top->trim_o == ((want_band + 3) & 15);
        int left = 0;
        for (int i = 0; i < 20000; ++i) {
            d.cycle();
            left += d.st() != S_FAIL || !d.top->cal_fail || d.top->div_rstb;
        }
        d.p.f0 = 5e9;
        d.p.dead = false;
        d.top->restart = 1;
        d.cycle();
        d.top->restart = 0;
        bool restarted = !d.top->cal_fail && d.st() == S_LDO;
        long t2 = d.until(S_TRIM, 5000);
        bool ok = t > 0 && t <= bound && st && left == 0 && restarted && t2 > 0 && d.top->band_o == 9;
        check(ok, "Q%d: FAIL after %ld cycles (bound %ld), state ok %d, left it %d times, restart %d, then band %d",
              q, t, bound, st, left, restarted, d.top->band_o);
        std::printf("Q%d: %s: FAIL after %ld cycles (bound %ld): band %d, cal_fail, vc_hold high, div_rstb low; "
                    "held; a restart searches again -> band %d [%s]\n", q, q == 2 ? "too fast" : "dead ring", t,
                    bound, want_band, d.top->band_o, ok ? "ok" : "FAIL");
    }
    // ---- Q4 ---------------------------------------------------------------------------------
    for (int trim_ovr = 0; trim_ovr <= 1; ++trim_ovr) {
        d.reset(true);
        d.top->trim_ovr = trim_ovr;
        long t = d.until(S_LOCKWAIT, 100);
        int want_trim = trim_ovr ? 13 : (11 + 3) & 15;
        bool ok = t == 11 && d.top->band_o == 11 && d.top->trim_o == want_trim && d.top->div_rstb &&
                  !d.top->vc_hold && d.top->ldo_en;
        check(ok, "Q4: preset pin (trim override %d): closed after %ld cycles (11), band %d trim %d (%d)", trim_ovr, t,
              d.top->band_o, d.top->trim_o, want_trim);
        std::printf("Q4: preset pin, trim override %d: loop closed %ld cycles after the release, band %d, trim %d [%s]\n",
                    trim_ovr, t, d.top->band_o, d.top->trim_o, ok ? "ok" : "FAIL");
    }
    // ---- Q5 ---------------------------------------------------------------------------------
    {
        d.reset();
        d.top->band_ovr = 1;
        long t = d.until(S_LOCKWAIT, 5000);
        bool ok = t == 1 + 1250 + 1 + 8 && d.top->band_o == 11 && d.top->trim_o == 14;
        check(ok, "Q5: band override: closed after %ld cycles (1260), band %d", t, d.top->band_o);
        std::printf("Q5: band override: no search, closed after %ld cycles on band %d [%s]\n", t, d.top->band_o,
                    ok ? "ok" : "FAIL");
    }
    // ---- Q6 ---------------------------------------------------------------------------------
    {
        d.reset();
        d.until(S_LOCKWAIT, 5000);
        long t = d.until(S_FAIL, 5000);
        bool ok = t == 2500 && d.top->cal_fail && !d.top->div_rstb && d.top->vc_hold;
        check(ok, "Q6: lock timeout after %ld cycles (2500)", t);
        std::printf("Q6: no lock: FAIL %ld cycles after closing, the loop opened [%s]\n", t, ok ? "ok" : "FAIL");
    }
    // ---- Q7 ---------------------------------------------------------------------------------
    {
        d.reset();
        d.until(S_LOCKWAIT, 5000);
        d.lock_in = true;
        d.until(S_RUN, 10);
        d.lock_in = false;
        for (int i = 0; i < 1000; ++i) d.cycle();
        bool relock_state = d.st() == S_RELOCK && !d.top->vc_hold && d.top->div_rstb;
        d.lock_in = true;
        d.cycle();
        d.cycle();
        bool back = d.st() == S_RUN;
        d.lock_in = false;
        long t = d.until(S_SET, 5000);
        bool searching = d.top->vc_hold;
        long t2 = d.until(S_LOCKWAIT, 5000);
        bool ok = relock_state && back && t == 2048 + 1 && searching && t2 > 0 && d.top->band_o == 9;
        check(ok, "Q7: relock %d back %d, search after %ld (2049), searching %d, closed again %ld band %d",
              relock_state, back, t, searching, t2, d.top->band_o);
        std::printf("Q7: lock back within the wait: RUN again; lock gone 2048 cycles: search again and close on band %d "
                    "[%s]\n", d.top->band_o, ok ? "ok" : "FAIL");
    }
    // ---- Q8 ---------------------------------------------------------------------------------
    {
        d.reset();
        d.top->preset_reg = 1;
        d.cycle();
        d.top->restart = 1;
        d.cycle();
        d.top->restart = 0;
        long t = d.until(S_LOCKWAIT, 5000);
        bool ok = t == 1250 + 1 + 1 + 8 && d.top->band_o == 11;
        check(ok, "Q8: preset register: closed after %ld cycles (1260), band %d", t, d.top->band_o);
        std::printf("Q8: restart with preset set: the LDO's wait, then closed on band %d after %ld cycles [%s]\n",
                    d.top->band_o, t, ok ? "ok" : "FAIL");
    }
    // ---- Q9 ---------------------------------------------------------------------------------
    for (int preset = 0; preset <= 1; ++preset) {
        d.reset(preset != 0);
        bool low_in_reset = !d.top->fst && !d.top->ldo_en;
        d.cycle();  // the edge at which ldo_en rises
        bool with_ldo = d.top->ldo_en && d.top->fst;
        long high = 0;  // reference periods from ldo_en's edge to the edge at which fst falls
        while (d.top->fst && high < 1000) { d.cycle(); ++high; }
        int rose_again = 0;
        for (int i = 0; i < 4000; ++i) {
            d.cycle();
            rose_again += d.top->fst;
            if (i == 2000) { d.top->restart = 1; d.cycle(); d.top->restart = 0; rose_again += d.top->fst; }
        }
        bool ok = low_in_reset && with_ldo && high == 36 && rose_again == 0 && d.top->ldo_en;
        check(ok, "Q9: preset %d: fst low in reset %d, rose with ldo_en %d, high for %ld periods (36), high again %d "
                  "cycles after it fell", preset, low_in_reset, with_ldo, high, rose_again);
        std::printf("Q9: %s: fst rises with ldo_en, high for %ld reference periods (36; at least 32 = 128 ns), then low "
                    "through the start and a restart [%s]\n", preset ? "preset pin" : "cold start", high, ok ? "ok" : "FAIL");
    }
    // ---- Q10 --------------------------------------------------------------------------------
    {
        struct R { const char* what; double f0; int band; bool fail; };
        const R rs[] = {{"band 15, 16 % fast", 1.9 * 3.2e9 * 1.16, 15, false}, {"band 15, 24 % fast", 1.9 * 3.2e9 * 1.24, 15, true},
                        {"band 0, 16 % slow", 3.2e9 * 0.84, 0, false}, {"band 0, 24 % slow", 3.2e9 * 0.76, 0, true}};
        for (const R& q : rs) {
            d.reset();
            d.p.f0 = q.f0;
            long t = d.until(q.fail ? S_FAIL : S_LOCKWAIT, 5000);
            bool ok = t > 0 && t <= (q.fail ? bound : 1 + 1250 + kSearch + 1 + 8) && d.top->band_o == q.band &&
                      d.top->cal_fail == q.fail && (q.fail ? !d.top->div_rstb : (d.top->div_rstb && !d.top->vc_hold));
            check(ok, "Q10: %s: %s after %ld cycles, band %d, cal_fail %d", q.what, q.fail ? "FAIL" : "closed", t,
                  d.top->band_o, d.top->cal_fail);
            std::printf("Q10: %s at the hold voltage: %s after %ld cycles on band %d [%s]\n", q.what,
                        q.fail ? "FAIL" : "loop closed", t, d.top->band_o, ok ? "ok" : "FAIL");
        }
        d.p.f0 = 5e9;
    }
    // ---- Q11 --------------------------------------------------------------------------------
    {
        d.reset(false, true);
        bool at_reset = d.top->ldo_en && !d.top->fst && !d.top->vc_hold && !d.top->div_rstb && d.top->band_o == 0 &&
                        d.top->trim_o == 0;
        int off = 0, band_off = 0;  // cycles off the operating point's levels; cycles with band not OVR's
        auto levels = [&]() { off += !d.top->ldo_en || d.top->fst || d.top->vc_hold || d.top->div_rstb; };
        for (int i = 0; i < 50; ++i) {
            d.cycle();
            levels();
            band_off += d.top->band_o != 11 || d.top->trim_o != 13;
        }
        bool waiting = d.st() == S_IDLE;
        d.top->ovr_band = 6;
        d.top->ovr_trim = 9;
        d.cycle();
        levels();
        bool followed = d.top->band_o == 6 && d.top->trim_o == 9;
        d.cycle();
        levels();
        d.top->preset_reg = 1;
        d.top->trim_ovr = 1;
        d.top->restart = 1;
        d.cycle();
        levels();
        d.top->restart = 0;
        bool to_preset = d.st() == S_PRESET;
        long t = 1;
        while (d.st() != S_LOCKWAIT && t < 100) {
            band_off += d.top->band_o != 6;
            d.cycle();
            ++t;
            if (d.st() != S_LOCKWAIT) levels();
        }
        bool closed = d.top->div_rstb && !d.top->vc_hold && d.top->ldo_en && !d.top->fst && d.top->band_o == 6 &&
                      d.top->trim_o == 9;
        long t_fail = d.until(S_FAIL, 5000);
        bool hold_back = d.top->vc_hold && !d.top->div_rstb;
        // a restart without preset: a cold start, the LDO's wait, fst still low
        d.top->preset_reg = 0;
        d.top->restart = 1;
        d.cycle();
        d.top->restart = 0;
        bool cold = d.st() == S_LDO;
        int fst_seen = 0;
        for (int i = 0; i < 1300; ++i) { d.cycle(); fst_seen += d.top->fst; }
        bool searched = d.st() == S_SET || d.st() == S_SETTLE || d.st() == S_COUNT;
        // after the first close, a later close holds div_rstb low for its 8 cycles again
        d.until(S_CLOSE, 5000);
        long t_close2 = d.until(S_LOCKWAIT, 100);
        bool ok = at_reset && off == 0 && band_off == 0 && waiting && followed && to_preset && t == 4 && closed &&
                  t_fail == 2500 && hold_back && cold && fst_seen == 0 && searched && t_close2 == 8;
        check(ok, "Q11: op_start: reset levels %d, off-level cycles %d, band off OVR %d, waiting %d, followed %d, "
                  "preset %d, closed %ld cycles after the restart (4) %d, FAIL %ld (2500) hold %d, cold %d fst %d, search %d, "
                  "a later close %ld (8)",
              at_reset, off, band_off, waiting, followed, to_preset, t, closed, t_fail, hold_back, cold, fst_seen,
              searched, t_close2);
        std::printf("Q11: op_start: en high, fst, hold, rstb low from reset and while waiting; band and trim follow "
                    "OVR; a preset restart closes the loop %ld cycles later (4); after it hold follows the "
                    "sequencer; a plain restart is a cold start, its close holding div_rstb %ld cycles [%s]\n", t,
                    t_close2, ok ? "ok" : "FAIL");
    }
    return pasco_test::finish("test_seq");
}
