# Results: The phase mux's hand-over under mismatch

CI here is the README's (section Results): `.ci/run` on a clean clone of commit 53b6b2c; the
README's row gives the figure, its corners and its run, and this note what it measures and the
figures beside it, from the same runs.

**What is measured.** The phase mux's hand-over under mismatch (the phase-spacing runs,
docs/notes/results-phase-spacing.md: every pointer step of every seed, eight single steps and a
burst of seven in one division): the least time from an enable flop's stage-1 node settling to the
edge that samples it, and the longest time two enables were on together.

**The figures.** Margin 35.00 ps at the least (seed 1, a clearing flop; setting flops 66.85 ps),
no overlap on any seed and step, six burst steps on every seed; the first ck edge after a step
comes 2.21 to 3.96 ps early on the seeds' means (5.25 ps at the most), a hand-over effect outside
the static spacing. Without mismatch: 39.90 ps (development run).

**Source and run.** Transistors (mismatch); CI, bench `spacing` at ss_hot.

**Since commit 82e41b5** (the ring with latch and skew inverters and long-channel band capacitors, vreg = vref = 0.86 vdd from the bias's divider) the row's figures are the README's, from the run that its row names; the figures above are the earlier design's.
