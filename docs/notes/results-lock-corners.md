# Results: Lock at every corner (`lock_corners`)

CI here is the README's (section Results): `.ci/run` on a clean clone of commit 53b6b2c; the
README's row gives the figure, its corners and its run, and this note what it measures and the
figures beside it, from the same runs.

**What is measured.** Lock at every corner, `lock_corners`.

**The figures.** Tt 50.9 ppm; ss_hot 111.6 ppm (signed -111.6; the 25 cycles before -4903 ppm;
preset -36.1 ppm; trim 6; reference step 0.856 ns); ff_cold 20.9 ppm (signed +20.9; before -4910
ppm; preset +145.0 ppm; trim 10; reference step -0.094 ns): met at all three, each from a start 1
ns from lock at the fourth fb edge (-1.0003, -1.0004 and -0.9988 ns); the margin at ss_hot, the
least, is 44 %. Against CI on commit 24707f7, whose presets' trims (ss_hot 8, ff_cold 7) ran the
loop at 4.60 and 3.12 MHz by its equation where the calibrated product runs near 4 MHz (now 3.76
and 3.92; docs/notes/loop-presets-trim-rscale.md): ss_hot 32.6 ppm and ff_cold 120.5 ppm then. The
100-cycle mean with an earlier window, from development runs of this bench at these trims (the
same deck, docs/notes/loop-timestep-cost.md): for a settle of 140 / 130 / 120 ns, tt -95 / -133 /
-199 ppm, ss_hot -162 / -203 / -274, ff_cold -31 / -74 / -150.

**Source and run.** Transistors, logic under d_cosim; CI, bench `loop` at tt, ss_hot and ff_cold.

**Since commit 82e41b5** (the ring with latch and skew inverters and long-channel band capacitors, vreg = vref = 0.86 vdd from the bias's divider) the row's figures are the README's, from the run that its row names; the figures above are the earlier design's.
