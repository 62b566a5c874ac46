// pasco_model: the event-driven loop model of Pasco around its logic.
//   pasco_model PARAMS SCENARIO [key=value ...]
// PARAMS: the parameter file that a bench writes (model/params.h); SCENARIO: what to run
// (model/scenario.h), its keys overridable on the command line. Prints `key = value` figures.
// Exit status: 0 the run ended and every figure was found, 1 a figure could not be found
// (a loop that did not lock, a bandwidth with no -3 dB crossing), 2 a usage, parameter or
// scenario error, 3 any other failure of the run, 4 the run left what the model knows (the
// ring's measured table or the pump's window: Loop) and gives no figure. The figures are
// printed once the analysis has ended: a run that stops prints none.
#include <cstdio>
#include <exception>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "loop.h"
#include "params.h"
#include "run.h"
#include "scenario.h"

static const char* kUsage =
    "usage: pasco_model PARAMS SCENARIO [key=value ...]\n"
    "  PARAMS    parameter file (key = value, units in the names), written by a bench\n"
    "  SCENARIO  scenario file (key = value); keys may be overridden after it, e.g.\n"
    "            pasco_model params.txt preset.txt mode=integer t_end_us=4 series=f.txt\n"
    "  analysis = transient: lock_time_us, settle_time_us, freq_error_ppm, ... speed_us_per_s\n"
    "  analysis = bandwidth: bw_m<M>_eq_mhz, peaking_m<M>_eq_db (small-signal equations),\n"
    "                        bw_m<M>_run_mhz, peaking_m<M>_run_db (linearised run),\n"
    "                        vlock_from_hold_mv (lock points against cp_vchold_v; bw_spread_m)\n";

int main(int argc, char** argv) {
    if (argc < 3) {
        std::fputs(kUsage, stderr);
        return 2;
    }
    pasco::Scenario s;
    try {
        std::vector<std::string> ov(argv + 3, argv + argc);
        s = pasco::Scenario::load(argv[2], ov);
    } catch (const std::exception& e) {
        std::fprintf(stderr, "pasco_model: %s\n", e.what());
        return 2;
    }
    pasco::ParamFile p;
    try {
        p = pasco::ParamFile::load(argv[1]);
    } catch (const std::exception& e) {
        std::fprintf(stderr, "pasco_model: %s\n", e.what());
        return 2;
    }
    try {
        std::ostringstream out;
        const int fails = s.analysis == "bandwidth" ? pasco::run_bandwidth(p, s, out) : pasco::run_transient(p, s, out);
        std::cout << out.str();
        return fails ? 1 : 0;
    } catch (const pasco::OutsideTables& e) {
        std::fprintf(stderr, "pasco_model: %s\n", e.what());
        return 4;
    } catch (const pasco::ParamError& e) {
        std::fprintf(stderr, "pasco_model: %s\n", e.what());
        return 2;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "pasco_model: %s\n", e.what());
        return 3;
    }
}
