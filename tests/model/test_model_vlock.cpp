// The lock points' distance from the hold level (the bandwidth analysis's vlock_from_hold_*).
//   farthest_from_hold: of lock points 35 mV below and 25 and 5 mV above Vh the one below, in
//     either order of the list; of 65 mV above against 55 and 10 below the one above, in either
//     order; of two points equally far the first; a point without a vctrl skipped; no points,
//     no index.
//   The program on a ring whose every band is the straight line f = 1.8 GHz + 4 GHz/V x vctrl
//   (the table's five points on it; every lock point inside the table's 0.15 to 0.50 V, where
//   the model runs), kvreg 0, the stub logic's preset start at 0.30 V: the loop must lock where
//   f = N_F f_ref, so at
//     M = 12: (3.0 - 1.8) / 4 = 0.300 V,   M = 14: (3.5 - 1.8) / 4 = 0.425 V,
//   and a spread run at N_F = M between the top (M f_ref - 1.8 GHz) / 4 GHz/V and the bottom
//   (M (1 - d) f_ref - 1.8 GHz) / 4 GHz/V, d the programmed depth 327 / 2^16. Vh is the
//   development file's 0.335 V. With bw_m = 12 14 and a spread at 13 the farthest is M = 14,
//   90 mV above (a bandwidth run); with bw_m = 14 12 (the other order) and a spread at 10 it is
//   the spread's bottom at M = 10, (2.5 (1 - d) - 1.8) / 4 - 0.335 = -163.1 mV. The lock wait is
//   30 us: from the preset at 0.30 V to M = 14's 0.425 V the file's pump at trim 4 (2.6 uA)
//   takes about four times as long as the earlier file's 10 uA, for which 10 us was enough
//   (M = 14 still 289 ppm off at 10 us with this pump). Within 0.05 mV
//   for the bandwidth runs (vctrl's time mean over the lock wait's last window) and 0.1 mV for
//   the spread's ends (a 100-cycle mean at the triangle's corner sits inside it by about a
//   quarter of the window times the slope: 0.025 mV here). vctrl sampled at the reference's
//   edges instead read up to 0.22 mV low here (the dn pulse's I e / C2 at the edge, fb first).
#include "model_test.h"
#include "run.h"

namespace {

// The development file with the keys of `set` replaced, written to `path`.
void write_params(const mt::Args& a, const std::map<std::string, double>& set, const std::string& path) {
    std::istringstream in(mt::read_text(a.cases + "/dev_params.txt"));
    std::string out, line;
    while (std::getline(in, line)) {
        const std::string body = pasco::trim(line.substr(0, line.find('#')));
        const size_t eq = body.find('=');
        if (eq != std::string::npos && set.count(pasco::trim(body.substr(0, eq)))) continue;
        out += line + "\n";
    }
    for (const auto& kv : set) out += kv.first + " = " + mt::num(kv.second) + "\n";
    mt::write_text(path, out);
}

}  // namespace

int main(int argc, char** argv) {
    return mt::run_test("test_model_vlock", argc, argv, [](const mt::Args& a) {
        using pasco::LockPoint;
        const double vh = 0.335;
        {
            std::vector<LockPoint> p = {{12, 0, 0.300}, {13, 1, 0.360}, {13, -1, 0.340}};
            pasco::FromHold r = pasco::farthest_from_hold(p, vh);
            CHECK(r.index == 0);
            CHECK_NEAR(r.dv, -0.035, 1e-12);
            std::vector<LockPoint> q(p.rbegin(), p.rend());
            r = pasco::farthest_from_hold(q, vh);
            CHECK(r.index == 2 && q[2].m == 12 && q[2].spread_end == 0);
            CHECK_NEAR(r.dv, -0.035, 1e-12);
        }
        {
            std::vector<LockPoint> p = {{9, 0, 0.280}, {10, 1, 0.400}, {10, -1, 0.325}};
            pasco::FromHold r = pasco::farthest_from_hold(p, vh);
            CHECK(r.index == 1);
            CHECK_NEAR(r.dv, 0.065, 1e-12);
            std::vector<LockPoint> q(p.rbegin(), p.rend());
            r = pasco::farthest_from_hold(q, vh);
            CHECK(r.index == 1 && q[1].m == 10 && q[1].spread_end == 1);
            CHECK_NEAR(r.dv, 0.065, 1e-12);
        }
        {
            // equally far (exact binary fractions): the first; no vctrl: skipped
            std::vector<LockPoint> p = {{11, 0, NAN}, {12, 0, 0.75}, {13, 0, 0.25}};
            pasco::FromHold r = pasco::farthest_from_hold(p, 0.5);
            CHECK(r.index == 1);
            CHECK(r.dv == 0.25);
            std::vector<LockPoint> q(p.rbegin(), p.rend());
            r = pasco::farthest_from_hold(q, 0.5);
            CHECK(r.index == 0);
            CHECK(r.dv == -0.25);
            CHECK(pasco::farthest_from_hold({}, vh).index == -1);
            CHECK(pasco::farthest_from_hold({{12, 0, NAN}}, vh).index == -1);
        }

        // The program on the straight-line ring.
        std::map<std::string, double> set;
        const char* v[5] = {"0p15", "0p25", "0p325", "0p4", "0p5"};
        const double vv[5] = {0.15, 0.25, 0.325, 0.40, 0.50};
        for (int b = 0; b < 16; ++b)
            for (int j = 0; j < 5; ++j) set["vco_f_b" + std::to_string(b) + "_" + v[j] + "_ghz"] = 1.8 + 4.0 * vv[j];
        set["vco_kvreg_ghz_per_v"] = 0;
        const std::string params = a.scratch + "/vlock_params.txt";
        write_params(a, set, params);
        const double vhd = mt::dev_params(a).get("cp_vchold_v");
        CHECK_NEAR(vhd, 0.335, 1e-12);
        const double d = 327.0 / 65536.0;
        auto lock_v = [](double nf) { return (nf * 0.25 - 1.8) / 4.0; };
        const std::string scn =
            "analysis = bandwidth\ncore = stub\nstart = preset\npreset_band = 6\npreset_trim = 4\npreset_vctrl_v = 0.30\n"
            "bw_lock_us = 30\nbw_points = 4\nbw_f_min_mhz = 0.3\nbw_f_max_mhz = 30\nbw_settle_us = 1\nbw_measure_us = 1\n"
            "bw_spread_us = 80\n";
        mt::write_text(a.scratch + "/vlock.scn", scn);
        const std::string base = "'" + params + "' '" + a.scratch + "/vlock.scn' ";

        mt::Result r = mt::run(a, base + "bw_m='12 14' bw_spread_m=13", "vlock_a");
        CHECK(r.status <= 1);
        CHECK_NEAR(r.fig("bw_m12_vlock_v"), lock_v(12), 0.05e-3);
        CHECK_NEAR(r.fig("bw_m14_vlock_v"), lock_v(14), 0.05e-3);
        CHECK_NEAR(r.fig("bw_m12_vlock_from_hold_mv"), (lock_v(12) - vhd) * 1e3, 0.05);
        CHECK_NEAR(r.fig("bw_spread_m13_vlock_hi_v"), lock_v(13), 0.1e-3);
        CHECK_NEAR(r.fig("bw_spread_m13_vlock_lo_v"), lock_v(13 * (1 - d)), 0.1e-3);
        CHECK_NEAR(r.fig("vlock_hold_v"), vhd, 1e-9);
        CHECK_NEAR(r.fig("vlock_from_hold_mv"), (lock_v(14) - vhd) * 1e3, 0.05);
        CHECK_NEAR(r.fig("vlock_from_hold_signed_mv"), (lock_v(14) - vhd) * 1e3, 0.05);
        CHECK(r.fig("vlock_from_hold_m") == 14);
        CHECK(r.fig("vlock_from_hold_spread_end") == 0);
        // Every figure of the line above from the same run: the farthest's vctrl is M = 14's.
        CHECK_NEAR(r.fig("vlock_from_hold_vctrl_v"), r.fig("bw_m14_vlock_v"), 1e-9);

        r = mt::run(a, base + "bw_m='14 12' bw_spread_m=10", "vlock_b");
        CHECK(r.status <= 1);
        CHECK_NEAR(r.fig("bw_m14_vlock_v"), lock_v(14), 0.05e-3);
        CHECK_NEAR(r.fig("bw_spread_m10_vlock_hi_v"), lock_v(10), 0.1e-3);
        CHECK_NEAR(r.fig("bw_spread_m10_vlock_lo_v"), lock_v(10 * (1 - d)), 0.1e-3);
        CHECK_NEAR(r.fig("vlock_from_hold_mv"), (vhd - lock_v(10 * (1 - d))) * 1e3, 0.1);
        CHECK_NEAR(r.fig("vlock_from_hold_signed_mv"), (lock_v(10 * (1 - d)) - vhd) * 1e3, 0.1);
        CHECK(r.fig("vlock_from_hold_m") == 10);
        CHECK(r.fig("vlock_from_hold_spread_end") == -1);
        CHECK_NEAR(r.fig("vlock_from_hold_vctrl_v"), r.fig("bw_spread_m10_vlock_lo_v"), 1e-9);

        // A spread ratio outside 10 .. 14 is a scenario error, and so is a ring scale outside
        // 0.8 .. 1.2 (both lists read by one helper of the scenario's), each message naming the
        // key, its whole value and the range.
        r = mt::run(a, base + "bw_m=12 bw_spread_m=9", "vlock_bad");
        CHECK(r.status == 2);
        CHECK(r.err.find("bw_spread_m = \"9\": each M must be 10 to 14") != std::string::npos);
        r = mt::run(a, base + "bw_m=12 'bw_ring_scales=0.97 1.3'", "vlock_bad_scale");
        CHECK(r.status == 2);
        CHECK(r.err.find("bw_ring_scales = \"0.97 1.3\": each factor must be 0.8 to 1.2") != std::string::npos);
    });
}
