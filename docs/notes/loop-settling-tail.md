# Closed loop: the 1 ns phase error settles with a slow tail

**Seen.** Designing the loop bench's run length: a calculation of the linear loop (its equation, no simulation)
(charge pump 25 uA, 1.93 GHz/V, N = 12.8, the filter of spice/pasco_lpf.sp: R1 5 kohm, C1 60 pF,
C2 2 pF) gave a mean frequency error over the 100 reference cycles after a 300 ns settle of
209 ppm for the 1 ns initial phase error alone and 365 ppm with a 0.3 % frequency error of the
preset on top: over the 200 ppm limit of lock_typical although the loop is stable and locked.

**Cause.** A type-II loop whose zero (0.53 MHz) sits well below its crossover (2.9 MHz) has a
closed-loop pole near the zero: part of the initial error decays with a time constant of about
250 ns, not with the 4 MHz bandwidth. No filter with 3.7 to 4.4 MHz of bandwidth and under
1.4 dB of peaking did better at 300 ns in a search over R1 3 to 6 kohm, C1 20 to 60 pF and
C1/C2 10 to 30.

**Fix.** First (an earlier cut of the bench): a settle of 500 ns before the last 100 cycles
(96 ppm for the step alone, 164 ppm with the 0.3 % preset error), and the presets read off the
ring's sweep at the corner. That made every lock run about 0.9 us long. Then the filter itself:
a time-domain model of the linear loop (the pump's mean current Icp*error/Tref into the filter,
band 6's measured gain of 2.275 GHz/V, phase integrated in steps of 0.5 ns; development script,
not kept) searched R1 3 to 16 kohm, C1 20 to 140 pF, C1/C2 8 to 80 and Icp 10 to 15 uA with the
closed-loop bandwidth held at 3.6 to 4.6 MHz and the peaking under 1.2 dB (1.5 dB with R and C
20 % off). A strongly damped loop does best: R1 10 kohm, C1 100 pF, C2 2 pF with 10 uA
(spice/pasco_lpf.sp; bandwidth 3.94 MHz, peaking 0.43 dB) removes most of the 1 ns error with its
fast closed-loop pole (about 3 MHz) and leaves a small slow tail, so the mean error of the 100
cycles after a 250 ns settle is 54 ppm for the step alone. Its integral path is slow: a preset
0.1 % off adds about 45 ppm at 250 ns, 0.2 % about 85 ppm and 0.5 % about 130 to 190 ppm, so the
presets are now measured in the loop's own deck (bench presets) and the loop bench prints the
preset's error from its first run. The bench settles for 250 ns.
