// A cold start through the logic's sequencer (pasco_core Verilated), fractional
// N_F = 12.79999924, on tt's corner file (tests/cases/model/corner_tt.txt):
//   the loop locks (the logic's lock) within the specification's 20 us, with cal_fail low;
//   the band chosen holds N_F x 250 MHz inside its span over the control window at 0.15 to
//   0.50 V; the mean frequency over the last 2000 reference cycles of 30 us is within 10 ppm;
//   a ring 40 % slow in every band (no band reaches 3.2 GHz): band 0 at the hold voltage
//   counts within the search's reach (pasco_seq's REACH, 24 edges of 128), so the loop is
//   closed on it (4291 cycles, 17.16 us, after the release: the SAR ends on code 0) and the
//   lock wait's timeout (2500 cycles) ends in FAIL about 27.2 us after the release: over 32 us
//   cal_fail is high, the logic never locks and the program exits with status 1 (closed on
//   band 0, the loop drives vctrl past the ring's table: the run says outside = flag, and its
//   time outside is above 0);
//   the ring latched at its first start of the LDO (ring_latched_starts = 1): the search counts
//   no fb edge, the sequencer restarts the LDO (ldo_en low 256 ns, the model's vreg falling to
//   0 and starting again) and the second search locks the loop, within RETRY_CLOSE_MAX (25.32
//   us) plus the 2.84 us that the 20 us row leaves a cold start after its latest close, cal_fail
//   low, 10 ppm over the last 2000 cycles of 36 us; a ring that never runs
//   (ring_latched_starts = 1000): cal_fail after the one restart (FAIL at 4015 cycles, 16.06
//   us), no lock, exit status 1;
//   spread mode (0.5 % asked, 327 / 2^16 = 0.49896 % programmed) over 80 us, on the development
//   parameters: the mean over the last triangle within 1.5 ppm of N_F (1 - 0.49896 % / 2)
//   (against 0.5 % the figure would be 5.2 ppm off), and settle_time_us printed beside
//   lock_time_us.
// Why the cold start runs on tt's corner file and not on the development file
// (dev_params.txt): the sequencer's waits are sized for the present loop filter, R1 20 kohm,
// C1 30 pF (spice/pasco_lpf.sp), whose hold time constant (Rh + R1) C1 is 1.0 us at tt: the
// hold's settle and the forced-up step are 1250 cycles (5 us) each. The development file holds
// the previous filter (R1 10 kohm, C1 100 pF: 2.4 us) and a pump three times the present one
// (12.5 uA at trim 6 against 4.17), so the hold had not settled when the search counted (vctrl
// 20 mV under the hold level at its start), the forced-up step pushed vctrl 160 mV up, and the
// loop, closed from there on a C1 of 100 pF, locked at 20.1 us and was 18 ppm off at 30 us. The
// corner file carries the present blocks' figures (tests/cases/model/corner_params.py). The
// slow case's run went from 25 to 32 us because the close moved from 11.1 to 17.2 us with the
// gain measurement (N0, the forced-up step, N1), and its timeout with it.
#include "model_test.h"
#include "ring_vco.h"

int main(int argc, char** argv) {
    return mt::run_test("test_model_cold", argc, argv, [](const mt::Args& a) {
        const std::string dev = a.cases + "/dev_params.txt";
        const std::string tt = a.cases + "/corner_tt.txt";
        mt::write_text(a.scratch + "/cold.scn", "core = verilated\nstart = cold\nmode = fractional\nm = 12\nf = 419430\n"
                                                "t_end_us = 30\nwindow_cycles = 2000\nsettle_tol_ppm = 200\n");
        mt::Result r = mt::run(a, "'" + tt + "' '" + a.scratch + "/cold.scn'", "cold");
        CHECK(r.status == 0);
        const double t_lock = r.fig("lock_time_us");
        CHECK(t_lock > 5 && t_lock < 20);  // after the LDO's wait (5 us), within 20 us
        CHECK(r.fig("cal_fail") == 0);
        CHECK(r.fig("lock") == 1);
        CHECK_NEAR(r.fig("freq_error_ppm"), 0.0, 10.0);
        CHECK(r.fig("settle_time_us") > 0 && r.fig("settle_time_us") < 30);
        CHECK(r.out.find("lock_time_us = ") + 0 < r.out.find("settle_time_us = "));
        {
            // the tt corner's file (the pump's DAC as designed: the development file's pump, 5 to
            // 24 uA, pushes the gain measurement's forced step at GAIN_TRIM 12 past the ring's table)
            mt::Result sp = mt::run(a, "'" + tt + "' '" + a.scratch + "/cold.scn' mode=spread m=14 f=0 t_end_us=80 window_cycles=100", "spread");
            CHECK_NEAR(sp.fig("spread_depth_programmed_pct"), 327.0 / 65536 * 100, 1e-5);
            CHECK_NEAR(sp.fig("spread_mean_error_ppm"), 0.0, 1.5);
        }
        {
            mt::Result q = mt::run(a, "'" + tt + "' '" + a.scratch + "/cold.scn' ring_latched_starts=1 t_end_us=36", "latched");
            CHECK(q.status == 0);
            CHECK(q.fig("lock_time_us") > 24.74 && q.fig("lock_time_us") < 25.32 + 2.84);
            CHECK(q.fig("cal_fail") == 0);
            CHECK(q.fig("lock") == 1);
            CHECK_NEAR(q.fig("freq_error_ppm"), 0.0, 10.0);
            CHECK(q.fig("final_band") == r.fig("final_band"));
            mt::Result z = mt::run(a, "'" + tt + "' '" + a.scratch + "/cold.scn' ring_latched_starts=1000 t_end_us=20", "dead");
            CHECK(z.status == 1);
            CHECK(z.fig("cal_fail") == 1);
            CHECK(z.fig("lock") == 0);
        }
        const int band = static_cast<int>(r.fig("final_band"));
        pasco::RingVco vco(pasco::ParamFile::load(tt), 1, false);
        const double target = (12 + 419430 / 524288.0) * 250e6;
        CHECK(vco.freq(band, 0.15, 0.5509) < target && vco.freq(band, 0.50, 0.5509) > target);

        // Every band 40 % slow.
        std::istringstream in(mt::read_text(tt));
        std::string line, slow;
        while (std::getline(in, line)) {
            if (line.rfind("vco_f_b", 0) == 0) {
                const size_t eq = line.find(" = ");
                line = line.substr(0, eq) + " = " + mt::num(0.6 * std::stod(line.substr(eq + 3)));
            }
            slow += line + "\n";
        }
        mt::write_text(a.scratch + "/slow.txt", slow);
        // Closed on band 0, the loop drives vctrl past the ring's table toward the rail: the
        // scenario's purpose (the sequencer's FAIL), so it goes on there (outside = flag).
        mt::Result f = mt::run(a, "'" + a.scratch + "/slow.txt' '" + a.scratch + "/cold.scn' t_end_us=32 window_cycles=100 outside=flag", "slow");
        CHECK(f.status == 1);
        CHECK(f.fig("cal_fail") == 1);
        CHECK(f.fig("lock") == 0);
        CHECK(f.figures.at("lock_time_us") == "none");
        CHECK(f.fig("outside_tables") == 1);
        CHECK(f.fig("time_outside_tables_us") > 0);
    });
}
