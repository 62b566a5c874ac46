// LoopFilter against its closed form: the step response of vctrl to a constant current I from
// rest (v1 = v2 = 0) is
//     v2(t) = I t / (C1 + C2) + I R1 C1^2 / (C1 + C2)^2 (1 - exp(-t / tau)),
//     tau = R1 C1 C2 / (C1 + C2)
// checked at several times, once in one interval and once in many unequal ones (the exact
// solution must not depend on how the interval is cut), and the charge conservation and the
// middle node's course. A swapped C1 and C2 or a factor of 2 in tau fails the checks.
// The hold (Vh = 0.325 V behind Rh = 13.8 kohm, pump current I): from v1 = v2 = 0 the state
// against a fourth-order Runge-Kutta integration of the same equations (1 ps steps) within
// 1 uV at 5 ns, 50 ns and 2 us, in one interval and in 997 unequal ones; the eigenvalues' sum
// and product (the trace and determinant, -(1/Rh + 1/R1)/C2 - 1/(R1 C1) and 1/(Rh R1 C1 C2));
// the settled level Vh + I Rh on both nodes (0.4975 V with 12.5 uA); with I = 0 it settles to
// Vh. R1's series noise voltage e (free): d relaxes to e, so a constant e = 1 mV leaves v2 - v1
// = 1 mV and the charge unchanged.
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
        {
            // The hold against Runge-Kutta.
            const double vh = 0.325, rh = 13.8e3;
            auto deriv = [&](double x2, double x1, double& d2, double& d1) {
                const double ir = (x2 - x1) / r1;
                d2 = (i + (vh - x2) / rh - ir) / c2;
                d1 = ir / c1;
            };
            double x2 = 0, x1 = 0, t = 0;
            const double h = 1e-12;
            for (double tt : {5e-9, 50e-9, 2e-6}) {
                while (t < tt - 0.5 * h) {
                    mt::rk4_step(deriv, x2, x1, h);
                    t += h;
                }
                pasco::LoopFilter g(r1, c1, c2);
                g.set_hold(true, vh, rh);
                g.advance(tt, i);
                CHECK_NEAR(g.vctrl(), x2, 1e-6);
                CHECK_NEAR(g.vmid(), x1, 1e-6);
                pasco::LoopFilter m(r1, c1, c2);
                m.set_hold(true, vh, rh);
                double wsum = 0;
                for (int k = 0; k < 997; ++k) wsum += 0.5 + (k % 7) / 6.0;
                for (int k = 0; k < 997; ++k) m.advance(tt * (0.5 + (k % 7) / 6.0) / wsum, i);
                CHECK_NEAR(m.vctrl(), x2, 1e-6);
            }
            pasco::LoopFilter g(r1, c1, c2);
            g.set_hold(true, vh, rh);
            CHECK_NEAR(g.hold_l_fast() + g.hold_l_slow(), -(1 / rh + 1 / r1) / c2 - 1 / (r1 * c1), 1e-6 * std::fabs(g.hold_l_fast()));
            CHECK_NEAR(g.hold_l_fast() * g.hold_l_slow(), 1 / (rh * r1 * c1 * c2), 1e-9 / (rh * r1 * c1 * c2));
            g.advance(100e-6, i);
            CHECK_NEAR(g.vctrl(), vh + i * rh, 1e-9);
            CHECK_NEAR(g.vmid(), vh + i * rh, 1e-9);
            CHECK_NEAR(vh + i * rh, 0.4975, 1e-9);
            g.advance(100e-6, 0.0);
            CHECK_NEAR(g.vctrl(), vh, 1e-9);
            // Off again: free, the charge kept.
            g.set_hold(false, 0, 0);
            g.advance(1e-6, 0.0);
            CHECK_NEAR(g.vctrl(), vh, 1e-9);
            // R1's series noise voltage.
            pasco::LoopFilter e(r1, c1, c2);
            e.set(0.3, 0.3);
            e.set_noise(1e-3);
            e.advance(1e-6, 0.0);
            CHECK_NEAR(e.vctrl() - e.vmid(), 1e-3, 1e-12);
            CHECK_NEAR(c1 * e.vmid() + c2 * e.vctrl(), 0.3 * (c1 + c2), 1e-24);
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
