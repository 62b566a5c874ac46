# Sequencer: the bandwidth spread that the pump's trim step left

**Seen.** CI on a clean clone of commit 1c5e984 (bench `model`, its bandwidth runs after a cold
start through the band search and the gain measurement) gave 3.19 to 3.99 MHz over M = 9 to 14
at the three corners, against a goal of 3.6 to 4.4 MHz (the design's 4.0 MHz within 10 %). The
trims that the table chose were 1 to 5 (tt 2 and 3, ss_hot 1, ff_cold 3 and 4): the ring of
commit 82e41b5 has a higher gain than the one the pump was sized for, so the loop wants a
smaller current, and at those trims a step of the pump's DAC, 1 / (a + t) of its current with
a = 4.21, is 11 to 19 %.

**Cause, in figures (the model, CI's parameter files of commit 1c5e984; each run's Delta read
from the CAL register, bw_m<M>_delta).** For each run, the continuous trim t* that would give
4.0 MHz (the bandwidth taken as proportional to Icp(t)) makes (a + t*) Delta nearly one constant
a corner: 315 at tt (311 to 320 over the six M), 329 at ss_hot (321 to 340) and 305 at ff_cold
(296 to 312), with ff_cold's M = 9 and 10 at 356 and 359 (band 15 taken by the reach, locking
below Vh: its gain there is 0.81 and 0.83 of the chord's). The table's constant was
(a + T0) K = 10.19 * 28.4 = 289, 8 % under tt's, so every trim came out low; and rounding to a
step of 11 to 19 % leaves up to 5.5 to 9.5 % on either side. Two runs at ss_hot with one Delta
(55, M = 12 and 13) read 3.79 and 3.57 MHz at trim 1 and 4.56 and 4.30 at trim 2: no threshold
puts both inside 3.6 to 4.4.

**Table only (no circuit change), the model on the same files.** K = 30.7 (the constant on
tt's) and the reach's BETA re-derived (below) give 3.57 to 4.19 MHz (ss_hot M = 13 at 3.57,
trim 1); K = 30.8 to 31.0 moves ss_hot's M = 12 and 13 to trim 2, 4.56 and 4.30 MHz. With every
band table scaled by 0.97 and by 1.03 (bw_ring_scales): 3.68 to 4.43 MHz at K = 30.7. Short of
the goal at the nominal ring whatever K is.

**Fix.** The pump's DAC takes half the step: its base is 8 unit fins instead of 4 and the p
reference twice as wide (378 and 492 fins), so Icp(t) = Iu (8 + t) with Iu half of before and
the trim-0 current unchanged (spice/pasco_cp.sp). Trim 2t gives exactly the current that trim t
gave (the same densities in every device): the loop's presets become trims 6, 2 and 8, the
forced trim GAIN_TRIM 12 (the same chord, the same Delta), and a = 8.42 (bench pump at tt:
1.761 uA at trim 0, 4.897 at trim 15). A step is then 8.8 to 5.0 % at the trims 2 to 11 that
the runs take. The range shrinks to 1.76 to 4.90 uA (2.8 to 1), against the 2.0 to 4.1 uA that
the runs want with the scaled rings (trim 15 at Delta 27 and below; the runs' least Delta is 34).

**Figures before the circuit change (the model, a calculation on CI's parameter files of
commit 1c5e984 with the pump's currents of the finer DAC written in: trim 0 as measured, the
step halved, the charge table scaled with trim 6's current).** K = 30.7, BETA 3.5: 3.89 to 4.19
MHz at the three corners (tt 3.92 to 4.18, ss_hot 3.89 to 4.18, ff_cold 4.03 to 4.19); with
the band tables scaled by 0.97 and 1.03, 3.70 to 4.33 MHz (ff_cold M = 9 with the faster ring
the least). The same calculation at K = 30.0, 30.4 and 31.0 gave 3.84 to 4.18, 3.84 to 4.18 and
3.93 to 4.29 MHz nominal. CI's run of the model bench measures the pump itself (its pump stage)
and gives the figures of record (README).

**What is left in the spread.** The corners' constants differ by about 4 % from tt's: the
hold's source resistance Rh over R1 is 0.689, 0.749 and 0.664 at tt, ss_hot and ff_cold (bench
pump: 13.78, 17.98 and 10.63 kohm against R1's 20, 24 and 16), because the hold's switches add
their on-resistance (3.8, 6.0 and 2.6 kohm) to the resistors' 10 kohm, and GAIN_SETTLE's 5 us is
3.4 of the hold's time constants at ss_hot (V1 about 3 % short), which takes back part of
ss_hot's 8.7 %. Not changed: wider switches leak more into the filter when off (the pump's
header), and a longer GAIN_SETTLE costs the cold start (17.85 us of its 20).

**The forced trim before.** The gain was first measured at trim 15 of the earlier DAC, whose
110 mV chord at tt reached into the bend and read a gain up to 1.44 times below the lock
point's in the model's bandwidth runs (1.01 to 1.44); trim 6 of that DAC (57 mV) read 0.89 to
1.22. GAIN_TRIM 12 of today's DAC is that same current.
