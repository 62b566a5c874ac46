// Bandwidth and peaking of a loop whose parameters give them in closed form: a ring of
// constant gain K = 2 GHz/V in every band, a pump of 10 uA both ways at every trim and vctrl
// with no offset charge, C2 = C1 / 1000, N = 12, R1 = 3 kohm, C1 = 100 pF: a second-order
// type-II loop with wn^2 = Icp K / (N C1), zeta = R1 C1 wn / 2 (0.61), whose -3 dB bandwidth
// is wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)) (1.26 MHz) and whose peaking is the
// largest of |H|^2 = (1 + 4 zeta^2 x^2) / ((1 - x^2)^2 + 4 zeta^2 x^2), x = w / wn (2.7 dB).
// Checked: SmallSignal within 1 % and 0.05 dB; the program's linearised run (the event
// model with the reference's phase modulated) within 5 % and 0.3 dB, and its small-signal
// figures (the pump's charge table 10 uA x the error, so that the detector's gain is 10 uA); the development loop's small-signal figures against the filter's design comment
// (3.94 MHz, 0.43 dB at 2.275 GHz/V, 10 uA, N 12.8).
#include "model_test.h"
#include "small_signal.h"

int main(int argc, char** argv) {
    return mt::run_test("test_model_bandwidth", argc, argv, [](const mt::Args& a) {
        const double icp = 10e-6, k = 2e9, n = 12, r1 = 3e3, c1 = 100e-12, c2 = 0.1e-12;
        const double wn = std::sqrt(icp * k / (n * c1)), zeta = r1 * c1 * wn / 2;
        const double bw = pasco::second_order_bandwidth(icp, k, n, r1, c1);
        const double aa = 1 + 2 * zeta * zeta;
        CHECK_NEAR(bw, wn * std::sqrt(aa + std::sqrt(aa * aa + 1)) / (2 * 3.14159265358979), 1.0);
        CHECK(bw > 1.2e6 && bw < 1.3e6);
        double pk = 0;
        for (double x = 0.01; x < 10; x += 1e-4) {
            const double h2 = (1 + 4 * zeta * zeta * x * x) / ((1 - x * x) * (1 - x * x) + 4 * zeta * zeta * x * x);
            pk = std::max(pk, 10 * std::log10(h2));
        }
        pasco::SmallSignal ss{icp, k, n, r1, c1, c2};
        CHECK_NEAR(ss.bandwidth(), bw, 0.01 * bw);
        CHECK_NEAR(ss.peaking_db(), pk, 0.05);
        // The filter's design point (spice/pasco_lpf.sp's comment).
        pasco::SmallSignal dev{10e-6, 2.275e9, 12.8, 10e3, 100e-12, 2e-12};
        CHECK_NEAR(dev.bandwidth(), 3.94e6, 0.01e6);
        CHECK_NEAR(dev.peaking_db(), 0.43, 0.01);
        CHECK_NEAR(dev.phase_margin_deg(), 68.5, 0.2);

        // The same loop through the program.
        std::string text = mt::read_text(a.cases + "/dev_params.txt");
        std::map<std::string, double> set;
        const char* v[5] = {"0p15", "0p25", "0p325", "0p4", "0p5"};
        const double vv[5] = {0.15, 0.25, 0.325, 0.40, 0.50};
        for (int b = 0; b < 16; ++b)
            for (int j = 0; j < 5; ++j) set["vco_f_b" + std::to_string(b) + "_" + v[j] + "_ghz"] = 3.0 + 2.0 * (vv[j] - 0.325);
        for (const char* side : {"up", "dn"}) {
            for (const char* t : {"0", "6", "15"}) set[std::string("cp_") + side + "_trim" + t + "_ua"] = 10.0;
            set[std::string("cp_") + side + "_trim6_v0p15_ua"] = 10.0;
            set[std::string("cp_") + side + "_trim6_v0p5_ua"] = 10.0;
        }
        set["cp_q0_v0p15_fc"] = 0; set["cp_q0_v0p325_fc"] = 0; set["cp_q0_v0p5_fc"] = 0;
        // The charge table of the same pump: 10 uA x the error, no offset (five points: the
        // table's size is set here, not taken from the development file's).
        const double qps[5] = {-200, -20, 0, 20, 200};
        set["cp_qtab_n"] = 5;
        for (int i = 0; i < 5; ++i) {
            set["cp_qtab_ps_" + std::to_string(i)] = qps[i];
            set["cp_qtab_fc_" + std::to_string(i)] = 10e-6 * qps[i] * 1e-12 * 1e15;
        }
        set["cp_leak_na"] = 0;
        // equal up and dn pulses (no offset), both set here
        set["pfd_up_min_ps"] = 70.77;
        set["pfd_dn_min_ps"] = 70.77;
        set["vco_kvreg_ghz_per_v"] = 0;
        set["lpf_r1_kohm"] = 3; set["lpf_c1_pf"] = 100; set["lpf_c2_pf"] = 0.1;
        std::string out;
        {
            std::istringstream in(text);
            std::string line;
            while (std::getline(in, line)) {
                const std::string body = pasco::trim(line.substr(0, line.find('#')));
                const size_t eq = body.find('=');
                // the keys set here, and the whole charge table of the file (replaced here)
                const std::string key = eq != std::string::npos ? pasco::trim(body.substr(0, eq)) : "";
                if (!key.empty() && (set.count(key) || key.rfind("cp_qtab_", 0) == 0)) continue;
                out += line + "\n";
            }
            for (const auto& kv : set) out += kv.first + " = " + mt::num(kv.second) + "\n";
        }
        mt::write_text(a.scratch + "/bw_params.txt", out);
        mt::write_text(a.scratch + "/bw.scn",
                       "analysis = bandwidth\ncore = stub\nstart = preset\npreset_band = 6\npreset_trim = 4\n"
                       "bw_m = 12\nbw_f_min_mhz = 0.2\nbw_f_max_mhz = 6\nbw_points = 12\nbw_lock_us = 8\n"
                       "bw_settle_us = 2\nbw_measure_us = 2\nbw_pm_ps = 10\n");
        mt::Result r = mt::run(a, "'" + a.scratch + "/bw_params.txt' '" + a.scratch + "/bw.scn'", "bw");
        CHECK(r.status == 0);
        CHECK_NEAR(r.fig("bw_m12_eq_mhz"), bw * 1e-6, 0.01 * bw * 1e-6);
        CHECK_NEAR(r.fig("peaking_m12_eq_db"), pk, 0.05);
        CHECK_NEAR(r.fig("bw_m12_run_mhz"), bw * 1e-6, 0.05 * bw * 1e-6);
        CHECK_NEAR(r.fig("peaking_m12_run_db"), pk, 0.3);
        CHECK_NEAR(r.fig("bw_m12_icp_ua"), 10.0, 1e-6);
        CHECK_NEAR(r.fig("bw_m12_kpd_ua"), 10.0, 1e-6);
        CHECK_NEAR(r.fig("bw_m12_kvco_ghz_per_v"), 2.0, 1e-6);
    });
}
