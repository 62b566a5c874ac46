# MASH: short cycles from the all-zero reset

**Seen.** A review of `rtl/pasco_mash.sv` measured, with every accumulator reset to zero,
periods of 4 cycles for x = 32768, 8 for 16384 and 2048 for 40000: an even fraction left the
modulator on a short cycle, whose few states put strong fractional spurs on the divider's phase.

**Cause.** From the all-zero state the first stage's residue is t*x mod 2^16, which repeats
after 2^16 / gcd(x, 2^16) cycles, and with it the later stages: the more trailing zeros x has,
the shorter the cycle.

**Fix.** The first accumulator resets (and clears, in integer mode) to 1, an odd seed, the usual
remedy for a MASH 1-1-1. `tests/logic/test_mash.cpp` (check 1b) measures the state's period from
2^17 cycles after reset: exactly 2^17 for all 20 inputs tried (0, 1, 2, 3, 4, 7, 256, 1024, 4096,
8192, 12345, 16384, 26214, 32768, 40000, 49152, 50001, 60000, 65534, 65535), with the mean over
the period x/2^16 exactly. The reference model (`tests/logic/mash_reference.*`) takes the seed,
and check 1c holds answers that only the seed gives (x = 0: +1, -2, +1 at cycles 361 to 363;
x = 32768 leaves its period-4 pattern at cycle 256). A side effect: with the seed, x = 0 is no
longer a silent input (its output is zero-mean, not zero), so integer mode holds the modulator
cleared instead. Run with `make logic-test`.
