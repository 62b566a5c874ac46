// Known answer on ngspice's own output: the committed wrdata file made by the committed
// deck (a 1.6 GHz pulse clock with linear 20 ps edges inside a subcircuit, rising through
// mid-swing at 110 ps + 625 ps*k, and a 250 MHz reference rising at 1.015 ns + 4 ns*k), and
// the same deck run now by the ngspice on this machine (a missing ngspice fails the test).
#include "pasco_measure.h"
#include "testlib.h"

namespace {

void check_file(const tl::Args& a, const std::string& f) {
    CHECK_MSG(tl::readable(f), f);
    pasco::Waveform w = pasco::read_wrdata(f, {"v(xdut.n1)", "v(ref)"});
    CHECK(w.names.size() == 3 && w.names[0] == "time" && w.names[1] == "v(xdut.n1)" && w.names[2] == "v(ref)");
    CHECK_NEAR(w.t_end(), 9.5e-9, 1e-15);
    std::vector<double> r = pasco::crossings(w.time, w.column("v(xdut.n1)"), 0.275, pasco::Edge::Rise);
    std::vector<double> fl = pasco::crossings(w.time, w.column("v(xdut.n1)"), 0.275, pasco::Edge::Fall);
    CHECK(r.size() == 16);
    CHECK(fl.size() == 15);
    double worst = 0;
    for (std::size_t k = 0; k < r.size(); ++k) worst = std::max(worst, std::fabs(r[k] - (110e-12 + 625e-12 * static_cast<double>(k))));
    for (std::size_t k = 0; k < fl.size(); ++k) worst = std::max(worst, std::fabs(fl[k] - (422.5e-12 + 625e-12 * static_cast<double>(k))));
    CHECK_MSG(worst < 1e-16, "worst edge error " + tl::num(worst));

    tl::Run t = tl::run({a.tool, "freq", f, "--col", "v(xdut.n1)", "--level", "0.275"}, a.scratch);
    CHECK_MSG(t.code == 0, t.err);
    CHECK_MSG(tl::within_ppm(tl::value(t.out, "freq_hz"), 1.6e9, 1), t.out);
    CHECK(tl::value(t.out, "edges") == 16);
    t = tl::run({a.tool, "lock", f, "--vco", "v(xdut.n1)", "--ref", "v(ref)", "--level", "0.275", "--ref-level", "0.35",
                 "--cycles", "2", "--ratio", "6.4"},
                a.scratch);
    CHECK_MSG(t.code == 0, t.err);
    CHECK_NEAR(tl::value(t.out, "freq_error_ppm"), 0, 1);
    CHECK_NEAR(tl::value(t.out, "window_from_s"), 1.015e-9, 1e-15);
    CHECK_NEAR(tl::value(t.out, "window_to_s"), 9.015e-9, 1e-15);
    t = tl::run({a.tool, "lock", f, "--vco", "v(xdut.n1)", "--ref", "v(ref)", "--level", "0.275", "--ref-level", "0.35",
                 "--cycles", "2", "--ratio", "6.4016"},
                a.scratch);
    CHECK_MSG(t.code == 0, t.err);
    CHECK_NEAR(tl::value(t.out, "freq_error_ppm"), (6.4 / 6.4016 - 1) * 1e6, 1);
}

}  // namespace

int main(int argc, char** argv) {
    tl::Args a = tl::args(argc, argv, 1);
    return tl::run_test("measure_ngspice", [&] {
        check_file(a, a.cases + "/ngspice_pulse.txt");

        const std::string ngspice = a.extra[0];
        CHECK_MSG(!ngspice.empty() && ngspice.find("NOTFOUND") == std::string::npos && access(ngspice.c_str(), X_OK) == 0,
                  "ngspice not found (" + ngspice + ")");
        if (tl::failures() > 0) return;
        const std::string deck = a.cases + "/ngspice_pulse.cir";
        CHECK_MSG(tl::readable(deck), deck);
        const std::string out = a.scratch + "/ngspice_pulse.txt";
        std::remove(out.c_str());
        tl::Run r = tl::run({"/bin/sh", "-c", "cd \"$0\" && exec \"$1\" -b \"$2\"", a.scratch, ngspice, deck}, a.scratch);
        CHECK_MSG(r.code == 0, "ngspice exit " + std::to_string(r.code) + "\n" + r.out + r.err);
        CHECK_MSG(tl::contains(r.out + r.err, "No. of Data Rows"), "the transient did not run:\n" + r.out + r.err);
        check_file(a, out);
    });
}
