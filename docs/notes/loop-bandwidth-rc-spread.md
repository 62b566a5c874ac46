# Loop filter: the bandwidth fell under 3 MHz with R and C 20 % low

**What was seen.** A calculation of the linear third-order loop (its equation, no simulation) with the previous filter
(R1 10 kohm, C1 100 pF, C2 2 pF) and the pump's current that holds Icp*Kvco/N at its design point
(K = 1778 A*Hz/V) gave a closed-loop bandwidth of 3.98 MHz with R and C nominal but 2.96 MHz with
both 20 % low (ff_cold's rscale and cscale), under the 3 to 5 MHz row, and 2.79 MHz with K half
a trim step low. The 1 ns phase step left 208 ppm in the 100-cycle mean 150 ns after it there,
and -197 ppm with R and C 20 % high.

**Cause.** The loop was strongly damped (zero at 159 kHz against a 2.65 MHz crossover), and a
damped type-II loop crosses over where K*R1 = 2*pi*f: its bandwidth moves with R1 one for one.
The sequencer holds K, and cannot see rscale, so R and C's 20 % spread moves the bandwidth by a
factor of 1.5, and half a trim step either way adds about 8 %: together just the 5/3 that the
row allows, so the bandwidth must sit at the row's geometric middle.

**Fix.** R1 20 kohm, C1 30 pF, C2 0.25 pF at K = 1006 A*Hz/V (spice/pasco_lpf.sp) with a pump unit
of 0.41 uA (spice/pasco_cp.sp), so that the lock presets' trims are 7 and 9, where a step is 7
to 8 %: 3.83 MHz and 0.54 dB nominal, 3.10 MHz and 0.92 dB 20 % low, 4.78 MHz and 0.34 dB 20 %
high (the same calculation), and 93 ppm at most 150 ns after the 1 ns step. No filter in a search
over R1, C1, C2 and K settled much faster within the row: the bandwidth bounds the settling.
