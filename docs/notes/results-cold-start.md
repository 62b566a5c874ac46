# Results: Cold start (`cold_start`)

CI here is the README's (section Results): `.ci/run` on a clean clone of commit 53b6b2c; the
README's row gives the figure, its corners and its run, and this note what it measures and the
figures beside it, from the same runs.

**What is measured.** Cold start, `cold_start`: reset release to the lock flag through the LDO's
wait, band search, gain measurement and trim, at 2.4875 and 3.5 GHz; beside it the settling time,
the last time the 100-cycle mean is more than 200 ppm off.

**The figures.** Tt 17.10 and 17.10 us (settled to 200 ppm at 18.23 and 17.17 us); ss_hot 17.53
and 17.92 (19.28 and 19.68); ff_cold 18.26 and 17.10 (19.09 and 17.86): the sequencer's 4146
reference cycles (16.58 us) to the loop's closing, 4291 when the search ends on code 0, then the
pull-in and the lock detector's 128 clean samples. The margin under 20 us is 1.7 us at ff_cold at
2.4875 GHz.

**Source and run.** Model; CI, bench `model` at tt, ss_hot and ff_cold.

**Since commit 82e41b5** (the ring with latch and skew inverters and long-channel band capacitors, vreg = vref = 0.86 vdd from the bias's divider) the row's figures are the README's, from the run that its row names; the figures above are the earlier design's.
