# Spacing bench: seeds far from the nominal die

**Seen.** `make spacing-200` on commit 2990ed1 gave figures for 191 of its 200 seeds. The other
nine failed the bench without a figure of their own:
- seeds 21 and 98: no operating point (deck benches/spacing_op.sp, which turns ngspice's gmin
  stepping off: Newton's iterates went to NaN, then "Timestep too small" in the transient
  operating point);
- seeds 26, 50, 62, 124, 153, 165 and 190: vreg at the operating point 0.26 to 0.45 V (against
  0.545 V nominal), so the ring ran slowly, and the tuning's first measure (two periods of p0 in
  the last 2.8 periods of a 10 ns settle, sized for a ring near 3.5 GHz) found too few edges:
  "measure tr3 ... out of interval".

**Fixes** (benches/spacing.sh, benches/spacing_seed.sp).
1. The operating point is tried three times: as the deck stands, then with ngspice's gmin and
   source stepping on, then with no guess (.nodeset) either; the seed's notes name the try that
   found it. Seeds 21 and 98 found theirs on the second.
2. The settle's frequency is measured from p0's rises after 3 ns (two periods in 7 ns: down to
   about 0.3 GHz).
3. A ring that does not swing at the start band (p0's peak-to-peak under 0.6 vreg) is neither
   tuned nor stepped, and a ring whose phases do not clock the divider (tc never rises) is not
   stepped: the seed is recorded as short of 3.5 GHz with no spacing (no_spacing_sNN = 1 or 2)
   and its best frequency, and the bench fails on it as on any short seed.
4. Band 0 at the window's top is measured twice when the band taken is 0 (once after the settle,
   once in the vctrl search); the later, more settled figure is the seed's best frequency (seed
   46 read 3.5021 and then 3.4996 GHz and was taken as short on the second while it printed the
   first).

**The nine again** (development run of the bench with SPACING_SEEDS set to them): eight
measured, seven short of 3.5 GHz (band 0 at the window's top 1.09 to 2.71 GHz), seed 21 at
3.5 GHz with 3.81 ps rms; seed 165 (vreg 0.264 V) runs its ring at 0.708 GHz but its phases do
not clock the divider (no_spacing 2).
