# Sequencer: the band search gave up on a band that reaches the target

**Seen.** The logic's bench around the loop model (`signoff sim signoff/pasco.toml logic
--corner tt`, cases
`cold_ff_cold_nf9.95`, `cold_ff_cold_nf10.3`, `spread_ff_cold_nf10` and `research_ff_cold`),
with the ff_cold parameter file (tests/cases/model/corner_ff_cold.txt): the search ended in
FAIL with cal_fail on band 15 at N_F 9.95 and 10.3, although band 15 spans 2.23 to 2.82 GHz over
0.15 to 0.50 V and holds 2.4875 GHz at 0.307 V (where the loop, closed on it, locked). Band 15
counted 2.597 GHz at the hold voltage
(0.357 V at ff_cold, spice/pasco_cp.sp), 4.4 % fast.

**Cause.** The search counts at one voltage, the hold level in the middle of the window, and
took "code 15 still fast" (or "code 0 still slow") for "no band reaches the target". Over 0.15
to 0.50 V band 15 reaches 11 to 14 % below its frequency at the hold level, band 0 7 to 9 %
above it (spice/pasco_vco.sp's figures in the corners' parameter files), so the lowest ratios
at the fast corner, where band 15 runs fastest, were refused.

**Fix.** `pasco_seq` takes code 15 counted fast by up to `REACH` = 20 edges of its 256-cycle
window (7.8 %), or code 0 slow by up to 20, and closes the loop on it; the lock wait's timeout
tells whether it reached (FAIL then, bounded by LOCK_TIMEOUT). Beyond that margin, or with a
dead ring, the search still ends in FAIL after its five counts (2616 cycles). `test_seq` Q10:
band 15 4 % fast and band 0 4 % slow close the loop, 12 % either way ends in FAIL; the four ff
cases above lock (`make logic-test`; `signoff sim signoff/pasco.toml logic --corner tt`:
failures = 0).
