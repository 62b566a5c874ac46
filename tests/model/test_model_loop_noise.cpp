// The analytic noise stage (LoopNoise, model/loop_noise.h) against the small-signal jitter
// integral of the same sources (SmallSignal::jitter, written apart and checked against noisy
// runs in test_model_noise): a loop of Icp 20 uA, Kvco 4 GHz/V, N = 14, R1 24 kohm, C1 36 pF,
// C2 0.3 pF; ring S_w 200 Hz^2/Hz with a 1 MHz corner, pump 0.5 pA/rtHz on 143.68 ps a cycle,
// reference 100 fs, R1 at 125 C: sqrt(2 integral L df) / (2 pi f0) from 10 kHz to 125 MHz
// within 0.2 % of jitter()'s sqrt(integral S df) / f0, for each source alone and all together.
// Far above the bandwidth the ring's share is its free-running L (1 GHz: within 0.1 %); far
// below it the pump's is N^2 (2 pi)^2 d i_n^2 / (2 Icp^2) and its flicker adds d^2 k / f (1 kHz,
// within 1 %). The footers' noise voltage on vctrl: its closed form far above the bandwidth, and
// a white one integrating as R1's noise does with all of it on vctrl. The spectrum file: its
// header, its rows, a zero source at the -400 dBc/Hz floor.
// The bandwidth analysis with noise_spectrum writes it at M = 14 (3.5 GHz) only, and without
// cp_noise_flicker_corner_mhz or vco_footer_noise_nv_rthz in the parameter file it fails.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

#include "constants.h"
#include "loop_noise.h"
#include "model_test.h"
#include "small_signal.h"

namespace {
double integral(const pasco::LoopNoise& ln, double (pasco::LoopNoise::*fn)(double) const, double f1, double f2) {
    const int n = 4000;
    double s = 0, fa = f1, sa = (ln.*fn)(f1);
    for (int k = 1; k <= n; ++k) {
        const double fb = f1 * std::pow(f2 / f1, static_cast<double>(k) / n), sb = (ln.*fn)(fb);
        s += 0.5 * (sa + sb) * (fb - fa);
        fa = fb;
        sa = sb;
    }
    return s;
}
}  // namespace

int main(int argc, char** argv) {
    return mt::run_test("test_model_loop_noise", argc, argv, [](const mt::Args& a) {
        using pasco::kPi;
        const pasco::SmallSignal ss{20e-6, 4e9, 14, 24e3, 36e-12, 0.3e-12};
        pasco::LoopNoise ln;
        ln.ss = ss;
        ln.f0 = 3.5e9;
        ln.fref = 250e6;
        ln.vco_sw = 200;
        ln.vco_fc = 1e6;
        ln.cp_in = 0.5e-12;
        ln.cp_duty = 143.68e-12 * 250e6;
        ln.s_r1 = 4 * pasco::kBoltzmann * 398.15 * 24e3;
        ln.ref_sigma = 100e-15;
        const double f1 = 1e4, f2 = 125e6;
        auto rj = [&](const pasco::LoopNoise& x) { return std::sqrt(2 * integral(x, &pasco::LoopNoise::total, f1, f2)) / (2 * kPi * x.f0); };
        auto eq = [&](const pasco::LoopNoise& x) {
            return ss.jitter(x.f0, x.vco_sw, x.vco_fc, x.ref_sigma, x.fref, x.cp_in, x.cp_duty / x.fref, f1, f2, x.s_r1);
        };
        struct Case { const char* tag; pasco::LoopNoise x; };
        pasco::LoopNoise vco = ln, cp = ln, r1 = ln, ref = ln;
        vco.cp_in = vco.s_r1 = vco.ref_sigma = 0;
        cp.vco_sw = cp.s_r1 = cp.ref_sigma = 0;
        r1.vco_sw = r1.cp_in = r1.ref_sigma = 0;
        ref.vco_sw = ref.cp_in = ref.s_r1 = 0;
        for (const Case& c : {Case{"all", ln}, Case{"vco", vco}, Case{"cp", cp}, Case{"r1", r1}, Case{"ref", ref}}) {
            const double j = rj(c.x), e = eq(c.x);
            mt::check(e > 0 && std::fabs(j / e - 1) < 2e-3, std::string(c.tag) + ": " + mt::num(j * 1e12) + " ps against " + mt::num(e * 1e12) + " ps", __FILE__, __LINE__);
        }
        CHECK_NEAR(ln.vco(1e9) / ln.vco_free(1e9), 1.0, 1e-3);
        // the footers' noise on vctrl: far above the bandwidth S_v (1 + f_v / f) Kvco^2 / (2 f^2);
        // a white S_v alone gives R1's integral with R1's share of vctrl taken as 1 (C2 = 0,
        // tau = 0: the same loop with C1 + C2 in C1) checked through jitter()
        {
            pasco::LoopNoise ft = ln;
            ft.vco_sw = ft.cp_in = ft.s_r1 = ft.ref_sigma = 0;
            ft.foot_sv = 49e-18;   // 7 nV/rtHz
            ft.foot_fc = 1e6;
            CHECK_NEAR(ft.footer(1e9) / (49e-18 * (1 + 1e-3) * 16e18 / 2e18), 1.0, 1e-3);
            CHECK_NEAR(ft.total(1e9) / ft.footer(1e9), 1.0, 1e-12);
            pasco::LoopNoise fw = ft;
            fw.foot_fc = 0;
            fw.ss = pasco::SmallSignal{20e-6, 4e9, 14, 24e3, 36.3e-12, 0.0};
            const double j = rj(fw);
            const double e = fw.ss.jitter(fw.f0, 0, 0, 0, fw.fref, 0, 0, f1, f2, 49e-18);
            mt::check(std::fabs(j / e - 1) < 2e-3, "footer: " + mt::num(j * 1e12) + " ps against " + mt::num(e * 1e12) + " ps", __FILE__, __LINE__);
        }
        CHECK_NEAR(ln.vco_free(1e6), 200 * 2 / (2 * 1e12), 1e-18);
        const double cp_low = 14.0 * 14 * 4 * kPi * kPi * ln.cp_duty * 0.25e-24 / (2 * 400e-12);
        CHECK_NEAR(ln.cp(1e3) / cp_low, 1.0, 0.01);
        pasco::LoopNoise fl = ln;
        fl.cp_kf = 1e-18;
        const double fl_low = 14.0 * 14 * 4 * kPi * kPi * ln.cp_duty * ln.cp_duty * 1e-18 / 1e3 / (2 * 400e-12);
        CHECK_NEAR((fl.cp(1e3) - ln.cp(1e3)) / fl_low, 1.0, 0.01);
        // the spectrum file
        {
            std::ostringstream o;
            ref.write(o, 1e3, 1e9, 20);
            std::istringstream in(o.str());
            std::string line;
            std::getline(in, line);
            CHECK(line == "freq_hz l_total l_vco l_footer l_cp l_r1 l_ref l_vco_free");
            int rows = 0;
            double f = 0, t = 0, v = 0, ft = 0, c = 0, r = 0, e = 0, vf = 0;
            while (std::getline(in, line)) {
                std::istringstream s(line);
                s >> f >> t >> v >> ft >> c >> r >> e >> vf;
                if (rows == 0) CHECK_NEAR(f, 1e3, 1e-6);
                CHECK(v == -400 && ft == -400 && c == -400 && r == -400 && vf == -400);
                CHECK_NEAR(t, e, 1e-6);
                CHECK_NEAR(e, 10 * std::log10(ref.ref(f)), 1e-5);
                ++rows;
            }
            CHECK(rows == 121);
            CHECK_NEAR(f, 1e9, 1e-3);
        }
        // the bandwidth analysis writes it at M = 14
        {
            const std::string sp = a.scratch + "/spectrum.txt", sp12 = a.scratch + "/spectrum12.txt";
            std::remove(sp.c_str());
            std::remove(sp12.c_str());
            mt::write_text(a.scratch + "/bw14.scn", "analysis = bandwidth\ncore = stub\nstart = preset\nbw_m = 14\nbw_points = 2\nnoise_spectrum = " + sp + "\n");
            mt::write_text(a.scratch + "/bw12.scn", "analysis = bandwidth\ncore = stub\nstart = preset\nbw_m = 12\nbw_points = 2\nnoise_spectrum = " + sp12 + "\n");
            mt::Result r = mt::run(a, "'" + a.cases + "/dev_params.txt' '" + a.scratch + "/bw14.scn'", "bw14");
            mt::check(r.status == 0, "bw14: " + r.err, __FILE__, __LINE__);
            CHECK_NEAR(r.fig("noise_f0_hz"), 3.5e9, 3.5e9 * 2e-3);
            const std::string text = mt::read_text(sp);
            CHECK(text.rfind("freq_hz l_total", 0) == 0);
            CHECK(std::count(text.begin(), text.end(), '\n') == 122);
            mt::Result r12 = mt::run(a, "'" + a.cases + "/dev_params.txt' '" + a.scratch + "/bw12.scn'", "bw12");
            CHECK(r12.status == 0);
            std::ifstream none(sp12);
            CHECK(!none);
            // without the pump's flicker corner it fails
            std::string dev = mt::read_text(a.cases + "/dev_params.txt"), cut;
            std::istringstream in(dev);
            std::string line;
            while (std::getline(in, line)) if (line.rfind("cp_noise_flicker_corner_mhz", 0) != 0) cut += line + "\n";
            mt::write_text(a.scratch + "/no_cpf.txt", cut);
            mt::Result rn = mt::run(a, "'" + a.scratch + "/no_cpf.txt' '" + a.scratch + "/bw14.scn'", "bw14_nocpf");
            CHECK(rn.status != 0);
            std::istringstream in2(dev);
            std::string cut2;
            while (std::getline(in2, line)) if (line.rfind("vco_footer_", 0) != 0) cut2 += line + "\n";
            mt::write_text(a.scratch + "/no_foot.txt", cut2);
            mt::Result rf = mt::run(a, "'" + a.scratch + "/no_foot.txt' '" + a.scratch + "/bw14.scn'", "bw14_nofoot");
            CHECK(rf.status != 0 && rf.err.find("vco_footer_noise_nv_rthz") != std::string::npos);
        }
    });
}
