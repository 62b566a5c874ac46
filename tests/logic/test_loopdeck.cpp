// Replay of the transistor loop deck's logic inputs (benches/lib/loop_deck.sh with
// benches/loop.sh's settings) on pasco_logic (Verilated, top pasco_logic): the preset start
// (in[5] high), M = 12 and F = 419430 on the preset pins, rst_n released at TRST = 30 ns,
// the reference's rising edges every 4 ns from TREF0 = TFB - 1 ns, and fb's rising edges
// from TFB = 33.6 ns (the first fb edge after the release in the bench's first run, 3.6 ns,
// bench loop in CI on commit 1cb4942), each division lasting K/8 of a VCO period of
// 4 ns / 12.8, with K the pair that the logic gave for it, as the divider does. The PFD's
// up and dn are pulsed for 50 ps after every reference and fb edge. In the preset start the
// fb domain's outputs depend only on the order of fb's edges and of the pins' changes, so
// these times need not be the deck's to the picosecond. A short run of the deck (the first
// 15 fb edges, docs/notes/logic-reset-release.md) gave the same sequence of K = 8n + dsel.
//
// Two runs: the bench's (no step of F), and one with a step of F to 445644 at 200 ns (the
// deck's FSTEP_T and FSTEP_F). For each, the pair (n, sel) after each of the first 1000 fb
// edges must equal the committed sequence tests/cases/logic/loop_deck_nsel.txt, which this
// program wrote from the RTL of the loop-ready commit (`test_loopdeck --write FILE`): the
// fb domain and the preset start are frozen, and any change to what the loop deck's logic
// does fails here. The bench's run is also checked against the independent MASH reference
// (the pair after edge t >= 3 from y[t-4], as in test_logic's L2).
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

struct Pair {
    int n, sel;
};

std::vector<Pair> replay(double fstep_t, uint32_t fstep_f) {
    auto ctx = std::make_unique<VerilatedContext>();
    auto top = std::make_unique<Vpasco_logic>(ctx.get());
    const uint32_t m = 12, f0 = 419430;
    const double trst = 30e-9, tfb0 = 33.6e-9, tref0 = tfb0 - 1e-9, tref = 4e-9;
    const double tvco = tref / 12.8, pulse = 50e-12;
    int ref = 0, fb = 0, rst_n = 0, up = 0, dn = 0;
    uint32_t f = f0;
    auto drive = [&]() {
        top->in = uint32_t(ref) | uint32_t(fb) << 1 | uint32_t(rst_n) << 2 | uint32_t(up) << 3 |
                  uint32_t(dn) << 4 | 1u << 5 | (f & 0x7FFFF) << 6 | (m & 0xF) << 25;
        top->eval();
    };
    drive();
    // events in time order: the next ref edge, fb edge, pulse ends, reset release, F step
    double t_ref = tref0, t_fb = tfb0, t_up_end = -1, t_dn_end = -1;
    bool rst_done = false, step_done = fstep_t < 0;
    std::vector<Pair> out;
    int sel_prev = 0;
    while (int(out.size()) < kEdges) {
        double tn = t_ref < t_fb ? t_ref : t_fb;
        if (!rst_done && trst <= tn) {
            rst_n = 1;
            rst_done = true;
            drive();
            continue;
        }
        if (!step_done && fstep_t <= tn) {
            f = fstep_f;
            step_done = true;
            drive();
            continue;
        }
        if (t_up_end > 0 && t_up_end <= tn) {
            up = 0;
            t_up_end = -1;
            drive();
            continue;
        }
        if (t_dn_end > 0 && t_dn_end <= tn) {
            dn = 0;
            t_dn_end = -1;
            drive();
            continue;
        }
        if (t_ref <= t_fb) {
            ref = 1;
            up = 1;
            drive();
            ref = 0;  // the falling edge half a period later changes nothing in the fb path
            drive();
            t_up_end = t_ref + pulse;
            t_ref += tref;
        } else {
            // the pair taken by the counter and the mux at this edge sets the next division
            const int n = top->out & 0xF, sel = (top->out >> 4) & 0x7;
            const int k = 8 * n + ((sel - sel_prev) % 8 + 8) % 8;
            sel_prev = sel;
            fb = 1;
            dn = 1;
            drive();
            fb = 0;
            drive();
            t_dn_end = t_fb + pulse;
            t_fb += k * tvco / 8.0;
            out.push_back({int(top->out & 0xF), int((top->out >> 4) & 0x7)});
        }
    }
    top->final();
    return out;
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
    std::vector<Pair> bench = replay(-1, 0), step = replay(200e-9, 445644);
    const std::string got = render("bench", bench) + render("fstep 200e-9 445644", step);

    if (write) {
        std::ofstream o(file);
        o << "# Generated by tests/logic/test_loopdeck.cpp (test_loopdeck --write), do not edit: the pair\n"
             "# (n, sel) after each of the first 1000 fb edges of the loop deck's logic inputs replayed\n"
             "# on pasco_logic, for the bench's run and for a step of F; one line an edge: edge n sel.\n"
          << got;
        std::printf("test_loopdeck: wrote %s\n", file);
        return o ? 0 : 1;
    }

    // against the independent reference: the bench's run
    {
        std::vector<int> y = pasco_ref::mash_reference(419430 & 0xFFFF, kEdges);
        int sel = 0, mism = 0;
        for (int t = 1; t <= kEdges; ++t) {
            int n = 12;
            if (t >= 3) {
                int k = 8 * 12 + 6 + (t == 3 ? 0 : y[t - 4]);
                n = k / 8;
                sel = (sel + k) % 8;
            }
            mism += bench[t - 1].n != n || bench[t - 1].sel != sel;
        }
        check(mism == 0, "loopdeck: %d of %d pairs of the bench's run differ from the reference", mism, kEdges);
        std::printf("loopdeck: bench's run against the MASH reference: %d mismatches in %d edges\n", mism, kEdges);
    }
    // the step reaches the divider: the mean of K over the last 500 edges is 8*N_F's new value
    {
        long long sk = 0;
        for (int t = kEdges - 500; t < kEdges; ++t) {
            int k = 8 * step[t].n + ((step[t].sel - step[t - 1].sel) % 8 + 8) % 8;
            sk += k;
        }
        const double want = 8.0 * (12 + 445644.0 / 524288.0);
        check(std::fabs(sk / 500.0 - want) < 4.0 / 500.0, "loopdeck: after the step mean K = %.4f, expected %.4f",
              sk / 500.0, want);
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
        std::printf("loopdeck: %zu + %zu edges against the frozen sequence: %d lines differ\n", bench.size(),
                    step.size(), diff);
    }
    return pasco_test::finish("test_loopdeck");
}
