// A locked loop, the development parameters, stub logic, preset start with a 1 ns phase error:
//   integer N = 12: the mean frequency over the last 100 reference cycles of a 12 us run is
//     12 x 250 MHz within 0.01 ppm (the integral path's tail, R1 C1 = 1 us, leaves 1.3 ppm at
//     4 us and 0.0003 ppm at 12 us), through the program (freq_error_ppm) and the class;
//   the first move is the right way: fb late (the reference leads) raises vctrl, fb early
//     lowers it;
//   fractional N_F = 12.79999924: over the last 4000 reference cycles of 24 us, within 10 ppm
//     (over 100 cycles the MASH's phase leaves up to a few hundred ppm, as in the transistor
//     bench's figure).
// Event-driven stepping (no grid with noise off) gives the figures of a 50 ps grid within
// one reference cycle of settling, 0.05 ppm and 10 uV, with ten times fewer events or more.
#include <vector>

#include "loop.h"
#include "model_test.h"
#include "run.h"
#include "stub_core.h"

namespace {

struct Out {
    std::vector<double> f, v;
};

Out run(const pasco::ParamFile& p, pasco::Mode mode, uint32_t f, double pe, double t_end, double vpre) {
    pasco::StubCore core;
    pasco::LoopConfig cfg;
    cfg.preset = true;
    cfg.preset_band = 6;
    cfg.preset_trim = 4;
    cfg.preset_vctrl = vpre;
    cfg.phase_error = pe;
    pasco::Loop loop(p, core, cfg);
    Out o;
    loop.on_ref = [&](const pasco::RefSample& r) { o.f.push_back(r.f_avg); o.v.push_back(r.vctrl); };
    pasco::CoreSetup s;
    s.mode = mode;
    s.m = 12;
    s.f = f;
    s.preset = true;
    s.band = 6;
    s.trim = 4;
    loop.start(s);
    loop.run_until(t_end);
    return o;
}

double mean_last(const std::vector<double>& f, size_t n) {
    double s = 0;
    for (size_t k = f.size() - n; k < f.size(); ++k) s += f[k];
    return s / static_cast<double>(n);
}

}  // namespace

int main(int argc, char** argv) {
    return mt::run_test("test_model_lock", argc, argv, [](const mt::Args& a) {
        const pasco::ParamFile p = mt::dev_params(a);
        int band = 6;
        double v12;
        pasco::choose_preset(p, 12.0, band, v12);
        {
            Out o = run(p, pasco::Mode::Integer, 0, 1e-9, 12e-6, v12);
            CHECK_NEAR((mean_last(o.f, 100) / 3e9 - 1) * 1e6, 0.0, 0.01);
            // 1 ns late fb: up pulses first, vctrl up.
            CHECK(o.v[3] > v12 + 1e-3);
        }
        {
            Out o = run(p, pasco::Mode::Integer, 0, -1e-9, 12e-6, v12);
            CHECK_NEAR((mean_last(o.f, 100) / 3e9 - 1) * 1e6, 0.0, 0.01);
            CHECK(o.v[3] < v12 - 1e-3);
        }
        {
            double v;
            int b = 6;
            const uint32_t f = 419430;
            const double nf = 12 + f / 524288.0;
            pasco::choose_preset(p, nf, b, v);
            Out o = run(p, pasco::Mode::Fractional, f, 1e-9, 24e-6, v);
            CHECK_NEAR((mean_last(o.f, 4000) / (nf * 250e6) - 1) * 1e6, 0.0, 10.0);
        }
        {
            // The program, integer mode.
            mt::write_text(a.scratch + "/lock.scn", "core = stub\nstart = preset\nmode = integer\nm = 12\nt_end_us = 12\npreset_band = 6\npreset_trim = 4\n");
            mt::Result r = mt::run(a, "'" + a.cases + "/dev_params.txt' '" + a.scratch + "/lock.scn'", "lock");
            CHECK(r.status == 0);
            CHECK_NEAR(r.fig("freq_error_ppm"), 0.0, 0.01);
            CHECK(r.fig("speed_us_per_s") > 0);
        }
        {
            // Event-driven stepping against the 50 ps grid that the model stepped on before
            // (grid_ps = 50): the fractional preset start, 6 us, the same figures within the
            // stated tolerance (settle time within one reference cycle, frequency error within
            // 0.05 ppm, vctrl within 10 uV), with at least ten times fewer events. The run
            // settles at 4.45 us on the development file's pump (trim 9, about 3.6 uA), where 3 us was
            // enough on the earlier file's four-times-larger pump, so 3 us left no settle time.
            // Its preset of its own (band 7, trim 9, 0.3162 V: where the development parameters'
            // ring runs at 3.2 GHz), not the transistor bench's presets, which follow the ring.
            const std::string own = a.scratch + "/event_presets.txt";
            mt::write_text(own, "# corner band trim vctrl ref_step\ntt 7 9 0.3162 0.838\n");
            const std::string args = "'" + a.cases + "/dev_params.txt' '" + a.cases + "/preset_frac.txt' core=stub corner=tt t_end_us=6 preset_file=" + own;
            mt::Result ev = mt::run(a, args, "event");
            mt::Result gr = mt::run(a, args + " grid_ps=50", "grid");
            CHECK_NEAR(ev.fig("settle_time_us"), gr.fig("settle_time_us"), 0.0041);
            CHECK_NEAR(ev.fig("freq_error_ppm"), gr.fig("freq_error_ppm"), 0.05);
            CHECK_NEAR(ev.fig("final_vctrl_v"), gr.fig("final_vctrl_v"), 10e-6);
            CHECK(ev.fig("events") * 10 < gr.fig("events"));
        }
    });
}
