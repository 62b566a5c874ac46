# Mismatch draw: devices correlated across seeds

**Seen.** The first cut of the mismatch draw (benches/lib/mismatch.sh) started each device's
minimal standard generator at hash("cell:instance") + 7919 k for seed k and took its third and
fourth outputs. Its pooled statistics were right (200 seeds of pasco_pmux, 67 600 draws: mean
0.006 mV, sd 10.005 mV, 4.58 % beyond two sigma), but the known-answer test's check of pairs
(tests/mismatch/test_mismatch_draw.sh) found two devices' draws strongly correlated across
seeds: over pasco_vco's 5253 pairs at seeds 1 to 200 the median |r| was 0.551 and the largest
0.9999 (Nc07 against Nfp1, near negatives of each other at every seed); the ring's pair Nmn0 and
Nmn4 had r = +0.49, so the sd of their difference was 9.98 mV where independent draws give
14.1 mV. The 20 seeds did not sample 20 independent dies.

**Cause.** The generator is linear in its start: the n-th output from a + b k is
16807^n (a + b k) mod (2^31 - 1), so two devices' uniforms differ by the same amount, mod 1, at
every seed.

**Fix.** Each device has a stream of its own, started from its hash alone, and seed k takes the
stream's outputs 2k + 1 and 2k + 2. Two devices' streams are then related by a fixed factor mod
2^31 - 1, a multiplication that scrambles the uniforms: the median |r| over the same pairs is
0.048 and the largest 0.234, what independent draws give at 200 seeds (0.674 / sqrt(200) and
about 4.3 / sqrt(200) = 0.30); the test holds the median below 0.07 and the largest below 0.40,
and shows that the first cut fails both. The spacing bench's first runs (docs/notes/
spacing-bench-measure.md, seed 1) were made with the first cut's draw.
