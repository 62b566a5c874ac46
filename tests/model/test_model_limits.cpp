// What the model knows: the ring's measured table (0.15 .. 0.50 V) while the ring runs and the
// pump's window (cp_window_lo_v .. cp_window_hi_v, 0.099 .. 0.589 V in the development file)
// while the pump is on (Loop, LoopConfig::outside). On the development file with the stub core,
// a preset start at N_F = 12.79999924 (3.2 GHz):
//   - inside: the band and vctrl that the ring's table gives run 2 us with status 0, no time
//     outside, vctrl's extremes inside 0.15 .. 0.50 V, and no message;
//   - forced above the table: band 15 (2.461 GHz at 0.50 V) from 0.47 V; the loop pulls vctrl up
//     through 0.50 V: status 4, nothing on stdout, and a message naming the time, vctrl =
//     0.5000 V and the table's last point; with outside = flag the same run goes on, prints
//     its first crossing at the same time (within 1 ns), the limit ring_table_hi, a time outside
//     above 0 and the figures that rest on it;
//   - forced below the table: band 0 (4.143 GHz at 0.15 V) from 0.18 V: status 4, the table's
//     first point (the forced starts lie 30 mV inside the table's ends: on the development
//     file's pump, 3.0 uA at trim 6, the loop crosses them at 0.68 and 0.78 us; from 50 mV, as
//     on the earlier file's 12.5 uA, it took 1.93 us above and did not cross below in 2 us);
//   - the window from the file: the inside run with cp_window_hi_v set 10 mV below its lock
//     point stops at the pump's window's top (cp_window_hi_v), with cp_window_lo_v 10 mV above
//     it at its bottom; without cp_window_lo_v or cp_window_hi_v in the file the run fails with
//     status 2 naming the key;
//   - the bandwidth analysis takes no outside = flag (status 2).
#include <map>
#include <sstream>

#include "model_test.h"

namespace {

// The parameter file's text with key's line replaced by "key = value" (value empty: removed).
std::string with_key(const std::string& text, const std::string& key, const std::string& value) {
    std::istringstream in(text);
    std::ostringstream out;
    std::string line;
    bool found = false;
    while (std::getline(in, line)) {
        if (line.rfind(key + " ", 0) == 0 || line.rfind(key + "=", 0) == 0) {
            found = true;
            if (!value.empty()) out << key << " = " << value << "\n";
            continue;
        }
        out << line << "\n";
    }
    if (!found) throw std::runtime_error("no line for " + key + " in the development file");
    return out.str();
}

// The time (us) in a stop's message "... at t = X us: ...".
double stop_time_us(const std::string& err) {
    const size_t a = err.find("at t = ");
    if (a == std::string::npos) return NAN;
    return std::stod(err.substr(a + 7));
}

}  // namespace

int main(int argc, char** argv) {
    return mt::run_test("test_model_limits", argc, argv, [](const mt::Args& a) {
        const std::string dev = mt::read_text(a.cases + "/dev_params.txt");
        const std::string pdev = "'" + a.cases + "/dev_params.txt'";
        const std::string scn = a.scratch + "/preset.scn";
        mt::write_text(scn, "core = stub\nstart = preset\nmode = fractional\nm = 12\nf = 419430\npreset_trim = 6\n"
                            "phase_error_ns = 0.2\nt_end_us = 2\n");
        // Inside: the ring's own table picks the band and vctrl.
        const mt::Result in = mt::run(a, pdev + " '" + scn + "'", "inside");
        CHECK(in.status == 0);
        CHECK(in.err.empty());
        CHECK_NEAR(in.fig("time_outside_tables_us"), 0.0, 0.0);
        CHECK(in.fig("vctrl_min_v") >= 0.15 && in.fig("vctrl_max_v") <= 0.50);
        const double vlock = in.fig("final_vctrl_v");
        CHECK(vlock > 0.16 && vlock < 0.49);

        // Forced above the table's last point.
        const std::string hi = " '" + scn + "' preset_band=15 preset_vctrl_v=0.47";
        const mt::Result up = mt::run(a, pdev + hi, "above");
        CHECK(up.status == 4);
        CHECK(up.out.empty());
        CHECK(up.err.find("above the ring table's last point") != std::string::npos);
        CHECK(up.err.find("vctrl = 0.5000 V") != std::string::npos);
        const double t_up = stop_time_us(up.err);
        CHECK(t_up > 0.004 && t_up < 2.0);
        // The same with outside = flag: it goes on and says where and how long.
        const mt::Result fl = mt::run(a, pdev + hi + " outside=flag", "above_flag");
        CHECK(fl.status <= 1);  // band 15 cannot reach 3.2 GHz: no settling
        CHECK(fl.figures.count("outside_tables_first_limit") && fl.figures.at("outside_tables_first_limit") == "ring_table_hi");
        CHECK_NEAR(fl.fig("outside_tables_first_us"), t_up, 1e-3);
        CHECK_NEAR(fl.fig("outside_tables_first_vctrl_v"), 0.50, 1e-6);
        CHECK(fl.fig("time_outside_tables_us") > 0.0 && fl.fig("time_outside_tables_us") <= 2.0 - t_up + 1e-3);
        CHECK(fl.fig("vctrl_max_v") > 0.50);
        CHECK(fl.figures.count("outside_tables_flagged") && fl.figures.at("outside_tables_flagged").find("freq_error_ppm") != std::string::npos);

        // Forced below the table's first point.
        const mt::Result dn = mt::run(a, pdev + " '" + scn + "' preset_band=0 preset_vctrl_v=0.18", "below");
        CHECK(dn.status == 4);
        CHECK(dn.out.empty());
        CHECK(dn.err.find("below the ring table's first point") != std::string::npos);
        CHECK(dn.err.find("vctrl = 0.1500 V") != std::string::npos);

        // The pump's window, read from the file.
        {
            char v[32];
            std::snprintf(v, sizeof v, "%.4f", vlock - 0.010);
            mt::write_text(a.scratch + "/win_hi.txt", with_key(dev, "cp_window_hi_v", v));
            const mt::Result w = mt::run(a, "'" + a.scratch + "/win_hi.txt' '" + scn + "'", "win_hi");
            CHECK(w.status == 4);
            CHECK(w.err.find("above the pump's window (cp_window_hi_v)") != std::string::npos);
            std::snprintf(v, sizeof v, "%.4f", vlock + 0.010);
            mt::write_text(a.scratch + "/win_lo.txt", with_key(dev, "cp_window_lo_v", v));
            const mt::Result l = mt::run(a, "'" + a.scratch + "/win_lo.txt' '" + scn + "'", "win_lo");
            CHECK(l.status == 4);
            CHECK(l.err.find("below the pump's window (cp_window_lo_v)") != std::string::npos);
        }
        for (const char* key : {"cp_window_lo_v", "cp_window_hi_v"}) {
            const std::string f = a.scratch + "/no_" + key + ".txt";
            mt::write_text(f, with_key(dev, key, ""));
            const mt::Result r = mt::run(a, "'" + f + "' '" + scn + "'", std::string("no_") + key);
            CHECK(r.status == 2);
            mt::check(r.err.find(key) != std::string::npos, std::string("the message names ") + key + ": " + r.err, __FILE__, __LINE__);
        }

        // The bandwidth analysis always stops at its limits.
        const mt::Result bw = mt::run(a, pdev + " '" + scn + "' analysis=bandwidth outside=flag", "bw_flag");
        CHECK(bw.status == 2);
        CHECK(bw.err.find("is for transient runs") != std::string::npos);
    });
}
