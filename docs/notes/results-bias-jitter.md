# Results: Jitter from the bias's and the LDO's noise, an estimate

CI here is the README's (section Results): `.ci/run` on a clean clone of commit 53b6b2c; the
README's row gives the figure, its corners and its run, and this note what it measures and the
figures beside it, from the same runs.

**What is measured.** Jitter from the bias's and LDO's noise, an estimate: the ring's gain to vreg
and to its footer's gate times the noise through a 4 MHz first-order high-pass on the ring's
phase, at the frequency where the gains were taken (an earlier cut of the ring, band unit 38 fins:
tt band 6 at 2.96 GHz, ss_hot band 1 at 3.22 GHz, ff_cold band 6 at 3.55 GHz; none at 3.5 GHz).

**The figures.** 4.5 ps rms at tt, 4.2 at ss_hot, 4.6 at ff_cold (3.8 / 3.8 / 4.7 as
spice/pasco_bias.sp's header once gave them, divided by 3.5 GHz in place of each band's own
frequency: docs/notes/bias-jitter-ring-gains.md); with the current ring's gain to vreg at its 3.5
GHz band (the model bench's kvreg stage) the vreg term alone is 3.78 / 3.74 / 3.34 ps, and the
footer's gain on the current ring is not measured; the core's flicker noise (its 4-fin diode P1,
50 %) dominates what is left.

**Limit.** The row `random_jitter` (6 ps rms) is pending: its noise stage is not built.

**Source and run.** Calculation from transistor figures (no simulation of jitter); the ldo runs
(`signoff sim signoff/pasco.toml ldo --corner tt,ss_hot,ff_cold -j 3` on commit 96288c9) and
`benches/dev/ring_vreg_gain.sh` (spice/pasco_bias.sp).

**Since commit 82e41b5** (the ring with latch and skew inverters and long-channel band capacitors, vreg = vref = 0.86 vdd from the bias's divider) the row's figures are the README's, from the run that its row names; the figures above are the earlier design's.
