# Results: Lock at typical (`lock_typical`)

CI here is the README's (section Results): `.ci/run` on a clean clone of commit 53b6b2c; the
README's row gives the figure, its corners and its run, and this note what it measures and the
figures beside it, from the same runs.

**What is measured.** Lock at typical, `lock_typical`: mean VCO frequency over the last 100
reference cycles against N_F x 250 MHz, fractional N_F = 12.79999924, the MASH acting, the logic's
preset start (software's writes, the release on reference edge 11, the reference's phase step
there), a 150 ns settle.

**The figures.** 50.9 ppm (signed -50.9 ppm; the 25 cycles before the window -5048 ppm, the tail
of the start; start phase error -1.000 ns at the fourth fb edge after the release, fb leading,
with the reference's phase step of 0.838 ns at the release; -0.341 ns at the first; the preset's
free-running error +1.3 ppm; vctrl 0.3155 V at the end; the lock flag up at 553.9 ns).

**Source and run.** Transistors, logic under d_cosim; CI, bench `loop` at tt.

**Since commit 82e41b5** (the ring with latch and skew inverters and long-channel band capacitors, vreg = vref = 0.86 vdd from the bias's divider) the row's figures are the README's, from the run that its row names; the figures above are the earlier design's.
