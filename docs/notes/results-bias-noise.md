# Results: Bias noise at vref and vreg

CI here is the README's (section Results): `.ci/run` on a clean clone of commit 53b6b2c; the
README's row gives the figure, its corners and its run, and this note what it measures and the
figures beside it, from the same runs.

**What is measured.** Bias noise at vref and vreg, .noise at the bias point (the bias's and the
LDO's device noise): density at 500 kHz, integral over 10 kHz to 125 MHz.

**The figures.** Vref 8.1 nV/rtHz, 39.4 uV rms at tt (30.7 at ss_hot, 39.6 at ff_cold); vreg 9.9
nV/rtHz, 61.9 uV rms at tt (58.8, 56.8); with the earlier 12 Mohm / 0.25 pF filter vref read 46.3
nV/rtHz and 124.5 uV.

**Source and run.** Transistors (.noise: an estimate from the kit's device noise models); `signoff
sim signoff/pasco.toml ldo --corner tt,ss_hot,ff_cold -j 3` on commit 96288c9.

**Since commit 82e41b5** (the ring with latch and skew inverters and long-channel band capacitors, vreg = vref = 0.86 vdd from the bias's divider) the row's figures are the README's, from the run that its row names; the figures above are the earlier design's.
