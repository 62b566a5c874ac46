# Results: PFD with the pump: shortest pulses and the detector's gain

CI here is the README's (section Results): `.ci/run` on a clean clone of commit 53b6b2c; the
README's row gives the figure, its corners and its run, and this note what it measures and the
figures beside it, from the same runs.

**What is measured.** PFD with the pump: shortest up / dn pulse at zero error; the detector's gain
near zero error against Icp.

**The figures.** 85.5 / 85.9 ps at tt, 129.3 / 129.9 at ss_hot, 58.4 / 58.7 at ff_cold; no dead
zone; from the charge a cycle against phase error at trim 6 (13 errors, -200 to 200 ps, a 1 ps
step; the model reads the table): 4.14, 4.59 and 4.43 uA per 2 pi near zero against Icp(6) of
about 4.18 uA at tt.

**Source and run.** Transistors; `signoff sim signoff/pasco.toml pump --corner C` for C = tt,
ss_hot, ff_cold; the gain and the table from CI, bench `model`, its pump stage.

**Since commit 82e41b5** (the ring with latch and skew inverters and long-channel band capacitors, vreg = vref = 0.86 vdd from the bias's divider) the row's figures are the README's, from the run that its row names; the figures above are the earlier design's.
