# Closed loop: the 1 ns phase error settles with a slow tail

**Seen.** Designing the loop bench's run length: a hand calculation of the linear loop
(charge pump 25 uA, 1.93 GHz/V, N = 12.8, the filter of spice/pasco_lpf.sp: R1 5 kohm, C1 60 pF,
C2 2 pF) gave a mean frequency error over the 100 reference cycles after a 300 ns settle of
209 ppm for the 1 ns initial phase error alone and 365 ppm with a 0.3 % frequency error of the
preset on top: over the 200 ppm limit of lock_typical although the loop is stable and locked.

**Cause.** A type-II loop whose zero (0.53 MHz) sits well below its crossover (2.9 MHz) has a
closed-loop pole near the zero: part of the initial error decays with a time constant of about
250 ns, not with the 4 MHz bandwidth. No filter with 3.7 to 4.4 MHz of bandwidth and under
1.4 dB of peaking did better at 300 ns in a search over R1 3 to 6 kohm, C1 20 to 60 pF and
C1/C2 10 to 30.

**Fix.** The bench lets the loop settle for 500 ns before the last 100 cycles (96 ppm for the
step alone, 164 ppm with the 0.3 % preset error), and the presets (benches/loop_presets.txt)
are read off the ring's sweep at the corner so that the preset's own error stays well under
0.3 %. The bench prints the previous 50 cycles' error too, so a run that has not settled shows.
