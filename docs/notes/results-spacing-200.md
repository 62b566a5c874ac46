# Results: The spacing bench on 200 seeds (`make spacing-200`)

CI here is the README's (section Results): `.ci/run` on a clean clone of commit 53b6b2c; the
README's row gives the figure, its corners and its run, and this note what it measures and the
figures beside it, from the same runs.

**What is measured.** The spacing bench on 200 seeds (`make spacing-200`, seeds 1 to 200 at
ss_hot).

**The figures.** On commit 2990ed1, 191 of the 200 gave figures: spacing 0.67 to 10.09 ps rms
(mean 3.69, sd 1.66; 114 of the 191 over 3 ps, 169 over 2 ps); 53 of the 191 short of 3.5 GHz
(band 0 at the window's top 2.17 to 3.50 GHz; 65 below 3.6 GHz), and one more (seed 46) at 3.5021
then 3.4996 GHz on two segments, taken as short; the worst of the 137 that reached 3.5 GHz 8.16
ps; hand-over margin 30.43 ps at the least, no overlap on any seed; the first ck edge after a step
1.19 to 3.97 ps early on the seeds' means (5.64 at the most). The other 9 failed on that cut: 2
found no operating point and 7 rings ran too slowly for the tuning's first measure (vreg 0.26 to
0.45 V). With the bench's fallbacks since (the operating point retried with ngspice's stepping and
without the guess; the first measure over 3 to 10 ns; a ring that does not swing or does not clock
the divider recorded as short with no spacing), those 9 seeds ran again (development run): 8
measured, 7 of them short (band 0 at the window's top 1.09 to 2.71 GHz, spacing 3.4 to 37.3 ps at
those frequencies), seed 21 at 3.5 GHz with 3.81 ps, and seed 165 (vreg 0.264 V) with its ring at
0.708 GHz that does not clock the divider: over the 200, 62 short of 3.5 GHz.

**Source and run.** Transistors (mismatch); `make spacing-200` on commit 2990ed1 (72.6 wall
minutes beside the mismatch-start runs, 514.7 core-minutes as the seeds' wall minutes); the 9
seeds again with `SPACING_SEEDS` on the bench's next cut, development run.

**On the current ring (commit 05bbdcf).** `make spacing-200` ran from 21:11 and met its
220-minute time-out (`minutes = 220` in signoff/pasco.toml, set for eight free cores: about 845
processor-minutes) with 193 of the 200 seeds finished: the machine was shared with development
runs of the loop and model benches and, for its last hour, with CI, and the sweep's seeds ran at
niceness 0 and then 19 beside them. A failure of the run, recorded here; the netlists are the
same at commit a9f92ed (spice/pasco_vco.sp's comments only differ), where the seeds left (184,
195 to 200) ran again with `SPACING_SEEDS="184 195 196 197 198 199 200" signoff sim
signoff/pasco.toml spacing --corner ss_hot` (24.1 processor-minutes). Figures over the 199
seeds that gave one, read from each seed's own figures (its result file, the bench's C++
measure; the two runs' summaries do not cover the 200): 0.89 to 8.97 ps rms (mean 3.93, sd
1.45; the worst seed 143, the least 82), 143 of the 199 over 3 ps and 188 over 2 ps; every seed
reaches 3.5 GHz (band 0 at the window's top 5.28 GHz at the least); the hand-over margin 24.53 ps
at the least, no overlap on any seed; the first ck edge after a pointer step 2.20 to 2.91 ps
early on the seeds' means (5.09 ps at the most). Seed 184 gave no figure in either run: its
window holds no held edge of phase 4 (the mux visits that phase only within a burst of steps
there), which the bench's held-edge measure needs; without that filter its waveform reads 5.19
ps rms and its hand-over 29.6 ps of margin with no overlap (a development read, not the bench's
figure). The 193 seeds took 832.1 processor-minutes.

The bench's time-out was raised to 460 minutes after this run: twice the 228 minutes that the
200 seeds would take at that run's pace (a scaling of its 193 seeds in 220 minutes, not a run).
