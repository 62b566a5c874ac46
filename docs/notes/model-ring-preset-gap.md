# Model: the ring ran 0.15 to 0.33 % fast at the loop bench's presets

**Seen.** The model's ring at the transistor loop bench's preset ran fast where the loop's own
ring ran on frequency. At the present presets (benches/loop_presets.txt: tt band 7 at 0.3162 V,
ss_hot band 2 at 0.3178 V, ff_cold band 11 at 0.3133 V), the model's free-running frequency
on the parameter files that CI's bench model wrote, against the loop deck's own (the presets
file's three vctrl levels a corner, and 3.2 GHz at the preset by its parabola):

| corner | 0.27 V | 0.31 V | 0.35 V | preset | the loop's own preset error (CI, bench loop) |
|---|---|---|---|---|---|
| tt, before | +2877 | +3143 | +1268 | +2999 ppm | -1.5 ppm |
| tt, after | +2526 | +2803 | +937 | +2660 ppm | |
| ss_hot, before | +1133 | +1719 | +862 | +1747 ppm | -31.9 ppm |
| ss_hot, after | +911 | +1503 | +651 | +1532 ppm | |
| ff_cold, before | +4425 | +3720 | +192 | +3501 ppm | +135.4 ppm |
| ff_cold, after | +4232 | +3532 | +11 | +3314 ppm | |

(model runs: `pasco_model P tests/cases/model/preset_frac.txt preset_file= preset_band=B
preset_trim=9 preset_vctrl_v=V core=stub t_end_us=0.6 series=S`, the ring's mean frequency over
the reference cycle from 5 to 9 ns, before the PFD's first pulse; P the parameter file of CI's
bench model at the corner with this round's keys added.)

**Cause, the model's part.** The model added kvreg x (ldo_vreg_v - vco_table_vreg_v) to the
ring table: the LDO bench's vreg against the ring bench's. The ring bench (benches/ring_sweep.sp)
runs pasco_bias and pasco_ldo with the ring as their load, as the loop does, so its table holds
the loop's vreg already; the difference (0.14, 0.08 and 0.08 mV) is the two benches' loads, and
with kvreg of 7.1 to 8.2 GHz/V it gave +339, +215 and +187 ppm (tt, ss_hot, ff_cold).

**Fix (model).** In the loop vreg settles at the ring table's vreg; kvreg acts on vreg's start
and ripple only (model/loop.cpp, Ldo::set_level; test_model_supply).

**What is left: the ring table's loads.** After the fix the model still runs +2660, +1532 and
+3314 ppm fast at the presets, and at 0.325 V, a point of the table itself (no interpolation),
band 7 at tt is 3.2288 GHz in the ring bench's table against about 3.222 GHz in the loop deck,
+2000 ppm. The gap shrinks toward 0.35 V at every corner (the loop deck's gain over 0.27 to
0.35 V is 2.43, 2.23 and 2.60 GHz/V against the table's 2.37, 2.22 and 2.44): the ring bench's
phases carry less load than the loop's, most at low vctrl. That belongs to the ring bench's
deck (its stage loads: benches/lib/pmux_front.sp and what else each phase drives in
pasco_pll), not to the model.

**Since.** The ring stage's table is now measured at the loop deck's 5 ps step and at nine
control voltages (docs/notes/vco-model-table-step.md): the model's free-running frequency at the
presets is +158, -35 and +144 ppm at tt, ss_hot and ff_cold against the loop's own -1.5, -31.9
and +135.4 ppm (the parameter files of development runs of the bench model on commit ab2c428,
benches/model_params/). What is left at tt, 160 ppm, was not traced further.

**The figures of earlier runs (moved from benches/lib/preset_agreement.sh's header).**
Measured (transistors against the model): with these steps on the
waveforms of CI's bench loop at commit ede54b1 and the parameter files of the same CI's bench
model (a development call, no new simulation): tt rms 8.98 %, largest
17.41 % (37 cycles; the transistor loop's peak error -15386 ppm, the model's -12780 ppm), the
same as that CI's bench model printed from its own transistor run of this deck; ss_hot rms
14.22 %, largest 31.27 % (peaks -5477 and +6381 ppm); ff_cold rms 30.93 %, largest 61.35 %
(peaks +5755 and +8425 ppm). The same call on the waveforms of CI's bench loop at commit
e625266 (the same loop deck and figures) with that CI's parameter files (the ring's table from
its operating point): tt rms 7.63 %, largest 14.73 %; ss_hot
13.46 / 29.44 %; ff_cold 30.32 / 60.31 %. Most of the difference was the model's ring table at
the preset (docs/notes/model-ring-preset-gap.md), and at ss_hot and ff_cold a start of a third
of the rows' 1 ns, which made the transistor loop's peak, the share's base, small. With the
table at the loop's step and nine points (docs/notes/vco-model-table-step.md) and the start at
1 ns at every corner, CI's bench loop on commit 13d53e9 printed tt rms 1.17 %, largest 2.87 %;
ss_hot 1.26 / 2.75 %; ff_cold 1.39 / 3.52 % (the transistor loop's peaks -18621, -20257 and
-14652 ppm).
