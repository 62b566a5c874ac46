# Spacing bench: what its first runs read, and how it measures

**Seen.** The first runs of the spacing bench (benches/spacing.sh, one seed at ss_hot with
vt_sigma set to 0, so no mismatch, and the same deck with seed 1 drawn; development runs of the
bench's deck in a scratch folder `$TMPDIR/sp1`, not kept) read 0.59 ps rms of step error at ck
with no mismatch, where the model bench's divider stage reads 0.121 ps on the same blocks. The fit
that `pasco_measure spacing` makes (one intercept a phase, one slope for the whole window) left
residuals of 1.5 ps rms and 3.5 ps at the most.

**Causes.**
1. The ring's frequency moved by about 0.1 % over the 25 ns measured window (3.5012 GHz at the
   tuning's last segment, 3.5047 GHz as the window's mean): the LDO's vreg still settling after
   the tuning's last step of vctrl, with its time constant of about 10 ns
   (docs/notes/loop-start-op.md). One slope cannot follow a drifting period; its quadratic error
   went into the phases' places, which the walk visits one after another.
2. With the ring's phase as the clock (each ck edge's place measured against p0's edges, which
   a drift moves with the ring: `--by-ref`) the residuals stayed at 1.3 ps rms: the first ck
   edge after every step of the pointer came 2.8 to 3.0 ps early against the same phase's later
   edges, which agree with each other to about 0.1 ps. That is the mux's hand-over (the branch
   that takes over starts from another state of its inner nodes than it has in the periods
   that follow), not the phases' spacing.
3. A bug of the bench's own: the sel changes were timed at the middle of a division predicted
   from nine VCO periods, but a division with a step is 9 1/8 long, so after a few steps one
   change came 35 ps after the one before, inside the same division; a phase was then visited
   for one edge only, and the measure failed for too few edges.

**Fixes.**
1. The spacing is measured against p0's edges (`pasco_measure spacing --by-ref`), and from the
   edges that the mux makes while it holds a phase (`--held`: every edge but the first after a
   step); the first edge's shift is printed beside it (step_edge_shift_*), as a figure of the
   hand-over, outside the row's static spacing.
2. Each change of sel is timed from the last rising edge of tc that the run has made, at least
   half a division ahead.
3. The same nominal deck at a 2.5 ps largest step read 0.2448 ps by ref against 0.2537 at 5 ps
   (both before `--held`), and hand-over margins of 40.28 against 39.90 ps: the bench keeps the
   loop deck's 5 ps (2.68 against 1.73 minutes of one core).

**Where the error comes from.** The same seed with mismatch in one block at a time (the other
blocks' copies without their delvtrand; the draw of the bench's first cut): the ring alone
4.996 ps rms, the mux alone 0.797, bias and LDO alone 0.265 (the no-mismatch figure: they move
only the ring's frequency, which the tuning puts back), against 5.43 with every block drawn
(all by ref, before `--held`). The ring's errors alternate in sign from step to step (-7.5,
+7.6, -6.5, +3.3, -3.1, +2.5, -0.3, +4.0 ps): single phases out of place, each stage's delay
moved by the thresholds of its devices at the ring's low overdrive.

**Within the ring.** Seed 1 of the current draw (benches/lib/mismatch.sh), every other block and
the ring's other devices without their delvtrand, measured as the bench measures (by ref, held
edges; development runs of the bench's seed deck, one scratch folder `$TMPDIR/sp1/v_<group>` a
group of devices, not kept): the ring's main inverters (Nmn/Nmp, 32/40 fins) alone 2.30 ps rms,
the phase buffers p(k) = NOT q(k) (Nbn/Nbp, 3/4 fins) alone 2.10, the latch inverters (Nln/Nlp,
12/16 fins) alone 1.20, the band capacitors alone 0.12 (the no-mismatch figure), every ring device
3.15; the whole seed with every block drawn 3.08. Each instance draws the same 10 mV whatever its
fins, so a device's share goes with its stage's delay and its overdrive: the phase buffers, a
small inverter on vreg driving the mux's input and a dummy, take as much as the ring's main
inverters. A buffer of more fins (its gate is a few fins beside the ring node's 72 of inverters
and its band capacitors) and a ring with more overdrive are where a repair would start.