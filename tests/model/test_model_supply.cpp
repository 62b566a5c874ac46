// The ring's tables and the LDO, against the figures they are built from.
//   Ring: every band reproduces its five table points exactly (band 6: 2.856 .. 3.533 GHz), is
//   monotone between them, and its gain at 0.325 V lies between the slopes of the segments on
//   either side (band 6: 2.347 and 2.200 GHz/V); a step of vreg of 10 mV moves the frequency by
//   kvreg x 10 mV (58.7 MHz with 5.87 GHz/V), upward for a higher vreg.
//   LDO: vreg is 0 before en, within 2 % of ldo_vreg_v exactly ldo_start_ns after en (0.98 V),
//   and with en low again (the sequencer's restart of the LDO) it falls at 0.1 V/ns
//   (Ldo::kOffSlewVPerNs): 0.1 V below its level 1 ns after en's fall, 0 from 5.51 ns on and
//   while en stays low; en high again 256 ns after the fall (the sequencer's off-time) restarts
//   it from 0, within 2 % ldo_start_ns later as at the first start; a rise 1 ns into a fall
//   starts from the level it reached (0.4509 V) and reaches V - 0.02 (V - 0.4509) at ldo_start_ns;
//   and the rejection is the bench's at 1, 10 and 100 MHz (-10.4, -10.4, -23.4 dB), the mean
//   of the two in dB at 31.6 MHz (-16.9 dB), held outside 1 .. 100 MHz; a 10 mV peak-to-peak
//   ripple at 25 MHz gives vreg a peak of 5 mV at -15.6 dB (-10.4 - 13 log10(2.5)), 0.83 mV.
//   The rejection table (ldo_psrr_*) of its own: -10, -20, -30, -45, -50 dB at 10 kHz, 100 kHz,
//   1 MHz, 10 MHz and 1 GHz gives -25 dB at 316 kHz, -47.5 dB at 100 MHz (log f), -10 dB at
//   1 kHz and -50 dB at 10 GHz (held only outside 10 kHz .. 1 GHz); a table that does not span
//   10 kHz to 1 GHz, one that falls in Hz and one with a point missing fail.
//   In the loop the ring's vreg settles at the table's (the ring bench ran the LDO with the ring
//   as its load): with the LDO bench's vreg 10 mV above the table's, the ring free-running at a
//   preset (band 6, 0.325 V) runs at the table's 3.232 GHz, not 58.7 MHz faster.
//   The nine-point table (the bench model's ring stage): its four more points are read where
//   all 64 are there, reproduced exactly, and a partial set or a falling one fails.
//   The gain measurement's chord (run.h's chord_gain, at the loop's vreg, the table's): band 6
//   from 0.25 to 0.40 V is the table's (3.397 - 3.056) GHz / 0.15 V = 2.2733 GHz/V, with kvreg
//   at 0 or at 50 GHz/V alike.
//   In the loop (the program, stub logic, integer N = 12, no noise): that ripple moves the ring
//   by kvreg x 0.83 mV = 4.89 MHz peak, a phase of 4.89 MHz / (2 pi 25 MHz) cycles peak, which
//   the loop passes as |1 - H(25 MHz)|: a peak-to-peak time-interval error of
//   2 x 0.0311 / 3 GHz x |1 - H| = 20.7 ps x |1 - H|, within 5 %.
#include "charge_pump.h"
#include "ldo.h"
#include "run.h"
#include "small_signal.h"
#include "model_test.h"
#include "ring_vco.h"

int main(int argc, char** argv) {
    return mt::run_test("test_model_supply", argc, argv, [](const mt::Args& a) {
        const pasco::ParamFile p = mt::dev_params(a);
        pasco::RingVco vco(p, 1, false);
        const double vr = vco.table_vreg();
        CHECK_NEAR(vr, 0.5509, 1e-12);
        const double b6[5] = {2.856, 3.056, 3.232, 3.397, 3.533};
        for (int k = 0; k < 5; ++k) CHECK_NEAR(vco.freq(6, pasco::RingVco::kTableV[k], vr), b6[k] * 1e9, 1.0);
        CHECK_NEAR(vco.freq(0, 0.15, vr), 4.143e9, 1.0);
        CHECK_NEAR(vco.freq(15, 0.50, vr), 2.461e9, 1.0);
        CHECK_NEAR(pasco::chord_gain(vco, 6, 0.25, 0.40), (3.397 - 3.056) * 1e9 / 0.15, 10.0);
        for (double kv : {0.0, 50.0}) {
            pasco::RingVco k(mt::dev_params(a, {{"vco_kvreg_ghz_per_v", kv}}), 1, false);
            CHECK_NEAR(pasco::chord_gain(k, 6, 0.25, 0.40), (3.397 - 3.056) * 1e9 / 0.15, 10.0);
        }
        bool mono = true;
        for (int b = 0; b < 16; ++b)
            for (double v = 0.10; v < 0.55; v += 0.001) mono = mono && vco.freq(b, v + 0.001, vr) > vco.freq(b, v, vr);
        CHECK(mono);
        // Higher code, lower frequency, at the middle of the window.
        bool down = true;
        for (int b = 0; b < 15; ++b) down = down && vco.freq(b + 1, 0.325, vr) < vco.freq(b, 0.325, vr);
        CHECK(down);
        const double k6 = vco.kvco(6, 0.325);
        CHECK(k6 < (3.232 - 3.056) / 0.075 * 1e9 && k6 > (3.397 - 3.232) / 0.075 * 1e9);
        CHECK_NEAR(vco.freq(6, 0.30, vr + 0.01) - vco.freq(6, 0.30, vr), 5.87e9 * 0.01, 1.0);
        // The nine-point table: band 6 given 2.960, 3.150, 3.315 and 3.470 GHz at 0.20, 0.30,
        // 0.35 and 0.45 V (every other band its five-point values there) reproduces all nine
        // points, and at 0.30 V differs from the five-point table's PCHIP value; one of the 64
        // fine points missing, or a fine point that breaks the rise, fails.
        {
            const double v4[4] = {0.20, 0.30, 0.35, 0.45};
            const char* n4[4] = {"0p2", "0p3", "0p35", "0p45"};
            const double b6f[4] = {2.960, 3.150, 3.315, 3.470};
            pasco::ParamFile q = p;
            for (int b = 0; b < 16; ++b)
                for (int k = 0; k < 4; ++k)
                    q = q.with("vco_f_b" + std::to_string(b) + "_" + n4[k] + "_ghz",
                               b == 6 ? b6f[k] : vco.freq(b, v4[k], vr) / 1e9);
            pasco::RingVco fine(q, 1, false);
            for (int k = 0; k < 5; ++k) CHECK_NEAR(fine.freq(6, pasco::RingVco::kTableV[k], vr), b6[k] * 1e9, 1.0);
            for (int k = 0; k < 4; ++k) CHECK_NEAR(fine.freq(6, v4[k], vr), b6f[k] * 1e9, 1.0);
            CHECK(std::fabs(vco.freq(6, 0.30, vr) - 3.150e9) > 1e6);
            CHECK_NEAR(fine.freq(7, 0.30, vr), vco.freq(7, 0.30, vr), 1.0);
            bool threw = false;
            try {
                pasco::RingVco partial(p.with("vco_f_b3_0p35_ghz", vco.freq(3, 0.35, vr) / 1e9), 1, false);
            } catch (const pasco::ParamError& e) {
                threw = std::string(e.what()).find("holds 1 of the 64 points") != std::string::npos;
            }
            CHECK(threw);
            threw = false;
            try {
                pasco::RingVco bad(q.with("vco_f_b6_0p3_ghz", 3.300), 1, false);
            } catch (const pasco::ParamError& e) {
                threw = std::string(e.what()).find("does not rise with vctrl") != std::string::npos;
            }
            CHECK(threw);
        }

        pasco::Ldo ldo(p);
        CHECK_NEAR(ldo.vreg(1e-6), 0.0, 0.0);
        ldo.enable(10e-9);
        CHECK_NEAR(ldo.vreg(10e-9), 0.0, 1e-15);
        CHECK_NEAR(ldo.vreg(10e-9 + 11.9e-9), 0.98 * 0.5509, 1e-12);
        CHECK_NEAR(ldo.vreg(1e-6), 0.5509, 1e-9);
        {
            // en low at 2 us, high again 256 ns later; a second copy restarted 1 ns into its fall
            pasco::Ldo off = ldo, quick = ldo;
            off.disable(2e-6);
            CHECK(!off.on());
            CHECK_NEAR(off.vreg(2e-6), 0.5509, 1e-9);
            CHECK_NEAR(off.vreg(2e-6 + 1e-9), 0.5509 - 0.1, 1e-9);
            CHECK_NEAR(off.vreg(2e-6 + 5.5e-9), 0.5509 - 0.55, 1e-9);
            CHECK_NEAR(off.vreg(2e-6 + 5.6e-9), 0.0, 0.0);
            CHECK_NEAR(off.vreg(2e-6 + 255e-9), 0.0, 0.0);
            off.enable(2.256e-6);
            CHECK_NEAR(off.vreg(2.256e-6), 0.0, 1e-15);
            CHECK_NEAR(off.vreg(2.256e-6 + 11.9e-9), 0.98 * 0.5509, 1e-12);
            CHECK_NEAR(off.vreg(3e-6), 0.5509, 1e-9);
            quick.disable(2e-6);
            quick.enable(2e-6 + 1e-9);
            CHECK_NEAR(quick.vreg(2e-6 + 1e-9), 0.4509, 1e-9);
            CHECK_NEAR(quick.vreg(2e-6 + 1e-9 + 11.9e-9), 0.5509 - 0.02 * (0.5509 - 0.4509), 1e-12);
        }
        CHECK_NEAR(20 * std::log10(ldo.rejection(1e6)), -10.4, 1e-9);
        CHECK_NEAR(20 * std::log10(ldo.rejection(1e7)), -10.4, 1e-9);
        CHECK_NEAR(20 * std::log10(ldo.rejection(1e8)), -23.4, 1e-9);
        CHECK_NEAR(20 * std::log10(ldo.rejection(std::sqrt(1e7 * 1e8))), -16.9, 1e-9);
        CHECK_NEAR(20 * std::log10(ldo.rejection(1e3)), -10.4, 1e-9);
        CHECK_NEAR(20 * std::log10(ldo.rejection(1e9)), -23.4, 1e-9);
        {
            std::map<std::string, double> t{{"ldo_psrr_n", 5}};
            const double hz[5] = {1e4, 1e5, 1e6, 1e7, 1e9}, db[5] = {-10, -20, -30, -45, -50};
            for (int k = 0; k < 5; ++k) {
                t["ldo_psrr_hz_" + std::to_string(k)] = hz[k];
                t["ldo_psrr_db_" + std::to_string(k)] = db[k];
            }
            pasco::Ldo tab(mt::dev_params(a, t));
            CHECK_NEAR(20 * std::log10(tab.rejection(std::sqrt(1e5 * 1e6))), -25.0, 1e-9);
            CHECK_NEAR(20 * std::log10(tab.rejection(1e8)), -47.5, 1e-9);
            CHECK_NEAR(20 * std::log10(tab.rejection(1e3)), -10.0, 1e-9);
            CHECK_NEAR(20 * std::log10(tab.rejection(1e10)), -50.0, 1e-9);
            auto throws = [&](std::map<std::string, double> bad, const std::string& says) {
                std::map<std::string, double> u = t;
                for (auto& kv : bad) u[kv.first] = kv.second;
                std::string msg;
                try {
                    pasco::Ldo l(mt::dev_params(a, u));
                } catch (const pasco::ParamError& e) {
                    msg = e.what();
                }
                CHECK(msg.find(says) != std::string::npos);
            };
            throws({{"ldo_psrr_hz_0", 2e4}}, "must span 10 kHz to 1 GHz");
            throws({{"ldo_psrr_hz_4", 5e8}}, "must span 10 kHz to 1 GHz");
            throws({{"ldo_psrr_hz_2", 1e4}}, "ldo_psrr_hz_2 does not rise");
            throws({{"ldo_psrr_n", 6}}, "missing key ldo_psrr_hz_5");
        }
        {
            const std::string f = a.scratch + "/vreg_up.txt", ser = a.scratch + "/vreg_up_series.txt";
            std::string txt = mt::read_text(a.cases + "/dev_params.txt");
            const size_t at = txt.find("ldo_vreg_v = 0.5509");
            CHECK(at != std::string::npos);
            if (at != std::string::npos) txt.replace(at, 19, "ldo_vreg_v = 0.5609");
            mt::write_text(f, txt);
            mt::run(a, "'" + f + "' '" + a.cases + "/preset_frac.txt' core=stub preset_file= preset_band=6 preset_vctrl_v=0.325 t_end_us=0.6 series=" + ser, "vreg_up");
            std::istringstream in(mt::read_text(ser));
            std::string line;
            int n = 0;
            double fr = 0;
            while (std::getline(in, line)) {
                if (line.empty() || line[0] == '#') continue;
                if (++n == 3) { std::istringstream ws(line); double t; ws >> t >> fr; break; }
            }
            CHECK_NEAR(fr, vco.freq(6, 0.325, 0.5509), 1e3);
            CHECK_NEAR(fr, 3.232e9, 1e6);
        }
        // 10 mV peak-to-peak at 25 MHz: vreg's peak, sampled over a period.
        pasco::Ldo rip(p);
        rip.preset_on();
        rip.set_ripple(0.005, 25e6);
        double hi = -1, lo = 1;
        for (int k = 0; k < 400; ++k) {
            const double v = rip.vreg(1e-6 + k * 0.1e-9);
            hi = std::max(hi, v);
            lo = std::min(lo, v);
        }
        const double db25 = -10.4 + (-23.4 + 10.4) * std::log10(2.5);
        CHECK_NEAR(0.5 * (hi - lo), 0.005 * std::pow(10.0, db25 / 20), 1e-7);

        mt::write_text(a.scratch + "/ripple.scn", "core = stub\nstart = preset\nmode = integer\nm = 12\nf = 0\npreset_band = -1\n"
                                                  "preset_trim = 4\nt_end_us = 12\nripple_mv_pp = 10\nripple_mhz = 25\njitter_window_us = 4\n");
        mt::Result r = mt::run(a, "'" + a.cases + "/dev_params.txt' '" + a.scratch + "/ripple.scn'", "ripple");
        CHECK(r.status == 0);
        const double v = r.fig("final_vctrl_v");
        const int band = static_cast<int>(r.fig("final_band"));
        pasco::ChargePump cp(p);
        cp.set_trim(4);
        pasco::SmallSignal ss{cp.icp(v), vco.kvco(band, v), 12, 10e3, 100e-12, 2e-12};
        const double vrip = 0.005 * std::pow(10.0, db25 / 20);
        const double phase_pk = 5.87e9 * vrip / (2 * 3.14159265358979 * 25e6);
        const double want = 2 * phase_pk / 3e9 * std::abs(1.0 - ss.h(25e6)) * 1e12;
        CHECK_NEAR(want, 20.7 * std::abs(1.0 - ss.h(25e6)), 0.2);
        CHECK_NEAR(r.fig("tie_pp_ps"), want, 0.05 * want);
    });
}
