# Model: the cold-start test on the development file's previous loop filter

Symptom. `test_model_cold` failed after the gain calibration: lock at 20.1 us (over 20), the
frequency 18 ppm off over the last 2000 cycles of 30 us, and the slow ring's cal_fail missing at
25 us (model: `build/cmake/model/pasco_model tests/cases/model/dev_params.txt` with the test's
scenario).

Cause. The development file (tests/cases/model/dev_params.sh) holds the previous loop filter,
R1 10 kohm, C1 100 pF, C2 2 pF, and a pump three times the present one (12.5 uA at trim 6
against 4.17). The sequencer's waits are sized for the present filter (R1 20 kohm, C1 30 pF):
the hold's (Rh + R1) C1 is 1.0 us at tt there and 2.4 us on the development file, so the hold
had not settled when the search counted (vctrl 20 mV under the hold level at its start), the
forced-up step pushed vctrl 160 mV up, and the loop, closed from there on 100 pF, locked late.
The slow ring's FAIL comes from the lock wait's timeout after a close that the gain measurement
moved from 11.1 to 17.2 us: at 27.2 us, after the run's 25 us.

Fix. The cold start and the slow ring run on tt's corner file (tests/cases/model/corner_tt.txt,
the present blocks' figures); the slow ring's run goes to 32 us. Lock at 17.1 us, -0.08 ppm.
The development file keeps the previous filter for the other tests' known answers (changing it
to the present filter broke seven of them); its header line "spice/pasco_lpf.sp at
rscale = cscale = 1" is out of date.
