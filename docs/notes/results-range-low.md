# Results: Lowest frequency (`range_low`)

CI here is the README's (section Results): `.ci/run` on a clean clone of commit 53b6b2c; the
README's row gives the figure, its corners and its run, and this note what it measures and the
figures beside it, from the same runs.

**What is measured.** Lowest frequency, `range_low` (band 15 at the low end of the pump's own
window at that corner and temperature; the sweep from the bias's, LDO's and ring's operating
point, docs/notes/vco-sweep-op-start.md).

**The figures.** 2.2795 GHz (ff_cold, -40 C; 8.1 % under 2.48); 1.73 to 2.28 GHz over the six
points (tt 2.1307 / 1.9236 at -40 / 125 C, ss_hot 1.9481 / 1.7316, ff_cold 2.2795 / 2.0825), at
the loop deck's 5 ps step: 0.04 to 0.07 % under the finer step's at the points compared
(docs/notes/ring-bench-step.md).

**Source and run.** Transistors; CI, bench `ring` at the three corners, each at -40 and 125 C,
over the pump's window there.

**Since commit 82e41b5** (the ring with latch and skew inverters and long-channel band capacitors, vreg = vref = 0.86 vdd from the bias's divider) the row's figures are the README's, from the run that its row names; the figures above are the earlier design's.
