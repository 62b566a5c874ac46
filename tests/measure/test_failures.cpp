// Faults make the tool fail: each data fault exits 1 with nothing on stdout and a message on
// stderr that names the file and the fault; each usage error exits 2. The faulty inputs are
// committed under the cases folder (a missing one fails this test: it is checked to be
// there first, so "cannot open" never stands in for the fault it holds).
#include "pasco_measure.h"
#include "testlib.h"

int main(int argc, char** argv) {
    tl::Args a = tl::args(argc, argv);
    return tl::run_test("measure_failures", [&] {
        const std::string col = "v(xpll.p0)";
        struct Case {
            const char* file;   // under the cases folder ("" for a file that is not there)
            const char* words;  // what the message must say
        };
        const Case cases[] = {
            {"empty.txt", "empty file"},
            {"garbled.txt", "'abc' is not a number"},
            {"ragged.txt", "ragged row"},
            {"no_header.txt", "missing header"},
            {"second_header.txt", "second header"},
            {"time_back.txt", "time goes back"},
            {"nan.txt", "not a finite number"},
            {"header_only.txt", "no data rows"},
            {"no_singlescale.txt", "wr_singlescale"},
            {"truncated.txt", "is not a number"},
            {"flat.txt", "0 edge(s)"},
        };
        for (const Case& c : cases) {
            const std::string f = a.cases + "/" + c.file;
            CHECK_MSG(tl::readable(f), f);
            for (const char* cmd : {"freq", "tie", "periods"}) {
                tl::Run r = tl::run({a.tool, cmd, f, "--col", col, "--level", "0.275"}, a.scratch);
                CHECK_MSG(r.code == 1, std::string(c.file) + " " + cmd + ": exit " + std::to_string(r.code));
                CHECK_MSG(r.out.empty(), std::string(c.file) + " " + cmd + ": printed " + r.out);
                CHECK_MSG(tl::contains(r.err, f), std::string(c.file) + ": " + r.err);
                CHECK_MSG(tl::contains(r.err, c.words), std::string(c.file) + ": " + r.err);
            }
            tl::Run r = tl::run({a.tool, "lock", f, "--vco", col, "--ref", "v(ref)", "--level", "0.275", "--ref-level",
                                 "0.35", "--cycles", "2", "--ratio", "6.4"},
                                a.scratch);
            CHECK_MSG(r.code == 1 && r.out.empty() && tl::contains(r.err, f) && tl::contains(r.err, c.words),
                      std::string(c.file) + " lock: " + r.err);
        }
        // The library throws on the same files.
        for (const Case& c : cases) {
            if (std::string(c.file) == "flat.txt") continue;  // a good file without edges
            bool threw = false;
            try {
                pasco::read_wrdata(a.cases + "/" + c.file, {col});
            } catch (const pasco::MeasureError& e) {
                threw = tl::contains(e.what(), c.words);
            }
            CHECK_MSG(threw, c.file);
        }

        // A file that is not there.
        const std::string gone = a.scratch + "/no_such_file.txt";
        {
            tl::Run r = tl::run({a.tool, "freq", gone, "--col", col, "--level", "0.275"}, a.scratch);
            CHECK(r.code == 1);
            CHECK(r.out.empty());
            CHECK_MSG(tl::contains(r.err, gone) && tl::contains(r.err, "cannot open"), r.err);
        }
        // A column that is not there, in a good file: the message lists the columns.
        const std::string good = a.cases + "/ngspice_pulse.txt";
        CHECK_MSG(tl::readable(good), good);
        {
            tl::Run r = tl::run({a.tool, "freq", good, "--col", "v(xdut.n2)", "--level", "0.275"}, a.scratch);
            CHECK(r.code == 1);
            CHECK(r.out.empty());
            CHECK_MSG(tl::contains(r.err, good) && tl::contains(r.err, "no column 'v(xdut.n2)'") &&
                          tl::contains(r.err, "v(xdut.n1)"),
                      r.err);
            r = tl::run({a.tool, "lock", good, "--vco", "v(xdut.n1)", "--ref", "v(nope)", "--level", "0.275",
                         "--ref-level", "0.35", "--cycles", "2", "--ratio", "6.4"},
                        a.scratch);
            CHECK(r.code == 1);
            CHECK(r.out.empty());
            CHECK_MSG(tl::contains(r.err, "no column 'v(nope)'"), r.err);
        }
        // The same good file passes, so the faults above are the files', not the harness's.
        {
            tl::Run r = tl::run({a.tool, "freq", good, "--col", "v(xdut.n1)", "--level", "0.275"}, a.scratch);
            CHECK_MSG(r.code == 0, r.err);
            CHECK_MSG(tl::within_ppm(tl::value(r.out, "freq_hz"), 1.6e9, 1), r.out);
        }
        // --tstop: the data reach 9.5 ns; a run said to stop at 10 ns ended early.
        {
            tl::Run r = tl::run({a.tool, "freq", good, "--col", "v(xdut.n1)", "--level", "0.275", "--tstop", "9.5e-9"},
                                a.scratch);
            CHECK_MSG(r.code == 0, r.err);
            r = tl::run({a.tool, "freq", good, "--col", "v(xdut.n1)", "--level", "0.275", "--tstop", "10e-9"}, a.scratch);
            CHECK(r.code == 1);
            CHECK(r.out.empty());
            CHECK_MSG(tl::contains(r.err, good) && tl::contains(r.err, "stopped early"), r.err);
            r = tl::run({a.tool, "lock", good, "--vco", "v(xdut.n1)", "--ref", "v(ref)", "--level", "0.275",
                         "--ref-level", "0.35", "--cycles", "2", "--ratio", "6.4", "--tstop", "10e-9"},
                        a.scratch);
            CHECK(r.code == 1);
            CHECK_MSG(tl::contains(r.err, "stopped early"), r.err);
        }
        // Too few edges for the window, and a window that reaches past where the clock stopped.
        {
            tl::Run r = tl::run({a.tool, "tie", good, "--col", "v(xdut.n1)", "--level", "0.275", "--from", "1e-9",
                                 "--to", "1.5e-9"},
                                a.scratch);
            CHECK(r.code == 1);
            CHECK(r.out.empty());
            CHECK_MSG(tl::contains(r.err, "1 edge(s) in the window") && tl::contains(r.err, "3 or more"), r.err);
            r = tl::run({a.tool, "lock", good, "--vco", "v(xdut.n1)", "--ref", "v(ref)", "--level", "0.275",
                         "--ref-level", "0.35", "--cycles", "3", "--ratio", "6.4"},
                        a.scratch);
            CHECK(r.code == 1);
            CHECK(r.out.empty());
            CHECK_MSG(tl::contains(r.err, "needs 4 reference edges, there are 3"), r.err);

            const std::string stops = a.scratch + "/stops.txt";
            tl::Clock c = tl::steady(312.5e-12, 0.1e-9, 0.5, 6e-9, 0.55, 20e-12);
            tl::write_wrdata(stops, {col}, {c}, 10e-9, 0.5e-12, 1.5e-12);
            r = tl::run({a.tool, "freq", stops, "--col", col, "--level", "0.275"}, a.scratch);
            CHECK(r.code == 1);
            CHECK(r.out.empty());
            CHECK_MSG(tl::contains(r.err, stops) && tl::contains(r.err, "stopped"), r.err);
            r = tl::run({a.tool, "freq", stops, "--col", col, "--level", "0.275", "--to", "5e-9"}, a.scratch);
            CHECK_MSG(r.code == 0, r.err);
            r = tl::run({a.tool, "freq", stops, "--col", col, "--level", "0.275", "--from", "4e-9", "--to", "8e-9"},
                        a.scratch);
            CHECK(r.code == 1);
            CHECK_MSG(tl::contains(r.err, "stopped"), r.err);

            // A clock that starts at 5 ns: measured from the record's start it is the start-up;
            // a window from 1 ns that it does not cover is a fault.
            const std::string late = a.scratch + "/starts_late.txt";
            tl::Clock cl = tl::steady(312.5e-12, 5e-9, 0.5, 9.5e-9, 0.55, 20e-12);
            tl::write_wrdata(late, {col}, {cl}, 10e-9, 0.5e-12, 1.5e-12);
            r = tl::run({a.tool, "freq", late, "--col", col, "--level", "0.275"}, a.scratch);
            CHECK_MSG(r.code == 0, r.err);
            r = tl::run({a.tool, "freq", late, "--col", col, "--level", "0.275", "--from", "1e-9"}, a.scratch);
            CHECK(r.code == 1);
            CHECK(r.out.empty());
            CHECK_MSG(tl::contains(r.err, late) && tl::contains(r.err, "started late"), r.err);
        }

        // Usage errors: exit 2, nothing on stdout.
        const std::vector<std::vector<std::string>> usage = {
            {a.tool},
            {a.tool, "freq"},
            {a.tool, "frequency", good, "--col", "v(xdut.n1)", "--level", "0.275"},
            {a.tool, "freq", good, "--col", "v(xdut.n1)"},
            {a.tool, "freq", good, "--level", "0.275"},
            {a.tool, "freq", good, "--col", "v(xdut.n1)", "--level", "0.2x"},
            {a.tool, "freq", good, "--col", "v(xdut.n1)", "--level", "0.275", "--edge", "up"},
            {a.tool, "freq", good, "--col", "v(xdut.n1)", "--level", "0.275", "--cycles", "3"},
            {a.tool, "freq", good, "--col", "v(xdut.n1)", "--level", "0.275", "--from"},
            {a.tool, "freq", good, "--col", "v(xdut.n1)", "--level", "0.275", "--level", "0.3"},
            {a.tool, "lock", good, "--vco", "v(xdut.n1)", "--ref", "v(ref)", "--level", "0.275", "--ref-level", "0.35",
             "--cycles", "2.5", "--ratio", "6.4"},
            {a.tool, "lock", good, "--vco", "v(xdut.n1)", "--ref", "v(ref)", "--level", "0.275", "--ref-level", "0.35",
             "--cycles", "2"},
            {a.tool, "lock", good, "--vco", "v(ref)", "--ref", "v(ref)", "--level", "0.275", "--ref-level", "0.35",
             "--cycles", "2", "--ratio", "6.4"},
        };
        for (const auto& u : usage) {
            tl::Run r = tl::run(u, a.scratch);
            std::string line;
            for (std::size_t i = 1; i < u.size(); ++i) line += u[i] + " ";
            CHECK_MSG(r.code == 2, line + ": exit " + std::to_string(r.code));
            CHECK_MSG(r.out.empty(), line);
            CHECK_MSG(!r.err.empty(), line);
        }

        // --help documents every command and output line.
        tl::Run h = tl::run({a.tool, "--help"}, a.scratch);
        CHECK(h.code == 0);
        for (const char* w : {"freq FILE", "tie FILE", "periods FILE", "lock FILE", "refavg FILE", "freq_hz =",
                              "tie_pp_ps =", "tie_rms_ps =", "vco_hz =", "ref_hz =", "freq_error_ppm =", "--series",
                              "--hyst", "--tstop", "Exit status"})
            CHECK_MSG(tl::contains(h.out, w), w);
    });
}
