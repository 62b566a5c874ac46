# Results: The pump's vctrl hold

CI here is the README's (section Results): `.ci/run` on a clean clone of commit 53b6b2c; the
README's row gives the figure, its corners and its run, and this note what it measures and the
figures beside it, from the same runs.

**What is measured.** Pump's vctrl hold (band search and gain measurement): level, pump idle and
with up on at trim 15; the hold's source resistance from the two; vctrl's drift over 240 ns of a
search (ref and fb running, fb 2.9 % slow) with the PFD in reset, and as the earlier wiring had it
(PFD running).

**The figures.** 0.3350 / 0.4427 V, 13.78 kohm at tt (ss_hot 0.3094 / 0.4592 V, 17.91 kohm;
ff_cold 0.3572 / 0.4462 V, 10.62 kohm); drift 0.003 mV at tt, -0.001 at ss_hot, 0.003 at ff_cold
with the PFD in reset, against 35.8, 47.8 and 31.2 mV with it running
(docs/notes/pfd-reset-band-search.md). The model's hold: its level with up on at trim 15 0.4428,
0.4582 and 0.4463 V beside the bench's; over its own band search vctrl moves by 0.97, 4.6 and 0.06
mV, the hold still settling from the cold start (pump idle), not the pump.

**Source and run.** Transistors; model; `signoff sim signoff/pasco.toml pump --corner C`; CI,
bench `model` (cold_*_held_search_drift_mv, cold_*_hold_up_level_v).

**Since commit 82e41b5** (the ring with latch and skew inverters and long-channel band capacitors, vreg = vref = 0.86 vdd from the bias's divider) the row's figures are the README's, from the run that its row names; the figures above are the earlier design's.

**Since commit b2e3fe2** (the pump's DAC at half the step: trim 15 is the former trim 7.5's
current, 4.90 uA at tt) the level with up on at trim 15 is 0.4024, 0.4105 and 0.4087 V
(`signoff sim signoff/pasco.toml pump --corner C` on that netlist); the idle level, the source
resistance and the drift are the same to their digits, and the PFD running pulls vctrl 24.1,
34.5 and 19.4 mV off in the 240 ns (a smaller current).
