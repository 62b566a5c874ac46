# Model: the lock point's distance from the hold level

**What.** The band search holds vctrl at the hold level Vh (`cp_vchold_v`, near the middle of
the pump's window) and picks the band there; the loop then closes and vctrl moves to the band's
lock point. The bandwidth analysis prints `vlock_from_hold_mv`: the largest |vctrl at lock - Vh|
over its runs (every M from 9 to 14 from a cold start through the sequencer, and with
`bw_spread_m = 10 14`, as the bench `model` runs it, both ends of the spread at N_F = 10 and 14
over the last triangle of an 80 us spread run), with the run that gave it (`vlock_from_hold_m`,
`vlock_from_hold_spread_end`: 0 a bandwidth run, 1 the spread's top, -1 its bottom).

**Figures** (model, on the present parameter files, benches/model_params/C.txt, which the bench
`model` wrote in CI on commit ab2c428; `build/cmake/model/pasco_model benches/model_params/C.txt
benches/model_bandwidth.txt bw_spread_m="10 14"`, the bench's own call):

| corner | Vh (V) | vlock_from_hold_mv | run | lock point (V) | next farthest |
|---|---|---|---|---|---|
| tt | 0.3350 | 50.69 (above) | M = 14, band 6 | 0.38569 | spread top at 14, 50.66 |
| ss_hot | 0.3094 | 41.43 (above) | M = 12, band 4 | 0.35083 | M = 13, 32.02 |
| ff_cold | 0.3572 | 201.26 (below) | M = 9 (N_F = 9.95), band 15 | 0.15594 | spread bottom at 10, 201.24 |

Every M's and both spread ends' lock points (mV from Vh): tt +17.8, +24.5, +23.6, -2.1, +1.1,
+50.7 for M = 9 to 14, spread at 10 +24.5 / +17.8 (top / bottom), at 14 +50.7 / +42.3; ss_hot -5.8, +0.6,
+29.3, +41.4, +32.0, +0.7, spread +0.6 / -5.8 and +0.7 / -6.3; ff_cold -201.3, -195.7, -49.1,
+8.6, +17.8, +13.2, spread -195.7 / -201.2 and +13.2 / +7.0.

**ff_cold's bottom.** At the ratio's bottom (2.4875 GHz) ff_cold's slowest band, 15, runs
about 2.88 GHz at Vh and 2.4738 GHz at 0.15 V (the table's lowest point), so no band is near the
target at Vh: the search takes band 15 and the loop locks at 0.156 V, 6 mV above the table's
lowest point and 71 mV above the pump's window's bottom (0.085 V). The loop still locks there
(bandwidth 4.96 MHz in the linearised run); the ring's range at ff_cold leaves 14 MHz (0.55 %)
below the ratio's bottom at 0.15 V.

**How vctrl at lock is read.** A first cut took vctrl's mean over the window at the reference's
edges. Those samples catch the pulses on C2 (with fb first, the dn side's current has run for the
static error when the reference's edge comes, and C2 is 0.25 pF): at ff_cold's M = 9 they read
0.15271 V against 0.15594 V for vctrl's time mean, 3.2 mV low, and 0.22 mV low on the synthetic
ring of the known-answer test (C2 2 pF). The figure now takes vctrl's time mean: C1's voltage v1
(which a pulse moves by q/C1 only) averaged at the edges, plus R1 C1 times v1's slope over the
window, since C1 dv1/dt = (vctrl - v1)/R1 (tests/model/test_model_vlock.cpp: within 0.05 mV of
the lock point that a straight-line ring table gives).
