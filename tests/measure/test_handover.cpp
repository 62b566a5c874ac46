// Known answers for the phase mux's hand-over timing (pasco::handover_timing and
// `pasco_measure handover`), on synthetic waveforms with linear 10 ps edges at 0.7 V, read at
// 0.35 V: a ring of period T = 280 ps whose phase p_k rises at 0.3 ns + k * 35 ps (+ m T) and
// falls T/2 later, r_k = NOT p_k, ck rising 80 ps after the rise of the phase the pointer is
// at, the pointer's g bit changing 40 ps after the ck edge of a step.
// - The sampling edges: after a step from a at ck's edge at t_ck, the clearing flop a is
//   sampled by r_(a+2) rising (p_(a+2) falling) at t_ck + 130 ps, the setting flop a+1 by
//   r_(a+3) at t_ck + 165 ps; for the step 3 -> 4 at ck's third edge, t_ck = 0.3 ns +
//   27 * 35 ps + 80 ps = 1.325 ns, the edges 1.455 and 1.490 ns. Each e_x changes at its
//   sampling edge minus the margin chosen, so a margin found is the margin put in. With S = 1
//   each margin is 35 ps less, with S = 3 35 ps more; the falling edge of r_(a+2) (p_(a+2)
//   rising) comes 140 ps after its rising one.
// - Two steps with margins (clearing, setting) of (30, 40) and (12, 45) ps, in both orders:
//   the least is 12 ps, the clearing flop of the second or first step. (20, 50) and (45, 15):
//   clearing 20, setting 15, in both orders. A node 20 ps after its edge: -20 ps.
// - Enables: the old one falls 15 ps after its sampling edge, the new one rises 15 ps after
//   its own, so no branch drives for 35 ps; with the old one falling 40 and 25 ps after the new
//   one rises, in both orders, the overlap is 40 ps, 65 ps in all.
// - Steps on ck's edges 2, 3, 4, 7 and 9 (through 7 -> 0): five steps, two of them bursts (a
//   step two ck edges after the one before is none).
// - Faults: two g bits changing after one ck edge (at once, and 10 ps apart, each change one
//   bit from an adjacent code), a change to a position that is not the next, a step back, no
//   step in the window, no ck edge, a node that never changes, data that end before the
//   sampling edge; through the tool, a missing column, a garbled file and usage errors.
#include "pasco_measure.h"
#include "testlib.h"

#include <algorithm>
#include <cmath>

namespace {

const double ps = 1e-12, T = 280e-12, E = T / 8, D = 80e-12, TR = 10e-12, VDD = 0.7, LEVEL = 0.35;
const double T0 = 0.3e-9;  // p0's first rising edge
const double inf = pasco::kNoLimit;

int gray(int i) { return i ^ (i >> 1); }

struct Step {
    int n;                  // the ck edge (from 0) at which the pointer moves
    double clear_ps = 30;   // the clearing flop's margin
    double set_ps = 40;     // the setting flop's
    double overlap_ps = 0;  // > 0: the old enable falls this long after the new one rises
    int to = -1;            // the new position (default the old + 1)
    double skew_ps = 0;     // between the g bits' changes when more than one changes
};

struct Scene {
    std::vector<std::string> names;
    std::vector<tl::Clock> waves;
    double t_end = 0;
    std::vector<double> t_g, t_ck, ts_clear, ts_set;  // each step's g change, ck edge, sampling edges
};

tl::Clock wave(bool high0, std::vector<double> toggles) {
    std::sort(toggles.begin(), toggles.end());
    tl::Clock c;
    c.vhigh = VDD;
    c.tr = TR;
    c.shape = tl::Shape::Linear;
    if (toggles.empty() && high0) c.vlow = VDD;
    for (std::size_t k = 0; k < toggles.size(); ++k) ((k % 2 == 0) != high0 ? c.rise : c.fall).push_back(toggles[k]);
    return c;
}

// The rising edge of r_k (p_k falling) first after X, from the ring's timing.
double r_rise_after(int k, double x) {
    double r = T0 + k * E + T / 2;
    while (r <= x) r += T;
    return r;
}

Scene make(int pos0, const std::vector<Step>& steps, int edges) {
    Scene s;
    std::vector<double> ck, g[3], en[8], ex[8];
    long e = 8 + pos0;  // ck's edge 0 follows its phase's rise at eighth e
    int pos = pos0;
    std::size_t si = 0;
    for (int n = 0; n < edges; ++n) {
        const double tc = T0 + static_cast<double>(e) * E + D;
        ck.push_back(tc);
        if (si >= steps.size() || steps[si].n != n) {
            e += 8;
            continue;
        }
        const Step& st = steps[si++];
        const int to = st.to >= 0 ? st.to : (pos + 1) % 8;
        const int diff = gray(pos) ^ gray(to);
        int m = 0;
        for (int k = 0; k < 3; ++k)
            if (diff >> k & 1) g[k].push_back(tc + 40 * ps + (m++) * st.skew_ps * ps);
        const double sc = r_rise_after((pos + 2) % 8, tc), ss = r_rise_after((to + 2) % 8, tc);
        ex[pos].push_back(sc - st.clear_ps * ps);
        ex[to].push_back(ss - st.set_ps * ps);
        en[to].push_back(ss + 15 * ps);
        en[pos].push_back(st.overlap_ps > 0 ? ss + 15 * ps + st.overlap_ps * ps : sc + 15 * ps);
        s.t_g.push_back(tc + 40 * ps);
        s.t_ck.push_back(tc);
        s.ts_clear.push_back(sc);
        s.ts_set.push_back(ss);
        e += 8 + (to - pos + 8) % 8;
        pos = to;
    }
    s.t_end = ck.back() + T;
    tl::Clock c = wave(false, {});
    for (double r : ck) {
        c.rise.push_back(r);
        c.fall.push_back(r + T / 2);
    }
    s.names.push_back("v(ck)");
    s.waves.push_back(c);
    std::vector<double> p[8];
    for (int k = 0; k < 8; ++k)
        for (double r = T0 + k * E; r + T / 2 < s.t_end; r += T) {
            p[k].push_back(r);
            p[k].push_back(r + T / 2);
        }
    for (int i = 0; i < 8; ++i) s.names.push_back("v(xpmux.en" + std::to_string(i) + ")"), s.waves.push_back(wave(i == pos0, en[i]));
    for (int i = 0; i < 8; ++i) s.names.push_back("v(xpmux.e" + std::to_string(i) + "_x)"), s.waves.push_back(wave(i != pos0, ex[i]));
    for (int i = 0; i < 8; ++i) s.names.push_back("v(xpmux.r" + std::to_string(i) + ")"), s.waves.push_back(wave(true, p[i]));
    for (int k = 0; k < 3; ++k) s.names.push_back("v(xpmux.g" + std::to_string(k) + ")"), s.waves.push_back(wave(gray(pos0) >> k & 1, g[k]));
    // The phases themselves, which the tool must not take for r.
    for (int i = 0; i < 8; ++i) s.names.push_back("v(xpmux.p" + std::to_string(i) + ")"), s.waves.push_back(wave(false, p[i]));
    return s;
}

// Columns: 0 ck, 1..8 en, 9..16 e_x, 17..24 r, 25..27 g, 28..35 p.
struct Sampled {
    std::vector<double> t;
    std::vector<std::vector<double>> v;
};

Sampled sample(const Scene& s, double t_stop = inf) {
    Sampled d;
    std::vector<tl::ClockCursor> cur;
    cur.reserve(s.waves.size());
    for (const tl::Clock& c : s.waves) cur.emplace_back(c);
    d.v.resize(s.waves.size());
    for (long n = 0;; ++n) {
        const double t = static_cast<double>(n) * 0.7 * ps;
        if (t > std::min(s.t_end, t_stop)) break;
        d.t.push_back(t);
        for (std::size_t j = 0; j < cur.size(); ++j) d.v[j].push_back(cur[j].at(t));
    }
    return d;
}

pasco::PmuxWaves waves(const Sampled& d) {
    pasco::PmuxWaves w;
    w.ck = &d.v[0];
    for (int i = 0; i < 8; ++i) {
        w.en[i] = &d.v[1 + i];
        w.ex[i] = &d.v[9 + i];
        w.r[i] = &d.v[17 + i];
    }
    for (int k = 0; k < 3; ++k) w.g[k] = &d.v[25 + k];
    return w;
}

pasco::Handover lib(const Sampled& d, int shift = 2, double from = -inf, double to = inf) {
    return pasco::handover_timing(d.t, waves(d), LEVEL, shift, 0.035, from, to);
}
pasco::Handover lib(const Scene& s, int shift = 2, double from = -inf, double to = inf) {
    return lib(sample(s), shift, from, to);
}

// The fault's message, or "" if there was none.
std::string fault(const Sampled& d, double from = -inf, double to = inf) {
    try {
        lib(d, 2, from, to);
    } catch (const pasco::MeasureError& e) {
        return e.what();
    }
    return "";
}

std::string ns(double t) {
    char b[64];
    std::snprintf(b, sizeof b, "%.6g ns", t * 1e9);
    return b;
}

}  // namespace

int main(int argc, char** argv) {
    tl::Args a = tl::args(argc, argv);
    return tl::run_test("measure_handover", [&] {
        const double tol = 0.01 * ps;
        // The generator against the timing worked out in the header.
        const Scene s12 = make(3, {{2, 30, 40}, {5, 12, 45}}, 8);
        CHECK_NEAR(s12.t_ck[0], 1.325e-9, 1e-15);
        CHECK_NEAR(s12.ts_clear[0], 1.455e-9, 1e-15);
        CHECK_NEAR(s12.ts_set[0], 1.490e-9, 1e-15);
        {
            pasco::Handover h = lib(s12);
            CHECK(h.steps.size() == 2);
            if (h.steps.size() == 2) {
                CHECK_NEAR(h.steps[0].t_ck, 1.325e-9, tol);
                CHECK_NEAR(h.steps[0].t_sample[0], 1.455e-9, tol);
                CHECK_NEAR(h.steps[0].t_sample[1], 1.490e-9, tol);
                CHECK_NEAR(h.steps[0].t_node[0], 1.425e-9, tol);
                CHECK(h.steps[0].old_pos == 3 && h.steps[0].new_pos == 4 && h.steps[0].bit == 2);
                CHECK(h.steps[1].old_pos == 4 && h.steps[1].new_pos == 5 && h.steps[1].bit == 0);
            }
        }

        // The least margin over the steps, both orders.
        for (int order = 0; order < 2; ++order) {
            const Scene s = order == 0 ? s12 : make(3, {{2, 12, 45}, {5, 30, 40}}, 8);
            const std::size_t w = order == 0 ? 1 : 0;  // the step with 12 ps
            pasco::Handover h = lib(s);
            CHECK_NEAR(h.margin / ps, 12, 0.01);
            CHECK_NEAR(h.margin_clear / ps, 12, 0.01);
            CHECK_NEAR(h.margin_set / ps, 40, 0.01);
            CHECK(h.worst == w && h.worst_clearing);
            CHECK_NEAR(h.steps[h.worst].t, s.t_g[w], tol);
            CHECK(h.worst_flop() == (order == 0 ? 4 : 3));
            CHECK(h.bursts == 0);
            // S = 1 and S = 3 move every sampling edge by an eighth (35 ps) earlier or later.
            CHECK_NEAR(lib(s, 1).margin / ps, 12 - 35, 0.01);
            CHECK_NEAR(lib(s, 1).margin_set / ps, 40 - 35, 0.01);
            CHECK_NEAR(lib(s, 3).margin / ps, 12 + 35, 0.01);
        }
        // Clearing and setting minima apart, both orders.
        for (int order = 0; order < 2; ++order) {
            const Scene s = order == 0 ? make(3, {{2, 20, 50}, {5, 45, 15}}, 8) : make(3, {{2, 45, 15}, {5, 20, 50}}, 8);
            pasco::Handover h = lib(s);
            CHECK_NEAR(h.margin_clear / ps, 20, 0.01);
            CHECK_NEAR(h.margin_set / ps, 15, 0.01);
            CHECK_NEAR(h.margin / ps, 15, 0.01);
            CHECK(!h.worst_clearing && h.worst == (order == 0 ? 1u : 0u));
            CHECK(h.worst_flop() == (order == 0 ? 5 : 4));
        }
        // A node that settles after its sampling edge: negative, of its size.
        {
            pasco::Handover h = lib(make(3, {{2, -20, 40}}, 6));
            CHECK_NEAR(h.margin / ps, -20, 0.01);
            CHECK_NEAR(h.margin_clear / ps, -20, 0.01);
            CHECK(h.worst_clearing);
            h = lib(make(3, {{2, 30, -8}}, 6));
            CHECK_NEAR(h.margin_set / ps, -8, 0.01);
            CHECK(!h.worst_clearing);
        }
        // Enables: the 35 ps gap without overlap; overlaps of 40 and 25 ps in both orders.
        {
            pasco::Handover h = lib(s12);
            CHECK(h.overlap_max == 0 && h.overlap_total == 0);
            CHECK_NEAR(h.none_max / ps, 35, 0.01);
            for (int order = 0; order < 2; ++order) {
                Step x{2}, y{5};
                x.overlap_ps = order == 0 ? 40 : 25;
                y.overlap_ps = order == 0 ? 25 : 40;
                h = lib(make(3, {x, y}, 8));
                CHECK_NEAR(h.overlap_max / ps, 40, 0.01);
                CHECK_NEAR(h.overlap_total / ps, 65, 0.01);
                CHECK(h.none_max == 0);
            }
        }
        // Bursts, through 7 -> 0; and the window.
        {
            pasco::Handover h = lib(make(6, {{2}, {3}, {4}, {7}, {9}}, 11));
            CHECK(h.steps.size() == 5 && h.bursts == 2);
            CHECK(h.steps.size() == 5 && h.steps[1].old_pos == 7 && h.steps[1].new_pos == 0);
            CHECK(h.steps.size() == 5 && h.steps[2].burst && !h.steps[3].burst && !h.steps[4].burst);
            CHECK_NEAR(h.margin / ps, 30, 0.01);
            h = lib(s12, 2, -inf, s12.t_g[1] - 0.1e-9);
            CHECK(h.steps.size() == 1);
            CHECK_NEAR(h.margin / ps, 30, 0.01);
            h = lib(s12, 2, s12.t_g[0] + 0.1e-9, inf);
            CHECK(h.steps.size() == 1);
            CHECK_NEAR(h.margin / ps, 12, 0.01);
        }

        // Faults.
        Step bad{2};
        bad.to = 2;  // from 3, 010 -> 011: a step back to 2
        const Scene back = make(3, {bad}, 6);
        {
            for (double skew : {10.0, 0.0}) {  // 000 -> 011: each bit's change alone is a step forward
                Step st{2};
                st.to = 2;
                st.skew_ps = skew;
                const Scene s = make(0, {st}, 6);
                const std::string m = fault(sample(s));
                CHECK_MSG(tl::contains(m, "one bit a step") && tl::contains(m, ns(s.t_ck[0])), m);
            }
            Step skip{2};
            skip.to = 3;  // 000 -> 010: one bit, but not the next position
            std::string m = fault(sample(make(0, {skip}, 6)));
            CHECK_MSG(tl::contains(m, "from position 0 (000) to 3 (010), not to 1"), m);
            m = fault(sample(back));
            CHECK_MSG(tl::contains(m, "from position 3 (010) to 2 (011), not to 4") && tl::contains(m, ns(back.t_g[0])), m);

            Sampled d = sample(s12);
            m = fault(d, s12.t_g[1] + 0.1e-9, inf);
            CHECK_MSG(tl::contains(m, "no pointer step"), m);
            Sampled flat = d;
            std::fill(flat.v[9 + 3].begin(), flat.v[9 + 3].end(), 0.0);  // e3_x never rises
            m = fault(flat);
            CHECK_MSG(tl::contains(m, "e3_x does not rise"), m);
            flat = d;
            std::fill(flat.v[0].begin(), flat.v[0].end(), 0.0);
            m = fault(flat);
            CHECK_MSG(tl::contains(m, "no rising edge of ck"), m);
            m = fault(sample(s12, s12.t_ck[0] + 100 * ps));  // ends before r5 rises at t_ck + 130 ps
            CHECK_MSG(tl::contains(m, "no rising edge of r5"), m);
            pasco::PmuxWaves w = waves(d);
            w.r[6] = nullptr;
            bool threw = false;
            try {
                pasco::handover_timing(d.t, w, LEVEL);
            } catch (const pasco::MeasureError& e) {
                threw = tl::contains(e.what(), "r6");
            }
            CHECK(threw);
        }

        // The tool.
        const std::string f12 = a.scratch + "/handover_12.txt", fov = a.scratch + "/handover_overlap.txt",
                          fback = a.scratch + "/handover_back.txt";
        const Scene s21 = make(3, {{2, 12, 45}, {5, 30, 40}}, 8);
        tl::write_wrdata(f12, s21.names, s21.waves, s21.t_end, 0.3e-12, 1.2e-12);
        {
            Step x{2}, y{5};
            x.overlap_ps = 25;
            y.overlap_ps = 40;
            const Scene so = make(3, {x, y}, 8);
            tl::write_wrdata(fov, so.names, so.waves, so.t_end, 0.3e-12, 1.2e-12);
            tl::write_wrdata(fback, back.names, back.waves, back.t_end, 0.3e-12, 1.2e-12);
        }
        tl::Run r = tl::run({a.tool, "handover", f12, "--level", "0.35"}, a.scratch);
        CHECK_MSG(r.code == 0, r.err);
        if (r.code == 0) {
            CHECK(tl::value(r.out, "handover_steps") == 2);
            CHECK(tl::value(r.out, "handover_bursts") == 0);
            CHECK_NEAR(tl::value(r.out, "handover_margin_ps"), 12, 0.01);
            CHECK_NEAR(tl::value(r.out, "handover_margin_clear_ps"), 12, 0.01);
            CHECK_NEAR(tl::value(r.out, "handover_margin_set_ps"), 40, 0.01);
            CHECK_NEAR(tl::value(r.out, "handover_worst_t_ns"), s21.t_g[0] * 1e9, 1e-5);
            CHECK(tl::value(r.out, "handover_worst_old") == 3 && tl::value(r.out, "handover_worst_new") == 4);
            CHECK(tl::value(r.out, "handover_worst_flop") == 3);
            CHECK(tl::value(r.out, "handover_overlap_ps") == 0 && tl::value(r.out, "handover_overlap_total_ps") == 0);
            CHECK_NEAR(tl::value(r.out, "handover_none_ps"), 35, 0.01);
        }
        r = tl::run({a.tool, "handover", f12, "--level", "0.35", "--shift", "3"}, a.scratch);
        CHECK_MSG(r.code == 0 && std::fabs(tl::value(r.out, "handover_margin_ps") - 47) < 0.01, r.out + r.err);
        r = tl::run({a.tool, "handover", f12, "--level", "0.35", "--from", tl::num(s21.t_g[0] + 0.1e-9)}, a.scratch);
        CHECK_MSG(r.code == 0 && tl::value(r.out, "handover_steps") == 1 &&
                      std::fabs(tl::value(r.out, "handover_margin_ps") - 30) < 0.01,
                  r.out + r.err);
        r = tl::run({a.tool, "handover", fov, "--level", "0.35"}, a.scratch);
        CHECK_MSG(r.code == 0, r.err);
        if (r.code == 0) {
            CHECK_NEAR(tl::value(r.out, "handover_overlap_ps"), 40, 0.01);
            CHECK_NEAR(tl::value(r.out, "handover_overlap_total_ps"), 65, 0.01);
            CHECK(tl::value(r.out, "handover_none_ps") == 0);
        }
        // Faults: exit 1, nothing on stdout, the file named.
        const std::string garbled = a.cases + "/handover_garbled.txt";
        CHECK_MSG(tl::readable(garbled), garbled);
        struct Bad {
            std::vector<std::string> args;
            std::string file, words;
        };
        const Bad bads[] = {
            {{"--level", "0.35"}, fback, "not to 4"},
            {{"--level", "0.35", "--prefix", "xmux."}, f12, "no column 'v(xmux.en0)'"},
            {{"--level", "0.35", "--from", tl::num(s21.t_g[1] + 0.1e-9)}, f12, "no pointer step"},
            {{"--level", "0.35"}, garbled, "is not a number"},
        };
        for (const Bad& b : bads) {
            std::vector<std::string> cmd = {a.tool, "handover", b.file};
            cmd.insert(cmd.end(), b.args.begin(), b.args.end());
            r = tl::run(cmd, a.scratch);
            CHECK_MSG(r.code == 1 && r.out.empty() && tl::contains(r.err, b.file) && tl::contains(r.err, b.words),
                      b.words + ": exit " + std::to_string(r.code) + ": " + r.err);
        }
        for (const std::vector<std::string>& u : std::vector<std::vector<std::string>>{
                 {"--shift", "2"}, {"--level", "0.35", "--shift", "8"}, {"--level", "0.35", "--shift", "1.5"},
                 {"--level", "0.35", "--edge", "fall"}}) {
            std::vector<std::string> cmd = {a.tool, "handover", f12};
            cmd.insert(cmd.end(), u.begin(), u.end());
            r = tl::run(cmd, a.scratch);
            CHECK_MSG(r.code == 2 && r.out.empty(), u.back() + ": exit " + std::to_string(r.code));
        }
        r = tl::run({a.tool, "--help"}, a.scratch);
        CHECK(r.code == 0 && tl::contains(r.out, "handover FILE --level V") && tl::contains(r.out, "handover_margin_ps"));
    });
}
