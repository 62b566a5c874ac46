// The pump's charge a cycle against the phase error from the bench's table (cp_qtab), with the
// table of the model bench at tt (CI figures: -0.8187, -0.0779, -0.0140, 0.0065, 0.0223,
// 0.0863, 0.8396 fC at -200, -20, -5, 0, 5, 20, 200 ps; trim 6, 0.325 V):
//   at trim 6 and 0.325 V, Q at the table's points is the table, linear between (at 2.5 ps
//   0.0144 fC); beyond its ends Q grows with the side's static current, the development file's
//   (at 400 ps 0.8396 fC + 3.01 uA x 200 ps = 1.4416 fC; at -400 ps -0.8187 - 3.03 x 0.2 =
//   -1.4247 fC); at trim 15 the error's part scales with trim 15's current over trim 6's
//   (4.90/3.01 up, 4.92/3.03 dn), the zero-error charge unchanged;
//   the static error (Q + leak T = 0, the file's leak +0.0187 nA) is -1.6036 ps and the gain,
//   the chord over +-5 ps about it, 3.8064 uA (against a static current of 3.02 uA in the file);
//   a locked integer loop (stub logic) holds fb the static error at its vctrl (where q0(v)
//   differs from 0.325 V's) from the reference edges (within 0.2 ps);
//   a table without zero inside, falling in ps or missing a point fails (status 2);
//   the pump's noise on-time (run.h's pump_noise_on_time) at 0.325 V is the PFD's two shortest
//   pulses and the static error's size, 85.5 + 85.9 + 1.6036 ps = 173.0036 ps, and with the
//   zero-error charge at 0.5 fC (a static error of some tens of ps) d_up + d_dn + |e| again.
#include <cmath>
#include <vector>

#include "charge_pump.h"
#include "loop.h"
#include "model_test.h"
#include "pfd.h"
#include "run.h"
#include "stub_core.h"

int main(int argc, char** argv) {
    return mt::run_test("test_model_qtab", argc, argv, [](const mt::Args& a) {
        const double ps[7] = {-200, -20, -5, 0, 5, 20, 200};
        const double fc[7] = {-0.8187, -0.0779, -0.0140, 0.0065, 0.0223, 0.0863, 0.8396};
        std::map<std::string, double> set{{"cp_qtab_n", 7}, {"cp_q0_v0p325_fc", 0.0065}};
        for (int i = 0; i < 7; ++i) {
            set["cp_qtab_ps_" + std::to_string(i)] = ps[i];
            set["cp_qtab_fc_" + std::to_string(i)] = fc[i];
        }
        const pasco::ParamFile p = mt::dev_params(a, set);
        pasco::Pfd pfd(p);
        pasco::ChargePump cp(p);
        cp.set_trim(6);
        for (int i = 0; i < 7; ++i) CHECK_NEAR(cp.cycle_charge(ps[i] * 1e-12, 0.325), fc[i] * 1e-15, 1e-21);
        CHECK_NEAR(cp.cycle_charge(2.5e-12, 0.325), 0.0144e-15, 1e-21);
        CHECK_NEAR(cp.cycle_charge(400e-12, 0.325), 1.4416e-15, 1e-20);
        CHECK_NEAR(cp.cycle_charge(-400e-12, 0.325), -1.4247e-15, 1e-20);
        const double e_st = cp.static_error(0.325, 4e-9);
        CHECK_NEAR(e_st, -1.60361e-12, 0.002e-12);  // the leak, +0.0187 nA x 4 ns, moves it by -0.018 ps
        CHECK_NEAR(cp.kpd(0.325, 4e-9), 3.8064e-6, 0.002e-6);
        CHECK_NEAR(pasco::pump_noise_on_time(pfd, cp, 0.325, 4e-9), 173.0036e-12, 0.002e-12);
        {
            std::map<std::string, double> s2 = set;
            s2["cp_q0_v0p325_fc"] = 0.5;
            const pasco::ParamFile p2 = mt::dev_params(a, s2);
            pasco::ChargePump c2(p2);
            c2.set_trim(6);
            const double e2 = c2.static_error(0.325, 4e-9);
            CHECK(std::fabs(e2) > 20e-12);
            CHECK_NEAR(pasco::pump_noise_on_time(pasco::Pfd(p2), c2, 0.325, 4e-9), 85.5e-12 + 85.9e-12 + std::fabs(e2), 1e-18);
        }
        cp.set_trim(15);
        CHECK_NEAR(cp.cycle_charge(20e-12, 0.325) - 0.0065e-15, (0.0863 - 0.0065) * 4.90 / 3.01 * 1e-15, 1e-21);
        CHECK_NEAR(cp.cycle_charge(-20e-12, 0.325) - 0.0065e-15, (-0.0779 - 0.0065) * 4.92 / 3.03 * 1e-15, 1e-21);
        CHECK_NEAR(cp.cycle_charge(0.0, 0.325), 0.0065e-15, 1e-21);

        // The loop holds the static error: fb's edges against the reference's, integer N = 12,
        // trim 6, from a preset start on band 8 (stub logic).
        {
            pasco::StubCore core;
            pasco::LoopConfig cfg;
            cfg.preset = true;
            cfg.preset_band = 8;
            cfg.preset_trim = 6;
            cfg.preset_vctrl = 0.325;
            cfg.phase_error = 0.2e-9;
            pasco::Loop loop(p, core, cfg);
            std::vector<double> tref, tfb;
            loop.on_ref = [&](const pasco::RefSample& r) { tref.push_back(r.t); };
            loop.on_fb = [&](double t, int64_t) { tfb.push_back(t); };
            pasco::CoreSetup s;
            s.mode = pasco::Mode::Integer;
            s.m = 12;
            s.preset = true;
            s.band = 8;
            s.trim = 6;
            loop.start(s);
            loop.run_until(20e-6);
            const double e_loop = loop.pump().static_error(loop.vctrl(), 4e-9);
            // Each fb edge against the nearest reference edge, over the last 1000.
            double sum = 0;
            int cnt = 0;
            size_t j = 0;
            for (size_t k = tfb.size() - 1000; k < tfb.size(); ++k) {
                while (j + 1 < tref.size() && std::fabs(tref[j + 1] - tfb[k]) < std::fabs(tref[j] - tfb[k])) ++j;
                sum += tfb[k] - tref[j];
                ++cnt;
            }
            CHECK_NEAR(sum / cnt, e_loop, 0.2e-12);
        }

        // Faults: zero outside the table, a falling point, a missing point.
        const std::string base = mt::read_text(a.cases + "/dev_params.txt");
        auto fails = [&](const std::string& from, const std::string& to, const std::string& tag, const std::string& says) {
            std::string t = base;
            const size_t at = t.find(from);
            CHECK(at != std::string::npos);
            if (at == std::string::npos) return;
            t.replace(at, from.size(), to);
            mt::write_text(a.scratch + "/" + tag + ".txt", t);
            const mt::Result r = mt::run(a, "'" + a.scratch + "/" + tag + ".txt' '" + a.cases + "/preset_frac.txt' corner=tt", tag);
            CHECK(r.status == 2);
            CHECK(r.err.find(says) != std::string::npos);
        };
        fails("cp_qtab_n = 7", "cp_qtab_n = 2", "qtab_nozero", "zero error inside");
        fails("cp_qtab_ps_1 = -20", "cp_qtab_ps_1 = -300", "qtab_falls", "cp_qtab_ps_1 does not rise");
        fails("cp_qtab_fc_4 = 0.0157", "", "qtab_missing", "missing key cp_qtab_fc_4");
    });
}
