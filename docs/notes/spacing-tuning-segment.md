# Spacing bench: the segment after band 0's too short for a ring with a wide range

**Seen.** The first spacing run on the ring with long band capacitors (spice/pasco_vco.sp,
`SPACING_JOBS=4 signoff sim signoff/pasco.toml spacing --corner ss_hot`) failed seed 1 in its
tuning: "measure tr3 when(WHEN): out of interval", then "meas tran tr3 ... failed!", in the
segment of the band search that follows band 0's.

**Cause.** benches/spacing_seed.sp gives each tuning segment 7 periods of the last frequency
measured and takes its frequency from p0's rises 1 and 3 after 2.8 periods. The segment after
band 0 at the window's top returns to the start band at the hold level; with the earlier ring
the two frequencies were close (3.78 GHz against about 3.5), but band 0 at the top now runs at
5.8 GHz, so that segment lasted 1.2 ns, too short for three rises of the start band (3.3 GHz).

**Fix.** The segment after band 0's takes its length and lead-in from the start band's own
frequency, measured in the settle (`let fest = fs` in phase 2). The same seed then tuned to band 5
at 0.367 V in four more segments.
