# CI runs and their cost, from the first clean-clone CIs to today

The README gives the latest CI and the cost of its runs. This note holds the earlier CIs'
outcomes and costs as the README stated them, moved here as they stood; each names its commit.
The runs' logs were not kept. `tools/run_cost.sh` prints the cost table after every sign-off.

## Outcomes

The latest CI: `.ci/run` on a clean clone of commit a9f92ed (2026-12-23, 8 cores, ../shared
beside it, an empty HOME; the fractional-word step, the noise stage, the divider's and the
development file's updates): 4955 s (82.6 minutes), exit 2, SIGNOFF FAIL, 7 of 21 items passed.
Two benches errored and every row they feed had no value: the bench model at tt and ff_cold (its
noise stage's kicks left a gap in the cycle: docs/notes/model-noise-kick-phases.md) and the
bench loop at ff_cold after its whole run (the step's agreement looked for fb's edges in too
short a window: docs/notes/loop-step-fb-window.md); the faults check did not run. Both are
mended in the commit after it, checked on that CI's own stage folders and waveforms (development
runs and recomputations, below), and not yet run through CI on a clean clone. From that CI: the
loop's lock at tt, ss_hot and ff_cold as in the rows below (the lock's window unchanged, to the
digit), the step's agreement at tt and ss_hot, random_jitter at ss_hot, the ring's and the
spacing bench's rows as below, the logic and reset rows.

The CI before: `.ci/run` on a clean clone of commit 3791aed (2026-12-22, 8 cores, ../shared
beside it, an empty HOME): the current ring, bias and LDO, the pump's DAC at half the step and
the retuned gain table, the phase mux's 2-fin enable pull-up. 4420 s (73.7 minutes), exit 2:
11 of 21 items met, every other row failed under its pending row, but the planted fault was not
caught (the logic bench exited 3 on the patched copy, an error, where it must fail the row: the
model's new stop at its tables made the fault's case a case that could not run). Commit 8d72d59
counts such a case as run and failed (the fault's logic bench, run directly on a patched copy:
failures = 2, none without the patch); every row's figure below is from CI on 3791aed, whose
benches 8d72d59 does not change; CI on a clean clone of 8d72d59: 4436 s (73.9 minutes), exit 0, SIGNOFF OPEN, 11 of 21 items met, the fault caught. Before: CI on 1c5e984, 4778 s, 11 of 21, the fault caught.
The earlier CI: `.ci/run` on a clean clone of commit 53b6b2c, 2248 s (37.5 minutes), SIGNOFF
OPEN, exit 0, 11 of 21 items met, the fault caught; on 941997f 2162 s with the same figures.

## Cost of a run

CI on a clean clone of commit a9f92ed (fifteen sign-off jobs; the loop's run of 735 ns with the
fractional-word step, the model's noise stage; the tail of a 200-seed spacing sweep at niceness
19 beside it): the ring's six points 19.2 to 23.5 wall minutes; the model 49.4 wall minutes at
ss_hot (its stages: pump 33.6, ldo 27.4, ring 39.4, kvreg 3.0, divider 9.7, noise 6.7; tt and
ff_cold stopped in their noise stage); the spacing bench 42.3 wall minutes (79.8 minutes of
processor time); the loop 70.4 / 70.0 wall minutes at tt / ss_hot (10.44 and 10.52 simulated ns
a minute) and 79.6 minutes of transient at ff_cold, the longest path; CI 4955 s (82.6 minutes),
exit 2, over the project's 60 (signoff/pending, ci_time).

CI on a clean clone of commit 3791aed (fifteen sign-off jobs, every run started at once): the
ring's six points 23.4 to 27.0 wall minutes (sweeps and power-ups); the model 49.2 / 47.9 /
54.0 wall minutes at tt / ss_hot / ff_cold (116.6 / 115.0 / 128.9 core-minutes); the spacing
bench 43.7 wall minutes (87.1 minutes of processor time); the loop 63.8 / 62.4 / 70.5 minutes
at tt / ss_hot / ff_cold, the longest path; the fault 48 s; CI 4420 s (73.7 minutes), over the
project's 60 (signoff/pending, ci_time).

CI on a clean clone of commit 1c5e984 (the current ring; the sign-off started at 12:30 UTC):
the ring's six points 14.8 to 18.7 wall minutes for their sweeps, with their power-ups (7.3 to
9.0 minutes) beside them; the model 42.3 / 44.0 / 47.7 wall minutes at ss_hot / tt / ff_cold
(95.1 / 96.8 / 110.4 core-minutes); the spacing bench 37.4 wall minutes (84.5 minutes of
processor time, against 41.8 on the earlier ring); the loop 61.8 / 60.7 / 61.6 minutes at tt / ss_hot /
ff_cold, the last started 16 minutes late for a free job (13 runs on 12 jobs); CI 4778 s. That CI is over the project's 60 minutes (signoff/pending,
ci_time). The table below is CI on commit 53b6b2c, the earlier ring.

CI prints this table after the sign-off (`tools/run_cost.sh`): each bench run's wall minutes,
from its deck header's writing to its log's last line, and its core-minutes, the same for a
bench that runs one ngspice thread at a time and, for the bench `model`, which runs its stages
side by side, the sum of its stages' own minutes (its figure `core_minutes`). CI ran twelve
jobs at once on eight cores (`SIGNOFF_JOBS`); the benches `ring` and `model` run their decks at
niceness 10 (`SPICE_NICE`, benches/lib/spice.sh), so that the three loop runs, the longest path,
keep a core each while the other runs outnumber the cores. Their wall minutes, and so their
core-minutes here, hold that wait: they are not their CPU time. The bench `spacing` runs its 20
seeds eight at a time at niceness 10 and prints both: `core_minutes`, its seeds' wall minutes
summed (what the table counts), and `cpu_minutes`, their processor time. From CI on commit
53b6b2c:

| Bench | Corner | Wall minutes | Core-minutes |
|---|---|---|---|
| `loop` | tt / ss_hot / ff_cold | 28.1 / 27.4 / 29.1 | the same (63.9 steps a VCO cycle, the 5 ps step the bound; the deck's 760 FinFETs); the preset agreement on its waveform and the model's run seconds |
| `model` | tt / ss_hot / ff_cold | 19.6 / 18.9 / 21.1 | 42.0 / 40.7 / 49.3 (its stages side by side, beside the spacing bench's seeds) |
| `ring` | tt, ss_hot, ff_cold at -40 / 125 C | 7.7 / 7.2, 7.3 / 7.0, 8.3 / 7.4 | the same: 44.9 for the six |
| `spacing` | ss_hot | 17.2 (20 seeds, eight at a time) | 126.0 as the seeds' wall minutes; 41.8 minutes of processor time (`cpu_minutes`) |
| `logic`, `reset` | - | 0.1, 0.0 | 0.1, 0.0 |
| The fault (a rebuild of the logic bench's program and the logic bench on a patched copy) | - | 0.4 (25 s) | 0.4 |
| Sum of the sign-off's runs | | | 387.6: 48.5 minutes of eight cores if packed without a gap (the spacing bench's and the model's counted as wall minutes) |
| CI (`.ci/run`, 8 cores) | | 37.5 (2248 s): the sign-off's benches 36.1 (2166 s; the longest path the loop at ff_cold, 29.1), the fault 0.4 | |

CI on commit 7aa75f0, before the spacing bench, on a faster hour of the machine: 1774 s (the
loop 26.1 / 26.3 / 28.4, the model 12.2 / 11.5 / 13.9 wall and 26.1 / 25.1 / 30.4 core-minutes,
the ring 4.8 to 5.5 a point, 193.7 core-minutes in all). Beside the spacing bench's eight seeds the ring
took 1.4 to 1.5 times as long and the model 1.5 to 1.6 times, the loop, the longest path, 1.02
to 1.08 times (two CIs an hour apart, whose machine speed moves too).

The same CI at the machine's usual speed, an estimate: CI on commit 9c4947a, the loop deck with
795 FinFETs and the same iterations, took 3601 s (60.0 minutes: the loop 55.0 / 54.5 / 58.2
minutes, the model 23.0 / 22.1 / 26.6 wall and 49.8 / 48.0 / 57.1 core-minutes, the ring 9.6 to
11.2 a point, the fault 0.5 (31 s; 1.3 minutes in CI on commit 24707f7: signoff runs its commands
with OMP_NUM_THREADS=1, which the Makefile's nproc read as one job before commit 9c4947a,
docs/notes/ci-nproc-omp.md), 384.7 core-minutes in all); with 4.4 % fewer evaluations a loop
step, the loop at ff_cold would take about 55.6 minutes at that speed and CI about 57.4; with
the spacing bench beside it, which slowed the loop by 2 to 8 % in CI on 53b6b2c, about 59 to 62.
That is a scaling of measured figures, not a run: the machine's speed moves more than that from
hour to hour.

CI on commit 24707f7 (3819 s; the presets' earlier trims, the fault's build with nproc's one job) took the
loop 55.9 / 54.5 / 61.1 minutes, the model 25.7 / 24.1 / 28.7, the ring 10.6 to 11.6 a point,
408.3 core-minutes in all. CI on commit 13d53e9, the same but for the ring bench's step (2 ps, 1.5 ps at ff_cold), took
3664 s: the loop 57.1 / 55.9 / 59.0 minutes, the model 27.7 / 26.1 / 31.0, the ring 17.1 to
20.6 a point, 465.9 core-minutes in all. CI on commit f4f5050 (the loop deck with BUFx2 cells at the logic's outputs, 40 devices more,
the same iterations) took 3614 s: the loop 53.9 / 52.0 / 57.5 minutes, the model 27.1 / 26.0 /
30.1, the ring 17.0 to 20.9, 458.4 core-minutes in all. The smaller deck did not show as a
shorter run: the two CIs differ by 5 % in the loop's wall minutes at the same iterations, the
spread of this machine's speed from run to run. Against CI on commit e625266 (5612 s, 662.3
core-minutes): the model's ring stage measures at the loop's 5 ps step (22.9 minutes at ff_cold
for nine points, against 38.9 for five at 1.5 ps), and with less beside them every run went
faster: the loop from 81 to 90 minutes to 52 to 61 over the CIs above, the ring from
23 to 27 a point to 17 to 21 at the finer step and 9.6 to 11.6 at the loop's.

| What | Figure | Run |
|---|---|---|
| Where a loop step's time goes | 68.7 % in the kit's BSIM-CMG library (its eval function 61.2 %), 18.2 % in libm's pow, log and exp that it calls, about 10 % in ngspice, KLU and the logic's co-simulation | `perf record` of the bench's deck at tt cut to 8 ns, docs/notes/loop-timestep-cost.md |
| One BSIM-CMG evaluation, per device and Newton iteration | about 9.7 us alone on the machine, 11.7 to 12.6 us with two to seventeen other runs on it; the loop has 760 FinFETs (phase mux 338, counter 115, ring 103, PFD 66, the kit's cells at the edge 52, pump 27, bias 27, retiming flop 13, LDO 11, output buffer 8) | development runs, docs/notes/loop-timestep-cost.md |
| The loop deck's cost against its step and tolerances | 6 ps: 11.7 % fewer iterations at tt, 7.5 % at ff_cold, the ring 637 ppm slower; 8 ps: 24.5 % fewer at tt, and ff_cold stopped at 73 ns ("Timestep too small"); reltol, vntol and abstol move the iterations by 3 % at most; the same 30 ns 23 % faster alone on the machine than beside two other loop runs | development runs, docs/notes/loop-timestep-cost.md |
| The C++ model against the transistor loop | the model runs its scenarios at 308 to 366 simulated us a wall second (model_us_per_s, the slowest of its runs at each corner); the transistor loop at about 0.17 ns a wall second | CI, bench `model`, against the loop runs above |

CI aims at 60 minutes (the specification at 30) and took 29.6 here; 60.0 on commit 9c4947a and
35.6 on the next, ffcac38 (the same simulations to the iteration: the loop 31.2 / 30.7 / 34.1
minutes, the model 13.5 / 12.9 / 15.4, the ring 5.5 to 6.2 a point, 220.7 core-minutes; the same
work ran 1.7 times faster that hour), 34.0 on 2345bf8, 32.5 at the landing of 35674ed; 60.2,
61.1 and 63.7 on commits f4f5050, 13d53e9 and 24707f7, 55.0 at the landing of a1b900a
(signoff/pending, ci_time). On this machine at its usual speed the loop bench took 54 to 61
minutes of one core a corner with the deck's earlier 795 devices (x about 4.1 iterations x
120 000 steps), and it is the longest path. Three loop runs alone on the machine took as long as in CI (57.7, 56.4 and 61.3
minutes at tt, ss_hot and ff_cold, development runs: docs/notes/loop-timestep-cost.md), so the
other benches beside them do not set CI's time. The run's length is set by the rows' scenario
(the 1 ns start, then a settle of 150 ns, which cannot shrink: a window 10 ns earlier reads
-95 ppm at tt and -162 at ss_hot, 20 ns earlier -133 and -203; then 100 reference cycles), and
the step by the models (docs/notes/loop-timestep-cost.md). The lever left is the divider's
device count: the phase mux and the counter were 488 of the deck's 795 devices. Of the three
changes to the mux's pointer logic that the note names, the Gray increment straight from the
pointer's state is built (docs/notes/pmux-handover-timing.md: 35 devices fewer, 453 of 760); the
other two (the target's flops clocked by tc, the enables as latches) are not, because the
target would then hold its state on dynamic nodes for a whole division, and latches that open
when their phase falls would leave the old enable's clear and the new one's set a few ps apart
at ss_hot (an estimate from the mux's measured delays, not simulated).

## The pending row ci_time before CI on commit 04a18ba

As `signoff/pending` stated it, moved here when the row was cut to the latest CI:

> CI aims at 30 minutes (the specification) and the project at 60: CI on a clean clone of commit a9f92ed took 4955 s (82.6 minutes), exit 2 (the model bench errored at tt and ff_cold and the loop at ff_cold: README), with the loop bench's run at 735 ns (the fractional-word step after the lock's window, 1.23 times the 597 ns run) and the model's noise stage: the loop runs took 70.4 and 70.0 wall minutes at tt and ss_hot and 79.6 minutes of transient at ff_cold, the model 49.4 at ss_hot; before it CI on a clean clone of commit 3791aed took 4420 s (73.7 minutes) with fifteen sign-off jobs, one a run (the Makefile's SIGNOFF_JOBS, a fifth attempt: no run waited for a job; the loop runs took 63.8, 62.4 and 70.5 wall minutes at tt, ss_hot and ff_cold, the longest path, 128.8 minutes of eight cores packed); before it CI on commit 1c5e984 took 4778 s (79.6 minutes): its loop runs took 61.8 / 60.7 / 61.6 wall minutes and the one at ff_cold started 16 minutes late (13 runs on 12 jobs), the model took 42 to 48 wall minutes and the spacing bench 37.4 (84.5 processor-minutes, against its 41.8 on the earlier ring) with the machine loaded by up to 30 simulations at once (docs/notes/ci-history.md); before it, CI on clean clones took 36.0, 37.5 and 36.4 minutes (2162, 2248 and 2182 s) on commits 941997f, 53b6b2c and 7c0e45a, with the bench spacing (20 mismatch seeds, 17.2 wall minutes beside the loop, 41.8 minutes of processor time) added, 29.6 and 30.6 minutes (1774 and 1834 s) on commits 7aa75f0 and 23356f4 (text only after 7aa75f0), 34.0 and 35.6 on 2345bf8 and ffcac38, and 60.2, 61.1, 63.7 and 60.0 on f4f5050, 13d53e9, 24707f7 and 9c4947a (55.0 and 32.5 at the landings of a1b900a and 35674ed); its longest path is the bench loop at ff_cold (28.4 minutes on 7aa75f0, 57.5 to 61.1 at the machine's usual speed). The machine's speed moves CI's time by up to 1.7 times from hour to hour (the same simulations to the iteration took 3601 and 2135 s an hour apart), and at its usual speed CI would end at about 57 minutes with the current deck (a scaling of 9c4947a's figures by the loop's 4.4 % fewer device evaluations, not a run), and at 59 to 62 with the spacing bench beside the loop (which slowed it by 2 to 8 % in CI on 53b6b2c; a scaling, not a run): at the project's 60, not the specification's 30. Four attempts are recorded (docs/notes/ci-history.md, docs/notes/loop-timestep-cost.md): the loop's first run and the model bench's copy of it taken off the path, the ring's sweeps at the loop's step, the logic's output cells as inverters and the fault's build at eight jobs; the measurement that the loop deck's time is its own (three loop runs alone took as long as in CI; the 150 ns settle cannot shrink; saving fewer vectors gained nothing); the phase mux's Gray increment from the pointer's state (35 devices fewer, 760 in the deck). What is left is the deck's devices, every one a part of the product that the loop row judges
