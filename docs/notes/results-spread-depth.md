# Results: Spread depth (`spread_depth`)

CI here is the README's (section Results): `.ci/run` on a clean clone of commit 53b6b2c; the
README's row gives the figure, its corners and its run, and this note what it measures and the
figures beside it, from the same runs.

**What is measured.** Spread depth, `spread_depth`: the triangle's drop of the mean frequency, at
2.5 GHz (N_F = 10, its bottom at 2.4875 GHz) and 3.5 GHz.

**The figures.** 0.498 and 0.496 % at tt, 0.498 and 0.496 % at ss_hot, 0.499 and 0.496 % at
ff_cold (the registers programme 0.499 %).

**Source and run.** Model; CI, bench `model` at tt, ss_hot and ff_cold.

**Since commit 82e41b5** (the ring with latch and skew inverters and long-channel band capacitors, vreg = vref = 0.86 vdd from the bias's divider) the row's figures are the README's, from the run that its row names; the figures above are the earlier design's.
