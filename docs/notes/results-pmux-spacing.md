# Results: Phase mux without mismatch: the phases' places at ck

CI here is the README's (section Results): `.ci/run` on a clean clone of commit 53b6b2c; the
README's row gives the figure, its corners and its run, and this note what it measures and the
figures beside it, from the same runs.

**What is measured.** Phase mux: each phase's place at ck against k/8 of Tvco, the ring at its 3.5
GHz band, sel held at 0 to 7 in turn, no mismatch: rms of the eight errors; mean delay from phase
k's edge to ck.

**The figures.** 0.168 ps rms at tt, 0.121 at ss_hot, 0.120 at ff_cold; delay 62.9, 83.0 and 47.3
ps (the enable flops on r_(i+2) and the Gray increment from the pointer; 0.165, 0.185 and 0.119
ps, 63.0, 83.2 and 47.1 ps in CI on 2345bf8 with the earlier flops on r_(i+1):
docs/notes/pmux-handover-timing.md).

**Limit.** The row `phase_spacing` (3 ps rms with mismatch) is judged by the bench `spacing`
(docs/notes/results-phase-spacing.md).

**Source and run.** Transistors; CI, bench `model` (its divider stage) at tt, ss_hot and ff_cold.

**Since commit 82e41b5** (the ring with latch and skew inverters and long-channel band capacitors, vreg = vref = 0.86 vdd from the bias's divider) the row's figures are the README's, from the run that its row names; the figures above are the earlier design's.
