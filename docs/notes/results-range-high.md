# Results: Highest frequency (`range_high`)

CI here is the README's (section Results): `.ci/run` on a clean clone of commit 53b6b2c; the
README's row gives the figure, its corners and its run, and this note what it measures and the
figures beside it, from the same runs.

**What is measured.** Highest frequency, `range_high` (band 0 at the high end of the window).

**The figures.** 3.7832 GHz (ss_hot, 125 C; 8.1 % over 3.5); 3.78 to 6.29 GHz (tt 5.2769 / 4.5636,
ss_hot 4.4639 / 3.7832, ff_cold 6.2852 / 5.4981), 0.2 to 0.5 % under the finer step's.

**Source and run.** Transistors; CI, bench `ring` at the three corners, each at -40 and 125 C,
over the pump's window there.

**Since commit 82e41b5** (the ring with latch and skew inverters and long-channel band capacitors, vreg = vref = 0.86 vdd from the bias's divider) the row's figures are the README's, from the run that its row names; the figures above are the earlier design's.
