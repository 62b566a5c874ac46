# Logic bench: its failures after the gain calibration and the PFD's own reset

Symptom. On the merge of the sequencer's gain calibration (N0, the forced-up step, N1, the
PFD's own reset pfd_rstb) with the model's resistive hold, `bash benches/logic.sh` reported 38
failures of 44 (cold starts that never closed, relock, research, badwrite, calfail, spread),
and the bench's own test (tests/logic_bench/test_logic_bench.sh) failed.

Causes and fixes, each where it was:
- The bench's core (BenchCore) did not say that it drives pfd_rstb (`Core::drives_pfd_rstb()`
  false), so the model reset the PFD with div_rstb, as before the PFD had its own reset: the
  pump ran during the band search and N0 (vctrl pushed off the hold level: the calfail cases'
  vctrl was more than 1 mV off the hold in FAIL) and was held in reset through the forced-up
  step (div_rstb low), so V1 = Vh, Delta about 0, and the cold start ended in cal_fail. Fixed in
  the bench: out() passes pfd_rstb and drives_pfd_rstb() is true. The start's check now also
  holds pfd_rstb to the shared interface's levels (low before the close but in the forced-up
  step, where it is high with div_rstb low, for GAIN_SETTLE cycles; rising with div_rstb at the
  close).
- The cases were timed from the old close (2625 cycles, 10.5 us): a cold start's 2000-cycle
  window ended at 26 us, 1.4 us after the new close at 16.6 us (4146 cycles), while the loop was
  still pulling in from V1 (-17 to -165 ppm); badwrite_tt_frac wrote at 16 us, before the close.
  The times now run from the latest cold close (COLD_CLOSE_MAX, read from the Verilated core),
  the same intervals as before.
- research: from 12.8 the band is now c + 1, at tt band 7, which the model's ring table,
  extrapolated below 0.15 V, takes down to 2.5 GHz within the model's pump's fading down current
  below its window: the loop relocked on it without a search. The step is now from 14 to 10.0,
  with the premise checked (the band's frequency at 0 V above the target). Its bound went from
  25 us to 28.2 us: RELOCK_WAIT, the hold's settle before the first count and the gain's
  measurement (2771 cycles more than before) and the cold-start row's allowance after a close.
- The bench's test planted the band one code off on cold_tt_nf12.8, where the rule now allows
  bands 6 and 7 (band 6 is within the count's resolution of 3.2 GHz at the hold level): the
  plant moved to cold_tt_nf14, where one band is allowed.
After them: `bash benches/logic.sh` failures = 0 of 44 (model, logic Verilated; about 8 s).
