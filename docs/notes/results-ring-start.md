# Results: The ring's start from a power-up (`ring_start_ns`)

CI here is the README's (section Results): `.ci/run` on a clean clone of commit 53b6b2c; the
README's row gives the figure, its corners and its run, and this note what it measures and the
figures beside it, from the same runs.

**What is measured.** The ring's start from a power-up (vdd from 0, no initial condition on any
node; bias, LDO and ring with the pump on the bias, band 8 at 0.325 V): en through vdd/2 to p0's
first full swing from which it keeps swinging.

**The figures.** 41.8 ns at tt, 60.2 at ss_hot, 27.4 at ff_cold (each corner at its own
temperature); the ring started at all three (the ring bench, which now starts from the operating
point, measured it at its six points from its own power-up before: 13.6 to 39.2 ns, CI on commit
ede54b1).

**Source and run.** Transistors; CI, bench `model`, its ldo stage (ring_start_ns in the stage's
figures).

**Since commit 82e41b5** (the ring with latch and skew inverters and long-channel band capacitors, vreg = vref = 0.86 vdd from the bias's divider) the row's figures are the README's, from the run that its row names; the figures above are the earlier design's.
