# Results: Supply-induced jitter, an estimate

CI here is the README's (section Results): `.ci/run` on a clean clone of commit 53b6b2c; the
README's row gives the figure, its corners and its run, and this note what it measures and the
figures beside it, from the same runs.

**What is measured.** Supply-induced jitter for 10 mV pp at 25 MHz, an estimate from the rejection
at 25 MHz and the ring's gain to vreg.

**The figures.** 0.79 ps pp at tt, 2.38 at ss_hot, 0.25 at ff_cold: vreg's ripple (10 mV times the
rejection at 25 MHz, -45.2 / -36.1 / -54.2 dB) times the ring's gain to vreg at its 3.5 GHz band
(7.82, 8.33 and 7.17 GHz/V, the model bench's kvreg stage in CI, at the 3.5 GHz bands of its table
at the loop's step: bands 5, 0 and 9), over 2 pi x 25 MHz x 3.5 GHz.

**Limit.** At most 15 ps pp (row `supply_jitter`, whose bench is not built: pending).

**Source and run.** Calculation from transistor figures (no simulation of jitter); the ldo runs
(`signoff sim signoff/pasco.toml ldo --corner tt,ss_hot,ff_cold -j 3` on commit 96288c9) and CI's
bench `model`.

**Since commit 82e41b5** (the ring with latch and skew inverters and long-channel band capacitors, vreg = vref = 0.86 vdd from the bias's divider) the row's figures are the README's, from the run that its row names; the figures above are the earlier design's.
