# Results: Phase spacing with mismatch (`phase_spacing`)

CI here is the README's (section Results): `.ci/run` on a clean clone of commit 53b6b2c; the
README's row gives the figure, its corners and its run, and this note what it measures and the
figures beside it, from the same runs.

**What is measured.** Phase spacing with mismatch, `phase_spacing` (bench `spacing` at ss_hot: the
eight phases at ck at 3.5 GHz, 20 fixed seeds, every FinFET's threshold drawn with 10 mV, each
seed tuned as the sequencer tunes it: its band search at the hold level, vctrl inside the pump's
window; each phase's place against the ring's own phase, from the edges that the mux makes while
it holds the phase).

**The figures.** 6 of the 20 (seeds 2, 3, 7, 12, 18, 19) cannot reach 3.5 GHz, band 0 at the
window's top running at 2.86 to 3.39 GHz: the bench fails. Spacing 1.86 to 7.14 ps rms over the 20
(mean 3.62, sd 1.45; the worst, seed 18, at its best 3.01 GHz), 5.02 ps the worst of the 14 at 3.5
GHz (seed 14): not met. (The same seeds in `make spacing-200`, on the bench's first cut: 1.87 to
7.14 and 5.01 ps.) No mismatch (vt_sigma 0, development run): 0.093 ps. Seed 1 with its thresholds
drawn on one group of devices at a time: the ring's main inverters 2.30 ps, its phase buffers
2.10, its latch inverters 1.20, its band capacitors 0.12 (docs/notes/spacing-bench-measure.md);
the six seeds short of 3.5 GHz are the six lowest in vreg (`make mismatch-start`:
docs/notes/results-mismatch-start.md).

**Source and run.** Transistors (mismatch); CI, bench `spacing` at ss_hot.

**Since commit 82e41b5** (the ring with latch and skew inverters and long-channel band capacitors, vreg = vref = 0.86 vdd from the bias's divider) the row's figures are the README's, from the run that its row names; the figures above are the earlier design's.
