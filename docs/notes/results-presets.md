# Results: Presets of the loop bench (`benches/loop_presets.txt`)

CI here is the README's (section Results): `.ci/run` on a clean clone of commit 53b6b2c; the
README's row gives the figure, its corners and its run, and this note what it measures and the
figures beside it, from the same runs.

**What is measured.** Presets of the loop bench: band, trim and vctrl where the ring runs at 3.2
GHz in the loop's own deck (the logic's preset start without the release).

**The figures.** Tt band 7, trim 9, 0.3162 V; ss_hot band 2, trim 6, 0.3178 V; ff_cold band 11,
trim 10, 0.3133 V (`benches/loop_presets.txt`): each trim the one that holds Icp x R1 x Kvco / N,
the product that the sequencer's gain measurement holds, nearest its design value, which the
loop's equation puts at 3.88, 3.76 and 3.92 MHz (a calculation; before commit 8f9cb24 the trims
held Icp x Kvco / N without R1's corner scale, 9, 8 and 7, and the bench's loop ran at 4.60 MHz at
ss_hot and 3.12 MHz at ff_cold: docs/notes/loop-presets-trim-rscale.md); and the reference's phase
step at the release that places the start 1 ns from lock, 0.838, 0.856 and -0.094 ns (set by
development runs of the bench, which the file names); the bench `vco` put 3.2 GHz at 0.3128,
0.3157 and 0.3078 V on the same bands.

**Source and run.** Transistors; `PRESETS_VCTRL="0.27 0.31 0.35" signoff sim signoff/pasco.toml
presets --corner C` for C = tt, ss_hot, ff_cold; `signoff sim signoff/pasco.toml vco --corner C`.

**Since commit 82e41b5** (the ring with latch and skew inverters and long-channel band capacitors, vreg = vref = 0.86 vdd from the bias's divider) the row's figures are the README's, from the run that its row names; the figures above are the earlier design's.
