# Model: a fixed 50 ps grid where the README said event-driven

**Seen.** model/loop.cpp stepped on a 50 ps grid (the noise grid) in every run, noise on or
off: 532 560 steps for a 25 us cold start.

**Cause.** The noise grid's events were scheduled whether or not a noise source was on.

**Fix.** With noise off the loop steps from event to event and integrates the ring's phase by
composite Simpson's rule in panels no longer than half the filter's and the LDO's shortest
time constants (1 ns at most); `grid_ps` puts a grid back for comparison. Before and after, at
tt on CI's bench-model parameter file with this round's keys (model runs `pasco_model P
SCENARIO` and the same with `grid_ps=50`):

| scenario | figure | event-driven | 50 ps grid |
|---|---|---|---|
| preset_frac.txt corner=tt (2 us) | freq_error_ppm | -18.3291 | -18.3289 |
| | settle_time_us, lock_time_us | 0.437, 0.565 | 0.437, 0.565 |
| | final_vctrl_v | 0.312394 | 0.312394 |
| | events, wall_s | 2993, 0.0062 | 42993, 0.032 |
| cold_start.txt (25 us) | freq_error_ppm | 3.54815 | 3.54829 |
| | settle_time_us, lock_time_us | 11.357, 11.017 | 11.357, 11.017 |
| | held_search_drift_mv | -11.62 | -11.62 |
| | events, wall_s | 32551, 0.071 | 532550, 0.389 |
| model_bandwidth.txt bw_m=12 | bw_m12_run_mhz, peaking_m12_run_db | 3.58921, 0.6082 | 3.58915, 0.6083 |
| | wall_s | 0.53 | 2.23 |

(These runs predate the fix of the ring's vreg in docs/notes/model-ring-preset-gap.md; both
columns are from the same code.) The stated tolerance, held by test_model_lock on the
development file: settling within one reference cycle, frequency error within 0.05 ppm, vctrl
within 10 uV, at least ten times fewer events.
