// LoopFilter against its closed form: the step response of vctrl to a constant current I from
// rest (v1 = v2 = 0) is
//     v2(t) = I t / (C1 + C2) + I R1 C1^2 / (C1 + C2)^2 (1 - exp(-t / tau)),
//     tau = R1 C1 C2 / (C1 + C2)
// checked at several times, once in one interval and once in many unequal ones (the exact
// solution must not depend on how the interval is cut), and the charge conservation and the
// middle node's course. A swapped C1 and C2 or a factor of 2 in tau fails the checks.
#include "loop_filter.h"
#include "model_test.h"

int main(int argc, char** argv) {
    return mt::run_test("test_model_filter", argc, argv, [](const mt::Args&) {
        const double r1 = 10e3, c1 = 100e-12, c2 = 2e-12, i = 12.5e-6;
        const double cs = c1 + c2, tau = r1 * c1 * c2 / cs;
        auto v2 = [&](double t) { return i * t / cs + i * r1 * c1 * c1 / (cs * cs) * (1 - std::exp(-t / tau)); };
        auto v1 = [&](double t) { return (i * t - c2 * v2(t)) / c1; };
        CHECK_NEAR(pasco::LoopFilter(r1, c1, c2).tau(), 19.6078431e-12 * 1000, 1e-15);
        for (double t : {10e-12, 100e-12, 1e-9, 19.6e-9, 50e-9, 400e-9}) {
            pasco::LoopFilter f(r1, c1, c2);
            f.advance(t, i);
            CHECK_NEAR(f.vctrl(), v2(t), 1e-12 + 1e-9 * std::fabs(v2(t)));
            CHECK_NEAR(f.vmid(), v1(t), 1e-12 + 1e-9 * std::fabs(v1(t)));
            CHECK_NEAR(c1 * f.vmid() + c2 * f.vctrl(), i * t, 1e-24 + 1e-12 * i * t);
            // vctrl_at must agree with advance, and not move the state.
            pasco::LoopFilter g(r1, c1, c2);
            CHECK_NEAR(g.vctrl_at(t, i), v2(t), 1e-12 + 1e-9 * std::fabs(v2(t)));
            CHECK_NEAR(g.vctrl(), 0.0, 0.0);
        }
        // The same 50 ns in 997 unequal intervals.
        pasco::LoopFilter f(r1, c1, c2);
        double t = 0;
        for (int k = 0; k < 997; ++k) {
            const double dt = 50e-9 / 997 * (0.5 + (k % 7) / 6.0) / (0.5 + 3.0 / 6.0 * 1.0);
            f.advance(dt, i);
            t += dt;
        }
        CHECK_NEAR(f.vctrl(), v2(t), 1e-9 * v2(t));
        // Early on vctrl is I t / C2 (the pulse charges C2 alone), late the slope is I / (C1 + C2).
        pasco::LoopFilter e(r1, c1, c2);
        e.advance(1e-12, i);
        CHECK_NEAR(e.vctrl(), i * 1e-12 / c2, 0.03 * i * 1e-12 / c2);
        pasco::LoopFilter l(r1, c1, c2);
        l.advance(1e-6, i);
        const double a = l.vctrl();
        l.advance(1e-9, i);
        CHECK_NEAR((l.vctrl() - a) / 1e-9, i / cs, 1e-6 * i / cs);
        // Relaxation with no current: the charge on C2 spreads to C1, both end at Q / (C1 + C2).
        pasco::LoopFilter z(r1, c1, c2);
        z.set(0.4, 0.3);
        z.advance(1e-6, 0.0);
        CHECK_NEAR(z.vctrl(), (0.4 * c2 + 0.3 * c1) / cs, 1e-12);
        CHECK_NEAR(z.vmid(), (0.4 * c2 + 0.3 * c1) / cs, 1e-12);
        // Halfway (one tau) the difference has fallen by e.
        pasco::LoopFilter h(r1, c1, c2);
        h.set(0.4, 0.3);
        h.advance(tau, 0.0);
        CHECK_NEAR(h.vctrl() - h.vmid(), 0.1 / std::exp(1.0), 1e-12);
    });
}
