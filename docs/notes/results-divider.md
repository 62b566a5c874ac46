# Results: Divider bench

CI here is the README's (section Results): `.ci/run` on a clean clone of commit 53b6b2c; the
README's row gives the figure, its corners and its run, and this note what it measures and the
figures beside it, from the same runs.

**What is measured.** Divider bench (the whole divider behind the ring with the logic under
d_cosim, its MASH case).

**The figures.** Tt, the ring at 3.51 GHz (Tvco 284.92 ps): systematic spacing at ck 0.061 and
0.067 ps rms (cases a and b; largest step error 0.102 and 0.129 ps); ratio errors 2.29 / 2.11 /
-0.90 / -0.77 ppm in cases a / b / c (integer) / d (the MASH acting); ss_hot (Tvco 286.01 ps):
0.073 and 0.071 ps rms (0.147 and 0.118 ps); 1.24 / -0.49 / -0.98 / -2.09 ppm; ff_cold (Tvco
285.43 ps): 0.060 and 0.060 ps rms (0.092 and 0.125 ps); -0.05 / 0.62 / -0.47 / -1.67 ppm; at
every corner every division of case d the reference MASH's (mash_mismatches_d 0); shortest ck high
/ low 158.96 / 125.10 ps at tt, 174.21 / 110.72 at ss_hot, 150.46 / 134.11 at ff_cold (no glitch);
clkout's rise 17.96, 27.23 and 12.24 ps into 50 fF. The phase mux with its enable flops on r_(i+2)
and the Gray increment from the pointer (338 devices): no two enables on together at ss_hot, where
the earlier flops on r_(i+1) left two on for 255 ps on four of seven steps
(docs/notes/pmux-handover-timing.md).

**Source and run.** Transistors, logic under d_cosim; `signoff sim signoff/pasco.toml divider
--corner C` for C = tt, ss_hot, ff_cold, one corner at a time (8.6, 7.8 and 11.9 wall minutes at
tt, ss_hot and ff_cold, four cases side by side; development runs of a copy of the project with
this phase mux, not kept).
