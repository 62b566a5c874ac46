# Results: The model against the transistor loop from the preset start (`preset_agreement_*`)

CI here is the README's (section Results): `.ci/run` on a clean clone of commit 53b6b2c; the
README's row gives the figure, its corners and its run, and this note what it measures and the
figures beside it, from the same runs.

**What is measured.** The model against the transistor loop from the loop bench's preset start:
the frequency averaged over each reference cycle, over the first 150 ns after the released PFD's
first reference edge (37 cycles), both from the same band, trim, vctrl and start phase error; the
model on the bench model's parameter files of development runs on commit ab2c428
(`benches/model_params/`; equal, but for their headers, to the files that this CI's bench model
wrote).

**The figures.** Tt: rms difference 1.17 % of the transistor loop's peak error there (-18627 ppm),
largest 2.87 % (the model's peak -18435 ppm; the model 93 ppm above on average); ss_hot: rms 1.28
%, largest 2.90 % (peaks -17312 and -17113 ppm); ff_cold: rms 1.59 %, largest 4.38 % (peaks -18123
and -17346 ppm), with the presets' trims 6 and 10 (1.26 / 2.75 % and 1.39 / 3.52 % at trims 8 and
7 in CI on commit 24707f7). Against CI on commit e625266 (tt 7.63 / 14.73 %, ss_hot 13.46 / 29.44
%, ff_cold 30.32 / 60.31 %): the model's ring table is measured at the loop's step and nine
points, so that the model's ring at the presets runs +158, -35 and +144 ppm from N_F x f_ref
against the loop's own +1.3, -35.0 and +145.6 ppm (docs/notes/vco-model-table-step.md), and the
start is 1 ns at every corner.

**Limit.** None: the row `model_agreement` judges the fractional-word step that follows the
lock's window (benches/loop.sh, The step; docs/notes/loop-step-after-lock.md), not this start.
Since the step was added the preset start's window is unchanged (the first 150 ns after the
released PFD's first edge), and so are these figures: `signoff sim signoff/pasco.toml loop
--corner tt` on commit bb9e6de gave rms 0.9308 % and largest 2.4415 %, CI's figures on commit
3791aed to the digit.

**Source and run.** Transistors against model; CI, bench `loop` at every corner
(preset_agreement_*), on its own run's waveform.

**Since commit 82e41b5** (the ring with latch and skew inverters and long-channel band capacitors, vreg = vref = 0.86 vdd from the bias's divider) the row's figures are the README's, from the run that its row names; the figures above are the earlier design's.
