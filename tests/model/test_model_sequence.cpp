// The loop's handling of the logic's start-up outputs, with a scripted logic (the sequence a
// sequencer makes, at fixed reference edges) and the development parameters:
//   edge 5: ldo_en; the ring is still (vreg 0) before it, and 11.9 ns after it vreg is within
//     2 % (the ring's frequency then within kvreg x 2 % of vreg of its full value);
//   edges 5 .. 300: vc_hold, vctrl exactly cp_vchold_v (0.325 V) whatever the pump does;
//   edge 40: div_rstb, band 8 (the band that N = 12 needs), trim 4: fb runs at N / f_b8(0.325 V)
//     while held;
//   edge 300: vc_hold falls: the loop closes and the mean frequency over the last 100 cycles of
//     16 us is 12 x 250 MHz within 0.05 ppm; lowering div_rstb again stops fb.
#include <vector>

#include "loop.h"
#include "model_test.h"
#include "ring_vco.h"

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
        if (k_ == 300) o_.vc_hold = false;
        if (k_ == stop_) o_.div_rstb = false;
    }
    void fb_edge() override { o_.n = 12; o_.sel = 0; }
    pasco::CoreOutputs out() const override { return o_; }
    bool busy() const override { return false; }
    long stop_ = -1;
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
        core.stop_ = 4100;
        pasco::LoopConfig cfg;
        pasco::Loop loop(p, core, cfg);
        std::vector<double> tr, f, v, tfb;
        loop.on_ref = [&](const pasco::RefSample& r) { tr.push_back(r.t); f.push_back(r.f_avg); v.push_back(r.vctrl); };
        loop.on_fb = [&](double t, int64_t) { tfb.push_back(t); };
        loop.start(pasco::CoreSetup());
        // Reference edges at 1 ns + 4 ns k: edge 5 (k = 4) at 17 ns.
        loop.run_until(16e-9);
        CHECK_NEAR(loop.phase(), 0.0, 1e-9);
        loop.run_until(17e-9 + 11.9e-9);
        const double f_full = vco.freq(0, 0.325, 0.5509);
        // The ring's frequency just now, from its phase over the next picosecond.
        const double ph = loop.phase();
        loop.run_until(17e-9 + 11.9e-9 + 1e-12);
        const double f_now = (loop.phase() - ph) / 1e-12;
        CHECK_NEAR(f_now, f_full - 5.87e9 * 0.02 * 0.5509, 2e6);
        loop.run_until(1.3e-6);
        CHECK(v.size() > 300);
        bool held = true;
        for (size_t k = 5; k < 299; ++k) if (v[k] != 0.325) { held = false; std::fprintf(stderr, "k %zu v %.9f\n", k, v[k]); break; }
        CHECK(held);
        // While held, fb's period is 12 ring periods at band 8, 0.325 V.
        size_t j = 0;
        while (j + 1 < tfb.size() && tfb[j] < 0.6e-6) ++j;
        CHECK_NEAR(tfb[j + 1] - tfb[j], 12.0 / vco.freq(8, 0.325, 0.5509), 1e-15);
        loop.run_until(16e-6);
        double s = 0;
        for (size_t k = f.size() - 100; k < f.size(); ++k) s += f[k];
        CHECK_NEAR((s / 100 / 3e9 - 1) * 1e6, 0.0, 0.05);
        CHECK(std::fabs(v.back() - 0.325) > 1e-3);  // band 8 locks N = 12 away from the hold voltage
        const size_t nfb = tfb.size();
        loop.run_until(16.6e-6);  // div_rstb fell at edge 4100 (16.4 us)
        CHECK(tfb.size() > nfb && tfb.back() < 16.41e-6);
    });
}
