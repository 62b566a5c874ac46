# Ring: the model's ring ran 0.2 % faster than the loop's own ring, from the step and the table

**What was seen.** The model's ring (the ring stage's table of bench `model`, read by PCHIP) at
the loop's own control voltage at lock in CI (band 7, 0.3159 V at tt) gives 3.2077 GHz, where
the loop's ring runs at 3.2 GHz: 0.24 % fast (0.13 % at ss_hot, band 2, 0.3175 V; 0.31 % at
ff_cold, band 11, 0.3130 V; a calculation from CI's ring tables and loop runs).

**Cause.** The ring stage's deck (benches/lib/ring_sweep.sh, benches/ring_sweep.sp) and the loop
deck load each phase alike: the mux's level-restoring inverter r_k (2/1 fins) and on p1..p7 its
dummy of pasco_outbuf's first stage (2/1), the same wire loads, r_k's fan-out (4 + 4 fins of
gate in the mux; pmux_front's one inverter of 4 + 4), pasco_outbuf into 50 fF on p0; vreg
feeds the ring alone in both, and vref the LDO's input, the ring's footer and the bias in both.
Development runs at tt, band 7, vctrl 0.27 / 0.31 / 0.35 V (transistors, signoff's tt header and
start-up file): the ring stage's deck through ring_sweep_run with RING_BANDS=7, RING_TSTEP 2e-12
or 5e-12 and the list "0.27 0.31 0.35" (the longer segments from a development copy of
benches/lib/ring_sweep.sh with its 2.3 and 3.3 periods changed), and the loop's own deck at
0.31 V with the divider and PFD held in reset (benches/presets.sh's run_one), GHz:

| deck | 0.27 V | 0.31 V | 0.35 V |
|---|---|---|---|
| ring stage's deck, 2 ps step, its segments (2.3 periods to settle, 3.3 measured) | 3.09445 | 3.19007 | 3.28856 |
| the same, segments of 20 + 30 periods | 3.09443 | 3.19037 | 3.28956 |
| the same, 5 ps step (the loop's), segments of 20 + 30 periods | 3.09085 | 3.18644 | 3.28527 |
| the loop's own deck, 5 ps (benches/loop_presets.txt's runs, before the mux's Gray-code compare) | 3.0892 | 3.1849 | 3.2837 |
| the loop's own deck, 5 ps, this commit's netlists (over 40 to 48 ns; 3.18469 over 30 to 48) | - | 3.18487 | - |
| the model's table (CI, tt) by PCHIP | 3.09700 | 3.19383 | 3.28678 |

So the gap is (1) the step: at the loop's 5 ps the same ring runs 0.12 to 0.13 % slower than
at 2 ps (the segments' length moves it by 0.03 % at most); (2) the table: its five points
(0.15, 0.25, 0.325, 0.40, 0.50 V) read by PCHIP are 0.08 to 0.12 % over the direct points
between 0.25 and 0.325 V and 0.05 % under at 0.35 V; (3) 0.05 % between the ring stage's deck
and the loop's deck at the same step, of which about half is the loop deck's own settling in its
window (its ring still rose by 56 ppm from the 30-48 ns mean to the 40-48 ns one; at lock in CI
it ran at 3.2 GHz at 0.3159 V, 0.3 mV under the preset's 0.3162 V, 0.03 % faster than the
preset's window gave) and the rest the vctrl node (the loop's filter against a 1 kohm source).
The present mux left the loop's ring where the presets had it (3.18487 against 3.1849 GHz).

**Fix.** None in the loads: they are the loop's. The step is the loop bench's bound (its cost,
docs/notes/loop-timestep-cost.md): the loop's ring is the one that is 0.12 % slow against a
converged step, so a model that is to match the loop deck rather than the ring needs its
table at the loop's step, and one that is to match the ring keeps 2 ps. The table's points are
the model's fixed keys; more points near the presets' 0.31 to 0.32 V would take most of (2).

**Fix (later).** The bench model's ring stage now measures the table at the loop deck's step,
5 ps at every corner (ff_cold's ring bench runs at 1.5 ps), and at nine control voltages: 0.15
to 0.50 V by 0.05 V and 0.325 V (benches/model.sh; the model reads the five points or all
nine, model/ring_vco.h). The ring bench keeps its finer step for the range rows. Development
runs of the ring stage alone (`MODEL_STAGES=ring signoff sim signoff/pasco.toml model --corner
C`, commit 254a521's scripts), their tables put into a copy of each corner's
benches/model_params file, and the model's free-running frequency at the loop's presets (the
method of docs/notes/model-ring-preset-gap.md), against N_F x f_ref:

| corner | the model, five points at 2 ps (1.5 ps at ff_cold) | the model, nine points at 5 ps | the loop's own ring at the preset (CI on commit e625266, preset_error_ppm) |
|---|---|---|---|
| tt, band 7, 0.3162 V | +2161 ppm | +158 ppm | -1.5 ppm |
| ss_hot, band 2, 0.3178 V | +1430 ppm | -35 ppm | -31.9 ppm |
| ff_cold, band 11, 0.3133 V | +3240 ppm | +144 ppm | +135.4 ppm |

At 0.325 V, a point of both tables, band 11 at ff_cold reads 3.23441 GHz at 5 ps against
3.2387 at 1.5 ps (-0.13 %). The ring stage at ff_cold took 7.6 minutes beside three loop runs
(144 segments at 5 ps), where CI's five-point stage at 1.5 ps took 38.9 minutes at niceness 10.
