# Sequencer: a ring that did not run was never recovered (the LDO's restart)

**Seen.** The ring (`pasco_vco`) has a latched state besides its oscillation: its eight main
inverters close one loop of eight inversions (docs/notes/vco-ring-dead-state.md). Its start-up
holds the pairs apart with a timer from vreg (Rpu Cpu: 30 ns at tt, 43.2 ns at ss_hot, 19.2 ns at
ff_cold), which races the LDO's start (38.9 to 82.3 ns from en to vreg, bench ldo); by the ring's
own calculation a ramp of vreg slower than about twice the timer's time constant ends the forcing
before vreg is up. Before this change a search with a still ring counted no edge, ended in FAIL
at cycle 1976 (code 0 too slow), and FAIL keeps `ldo_en` high: the ring stayed latched and only
software's restart could act, and that restart did not cycle the LDO either. Nothing in silicon
would then start the ring again.

**Cause.** The sequencer could tell "slow" from "not running" (no `fb` edge in any of the
search's five counts) but did not: both took the same FAIL, and no state of the sequencer ever
dropped `ldo_en`, the one input that re-arms the ring's start-up (the timer node follows vreg
down through Rpu).

**Fix.** `pasco_seq` (rtl/pasco_seq.sv, "restart"; docs/architecture.md, "Sequencer", step 3a):
the first search in a start that counts no `fb` edge at all restarts the LDO. State OFF (13):
`ldo_en` low for `RESTART_OFF` = 64 cycles with `vc_hold` high, `div_rstb` and `pfd_rstb` low and
band 0; then `ldo_en` and `fst` rise together (the bias's fast start, 36 cycles, as at power-up),
the LDO's wait (1250 cycles) and the search again. Only a second search with no edge ends in
FAIL; a search that counts edges but finds no band fails as before. The restart is one per
start: cleared by CMD's restart and when the loop locks, so a ring that latches after lock gets
its own.

The off-time, 256 ns, is a calculation from the blocks' values (no transistor run of the
restart has been made):
- vreg: en low turns the pass device off and the en-low switch (Nvoff, 2 fins, gate at vdd)
  discharges Cout, 120 pF (144 pF at ss_hot). At 20 uA a fin (the kit's slow nmos_lvt at 0.55 V
  of gate drive, below the 0.665 V that it gets at ss_hot) 40 uA takes vreg from 0.55 to 0.1 V in
  1.6 ns, and the switch in triode (about 4.8 kohm, 0.68 ns with 144 pF) to 1 mV in 3.1 ns more:
  under 5 ns. The ring's own current only speeds the fall.
- The ring's start-up timer follows vreg through Rpu: 256 ns less the fall is 5.8 of its slowest
  time constant (43.2 ns), leaving under 0.3 % of vreg (1.6 mV) on the timer node: re-armed.
- The bias: vbn and vbp go to their rails within a few ns (0.2 pF each on the core's en
  switches); vref has no pull-down and falls through Rf Cf (3.0 / 4.32 / 1.92 us at tt / ss_hot
  / ff_cold) by only 8.2 / 5.8 / 12.5 %. `fst` then shorts Rf again, so vref joins r with the
  core as at power-up, and the LDO's wait covers its settling. A longer off-time would not
  change that (vref would need some 20 us to empty), and the restart's cost is the second wait
  and search, not the off-time.

Timing with the defaults (reference cycles from the ref domain's release): the restart at 1976,
`ldo_en` high again at 2040; a ring that never runs ends in FAIL at 4015; the bound on a search
that cannot succeed, `CAL_FAIL_BOUND` = 2 (1 + 1250 + 5 x 145) - 1 + 64 + 2 = 4017, two above the
longest as 1978 was above 1976; a ring that runs after the restart closes the loop at
`RETRY_CLOSE` = 6185 (24.74 us; 6330 when the second search ends on code 0), past the cold-start
row's 20 us: a recovery, not a start that row judges.

**Checks.**
- `make check`: `test_seq` Q1 (a ring that runs at once: no fall of `ldo_en`, one `fst`
  pulse, closed at 4146 as before), Q3 (too fast 1831, no restart; dead ring: one restart at
  1976, FAIL at 4015; one `fb` edge in the whole search: FAIL at 1976, no restart; pasco_seq's
  FAIL_BOUND 4017), Q11 (code 0 24 % slow: 1976, no restart), Q14 (latched at the first start:
  `ldo_en` low 64 cycles from 1976, `fst` 36 cycles with its rise, closed at 6185, lock, no
  `cal_fail`; the same with CMD's restart inside the off-time; a ring latching after lock: a
  second restart in the relock search, closed again 8216 cycles after lock fell; a ring that
  never runs: one restart, FAIL at 4015, then CMD's restart gives one more restart and FAIL
  4015 cycles later). The fake's ring counts a start only after 54 cycles (216 ns) of `ldo_en`
  low. The tests were checked against three changed copies of pasco_seq (built outside the tree):
  `RESTART_OFF` = 40 (17 failed checks), the restart's use not cleared at lock (the relock case
  failed), no restart at all (16 failed checks). `test_core` X10: the same through the core's
  crossings and registers (SEQ reads 13 and `ldo_en` 0 for 64 cycles). `test_model_supply`: the
  model's LDO falls at 0.1 V/ns with en low and restarts from where it fell. `test_model_cold`:
  the model program's cold start at tt (`pasco_model tests/cases/model/corner_tt.txt SCN`,
  scenario key `ring_latched_starts`) locks at 17.101 us with a ring that starts, at 25.257 us
  with one latched at its first start (no `cal_fail`, 0.145 ppm), and ends in `cal_fail` with
  one that never runs.
- The logic bench on the loop model (`signoff sim signoff/pasco.toml logic --out DIR`): cases
  `restart_tt`, `restart_ss_hot`, `restart_ff_cold` (the model's ring latched at its first start:
  `LoopConfig::ring_latched_starts`) and `deadring_*`, and the calfail cases now check that a
  running ring's failed search never drops `ldo_en`.

**Not done.** No transistor run of the restart: en low for 256 ns after a power-up, then en and
`fst` as at power-up, with the ring held latched (the ring bench's threshold pattern towards the
latched state, benches/dev/ring_start.sh) and at ss_hot (the slowest timer and vreg fall). It
would give the figures above (vreg's fall, the timer's level at the rise, vref's droop) from the
blocks, and show whether the restart, which starts with vref nearly up rather than from 0,
brings vreg up fast enough for the timer to outlast it.

**Since.** The ring was redesigned with latch and skew inverters that outvote its main loop's
latched state, and its start-up timer is gone (spice/pasco_vco.sp; docs/notes/ring-skew-start.md).
The restart stays as the safety net for a die whose ring does not start for another cause, and
the off-time's reason is now vreg's fall (under 5 ns, above) with the ring's nodes following it:
256 ns powers the ring up from rest. The bias's divider (spice/pasco_bias.sp) lets r rise to vdd
with en low, so vref drifts up by about 6 mV over the off-time instead of falling; `fst` shorts
Rf again as before.
