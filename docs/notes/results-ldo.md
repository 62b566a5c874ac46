# Results: LDO output, start-up and rejection

CI here is the README's (section Results): `.ci/run` on a clean clone of commit 53b6b2c; the
README's row gives the figure, its corners and its run, and this note what it measures and the
figures beside it, from the same runs.

**What is measured.** LDO output, start-up from en (the bias's fast start included), rejection at
1 / 10 / 25 / 100 MHz, bias included; the rejection from 10 kHz to 1 GHz that the model reads.

**The figures.** Tt 0.551 V, 58.2 ns, -35.2 / -42.8 / -45.2 / -48.8 dB; ss_hot 0.545 V, 81.8 ns,
-29.4 / -32.2 / -36.1 / -45.3 dB; ff_cold 0.550 V, 38.4 ns, -34.0 / -64.1 / -54.2 / -48.9 dB (the
start times 0.5 ns shorter than CI on commit e625266 read them: the deck's en threshold since,
docs/notes/ldo-start-en-threshold.md); at tt -10.5 dB at 10 kHz, -17.1 at 100 kHz, -35.2 at 1 MHz,
-42.8 at 10 MHz, -48.8 at 100 MHz, -52.6 at 1 GHz (16 points).

**Source and run.** Transistors; `signoff sim signoff/pasco.toml ldo --corner tt,ss_hot,ff_cold -j
3` on commit 96288c9; the table from CI, bench `model`, its ldo stage.

**Since commit 82e41b5** (the ring with latch and skew inverters and long-channel band capacitors, vreg = vref = 0.86 vdd from the bias's divider) the row's figures are the README's, from the run that its row names; the figures above are the earlier design's.

**The footer stand-in's fins (benches/ldo_ac.sp, benches/ldo_noise.sp).** The decks' stand-in for
pasco_vco's fixed footer (Nfix) had 48 fins against the block's 50; it has 50 since commit
0edd76f. The ldo_ac deck as the bench model's ldo stage wrote it at tt in CI on commit 8d72d59,
run with each (a development run): vreg 0.598963 / 0.598962 V, rf_drop 0.1013 / 0.1015 mV,
rejection and loop gain within 0.0001 dB.
