// Replay of the transistor loop deck's logic inputs (benches/lib/loop_deck.sh with
// benches/loop.sh's settings) on pasco_logic (Verilated, top pasco_logic): the op_start strap
// high (in[5]), rst_n low at t = 0 and high at 0.5 ns, the reference's rising edges every 4 ns
// from 1 ns, and software's writes on the register port as the deck makes them (one a
// reference edge from the third, each level changing at the falling edge before its rising
// edge and back at the one after): OVR (band 9, trim 6: tt's preset, benches/loop_presets.txt),
// F_LO, WORD_HI (M = 12, F = 419430), CTRL (fractional, preset, trim override), CMD (restart).
// fb's rising edges start once the logic has released the divider (div_rstb, out[17]), 3.6 ns
// after the reference edge on which it rose (the first fb edge after the release in the
// earlier deck's first run, bench loop in CI on commit 1cb4942), each division lasting K/8 of a VCO period
// of 4 ns / 12.8, with K the pair that the logic gave for it, as the divider does. The PFD's
// up and dn (its lock-detector outputs) are pulsed for 50 ps after every reference and fb
// edge once the divider runs. In this start the fb domain's outputs depend only on the order
// of fb's edges and of the word's changes, so these times need not be the deck's to the
// picosecond.
//
//  D1. The deck's schedule: div_rstb rises on the reference's 11th edge (benches/lib/
//      loop_deck.sh, LOOP_REL_EDGE), and the outputs that reach the analog part's operating
//      point hold its levels from the start to the release: en high (out[15], ldo_en
//      inverted, 0), vc_hold and fst low, pfd_rstb (out[22]) equal to div_rstb at every sample
//      (low until the release, rising with it on edge 11); band and trim 0 before the third edge, OVR's reset
//      values (6, 4) after it and the preset (9, 6) from the fourth edge on; after the release
//      vc_hold and fst stay low, en high; the lock flag rises once 128 clean samples have
//      passed (the edge is printed: the bench's run can see it near its end).
//  D2. Three runs: the deck's start alone (its first five writes), the bench's (those and the
//      fractional-word step that benches/loop.sh writes: F_LO on reference edge 151 and WORD_HI
//      on edge 152 to F = 403046, taken by the crossing's source register at the tick on edge
//      154, once the sequencer is in RUN), and the start with a step of the word by software (F_LO, then WORD_HI, on the
//      first two reference edges after 200 ns) to F = 445644. For each, the pair (n, sel)
//      after each of the first 1000 fb edges must equal the committed sequence
//      tests/cases/logic/loop_deck_nsel.txt, which this program wrote (`test_loopdeck --write
//      FILE`): the fb domain and the deck's start are frozen, and any change to what the loop
//      deck's logic does fails here. The start's run is also checked against the independent
//      MASH reference (the pair after edge t >= 3 from y[t-4], as in test_core's P2), and its
//      part of the file is the same sequence as the earlier deck's, which set the word on
//      preset pins and released the divider from rst_n: the start through the registers and
//      the sequencer gives the fb domain the same pairs. The bench's run equals the start's
//      up to the fb edges after the tick on edge 154 (fb edge 142 here, at 608.6 ns, is the
//      last before it) and differs after them; after each step the mean of K over the last 500
//      edges is 8 N_F's new value.
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vpasco_logic.h"
#include "check.h"
#include "mash_reference.h"
#include "verilated.h"

using pasco_test::check;

namespace {

constexpr int kEdges = 1000;
constexpr int kRelEdge = 11;  // benches/lib/loop_deck.sh, LOOP_REL_EDGE

struct Pair {
    int n, sel;
};

struct Write {
    int edge;
    uint32_t addr, data;
};

struct Result {
    std::vector<Pair> pairs;
    int rel_edge = -1;        // the reference edge after which div_rstb was first high
    int level_faults = 0;     // samples off the operating point's levels (D1)
    int band_faults = 0;      // samples with band or trim off the schedule (D1)
    int lock_edge = -1;       // the reference edge after which lock was first high
};

// The bench's fractional-word step (benches/loop.sh: LOOP_STEP_TICK 42, STEP_F): software's
// F_LO and WORD_HI on the two reference edges before the edge before the tick.
constexpr int kStepTick = 154;
constexpr uint32_t kStepF = 403046;

Result replay(double wstep_t, uint32_t wstep_f, bool deck_step) {
    auto ctx = std::make_unique<VerilatedContext>();
    auto top = std::make_unique<Vpasco_logic>(ctx.get());
    const uint32_t m = 12, f0 = 419430, band = 9, trim = 6;  // tt's preset
    const double trstn = 0.5e-9, tref0 = 1e-9, tref = 4e-9, tfb_lat = 3.6e-9;
    const double tvco = tref / 12.8, pulse = 50e-12;
    std::vector<Write> writes = {{3, 4, band | trim << 4},
                                 {4, 2, f0 & 0xFFFF},
                                 {5, 1, (m << 3) | (f0 >> 16)},
                                 {6, 0, 1u | 1u << 2 | 1u << 4},
                                 {7, 5, 1}};
    if (deck_step) {
        writes.push_back({kStepTick - 3, 2, kStepF & 0xFFFF});
        writes.push_back({kStepTick - 2, 1, (m << 3) | (kStepF >> 16)});
    }
    if (wstep_t > 0) {
        const int e = int(std::ceil((wstep_t - tref0) / tref)) + 1;  // the first edge after wstep_t
        writes.push_back({e, 2, wstep_f & 0xFFFF});
        writes.push_back({e + 1, 1, (m << 3) | (wstep_f >> 16)});
    }
    int ref = 0, fb = 0, rst_n = 0, up = 0, dn = 0;
    uint32_t we = 0, addr = 0, wdata = 0;
    auto drive = [&]() {
        top->in = uint32_t(ref) | uint32_t(fb) << 1 | uint32_t(rst_n) << 2 | uint32_t(up) << 3 |
                  uint32_t(dn) << 4 | 1u << 5 | we << 6 | (addr & 0xF) << 7 | (wdata & 0xFFFF) << 11;
        top->eval();
    };
    drive();
    Result r;
    auto o = [&]() { return uint32_t(top->out); };
    // D1's levels: out[15] (ldo_en inverted) 0, vc_hold (16) and fst (21) 0, pfd_rstb (22) with
    // div_rstb (17)
    auto levels = [&]() {
        r.level_faults += ((o() >> 15) & 1) || ((o() >> 16) & 1) || ((o() >> 21) & 1) ||
                          (((o() >> 22) & 1) != ((o() >> 17) & 1));
    };
    levels();
    // events in time order: ref's falling edge (where the write port's levels change) and
    // rising edge, fb's edges, the pulses' ends, the reset's release
    int k = 1;                // the next reference rising edge's number
    bool fell = false;        // the falling edge before edge k has been applied
    double t_fb = -1, t_up_end = -1, t_dn_end = -1;
    bool rst_done = false;
    int sel_prev = 0;
    const double inf = 1e9;
    while (int(r.pairs.size()) < kEdges) {
        const double t_rise = tref0 + (k - 1) * tref, t_fall = fell ? inf : t_rise - tref / 2;
        const double t_rst = rst_done ? inf : trstn, t_f = t_fb > 0 ? t_fb : inf;
        const double t_ue = t_up_end > 0 ? t_up_end : inf, t_de = t_dn_end > 0 ? t_dn_end : inf;
        const double tn = std::fmin(std::fmin(std::fmin(t_rise, t_fall), std::fmin(t_rst, t_f)), std::fmin(t_ue, t_de));
        if (tn == t_rst) {
            rst_n = 1;
            rst_done = true;
            drive();
        } else if (tn == t_ue) {
            up = 0;
            t_up_end = -1;
            drive();
        } else if (tn == t_de) {
            dn = 0;
            t_dn_end = -1;
            drive();
        } else if (tn == t_fall) {
            // the write port takes edge k's write (or none) from this falling edge on
            ref = 0;
            we = 0;
            addr = 0;
            wdata = 0;
            for (const Write& w : writes)
                if (w.edge == k) {
                    we = 1;
                    addr = w.addr;
                    wdata = w.data;
                }
            fell = true;
            drive();
            levels();
        } else if (tn == t_rise) {
            ref = 1;
            const bool running = r.rel_edge > 0;
            if (running) up = 1;
            drive();
            levels();
            if (running) t_up_end = t_rise + pulse;
            if (r.rel_edge < 0 && ((o() >> 17) & 1)) {
                r.rel_edge = k;
                t_fb = t_rise + tfb_lat;
            }
            if (r.lock_edge < 0 && ((o() >> 18) & 1)) r.lock_edge = k;
            // band and trim: 0 before the third edge, OVR's reset values (6, 4) after it, the
            // preset after the fourth
            const uint32_t b = (o() >> 7) & 0xF, t = (o() >> 11) & 0xF;
            const uint32_t wb = k < 3 ? 0 : k == 3 ? 6 : band, wt = k < 3 ? 0 : k == 3 ? 4 : trim;
            r.band_faults += b != wb || t != wt;
            ++k;
            fell = false;
        } else {
            // an fb edge: the pair taken by the counter and the mux sets the next division
            const int n = int(o() & 0xF), sel = int((o() >> 4) & 0x7);
            const int kk = 8 * n + ((sel - sel_prev) % 8 + 8) % 8;
            sel_prev = sel;
            fb = 1;
            dn = 1;
            drive();
            fb = 0;
            drive();
            levels();
            t_dn_end = t_fb + pulse;
            t_fb += kk * tvco / 8.0;
            r.pairs.push_back({int(o() & 0xF), int((o() >> 4) & 0x7)});
        }
    }
    top->final();
    return r;
}

std::string render(const char* name, const std::vector<Pair>& p) {
    std::ostringstream s;
    s << "run " << name << "\n";
    for (size_t i = 0; i < p.size(); ++i) s << i + 1 << " " << p[i].n << " " << p[i].sel << "\n";
    return s.str();
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    const char* file = "tests/cases/logic/loop_deck_nsel.txt";
    bool write = false;
    for (int i = 1; i < argc; ++i) {
        if (std::strcmp(argv[i], "--write") == 0 && i + 1 < argc) {
            write = true;
            file = argv[++i];
        } else if (std::strcmp(argv[i], "--file") == 0 && i + 1 < argc) {
            file = argv[++i];
        }
    }
    const Result start = replay(-1, 0, false), bench = replay(-1, 0, true), step = replay(200e-9, 445644, false);
    const std::string got = render("start", start.pairs) + render("bench (step on tick 154 to 403046)", bench.pairs) +
                            render("wstep 200e-9 445644", step.pairs);

    if (write) {
        std::ofstream out(file);
        out << "# Generated by tests/logic/test_loopdeck.cpp (test_loopdeck --write), do not edit: the pair\n"
               "# (n, sel) after each of the first 1000 fb edges of the loop deck's logic inputs replayed\n"
               "# on pasco_logic, for the deck's start, the bench's run (with its step) and a step of the\n"
               "# word by software after 200 ns; one line an\n"
               "# edge: edge n sel.\n"
            << got;
        std::printf("test_loopdeck: wrote %s\n", file);
        return out ? 0 : 1;
    }

    // D1
    for (const Result* r : {&start, &bench, &step}) {
        const char* name = r == &start ? "start" : r == &bench ? "bench" : "step";
        const bool ok = r->rel_edge == kRelEdge && r->level_faults == 0 && r->band_faults == 0 && r->lock_edge > 0;
        check(ok, "loopdeck D1 (%s): div_rstb rose on edge %d (%d), %d samples off the levels, %d off band/trim, "
                  "lock on edge %d",
              name, r->rel_edge, kRelEdge, r->level_faults, r->band_faults, r->lock_edge);
        std::printf("loopdeck D1 (%s): div_rstb and pfd_rstb rise on reference edge %d (%d); en high, vc_hold and "
                    "fst low throughout, pfd_rstb with div_rstb (%d samples off); band and trim on schedule (%d off); lock on edge %d [%s]\n",
                    name, r->rel_edge, kRelEdge, r->level_faults, r->band_faults, r->lock_edge, ok ? "ok" : "FAIL");
    }
    // D2: against the independent reference, the start's run
    {
        std::vector<int> y = pasco_ref::mash_reference(419430 & 0xFFFF, kEdges);
        int sel = 0, mism = 0;
        for (int t = 1; t <= kEdges; ++t) {
            int n = 12;
            if (t >= 3) {
                int kk = 8 * 12 + 6 + (t == 3 ? 0 : y[t - 4]);
                n = kk / 8;
                sel = (sel + kk) % 8;
            }
            mism += start.pairs[t - 1].n != n || start.pairs[t - 1].sel != sel;
        }
        check(mism == 0, "loopdeck: %d of %d pairs of the start's run differ from the reference", mism, kEdges);
        std::printf("loopdeck D2: start's run against the MASH reference: %d mismatches in %d edges\n", mism, kEdges);
    }
    // the bench's run: the start's pairs up to the first fb edge after the tick that takes its
    // step's word, other pairs after it (fb edge t falls at 41 + 3.6 + 4 (t - 1) ns here, so
    // edge 142 at 608.6 ns is the last before the tick on edge 154 at 613 ns)
    {
        int first = -1;
        for (int t = 1; t <= kEdges; ++t)
            if (bench.pairs[t - 1].n != start.pairs[t - 1].n || bench.pairs[t - 1].sel != start.pairs[t - 1].sel) {
                first = t;
                break;
            }
        check(first > 142, "loopdeck: the bench's run leaves the start's at fb edge %d, before the tick (edge 143 or later wanted)", first);
        std::printf("loopdeck D2: the bench's run equals the start's to fb edge %d and leaves it there (the step's word "
                    "taken after the tick on reference edge %d)\n", first - 1, kStepTick);
    }
    // each step reaches the divider: the mean of K over the last 500 edges is 8*N_F's new value
    for (const Result* r : {&bench, &step}) {
        const uint32_t fw = r == &bench ? kStepF : 445644;
        long long sk = 0;
        for (int t = kEdges - 500; t < kEdges; ++t) {
            int kk = 8 * r->pairs[t].n + ((r->pairs[t].sel - r->pairs[t - 1].sel) % 8 + 8) % 8;
            sk += kk;
        }
        const double want = 8.0 * (12 + fw / 524288.0);
        check(std::fabs(sk / 500.0 - want) < 4.0 / 500.0, "loopdeck: after the step (%s) mean K = %.4f, expected %.4f",
              r == &bench ? "bench" : "step", sk / 500.0, want);
        std::printf("loopdeck D2: after the word's step (%s), mean K over the last 500 edges %.4f (8 N_F = %.4f)\n",
                    r == &bench ? "bench" : "step", sk / 500.0, want);
    }
    // against the frozen sequence
    std::ifstream in(file);
    check(bool(in), "loopdeck: cannot read %s", file);
    std::string want, line;
    while (std::getline(in, line))
        if (!line.empty() && line[0] != '#') want += line + "\n";
    check(!want.empty(), "loopdeck: %s holds no sequence", file);
    if (!want.empty()) {
        int diff = 0;
        std::istringstream a(got), b(want);
        std::string la, lb;
        int ln = 0;
        while (true) {
            bool ga = bool(std::getline(a, la)), gb = bool(std::getline(b, lb));
            if (!ga && !gb) break;
            ++ln;
            if (!ga || !gb || la != lb) {
                if (diff < 5) std::printf("loopdeck: line %d: got '%s', frozen '%s'\n", ln, la.c_str(), lb.c_str());
                ++diff;
            }
        }
        check(diff == 0, "loopdeck: %d lines differ from the frozen sequence %s", diff, file);
        std::printf("loopdeck D2: %zu + %zu + %zu edges against the frozen sequence: %d lines differ\n",
                    start.pairs.size(), bench.pairs.size(), step.pairs.size(), diff);
    }
    return pasco_test::finish("test_loopdeck");
}
