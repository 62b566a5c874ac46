# Model: the pump's noise on-time left out the static error

**Seen.** The jitter estimate (`jitter_m<M>_eq_ps`, model/run.cpp's bandwidth analysis) took
the pump's noise as on for the PFD's two shortest pulses a cycle, d_up + d_dn (117 ps at
ff_cold), while the loop's own pulses at lock are those plus the static phase error on the
side that leads (210 ps at ff_cold's M = 9 in a review's run on an earlier ring). The same
analysis passed the ring a vreg of 1.0 V for the gain measurement's chord, which cancels in
the difference but is not the loop's vreg.

**Fix.** `pump_noise_on_time` (model/run.h): d_up + d_dn + |static error| at the lock point's
vctrl (`ChargePump::static_error`), printed as `bw_m<M>_pump_on_ps`; `chord_gain`: the chord at
the ring table's vreg, where the loop's LDO settles. Tests: test_model_qtab (143.68 ps at
0.325 V on the development file, and d_up + d_dn + |e| with a static error of tens of ps),
test_model_supply (the chord is the table's whatever kvreg).

**Figures** (model runs `pasco_model benches/model_params/<corner>.txt
benches/model_bandwidth.txt bw_spread_m="10 14"`, CI's files from commit 82e41b5): the on-time
at M = 9 .. 14 is 216.6 / 222.0 / 218.4 / 190.6 / 210.4 / 221.1 ps at tt (171.3 before),
309.1 / 315.6 / 296.4 / 331.4 / 354.6 / 364.2 at ss_hot (259.2), 158.9 / 159.6 / 117.0 / 144.4
/ 164.7 / 125.1 at ff_cold (116.9). The jitter estimates move by 0.1 to 0.4 % (tt M = 9 3.202 to
3.207 ps, ss_hot M = 14 3.302 to 3.314 ps); they rest on noise keys that no bench measures yet
and no bench prints them. The chords' figures are unchanged.
