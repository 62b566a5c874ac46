// A missing or garbled parameter file fails, with a message that names the fault: the program
// exits with status 2 and says what is wrong for a file that is missing, empty, has a line
// without '=', a value that is not a number (or is infinite), a key given twice, a key that
// is missing, a key that no block reads, or a value outside its range; and the development
// file itself runs (a preset start, 1 us: the loop settles at 0.86 us on the file's pump, 2.6 uA
// at the preset's trim 4, and settled at 0.51 us on the earlier file's 10.0 uA, for which 0.6 us
// was enough). A
// scenario with an unknown key or a bad value also fails with status 2.
#include "model_test.h"

namespace {

std::string without(const std::string& text, const std::string& key) {
    std::istringstream in(text);
    std::string line, out;
    while (std::getline(in, line))
        if (line.rfind(key + " ", 0) != 0) out += line + "\n";
    return out;
}

std::string replaced(const std::string& text, const std::string& key, const std::string& value) {
    std::istringstream in(text);
    std::string line, out;
    while (std::getline(in, line))
        out += (line.rfind(key + " ", 0) == 0 ? key + " = " + value : line) + "\n";
    return out;
}

}  // namespace

int main(int argc, char** argv) {
    return mt::run_test("test_model_params", argc, argv, [](const mt::Args& a) {
        const std::string good = mt::read_text(a.cases + "/dev_params.txt");
        const std::string scn = a.scratch + "/short.scn";
        mt::write_text(scn, "core = stub\nstart = preset\nmode = integer\nt_end_us = 1\npreset_band = 6\n");
        auto try_params = [&](const std::string& text, const std::string& tag) {
            const std::string path = a.scratch + "/" + tag + ".txt";
            mt::write_text(path, text);
            return mt::run(a, "'" + path + "' '" + scn + "'", tag);
        };
        {
            mt::Result r = try_params(good, "good");
            CHECK(r.status == 0);
            CHECK(r.figures.count("freq_error_ppm") == 1);
        }
        {
            mt::Result r = mt::run(a, "'" + a.scratch + "/no_such_file.txt' '" + scn + "'", "nofile");
            CHECK(r.status == 2);
            CHECK(r.err.find("cannot be opened") != std::string::npos);
        }
        struct Case {
            std::string tag, text, says;
        };
        const std::vector<Case> cases = {
            {"empty", "# nothing\n", "holds no parameter"},
            {"missing_key", without(good, "lpf_c1_pf"), "missing key lpf_c1_pf"},
            {"missing_band", without(good, "vco_f_b11_0p325_ghz"), "missing key vco_f_b11_0p325_ghz"},
            {"no_equals", good + "cp_leak_na 3\n", "no '='"},
            {"not_number", replaced(good, "pfd_up_min_ps", "70.77ps"), "pfd_up_min_ps = \"70.77ps\" is not a finite number"},
            {"empty_value", replaced(good, "lpf_r1_kohm", ""), "is not a finite number"},
            {"infinite", replaced(good, "lpf_r1_kohm", "inf"), "is not a finite number"},
            {"twice", good + "lpf_r1_kohm = 12\n", "lpf_r1_kohm is given twice"},
            {"stray", good + "lpf_r2_kohm = 1\n", "keys that no block reads: lpf_r2_kohm"},
            {"range", replaced(good, "lpf_c2_pf", "-2"), "lpf_c2_pf = -2 is outside"},
            {"bad_key", good + "Lpf = 1\n", "is not a key"},
            {"falling_band", replaced(good, "vco_f_b3_0p4_ghz", "1.0"), "does not rise with vctrl"},
        };
        for (const auto& c : cases) {
            mt::Result r = try_params(c.text, c.tag);
            mt::check(r.status == 2, c.tag + ": status " + std::to_string(r.status) + ", want 2", __FILE__, __LINE__);
            mt::check(r.err.find(c.says) != std::string::npos, c.tag + ": message \"" + r.err + "\" lacks \"" + c.says + "\"", __FILE__, __LINE__);
            CHECK(r.out.find("freq_error_ppm") == std::string::npos);
        }
        {
            mt::write_text(a.scratch + "/bad.scn", "core = stub\nmdoe = integer\n");
            mt::Result r = mt::run(a, "'" + a.cases + "/dev_params.txt' '" + a.scratch + "/bad.scn'", "badscn");
            CHECK(r.status == 2);
            CHECK(r.err.find("unknown scenario key \"mdoe\"") != std::string::npos);
            mt::Result r2 = mt::run(a, "'" + a.cases + "/dev_params.txt' '" + scn + "' m=twelve", "badval");
            CHECK(r2.status == 2);
            CHECK(r2.err.find("is not a number") != std::string::npos);
            mt::Result r3 = mt::run(a, "'" + a.cases + "/dev_params.txt'", "usage");
            CHECK(r3.status == 2);
        }
    });
}
