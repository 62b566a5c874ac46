// The preset start from the transistor loop bench's presets (benches/loop_presets.txt), as
// tests/cases/model/preset_frac.txt runs it (stub logic, 0.6 us):
//   corner=tt starts on tt's line, band 9, trim 6 (final_band, final_trim), vctrl 0.3444 V
//   (the first reference cycle's vctrl in the series, before the first pump pulse);
//   ss_hot and ff_cold on theirs (bands 6 and 11, trims 2 and 8; 0.3397 and 0.3464 V): the
//   trims nearest the pump's current wanted at each corner (2.92, 2.67 and 3.42 uA: the presets
//   file's header) on the trim DAC Icp(t) = Iu (8.42 + t) (spice/pasco_cp.sp); at tt, Iu =
//   0.209 uA, trim 6 gives 0.209 * 14.42 = 3.014 uA (3.2 % over; trim 5 2.805, 3.9 % under);
//   a file of its own with "tt 3 5 0.300 -0.2" gives band 3, trim 5, vctrl 0.300 V;
//   no corner, a corner that the file lacks, a garbled line (four fields, or a reference step
//   of 3 ns or more, or of -1 ns or less), a corner given twice and a missing file fail with status 2 and a message naming the fault.
// The ratio step placed by fb's edges (step_fb_edge, the loop bench's step_agreement), on the
// Verilated core at tt's line, N_F from 12.79999924 down by 1/32 (F 419430 to 403046), 0.9 us:
//   the run's n_f is the stepped word's (12.76874924); steps on fb edges 140 and 141 give the
//   same series up to the reference cycle in which fb edge 140 falls (near 565 ns, the series'
//   line 141) and differ within 60 cycles after it (the later step takes the word one division
//   later; the MASH's carries and then the pump show it some cycles on: line 161 when written);
//   a step_fb_edge of 1 or of 0, and one beside step_time_us, fail with status 2; one past the
//   run's end fails (status 3) naming the edge.
#include <sstream>

#include "model_test.h"

int main(int argc, char** argv) {
    return mt::run_test("test_model_preset", argc, argv, [](const mt::Args& a) {
        const std::string P = "'" + a.cases + "/dev_params.txt' '" + a.cases + "/preset_frac.txt' core=stub t_end_us=0.6 ";
        auto first_vctrl = [&](const std::string& series) {
            std::istringstream in(mt::read_text(series));
            std::string line;
            while (std::getline(in, line)) {
                if (line.empty() || line[0] == '#') continue;
                std::istringstream ws(line);
                double t, f, v;
                ws >> t >> f >> v;
                return v;
            }
            return -1.0;
        };
        struct Want { const char* c; int band, trim; double v; };
        for (const Want& w : {Want{"tt", 9, 6, 0.3444}, Want{"ss_hot", 6, 2, 0.3397}, Want{"ff_cold", 11, 8, 0.3464}}) {
            const std::string ser = a.scratch + "/series_" + w.c + ".txt";
            const mt::Result r = mt::run(a, P + "corner=" + w.c + " series=" + ser, std::string("preset_") + w.c);
            CHECK(r.status == 0 || r.status == 1);  // the stub has no lock detector
            CHECK_NEAR(r.fig("final_band"), w.band, 0);
            CHECK_NEAR(r.fig("final_trim"), w.trim, 0);
            CHECK_NEAR(first_vctrl(ser), w.v, 1e-6);
        }
        {
            const std::string f = a.scratch + "/own_presets.txt";
            mt::write_text(f, "# corner band trim vctrl ref_step\nss_hot 1 1 0.31 0\ntt 3 5 0.300 -0.2\n");
            const std::string ser = a.scratch + "/series_own.txt";
            const mt::Result r = mt::run(a, P + "corner=tt preset_file=" + f + " series=" + ser, "preset_own");
            CHECK_NEAR(r.fig("final_band"), 3, 0);
            CHECK_NEAR(r.fig("final_trim"), 5, 0);
            CHECK_NEAR(first_vctrl(ser), 0.300, 1e-6);
        }
        auto fails = [&](const std::string& args, const std::string& tag, const std::string& says) {
            const mt::Result r = mt::run(a, P + args, tag);
            CHECK(r.status == 2);
            const bool named = r.err.find(says) != std::string::npos;
            CHECK(named);
            if (!named) std::fprintf(stderr, "  %s: %s\n", tag.c_str(), r.err.c_str());
        };
        fails("", "no_corner", "needs corner");
        fails("corner=nokit", "no_line", "no line for corner nokit");
        const std::string g = a.scratch + "/garbled.txt";
        mt::write_text(g, "tt 7 9 0.31\n");
        fails("corner=tt preset_file=" + g, "garbled", "line 1: not \"corner band trim vctrl_V ref_step_ns\"");
        const std::string g2 = a.scratch + "/step.txt";
        mt::write_text(g2, "tt 7 9 0.31 3.0\n");
        fails("corner=tt preset_file=" + g2, "step", "line 1: band 7, trim 9, vctrl 0.31, ref_step_ns 3.0 out of range");
        const std::string g3 = a.scratch + "/step_neg.txt";
        mt::write_text(g3, "tt 7 9 0.31 -1.0\n");
        fails("corner=tt preset_file=" + g3, "step_neg", "line 1: band 7, trim 9, vctrl 0.31, ref_step_ns -1.0 out of range");
        const std::string d = a.scratch + "/twice.txt";
        mt::write_text(d, "tt 7 9 0.31 0\ntt 6 9 0.31 0\n");
        fails("corner=tt preset_file=" + d, "twice", "line 2: corner tt is given twice");
        fails("corner=tt preset_file=" + a.scratch + "/none.txt", "missing", "cannot be opened");

        // The step by fb edges.
        const std::string V = "'" + a.cases + "/dev_params.txt' '" + a.cases +
                              "/preset_frac.txt' corner=tt t_end_us=0.9 step_m=12 step_f=403046 ";
        auto series_lines = [&](const std::string& f) {
            std::vector<std::string> v;
            std::istringstream in(mt::read_text(f));
            std::string line;
            while (std::getline(in, line))
                if (!line.empty() && line[0] != '#') v.push_back(line);
            return v;
        };
        const std::string s140 = a.scratch + "/fb140.txt", s141 = a.scratch + "/fb141.txt";
        const mt::Result r140 = mt::run(a, V + "step_fb_edge=140 series=" + s140, "fb140");
        const mt::Result r141 = mt::run(a, V + "step_fb_edge=141 series=" + s141, "fb141");
        CHECK(r140.status == 0 || r140.status == 1);
        CHECK(r141.status == 0 || r141.status == 1);
        CHECK_NEAR(r140.fig("n_f"), 12 + 403046.0 / 524288.0, 1e-8);
        const std::vector<std::string> l140 = series_lines(s140), l141 = series_lines(s141);
        CHECK(l140.size() == l141.size() && l140.size() > 200);
        size_t first_diff = l140.size();
        for (size_t i = 0; i < l140.size() && i < l141.size(); ++i)
            if (l140[i] != l141[i]) { first_diff = i; break; }
        // fb edge 140 falls near 5 + 3.6 + 4 * 139 ns = 565 ns: reference cycle 141 ends at 565 ns
        CHECK(first_diff >= 140 && first_diff < 200);
        if (!(first_diff >= 140 && first_diff < 200)) std::fprintf(stderr, "  fb140/141: first difference at line %zu\n", first_diff);
        fails("corner=tt step_fb_edge=1 step_f=403046", "fb1", "step_fb_edge must be 2 or more");
        fails("corner=tt step_fb_edge=0 step_f=403046", "fb0", "step_fb_edge must be 2 or more");
        fails("corner=tt step_fb_edge=140 step_time_us=0.3 step_f=403046", "fb_and_time", "give one");
        {
            const mt::Result r = mt::run(a, V + "step_fb_edge=900", "fb_past");
            CHECK(r.status == 3);
            const bool named = r.err.find("before fb edge 899") != std::string::npos;
            CHECK(named);
            if (!named) std::fprintf(stderr, "  fb_past: %s\n", r.err.c_str());
        }
    });
}
