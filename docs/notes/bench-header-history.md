# Bench and logic headers: earlier cuts' figures, moved out of the headers

The headers of these benches and logic blocks give today's design, command and figures. They carried the
following figures of earlier cuts, moved here as they stood; the headers named no commit for
these runs, and the runs were not kept.

- `benches/logic/logic_bench.cpp`, the new search after a forced loss of lock: its bound, today
  28.2 us from the step, "was 25 us, before the hold's settle and the gain measurement made the
  search 2771 cycles, 11.1 us, longer".
- `benches/logic/logic_bench.cpp`, the calibration-failure cases' factors 0.4 and 2: "At 0.5,
  the factor while REACH was 20 edges, band 0 at ff_cold counted 17 % slow, within today's
  REACH: a target just beyond the band's reach, which fails at the lock wait's timeout
  instead."
- `benches/spacing.sh`: "The earlier ring (phase buffers, vreg 0.55 V), in CI: 6 of the 20 short
  of 3.5 GHz, 1.86 to 7.14 ps rms (mean 3.62), hand-over margin 35.00 ps; no mismatch
  (vt_sigma 0, a development run): 0.093 ps and 39.90 ps."
- `benches/model.sh`, the ring stage's mux load (benches/lib/pmux_front.sp) in place of the
  whole mux: "With the earlier, unsymmetric mux (no dummies) that load gave band 6 at 0.15 and
  0.50 V within 0.05 % of the bench `vco`'s deck with that whole mux at tt (2.8441 / 3.5170
  against 2.8436 / 3.5155 GHz)." Not rerun on today's mux.
- `benches/model.sh`, the ring table's nine points: "the five of the earlier table (0.15, 0.25,
  0.325, 0.40, 0.50 V) read by PCHIP were 0.08 to 0.12 % over the direct points between 0.25
  and 0.325 V, where the loop's presets lie."
- `benches/lib/mismatch.sh`, the draw's streams: "A start of hash + 7919 k, an earlier cut, made
  two devices' draws correlated across seeds, the generator being linear in its start: |r| 0.55
  at the median over pasco_vco's pairs, where the streams give 0.05, which independent draws
  give at 200 seeds."
- `rtl/pasco_seq.sv`, the calibration-failure bound (today 4017 cycles, two above the longest
  failing search): "as before (it was 1978 over 1831 and 1976 when no search restarted the
  LDO)".
