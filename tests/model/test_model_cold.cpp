// A cold start through the logic's sequencer (pasco_core Verilated), the development
// parameters, fractional N_F = 12.79999924:
//   the loop locks (the logic's lock) within the specification's 20 us, with cal_fail low;
//   the band chosen holds N_F x 250 MHz inside its span over the control window at 0.15 to
//   0.50 V; the mean frequency over the last 2000 reference cycles of 30 us is within 10 ppm;
//   a ring 40 % slow in every band (no band reaches 3.2 GHz): band 0 at the hold voltage
//   counts within the search's reach (pasco_seq's REACH, 48 edges of 256), so the loop is
//   closed on it and the lock wait's timeout ends in FAIL (about 20.5 us after the release):
//   over 25 us cal_fail is high, the logic never locks and the program exits with status 1;
//   spread mode (0.5 % asked, 327 / 2^16 = 0.49896 % programmed) over 80 us: the mean over the
//   last triangle within 1.5 ppm of N_F (1 - 0.49896 % / 2) (against 0.5 % the figure would be
//   5.2 ppm off), and settle_time_us printed beside lock_time_us.
#include "model_test.h"
#include "ring_vco.h"

int main(int argc, char** argv) {
    return mt::run_test("test_model_cold", argc, argv, [](const mt::Args& a) {
        const std::string dev = a.cases + "/dev_params.txt";
        mt::write_text(a.scratch + "/cold.scn", "core = verilated\nstart = cold\nmode = fractional\nm = 12\nf = 419430\n"
                                                "t_end_us = 30\nwindow_cycles = 2000\nsettle_tol_ppm = 200\n");
        mt::Result r = mt::run(a, "'" + dev + "' '" + a.scratch + "/cold.scn'", "cold");
        CHECK(r.status == 0);
        const double t_lock = r.fig("lock_time_us");
        CHECK(t_lock > 5 && t_lock < 20);  // after the LDO's wait (5 us), within 20 us
        CHECK(r.fig("cal_fail") == 0);
        CHECK(r.fig("lock") == 1);
        CHECK_NEAR(r.fig("freq_error_ppm"), 0.0, 10.0);
        CHECK(r.fig("settle_time_us") > 0 && r.fig("settle_time_us") < 30);
        CHECK(r.out.find("lock_time_us = ") + 0 < r.out.find("settle_time_us = "));
        {
            mt::Result sp = mt::run(a, "'" + dev + "' '" + a.scratch + "/cold.scn' mode=spread m=14 f=0 t_end_us=80 window_cycles=100", "spread");
            CHECK_NEAR(sp.fig("spread_depth_programmed_pct"), 327.0 / 65536 * 100, 1e-5);
            CHECK_NEAR(sp.fig("spread_mean_error_ppm"), 0.0, 1.5);
        }
        const int band = static_cast<int>(r.fig("final_band"));
        pasco::RingVco vco(pasco::ParamFile::load(dev), 1, false);
        const double target = (12 + 419430 / 524288.0) * 250e6;
        CHECK(vco.freq(band, 0.15, 0.5509) < target && vco.freq(band, 0.50, 0.5509) > target);

        // Every band 40 % slow.
        std::istringstream in(mt::read_text(dev));
        std::string line, slow;
        while (std::getline(in, line)) {
            if (line.rfind("vco_f_b", 0) == 0) {
                const size_t eq = line.find(" = ");
                line = line.substr(0, eq) + " = " + mt::num(0.6 * std::stod(line.substr(eq + 3)));
            }
            slow += line + "\n";
        }
        mt::write_text(a.scratch + "/slow.txt", slow);
        mt::Result f = mt::run(a, "'" + a.scratch + "/slow.txt' '" + a.scratch + "/cold.scn' t_end_us=25 window_cycles=100", "slow");
        CHECK(f.status == 1);
        CHECK(f.fig("cal_fail") == 1);
        CHECK(f.fig("lock") == 0);
        CHECK(f.figures.at("lock_time_us") == "none");
    });
}
