# Model: the bandwidth at M = 9 read the MASH's dither

**Seen.** The bandwidth analysis runs M = 9 at N_F = 9.95 in fractional mode (below the ratio's
span in integer mode). Its linearised run (`bw_m9_run_mhz`, `measure_h` in model/run.cpp)
took the complex amplitude of fb's edge displacement at the modulation's frequency over 2 us
windows, in which the MASH's dither of fb's edges (up to a few eighths of the VCO period) does
not average out: on an earlier ring ff_cold read 4.964 MHz with 2 us and 4.829 MHz with 10 and
40 us.

**Measured** (model runs `pasco_model benches/model_params/<corner>.txt
benches/model_bandwidth.txt bw_m="9 12" bw_measure_us=W` on CI's parameter files from commit
82e41b5; the window is whole modulation periods of at least W; MHz):

| W (us) | tt M = 9 | ss_hot M = 9 | ff_cold M = 9 | tt M = 12 | ss_hot M = 12 | ff_cold M = 12 |
|---|---|---|---|---|---|---|
| 2 | 3.41882 | 3.98608 | 3.57654 | 3.92430 | 3.79393 | 3.95856 |
| 5 | 3.52501 | 3.91627 | 3.56948 | 3.92164 | 3.79359 | 3.95471 |
| 10 | 3.51353 | 3.95203 | 3.57207 | 3.92200 | 3.79433 | 3.95469 |
| 20 | 3.52491 | 3.96645 | 3.56549 | 3.92187 | 3.79444 | 3.95469 |
| 40 | 3.52378 | 3.96467 | 3.56925 | 3.92192 | 3.79463 | 3.95400 |
| 80 | 3.52209 | 3.96197 | 3.56942 | 3.92209 | 3.79474 | 3.95407 |

At M = 9 the 2 us figure is off the 80 us one by -2.9 / +0.61 / +0.20 % (tt / ss_hot /
ff_cold); from 20 us on it is within 0.11 %, at 40 us within 0.07 %. The dither is seeded, so
the scatter is the same in every run, not a random spread. At M = 12 (integer, no dither) 2 us
is within 0.12 % of 80 us: the windows' own leakage, the same size as M = 9's residue at 40 us.

**Fix.** The fractional runs (M = 9) measure over `bw_measure_frac_us` = 40 us; the integer
runs keep `bw_measure_us` = 2 us, which has nothing to average there (a longer window would
move them by 0.1 % at most and double the analysis's time). Each run prints its window
(`bw_m<M>_measure_us`).

**Before and after** (the bench model's bandwidth scenario, `pasco_model
benches/model_params/<corner>.txt benches/model_bandwidth.txt bw_spread_m="10 14"`, before:
commit decedf8's program; `bw_m<M>_run_mhz`, MHz, and `peaking_m<M>_run_db`):

| corner | M = 9 before / after | 10 | 11 | 12 | 13 | 14 |
|---|---|---|---|---|---|---|
| tt | 3.41882 / 3.52378 | 3.54805 | 3.48149 | 3.92430 | 3.91792 | 3.89584 |
| ss_hot | 3.98608 / 3.96467 | 3.98630 | 3.89738 | 3.79393 | 3.57399 | 3.50044 |
| ff_cold | 3.57654 / 3.56925 | 3.19083 | 3.86705 | 3.95856 | 3.75203 | 3.82358 |

M = 10 to 14 are the same before and after (15 points). Peaking at M = 9: 0.5677 / 0.5593 dB
(tt), 0.3790 / 0.3768 (ss_hot), 0.8085 / 0.8117 (ff_cold); the others unchanged. The analysis
took 4.3 / 4.7 / 5.2 s before and 8.6 / 12.2 / 14.2 s after (wall, on a loaded machine), against
the bench model's ngspice stages of tens of minutes.
