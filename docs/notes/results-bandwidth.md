# Results: Bandwidth (`bandwidth`)

CI here is the README's (section Results): `.ci/run` on a clean clone of commit 53b6b2c; the
README's row gives the figure, its corners and its run, and this note what it measures and the
figures beside it, from the same runs.

**What is measured.** Bandwidth, `bandwidth`: the model's closed-loop -3 dB bandwidth after the
sequencer's band search, gain measurement and trim, M = 9 (at N_F = 9.95) to 14.

**The figures.** Tt 4.02 / 3.94 / 3.81 / 4.15 / 4.13 / 3.52 MHz at M = 9 / 10 / 11 / 12 / 13 / 14
(bands 15, 15, 12, 9, 7, 6; trims 10, 10, 10, 10, 11, 12); ss_hot 4.24 / 4.05 / 3.78 / 3.32 / 3.73
/ 4.41 (bands 8, 8, 6, 4, 2, 0; trims 6, 6, 7, 7, 8, 8); ff_cold 4.96 / 4.67 / 4.44 / 4.32 / 4.11
/ 4.33 (bands 15, 15, 15, 14, 12, 10; trims 12, 12, 11, 12, 12, 13): met at every M and corner,
3.32 to 4.96 MHz, but ff_cold M = 9 is 0.04 MHz (0.8 %) under the 5 MHz limit. The aim of 3.6 to
4.4 MHz is missed at five of the eighteen points (tt M = 14, ss_hot M = 12, ff_cold M = 9, 10 and
11): the gain measurement's count of about 20 edges resolves one trim step at best
(docs/notes/seq-gain-trim-chord.md), the ring's gain bends across the chord, and at ff_cold M = 9
to 11 the loop locks on band 15 near the window's low end, where the reach correction adds the
gain that the ring's nominal curve loses there (docs/notes/seq-reach-gain.md). Against CI on
commit e625266 the model's ring table is now measured at the loop's 5 ps step and at nine control
voltages (docs/notes/vco-model-table-step.md): its gain near the window's low end is higher with
the points at 0.20 and 0.30 V, and ff_cold M = 9 went from 3.15 to 4.96 MHz, tt M = 9 from 3.42 to
4.02, tt M = 14 from 3.66 to 3.52, ss_hot M = 12 from 3.53 to 3.32.

**Source and run.** Model, on the corner's measured parameters; CI, bench `model` at tt, ss_hot
and ff_cold.

**Since commit 82e41b5** (the ring with latch and skew inverters and long-channel band capacitors, vreg = vref = 0.86 vdd from the bias's divider) the row's figures are the README's, from the run that its row names; the figures above are the earlier design's.

**Since commit b2e3fe2** (the pump's DAC at half the step, the gain table retuned: K 30.7,
BETA 7/2; docs/notes/seq-trim-step.md) the bench also prints the same runs with every band table
scaled by 0.97 and by 1.03 (`bw_ring_pm3_min_mhz`, `bw_ring_pm3_max_mhz`, and each run's band,
trim, Delta and bandwidth beside them), and each run's Delta (`bw_m<M>_delta`, the CAL
register) and `bw_m<M>_hold_share_pct`. CI on a clean clone of commit 3791aed: 3.88 to 4.18 MHz
over the 18 runs (the design's goal 3.6 to 4.4), 3.70 to 4.32 MHz over the 36 scaled runs (goal
3.3 to 4.7); the trims 6 and 7 at tt, 2 to 4 at ss_hot, 9 to 11 at ff_cold. M = 9's run is
measured over 40 us windows, where the modulator's dither averages out
(docs/notes/model-bandwidth-dither.md).
