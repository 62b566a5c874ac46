# Pasco's loop model

An event-driven simulator of the whole loop around the logic: the reference's edges, the PFD
with its reset delay, the pump's currents and its charge a cycle against the phase error, the
loop filter and the pump's resistive hold solved exactly between events, the
ring's phase from its measured band tables and vreg, the phase mux, counter and retiming flop
in eighths of the VCO period, and the logic itself, `rtl/pasco_core.sv` Verilated (the same RTL
that runs under ngspice's d_cosim), or a C++ stub of its divider logic. Each block is one class
(`model/<block>.h`, `.cpp`) whose opening comment gives its equation and the keys it reads.
Every figure that a bench measures comes from the parameter file; the model holds only
physical constants and numerical settings (`model/constants.h`), the logic's constants that it
needs outside the logic (the word's clamp, the largest spread depth, the triangle's period, the
gain measurement's trim), read from the Verilated pasco_core's public parameters in
`model/rtl_constants.h` (none copied: a change in the RTL reaches the model at its next build),
the register map and the first write's edge, written in `model/verilated_core.cpp` from
rtl/pasco_regs.sv and pasco_rstsync (which expose no public parameter; the comment there names
each, and the word's read-back checks them at every cold start), and two calculations that no
bench measures yet: vreg's fall with the LDO's enable low (`Ldo::kOffSlewVPerNs`, 0.1 V/ns) and
the time with the enable low that re-arms the ring's start-up (`Loop::kRingRearm`, 216 ns),
each derived in its header.

Stepping: with noise off the model steps from event to event (reference edges and their
falls, the PFD's resets, the counter's reloads, fb edges); between two events the filter is
solved in closed form and the ring's phase integrated by composite Simpson's rule in panels no
longer than half the filter's and the LDO's shortest time constants (1 ns at most). A noisy run
adds a 50 ps grid on which the noise sources are held. `grid_ps = 50` puts a fixed grid back
for comparison (the two agree: docs/notes/model-event-stepping.md).

Build and test: `make cxx`, `make cxx-test` (ctest runs `tests/model/` among the others).

## Usage

    build/cmake/model/pasco_model PARAMS SCENARIO [key=value ...]

`PARAMS` is the parameter file (below); `SCENARIO` a scenario file, `key = value` a line (its
keys, defaults and meanings are in `model/scenario.h`); any scenario key may be given again on
the command line. It prints `key = value` figures on stdout; a figure that could not be found
prints `none`. Exit status: 0 the run ended and every figure was found, 1 a figure could not be
found (no lock, no -3 dB crossing), 2 a usage, parameter or scenario error (the message names
the file, line and key), 3 any other failure, 4 the run left what the model knows (below) and
gives no figure. The figures are printed once the analysis has ended: a run that stops prints
none.

## What the model knows: the ring's table and the pump's window

The ring's frequency is measured at nine (or five) points of vctrl a band from 0.15 to 0.50 V,
and the pump's current inside its window, `cp_window_lo_v` .. `cp_window_hi_v` (the pump
bench's: both currents within 10 % of their values at 0.325 V and within 5 % of each other; the
bench model writes the narrowest of trims 0, 6 and 15). Outside the table the model has only
the end slopes' extrapolation, and outside the window the pump's current is not known (the
transistor pump there gives little or none). So the loop (`model/loop.h`) checks vctrl over
every interval, at its ends and at the phase integral's panel points (1 ns apart at most): against
the table while the ring's frequency reaches the loop (the divider running; in a cold start's
LDO wait the counter is held and the ring reaches no fb edge and no figure) and against the
window while the PFD's up or dn is on. What a run does when vctrl leaves them is the scenario's
`outside`:
- `stop` (the default, and the only choice for the bandwidth analysis): the run stops at the
  first crossing (found by bisection within its panel) with a message on stderr that names the
  time, vctrl and the limit, e.g. `the run left what the model knows at t = 0.0286 us: vctrl =
  0.5000 V, above the ring table's last point (the table's span 0.1500 .. 0.5000 V)`, prints no
  figure, and exits with status 4. The bandwidth analysis's figures are the loop's at its lock
  point (small-signal equations at the band's slope and the pump's gain there, a linearised run
  about it, the lock points against Vh): a lock point or a run outside the tables has none to
  give, so a partial analysis is not printed either.
- `flag` (transient runs, for a scenario whose purpose is to leave them: a forced loss of lock,
  `tests/cases/model/loss_of_lock.txt`; the sequencer's FAIL with a ring too slow): the run goes
  on (the table's end slopes continued; the pump's currents falling linearly to 0 at the rail
  that starves each side, a guess) and prints `outside_tables` (1 if it left them),
  `time_outside_tables_us` (the panels with either end outside), of it
  `time_outside_ring_table_us` and `time_outside_pump_window_us` (the time that the pump
  conducted outside its window), the first crossing (`outside_tables_first_us`, `_vctrl_v`,
  `_limit`: ring_table_lo, ring_table_hi, pump_window_lo or pump_window_hi) and
  `outside_tables_flagged`, the figures whose measurement ends after the first crossing and so
  rest on the guesses: the settling before a step if the crossing came first, the held search if
  it ended after it, and every figure of the run's end (lock, lock time, frequency error, final
  band, trim and vctrl, lol, cal_fail).
Every run prints `vctrl_min_v` and `vctrl_max_v`, vctrl's extremes where it was checked (the
bandwidth analysis: over all its runs), and a transient run `time_outside_tables_us` (0 in a
run that stops at its limits).

Examples, with the development parameters:

    P=tests/cases/model/dev_params.txt
    # cold start: LDO wait, band search, trim, lock (N_F = 12.79999924)
    pasco_model $P tests/cases/model/cold_start.txt series=build/exp/model/cold.txt
    # the same in spread mode, over more than two triangles
    pasco_model $P tests/cases/model/cold_start.txt mode=spread t_end_us=80
    # the transistor loop bench's start: N_F = 12.79999924 from the loop bench's presets for the
    # parameter file's corner (benches/loop_presets.txt), 1 ns phase error
    pasco_model $P tests/cases/model/preset_frac.txt corner=tt t_end_us=0.597 series=build/exp/model/preset.txt
    # a fractional-word step at 3 us
    pasco_model $P tests/cases/model/preset_frac.txt corner=tt t_end_us=8 step_time_us=3 step_m=12 step_f=450000
    # the same step placed by fb's edges: the word changes after the divider's 140th fb edge, so
    # its 141st is the first to sample it (the transistor loop bench's step: step_agreement in
    # benches/lib/preset_agreement.sh counts its own run's fb edges to the tick)
    pasco_model $P tests/cases/model/preset_frac.txt corner=tt t_end_us=0.9 step_fb_edge=141 step_m=12 step_f=403046
    # bandwidth and peaking at M = 9, 12, 14
    pasco_model $P tests/cases/model/bandwidth.txt

Transient figures: `lock_time_us` (the logic's `lock` from the reference edge after which it
stays high to the end; `none` with the stub, which has no lock detector), `settle_time_us`
beside it (the last time the mean frequency over `window_cycles` reference cycles is off the
ratio by more than `settle_tol_ppm`, both printed with it; from t = 0, as the lock time), `settle_after_step_us`, `freq_error_ppm` (the mean frequency over the
last `window_cycles` reference cycles against N_F f_ref, as the transistor loop bench measures
it), `spread_depth_pct` and `spread_mean_error_ppm` (spread mode, over the last triangle; the mean
against N_F (1 - d/2), d the depth that the registers programme, `spread_depth_programmed_pct`:
floor(d 2^16) / 2^16, at most 327 / 2^16 = 0.499 %),
`held_search_us`, `held_search_drift_mv`, `held_search_span_mv`, `held_search_pfd_reset` (cold
start: over the band search, the first stretch with vc_hold high and the divider running,
vctrl's change from its first to its last reference edge, its span, and 1 if the PFD was in
reset all along),
`hold_up_level_v` (the model's held level with the pump's up on at trim 15, the filter held
at `cp_vchold_v` through `cp_hold_r_kohm`) beside `hold_up_bench_v` (the bench's
`cp_vchold_up_t15_v`) and their difference `hold_up_diff_mv` (a check of the hold against the
bench at trim 15; the sequencer's forced-up step is at trim 12, GAIN_TRIM, whose chord the
bandwidth figures give as `bw_m<M>_chord_mv`), `pfd_rstb_from` (where the
PFD's reset came from: the logic's port, its div_rstb, the stub's, or the what-if `unheld`),
`tie_rms_ps` (spread off, with `jitter_window_us` > 0: the ring's phase at the reference's edges over the
last window, a straight line removed, over the fitted frequency: its jitter from about
1/window up, what lies above f_ref/2 aliased in; with `noise = 1` it holds the parameter
file's noise sources, in fractional mode also the MASH's shaped phase; `tie_pp_ps` its peak
to peak, e.g. under `ripple_mv_pp` at `ripple_mhz` on vdd),
`final_vctrl_v`, `final_band`, `final_trim`, `lock`, `lol`, `cal_fail`,
`divider_timing_violations`, `divider_fb_on_handover` (divisions whose fb edge would be the
first ck edge on a phase that the mux's pointer has just stepped to, n <= d + 1 with d >= 1
steps: the hand-over's early first edge, which the model leaves out, reaches fb only there; 0
for any ratio that the logic gives, whose n >= 9: docs/notes/handover-first-edge.md), `events`, `wall_s`, `speed_us_per_s` (simulated microseconds a
wall second). The time series (`series = FILE`) has one line a reference cycle: time, the
ring's mean frequency over that cycle, vctrl, band, trim and the logic's status.

Bandwidth figures (after `hold_up_level_v` and its two neighbours), for each ratio M of `bw_m` in integer mode (M = 9, below the specification's
span of N_F, runs at its bottom, N_F = 9.95, in fractional mode) after the start (and, with
the sequencer, the trim), from the operating point that the loop reached (band, trim, vctrl):
- `bw_m<M>_eq_mhz`, `peaking_m<M>_eq_db`, `pm_m<M>_eq_deg`: the small-signal equations
  (`model/small_signal.h`) with the detector's gain from the pump's charge table at the static
  phase error (`bw_m<M>_kpd_ua`, the chord over +-5 ps about `bw_m<M>_static_error_ps`; the
  static mean current `bw_m<M>_icp_ua` printed beside it) and the band's gain at that vctrl;
- `bw_m<M>_chord_mv`, `bw_m<M>_chord_gain_ratio`, `bw_m<M>_chord15_gain_ratio`: the gain
  measurement's chord, from the hold level Vh (`cp_vchold_v`) to the held level with the pump's
  up on at the logic's forced trim (pasco_core's GAIN_TRIM, read from the Verilated core), and
  the ring's gain at the lock point (the band's slope at the vctrl reached) over the chord's
  mean gain at the band reached, for that chord and for trim 15's (1: the chord measures the
  lock point's gain; above 1 the chord's gain is lower and the table's trim comes out larger);
  a calculation on the ring's table at the run's operating point;
- `vco_pn_1mhz_dbc_hz`, `vco_pn_corner_mhz`: the ring's phase noise at 1 MHz and its 1/f^3
  corner, as the noise parameters give them;
- `jitter_m<M>_eq_ps`: the jitter integrated from 10 kHz to f_ref/2 from the same
  equations and the parameter file's noise figures: the ring's S_w (1 + f_c/f) / (2 pi f)^2
  through |1 - H|^2, the reference's white edge jitter and the pump's white noise (on for the
  PFD's two pulses a cycle as the loop's own are at lock: the two shortest, d_up + d_dn, and the
  static error on the side that leads, `bw_m<M>_pump_on_ps`) through N^2 |H|^2, and R1's thermal noise (4 k T R1 at
  `temp_c`, in series with R1, its share C1/((C1 + C2)(1 + s tau)) of vctrl through Kvco and
  |1 - H|^2; `jitter_m<M>_r1_eq_ps` that term alone). An estimate from the noise parameters,
  no better than they are (the bench model measures them in its noise stage; the row's figure
  is the bench's rj_ps, from `noise_spectrum` below, which adds the pump's flicker);
- with `noise_spectrum = FILE`, at M = 14 (3.5 GHz, integer mode: spread off): the analytic
  noise stage's spectrum (LoopNoise, model/loop_noise.h, whose comment gives its equations): the
  ring's free-running L through |1 - H|^2, vsn's footers' noise on vctrl through Kvco and
  |1 - H|^2, the pump's white and flicker noise gated at its duty
  through N^2 |H|^2, R1's thermal noise, the reference's edge jitter, at the run's own lock point
  (the detector's gain from the charge table, the band's Kvco, N, R1, C1, C2), 1 kHz to 1 GHz, 20
  points a decade, one column each and their sum in dBc/Hz; beside it `noise_f0_hz`,
  `noise_kpd_ua`, `noise_kvco_ghz_per_v`, `noise_pump_duty` and the ring's free-running
  `noise_vco_pn_1mhz_dbc_hz`, `noise_vco_pn_10mhz_dbc_hz`. The bench integrates it (pasco_measure
  pnjitter: rj_ps). An estimate from simulated sensitivities and device noise;
- `bw_m<M>_vlock_v`, `bw_m<M>_vlock_from_hold_mv`: the lock point, vctrl's time mean over the
  lock wait's last `window_cycles` reference cycles (C1's voltage averaged at the reference's
  edges plus R1 C1 times its slope over the window: C1 dv1/dt = (vctrl - v1)/R1; vctrl itself at
  the edges catches the pulses on C2: 3.2 mV low at ff_cold's M = 9), and its signed distance
  from the hold level Vh (`cp_vchold_v`, where the band search holds vctrl);
- `bw_m<M>_run_mhz`, `peaking_m<M>_run_db`: a linearised run of the event model itself: the
  reference's phase is modulated by `bw_pm_ps` at `bw_points` frequencies from `bw_f_min_mhz`
  to `bw_f_max_mhz`; after a settle, the complex amplitudes of the modulation and of fb's edge
  displacement over whole modulation periods (at least `bw_measure_us`, 2 us, at an integer
  ratio; `bw_measure_frac_us`, 40 us, at M = 9's fractional N_F = 9.95, where the MASH dithers
  fb's edges: the window printed as `bw_m<M>_measure_us`; docs/notes/model-bandwidth-dither.md)
  give |H|; the -3 dB point is refined by five
  bisection runs and a log-linear interpolation, the peaking by a parabola through the largest
  point and its neighbours. It includes what the equations leave out: the PFD's sampling,
  its reset delay, the pump's mismatch and offset charge.

After the ratios of `bw_m`, for each M of `bw_spread_m` (10 to 14; none by default) a run in
spread mode at N_F = M from the scenario's start, `bw_spread_us` (80) long: `bw_spread_m<M>_band`,
`bw_spread_m<M>_mean_error_ppm` (the mean frequency over the last triangle against N_F (1 - d/2),
d the programmed depth; off by more than `settle_tol_ppm`, the run gives no lock point and counts
as a figure not found), `bw_spread_m<M>_vlock_hi_v` and `_lo_v` (vctrl at both ends of the
spread: the largest and the smallest of its window means, as above, over the last triangle).
Then, over every lock point of the analysis (each M's and both ends of each spread run):
`vlock_from_hold_mv`, the largest |vctrl at lock - Vh|, `vlock_from_hold_signed_mv`,
`vlock_from_hold_vctrl_v`, and which run gave it, `vlock_from_hold_m` and
`vlock_from_hold_spread_end` (0 a bandwidth run, 1 the spread's top, -1 its bottom; of equal
distances the first in that order), beside `vlock_hold_v` (Vh). The bench `model` runs it with
`bw_spread_m = 10 14`, the ratios of its spread runs.

Starts. `start = cold`: rst_n released before the first reference edge, the registers written
(mode, ratio, depth), and the sequencer does the rest (LDO wait, band search with vctrl held,
trim from its table, the loop closed by the divider's release, lock). `start = preset`: as the
transistor loop bench starts (benches/lib/loop_deck.sh): the logic's preset pins carry the
ratio, band and trim are static levels (with `preset_file`, the loop bench's own presets,
benches/loop_presets.txt, at the line of `corner`: the model cannot tell the parameter file's
corner, so it must be given; the line's last field, the bench's reference step at the release,
is checked and not used: the bench's start phase error is the model's `phase_error_ns`), the
LDO is settled, both capacitors sit at the preset vctrl, the
logic's ldo_en, vc_hold, pfd_rstb and div_rstb are not wired, and the logic's rst_n, the
divider and the PFD are released together at the second reference edge; the ring's phase is
placed so that the first fb edge comes `phase_error_ns` after the reference edge that follows.

The hold and the PFD's reset. vc_hold pulls vctrl toward `cp_vchold_v` through
`cp_hold_r_kohm`, solved with R1, C1 and C2 (two real poles: (Rh + R1) C1, 1.0 us at tt, and
about (Rh || R1) C2); it resets no capacitor, and the pump's current (with its leakage) flows
into the held node. The PFD is reset by the logic's `pfd_rstb`, the counter by `div_rstb`: with
pfd_rstb high and the divider in reset the PFD's up rises at the next reference edge and stays
high (the gain measurement's forced-up step). The Verilated pasco_core gives pfd_rstb once the
RTL has that port; until then the model takes div_rstb for it (as the PFD was wired on rstb),
so with that RTL the PFD runs during the band search and the pump moves the held vctrl (the
figures `held_search_*`); `pfd_rstb = unheld` (scenario) holds the PFD in reset while vctrl is
held, the shared interface's levels but for its forced-up step, as a what-if. A core class
that does not set pfd_rstb (`Core::drives_pfd_rstb()` false) gets div_rstb for it.

## Parameter file

One `key = value` a line, `#` comments, units in the key names. A missing key, a key given
twice, a line without `=`, a value that is not a finite number or is outside its range, and a
key that no block reads all fail with the file, the line and the key named. Keys and what
measures them (the bench that must write them, at the corner's own temperature, supply,
rscale and cscale):

| keys | meaning | measured by |
|---|---|---|
| `ref_freq_mhz` | reference frequency | the specification (250) |
| `ref_jitter_fs_rms` | reference edge jitter, white | the reference source's data: the specification states none, so the model bench writes 0 |
| `vdd_v` | the corner's supply | the corner |
| `lpf_r1_kohm`, `lpf_c1_pf`, `lpf_c2_pf` | the filter, rscale and cscale applied | spice/pasco_lpf.sp's values at the corner |
| `pfd_up_min_ps`, `pfd_dn_min_ps` | shortest up / dn pulse at zero error (the reset delay) | bench pump |
| `cp_up_trim{0,6,15}_ua`, `cp_dn_trim{0,6,15}_ua` | pump current up / down at 0.325 V | bench pump |
| `cp_{up,dn}_trim6_v0p15_ua`, `cp_{up,dn}_trim6_v0p5_ua` | trim 6 at 0.15 and 0.50 V | bench pump |
| `cp_window_lo_v`, `cp_window_hi_v` | the pump's window | bench pump |
| `cp_leak_na` | leakage with both switches off | bench pump |
| `cp_q0_v0p15_fc`, `cp_q0_v0p325_fc`, `cp_q0_v0p5_fc` | charge a cycle at zero phase error, PFD and pump | bench pump |
| `cp_qtab_n`, `cp_qtab_ps_<i>`, `cp_qtab_fc_<i>` | the pump's net charge a reference cycle (fC) against the phase error (ps, ascending, zero inside) at trim 6 and 0.325 V: its error part scaled with the side's current at other trims and vctrl, its zero-error offset as `cp_q0_*` (`model/charge_pump.h`) | bench pump (the PFD-and-pump deck) |
| `cp_noise_pa_rthz` | pump noise current density while a side is on (white, one side) | the model bench's noise stage: `.noise` of the pump with up and dn on (benches/model_cpnoise.sp), the both-on density over sqrt(2) |
| `cp_noise_flicker_corner_mhz` (optional; needed by `noise_spectrum`) | that noise's flicker corner (the analytic noise stage only: the event model's pump noise is white) | the same deck, white plus flicker fitted up to 125 MHz |
| `cp_vchold_v` | the hold's level, pump idle | bench pump |
| `cp_hold_r_kohm` | the hold's source resistance | bench pump (the hold's operating points) |
| `cp_vchold_up_t15_v` | the hold's level with the pump's up on at trim 15 (printed beside the model's `hold_up_level_v`) | bench pump (operating point) |
| `temp_c` | the corner's temperature (R1's thermal noise); needed by a noisy run (which fails without it) and by the jitter figures (`none` without it) | the corner (not written by the model bench yet) |
| `ldo_vreg_v`, `ldo_start_ns` | vreg and its start time (en to within 2 %) | bench ldo |
| `ldo_psrr_n`, `ldo_psrr_hz_<i>`, `ldo_psrr_db_<i>` | vdd to vreg over 10 kHz to 1 GHz (ascending; its first point at or below 10 kHz, its last at or above 1 GHz), interpolated in dB against log f, held at its end values only outside it | bench ldo |
| `vco_f_b<b>_<v>_ghz` (b 0..15, v 0p15 0p25 0p325 0p4 0p5) | each band's frequency at five vctrl | bench vco (its `f_b<b>_<v>_ghz`) |
| `vco_table_vreg_v` | vreg during that sweep (the LDO carrying the ring): in the loop vreg settles at it, so `vco_kvreg` acts on vreg's start and ripple only | bench vco (`vreg_v`) |
| `vco_kvreg_ghz_per_v` | ring frequency against vreg | a ring sweep of vreg (none yet) |
| `vco_noise_nodes`, `vco_noise_in_pa2_per_hz`, `vco_noise_flicker_corner_mhz` | ring nodes with their own sources (8); a node's white noise current density (one-sided, the cycle's mean) and the corner of its flicker (the cycle's mean flicker over that white) | the model bench's noise stage: `.noise` of q0's current at 32 bias points of the cycle (benches/model_noise.sp) |
| `vco_footer_noise_nv_rthz`, `vco_footer_flicker_corner_mhz` (optional, both or neither; needed by `noise_spectrum`) | vsn's footers' noise as a noise voltage on vctrl, white, and its flicker corner (the analytic noise stage only) | the noise stage: `.noise` of vsn's current referred to vctrl, every ring node at vsn (benches/model_noise.sp) |
| `vco_isf_eff_rms`, `vco_isf_eff_dc`, `vco_qmax_fc` | the effective ISF (the ISF times the noise's modulation over the cycle: the white's for the rms, the flicker's for the mean), its rms and mean; the node's charge swing (mean capacitance times swing) | the noise stage: 32 charge kicks in one transient against the same deck without them (benches/model_isf.sp, pasco_measure isf), and the bias points' noise (pasco_measure ringnoise; measure/phase_noise.h has the equations) |
| `div_phase_err_p<k>_ps` (k 0..7), `div_phase_err_ghz` | each phase's edge error at ck against k/8, and the frequency of that measurement | the mismatch bench (none yet) |
| `div_mux_delay_ps` | phase edge to ck | a divider bench (none yet) |
| `div_counter_delay_ps` | ck to tc (checked against the ck period) | a divider bench (none yet) |
| `div_retime_delay_ps` | ck to fb | a divider bench (none yet) |

`tests/cases/model/dev_params.txt` (written by `tests/cases/model/dev_params.sh`) is the
development file at tt, typed from the blocks' headers and the README's results, each line
saying where its figure came from and which have none yet; it is for the tests and for
development only.

## What is modelled and what is not

In: the PFD's reset delay per side and lost edges during a reset, its own reset (pfd_rstb); the
pump's up and down currents against trim and vctrl inside its window (outside it: above, What
the model knows), leakage,
its charge a cycle against the phase error (the bench's table) and offset charge; the filter
and the resistive hold exactly; the ring's nonlinear band tables, vreg's start and ripple
through the LDO's rejection; the mux's stepping, phase errors and delays; the counter's reload after
rstb's release; the logic cycle by cycle; white and flicker frequency noise of the ring, white
noise of the pump's current and the reference's edges, R1's thermal noise, from fixed seeds.

The ring's noise: L(f) = n Gamma_rms^2 S_i / (8 pi^2 f^2 q_max^2) from the effective ISF and
the nodes' noise (model/ring_vco.h), flicker FM below f_1 (Gamma_dc / Gamma_rms)^2; injected
as a frequency noise of the same spectrum. Not in (yet): the noise's own cyclostationary
course beyond the effective ISF's rms and mean, correlated sources; the rejection's phase (vreg's ripple is taken in phase with vdd's); the
pump's flicker noise in the event model (the analytic noise stage has it), its offset charge's dependence on trim and the charge table's (measured at
trim 6 only: the error part is scaled with the current, the offset kept); the hold's own
noise; the
LDO's load regulation and the ring's current pulses on vreg; temperature or supply changes
within a run; the PFD's and pump's edges (currents switch at once). Left out as it does not
reach fb: the mux's hand-over edge, the first ck edge on a phase that the pointer has just
stepped to, which comes early (the bench spacing's step_edge_shift_*): fb rises on a held edge
of every division that the logic asks for (docs/notes/handover-first-edge.md).

## Tests (tests/model/, run by ctest)

| test | known answer |
|---|---|
| `test_model_filter` | the filter's step response against its closed form, in one interval and in 997 unequal ones; charge conservation; relaxation by e in one tau; the hold against Runge-Kutta, its eigenvalues, its settled level Vh + I Rh; R1's series noise voltage |
| `test_model_divider` | a ring of constant frequency: fb period 12/f0 (integer), 99/8 f0 (fixed eighths), whole eighths and the MASH's total within 3 eighths (fractional), the ratio clamped as the logic clamps it, a late phase lengthening the period that ends on it; fb on a hand-over's first edge in every division for n = 8 with 7 steps, in none for n = 8 with 6, n = 9 with 7, or the stub at N_F = 9.95 and 12.8 |
| `test_model_vlock` | the lock point farthest from the hold level picked in either order of the list (below and above Vh, ties to the first, no vctrl skipped); on a ring of straight lines (f = 1.8 GHz + 4 GHz/V vctrl, every lock point inside the table) the bandwidth runs' lock points at M = 12 and 14 within 0.05 mV of (M f_ref - 1.8 GHz) / 4 GHz/V and a spread run's ends within 0.1 mV of N_F's and N_F (1 - d)'s, the farthest a bandwidth run (M = 14, +100 mV) or a spread's bottom (M = 10, -153.1 mV) whichever the order of bw_m; a spread ratio outside 10 .. 14 fails |
| `test_model_lock` | a locked integer loop at 0 ppm (0.01 ppm after 12 us); the first move of vctrl the right way for either sign of the phase error; a fractional loop within 10 ppm over 4000 cycles; the program's figure; event-driven stepping against the 50 ps grid (one cycle, 0.05 ppm, 10 uV; ten times fewer events) |
| `test_model_bandwidth` | a second-order loop's closed-form -3 dB bandwidth and peaking: the small-signal equations within 1 % and 0.05 dB, the linearised run within 5 % and 0.3 dB; the filter's design figures (3.94 MHz, 0.43 dB, 68.5 degrees) |
| `test_model_params` | a missing, empty or garbled parameter file, a missing, doubled, stray or out-of-range key, a falling band table, a bad scenario: status 2 and a message naming the fault |
| `test_model_noise` | white FM's period jitter sqrt(L df^2 / f0^3) within 5 %; flicker FM's Allan variance 2 ln2 S_w f_c within 25 %; seeds; the loop's jitter in a noisy run against the small-signal integral, for the ring, the pump, the reference, R1's thermal noise (at 25 and 125 C, going as sqrt(T)) alone and all together (10 to 15 %); a noisy run without temp_c fails |
| `test_model_loop_noise` | the analytic noise stage against the small-signal jitter integral of the same sources (each alone and all, within 0.2 %); the ring's share far above the bandwidth its free-running L, the pump's far below it N^2 (2 pi)^2 d i_n^2 / (2 Icp^2) and its flicker's d^2 k / f; the spectrum file's header, rows and -400 dBc/Hz floor; the bandwidth analysis writes it at M = 14 only and fails without `cp_noise_flicker_corner_mhz` or `vco_footer_noise_nv_rthz`; the footers' term far above the bandwidth and, white, against R1's integral with all of it on vctrl |
| `test_model_supply` | the band tables through their points, monotone, gain between the neighbouring slopes, vreg's term; the LDO's start and rejection, a rejection table interpolated in log f and held outside 10 kHz to 1 GHz, tables that fail; the loop's vreg at the ring table's; the gain measurement's chord at the loop's vreg, the table's, whatever kvreg; 10 mV of 25 MHz ripple on vdd giving the time-interval error that the rejection, kvreg and the loop's 1 - H predict (5 %) |
| `test_model_limits` | on the development file (stub logic, preset start at N_F = 12.8): a run inside the ring's table and the pump's window runs with no time outside and no message; forced above the table (band 15) or below it (band 0) it stops with status 4, no figure and a message naming the time, vctrl (0.5000 / 0.1500 V) and the limit; with outside = flag the same run goes on and gives the same crossing, its time outside and the flagged figures; the window read from the file (its top or bottom moved 10 mV past the lock point stops the run there; without cp_window_lo_v or cp_window_hi_v: status 2 naming the key); the bandwidth analysis refuses outside = flag |
| `test_model_pump` | the PFD's pulse widths for either edge first, lost edges, rstb, the pair's error; the pump's currents against trim and vctrl, its window, the charge at zero error at every trim |
| `test_model_qtab` | the charge table at its points and between, beyond its ends, scaled at trim 15; the static error and the gain (3.804 uA against 12.5 static); the pump's noise on-time, d_up + d_dn + |static error| (143.68 ps); a locked loop holding that static error (0.2 ps); tables that fail |
| `test_model_preset` | the preset start from benches/loop_presets.txt at each corner (band, trim, vctrl), a file of its own; no corner, a missing corner, a garbled or doubled line, a missing file: status 2 |
| `test_model_sequence` | a scripted start: the ring still before ldo_en, vreg's start, the held vctrl against Runge-Kutta with the PFD in reset, fb's period while held, the forced-up step's settled level (pfd_rstb high, div_rstb low), hold_up_level, lock after the release, fb stopped by div_rstb |
| `test_model_core` | the Verilated pasco_core in the loop: fb periods for integer and fractional ratios, the seeded MASH's dither and total, a step on the preset pins |
| `test_model_cold` | a cold start through the sequencer on tt's corner file (the development file holds the previous loop filter, for which the sequencer's waits are too short): lock within 20 us, the band's span holds the target, 10 ppm over 2000 cycles, the settling time beside the lock time; spread mode's mean within 1.5 ppm against the programmed depth; a ring 40 % slow: cal_fail, no lock, status 1, its time outside the ring's table flagged (outside = flag) |
