# Bench model, noise stage: the kicks' phases placed on the band table's period

**What failed.** CI on a clean clone of commit a9f92ed: the bench `model` failed at tt and
ff_cold (its noise stage exited 9: "the kicks' phases leave a gap of 0.102664 of the cycle (0.1 at
most)" at tt, 0.11572 at ff_cold), so every model row failed at those corners; at ss_hot the stage
passed (a gap of 0.0367, rj_ps 4.30 ps).

**Cause.** The stage placed its 32 kicks at t0 + k (5 + 1/32) T with T the ring's period at the
3.5 GHz point read from the band table, which is linear between its 50 mV points. Where the
curve bends between them the table's period is off by a few parts in 1e4: 285.702 ps at tt against
the kicked runs' own 285.831 ps (0.045 %), 285.708 against 285.862 at ff_cold. Over the kicks'
161 periods that moves the last kicks' phases back by about a tenth of a cycle, so they crowd onto
the first ones and leave a gap at the end of the cycle (a period 0.045 % long is enough; one too
short only stretches the spacing, which is why ss_hot, whose point lies near a table point,
passed).

**Fix.** The stage first runs the same deck without kicks to 24 periods past 10 ns and measures
p0's period there (pasco_measure freq at vreg/2), then places the kicks on that period; it prints
both (isf_table_period_ps, isf_pre_period_ps). The unkicked run measured 285.911 ps at tt and
285.875 ps at ff_cold: within 0.03 % of the kicked runs' mean, and longer, so the phases spread
rather than crowd (the ring's period still drifts by that much over the 46 ns of the kicks, as
vreg settles). Cost: one more transient of about a third of a kicked run's length, before the
two kicked runs.

**Checked.** The noise, params and model stages of the mended bench (MODEL_STAGES="noise params
model" bash benches/model.sh, with signoff's variables for that run folder) rerun on CI's own stage
folders of that run at tt and ff_cold (its ring, op, pump, ldo, kvreg and divider outputs;
development runs), not a clean-clone CI: the kicks' widest gap 0.0334 of the cycle at tt and
0.0322 at ff_cold (the kicked runs' periods 285.829 and 285.859 ps), rj_ps 3.62 and 3.11 ps, and
every other model figure equal to CI's on commit 3791aed to the README's digits (bandwidth 3.89 to
4.16 MHz at tt, 3.94 to 4.18 at ff_cold; peaking 0.52 and 0.76 dB at the most; cold start 17.29
and 17.53 us at 2.4875 GHz). The stage took 218 s at tt on a machine shared with one other
corner's rerun. At ss_hot, rerun the same way on that CI's folder: the unkicked run's period
285.845 ps (the table's 285.716, the kicked runs' 285.729), the widest gap 0.0344, rj_ps 4.302
ps against CI's 4.300 with the table's period.
