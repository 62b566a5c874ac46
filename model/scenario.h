// Scenario: what a run of the model does, read from a `key = value` file (the same syntax as
// the parameter file, but values may be words) with overrides from the command line. Every
// key has a default (a scenario is the user's choice, not a measured figure); an unknown key,
// a garbled line or a value of the wrong kind fails.
//
// analysis        transient | bandwidth
// core            verilated | stub (stub: the C++ divider logic alone, preset starts only)
// start           cold (from reset: LDO wait, band search, trim) | preset
// mode            integer | fractional | spread
// m, f            the ratio N_F = m + f / 2^19 (f 0 .. 2^19-1), clamped by the logic to
//                 9.95 .. 14; integer mode keeps f's integer eighths, f[18:16]
// spread_depth_pct  down-spread depth (spread mode)
// preset_file, corner   the preset start's band, trim and vctrl from the transistor loop
//                 bench's presets (benches/loop_presets.txt: "corner band trim vctrl_V
//                 ref_step_ns" a line; the last, the bench's reference step at the release
//                 that places its start's phase error, is checked and not used: the model
//                 takes that phase error as phase_error_ns),
//                 the line of `corner` (tt, ss_hot, ff_cold: the corner of the parameter file,
//                 which the model cannot tell; no default: a preset file without a corner, or
//                 a corner that it lacks, fails). A relative path in a scenario file is taken
//                 from that file's folder, on the command line from the working folder. An
//                 empty preset_file (preset_file=) takes the three keys below instead.
// preset_band, preset_trim, preset_vctrl_v   the preset start's codes and control voltage
//                 without a preset file (preset_band = -1: the band whose middle is nearest
//                 N_F f_ref; preset_vctrl_v < 0: vctrl where it gives N_F f_ref: the ring's
//                 own table)
// phase_error_ns  the preset start's phase error (positive: fb late)
// t_end_us        length of a transient run
// step_time_us, step_m, step_f   a ratio step at a stated time (step_time_us < 0: none)
// step_fb_edge    the ratio step (step_m, step_f) placed by fb's edges instead: the word changes
//                 right after the divider's (step_fb_edge - 1)-th fb edge since its release, so
//                 that the fb domain first samples it on edge step_fb_edge (2 or more; -1: none;
//                 not with step_time_us). The transistor loop bench's step: its logic's crossing
//                 takes the word on a reference edge and its fb domain samples it on the next fb
//                 edge, so the model takes the word on the same division whatever its few ps of
//                 difference in fb's timing (benches/lib/preset_agreement.sh, step_agreement)
// ripple_mv_pp, ripple_mhz       a sinusoid on vdd
// noise (0/1), seed
// pfd_rstb        core (the default: the logic's pfd_rstb, or div_rstb for a logic without it) |
//                 unheld (div_rstb and not vc_hold: the PFD in reset while vctrl is held, the
//                 shared interface's levels without its forced-up step; a what-if for the RTL
//                 before it had pfd_rstb)
// ring_latched_starts  the ring latched (still, no fb edge) at its first so many starts of the
//                 LDO (Loop's LoopConfig::ring_latched_starts; 0, the default: it starts at
//                 every start): a cold start then runs the sequencer's restart of the LDO
// outside         stop (the default) | flag: a run whose vctrl leaves the ring's measured table
//                 (0.15 .. 0.50 V) while the ring runs, or the pump's window (cp_window_lo_v ..
//                 cp_window_hi_v) while the pump is on, stops with a message on stderr and no
//                 figure (exit status 4); flag (transient runs only, for a scenario whose purpose
//                 is to leave them: a forced loss of lock) goes on, prints time_outside_tables_us
//                 and flags the figures that depend on it (model/README.md)
// grid_ps         a fixed step grid even with noise off (0, the default: event-driven; a
//                 noisy run steps on a 50 ps grid whatever it is): for comparing the stepping
// window_cycles   the mean frequency's window (reference cycles), as the transistor bench's 100
// settle_tol_ppm  the settling figure's tolerance on that mean
// jitter_window_us  the jitter figure's window, the last so many us (0: none): tie_rms_ps, the
//                 ring's phase at the reference's edges against a straight line over it
// series          a file for the time series (empty: none); series_every: every k-th reference cycle
// noise_spectrum  the bandwidth analysis's phase-noise spectrum at M = 14 (3.5 GHz, spread off),
//                 1 kHz to 1 GHz, from the analytic noise stage (LoopNoise, model/loop_noise.h) at
//                 that run's lock point (empty, the default: none)
// bw_m            the ratios of the bandwidth analysis (a list, "9 12 14")
// bw_pm_ps, bw_f_min_mhz, bw_f_max_mhz, bw_points, bw_settle_us, bw_measure_us, bw_lock_us
// bw_measure_frac_us  the linearised run's window at a fractional ratio (M = 9 runs at N_F =
//                 9.95), whose MASH dithers fb's edges: 40 us, where the -3 dB figure is within
//                 0.07 % of an 80 us window's at the three corners (2 us: -2.9 to +0.6 %;
//                 docs/notes/model-bandwidth-dither.md); integer ratios have no dither and keep
//                 bw_measure_us
// bw_ring_scales  the bandwidth analysis's scaled rings (a list of factors, each 0.8 to 1.2;
//                 empty, the default: none): the bw_m runs again with every band table's
//                 frequencies multiplied by the factor (the calibration's robustness to a ring a
//                 few percent off its tables), their figures bw_ring_<factor>_m<M>_..., and over
//                 all of them bw_ring_scaled_min_mhz and bw_ring_scaled_max_mhz
// bw_spread_m     the bandwidth analysis's spread runs, for the lock points' distance from the
//                 hold level (a list of M from 10 to 14; empty, the default: none): each a run
//                 in spread mode at N_F = M (f = 0) from the scenario's start, for bw_spread_us
//                 (80), whose last triangle gives vctrl at both ends of the spread
#pragma once

#include <map>
#include <string>
#include <vector>

#include "core.h"

namespace pasco {

struct Scenario {
    std::string analysis = "transient";
    std::string core = "verilated";
    std::string start = "preset";
    Mode mode = Mode::Fractional;
    int m = 12;
    long f = 419430;
    double spread_depth_pct = 0.5;
    std::string preset_file, corner;
    int preset_band = -1, preset_trim = 4;
    double preset_vctrl_v = -1.0;
    double phase_error_ns = 1.0;
    double t_end_us = 2.0;
    double step_time_us = -1.0;
    long step_fb_edge = -1;
    int step_m = 12;
    long step_f = 0;
    double ripple_mv_pp = 0.0, ripple_mhz = 25.0;
    bool noise = false;
    long seed = 1;
    double grid_ps = 0.0;
    std::string pfd_rstb = "core";
    std::string outside = "stop";
    int ring_latched_starts = 0;
    int window_cycles = 100;
    double settle_tol_ppm = 200.0;
    double jitter_window_us = 0.0;
    std::string series;
    std::string noise_spectrum;
    int series_every = 1;
    std::vector<int> bw_m = {9, 12, 14};
    double bw_pm_ps = 10.0, bw_f_min_mhz = 0.3, bw_f_max_mhz = 30.0;
    int bw_points = 16;
    double bw_settle_us = 2.0, bw_measure_us = 2.0, bw_lock_us = 6.0;
    double bw_measure_frac_us = 40.0;
    std::vector<int> bw_spread_m;
    std::vector<double> bw_ring_scales;
    double bw_spread_us = 80.0;

    static Scenario load(const std::string& path, const std::vector<std::string>& overrides);
    // Applies one `key = value` (throws std::runtime_error naming `where`).
    void set(const std::string& key, const std::string& value, const std::string& where);
    // Reads preset_file's line for corner into preset_band, preset_trim and preset_vctrl_v.
    void read_presets();
};

}  // namespace pasco
