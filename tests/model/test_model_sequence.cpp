// The loop's handling of the logic's start-up outputs, with a scripted logic (the sequence a
// sequencer makes, at fixed reference edges, edge k at 1 ns + 4 ns (k - 1)) and the development
// parameters (hold: 0.335 V behind 13.81 kohm, the pump's leakage +0.0187 nA; R1 10 kohm, C1 100
// pF, C2 2 pF):
//   edge 5: ldo_en and vc_hold; the ring is still (vreg 0) before it, and 11.9 ns after it vreg is
//     within 2 % (the ring's frequency then kvreg x 2 % of vreg under its full value at that vctrl);
//   edges 5 .. 4000: vctrl, from 0 V, follows the held filter's response, integrated here
//     independently (fourth-order Runge-Kutta, 0.1 ns steps), within 20 uV at edges 100, 1000
//     and 3990 (the slow time constant (Rh + R1) C1 is 2.4 us: at edge 1000, 4 us, vctrl is
//     still 0.2 to 0.3 V);
//     the PFD in reset (pfd_rstb low), so the pump is idle;
//   edge 40: div_rstb, band 8 (the band that N = 12 needs), trim 4: fb runs at N / f_b8(vctrl);
//   edge 4000: div_rstb low, pfd_rstb high (the forced-up step): up rises at the next
//     reference edge and stays high, fb stops, and at edge 7999 vctrl has settled to the level
//     v = Vh + Rh (I_up(trim 4, v) + I_leak) within 0.1 mV (0.3708 V, 36 mV above the hold:
//     2.59 uA x 13.81 kohm);
//   the program's hold_up_level (trim 15) is that level at trim 15 (0.4025 V here, inside the
//   pump's window; the file's cp_vchold_up_t15_v, a calculation, is 0.4027 V);
//   edge 8000: vc_hold low, div_rstb high: the loop closes and the mean frequency over the
//     last 100 cycles of 48 us is 12 x 250 MHz within 0.05 ppm; lowering div_rstb (and
//     pfd_rstb) again at edge 12100 stops fb.
#include <vector>

#include "charge_pump.h"
#include "loop.h"
#include "model_test.h"
#include "pfd.h"
#include "ring_vco.h"
#include "run.h"

namespace {

class ScriptCore : public pasco::Core {
public:
    std::string name() const override { return "script"; }
    void set_rst_n(bool r) override { rst_ = r; if (!r) { k_ = 0; o_ = pasco::CoreOutputs(); o_.n = 12; } }
    void setup(const pasco::CoreSetup&) override {}
    void set_word(int, uint32_t) override {}
    void ref_edge(bool, bool) override {
        if (!rst_) return;
        ++k_;
        if (k_ == 5) { o_.ldo_en = true; o_.vc_hold = true; }
        if (k_ == 40) { o_.div_rstb = true; o_.band = 8; o_.trim = 4; }
        if (k_ == 4000) { o_.div_rstb = false; o_.pfd_rstb = true; }
        if (k_ == 8000) { o_.vc_hold = false; o_.div_rstb = true; }
        if (k_ == 12100) { o_.div_rstb = false; o_.pfd_rstb = false; }
    }
    void fb_edge() override { o_.n = 12; o_.sel = 0; }
    pasco::CoreOutputs out() const override { return o_; }
    bool busy() const override { return false; }
    bool drives_pfd_rstb() const override { return true; }
private:
    bool rst_ = false;
    long k_ = 0;
    pasco::CoreOutputs o_;
};

}  // namespace

int main(int argc, char** argv) {
    return mt::run_test("test_model_sequence", argc, argv, [](const mt::Args& a) {
        const pasco::ParamFile p = mt::dev_params(a);
        pasco::RingVco vco(p, 1, false);
        ScriptCore core;
        pasco::LoopConfig cfg;
        // The held vctrl's course from 0 V is what is checked, with the divider running from
        // below the ring's table (LoopConfig::outside: the run goes on).
        cfg.outside = true;
        pasco::Loop loop(p, core, cfg);
        std::vector<double> tr, f, v, tfb;
        loop.on_ref = [&](const pasco::RefSample& r) { tr.push_back(r.t); f.push_back(r.f_avg); v.push_back(r.vctrl); };
        loop.on_fb = [&](double t, int64_t) { tfb.push_back(t); };
        loop.start(pasco::CoreSetup());
        // Reference edges at 1 ns + 4 ns k: edge 5 (k = 4) at 17 ns.
        loop.run_until(16e-9);
        CHECK_NEAR(loop.phase(), 0.0, 1e-9);
        loop.run_until(17e-9 + 11.9e-9);
        const double f_full = vco.freq(0, loop.vctrl(), 0.5509);
        // The ring's frequency just now, from its phase over the next picosecond.
        const double ph = loop.phase();
        loop.run_until(17e-9 + 11.9e-9 + 1e-12);
        const double f_now = (loop.phase() - ph) / 1e-12;
        CHECK_NEAR(f_now, f_full - 5.87e9 * 0.02 * 0.5509, 2e6);

        // The held filter's response from 0 V at edge 5, by Runge-Kutta.
        const double vh = 0.335, rh = 13.81e3, r1 = 10e3, c1 = 100e-12, c2 = 2e-12, leak = 0.0187e-9;
        auto deriv = [&](double x2, double x1, double& d2, double& d1) {
            const double ir = (x2 - x1) / r1;
            d2 = ((vh - x2) / rh - ir + leak) / c2;
            d1 = ir / c1;
        };
        std::vector<double> rk(8001, 0.0);
        {
            double x2 = 0, x1 = 0;
            const double h = 0.1e-9;
            for (int k = 5; k < 4000; ++k) {
                rk[k] = x2;
                for (int s = 0; s < 40; ++s) mt::rk4_step(deriv, x2, x1, h);
            }
        }
        loop.run_until(15.99e-6);
        CHECK(v.size() > 3990);
        // v[k - 1] is vctrl after edge k.
        for (int k : {100, 1000, 3990}) CHECK_NEAR(v[k - 1], rk[k], 20e-6);
        CHECK(v[999] > 0.2 && v[999] < 0.3);  // not yet at the hold: no reset of the capacitors
        // While held, fb's period is 12 ring periods at band 8 at the held vctrl.
        CHECK(tfb.size() > 2);
        CHECK_NEAR(tfb[tfb.size() - 1] - tfb[tfb.size() - 2], 12.0 / vco.freq(8, loop.vctrl(), 0.5509), 2e-15);
        // The forced-up step: the settled level against v = vh + rh (I_up(4, v) + leak).
        loop.run_until(31.99e-6);
        pasco::Pfd pfd(p);
        pasco::ChargePump cp(p);
        cp.set_trim(4);
        double vs = vh;
        for (int it = 0; it < 50; ++it) vs = vh + rh * (cp.current(true, false, vs));
        CHECK_NEAR(loop.vctrl(), vs, 0.1e-3);
        CHECK_NEAR(vs, 0.3708, 0.001);
        CHECK(loop.pfd().up() && !loop.pfd().dn());
        // The program's hold_up_level (trim 15) against the same level found by bisection
        // (the up current falls as v rises: v = vh + rh I(v) has one root).
        {
            cp.set_trim(15);
            double lo = vh, hi = 0.7;
            for (int it = 0; it < 100; ++it) {
                const double mid = 0.5 * (lo + hi);
                if (vh + rh * cp.current(true, false, mid) > mid) lo = mid; else hi = mid;
            }
            CHECK_NEAR(pasco::hold_up_level(p), 0.5 * (lo + hi), 0.1e-3);
            CHECK(0.5 * (lo + hi) > 0.40 && 0.5 * (lo + hi) < 0.41);
        }
        CHECK(tfb.back() < 16.05e-6);  // fb stopped at the forced-up step
        loop.run_until(48e-6);
        double s = 0;
        for (size_t k = f.size() - 100; k < f.size(); ++k) s += f[k];
        CHECK_NEAR((s / 100 / 3e9 - 1) * 1e6, 0.0, 0.05);
        const size_t nfb = tfb.size();
        loop.run_until(48.6e-6);  // div_rstb fell at edge 12100 (48.4 us)
        CHECK(tfb.size() > nfb && tfb.back() < 48.41e-6);
    });
}
