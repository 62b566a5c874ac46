# Range on the mismatch seeds: both ends miss their goals

**Seen** (transistors, mismatch: `make mismatch-range`, that is `signoff sim signoff/pasco.toml
mismatch_range --corner ss_hot --out DIR` and the same at ff_cold; every FinFET of bias, LDO,
ring, mux front and output buffer with its seed's delvtrand, benches/mismatch_range.sh):
- ss_hot, 125 C, band 0 at the window's top (0.496 V): 13 of the 20 seeds reach the goal of
  3.6 GHz. The seven short are seeds 3 (2.853 GHz), 18 (2.998), 7 (3.280), 12 (3.333), 2 (3.375),
  19 (3.396) and 6 (3.598); the six lowest are also below the specification's 3.5 GHz, the six
  that the spacing bench finds short. Mean 3.712 GHz, sd 0.403.
- ff_cold, -40 C, band 15 at the window's bottom (0.085 V): 13 of the 20 at 2.40 GHz or less.
  The seven over are seeds 5 (2.546 GHz), 13 (2.491), 4 (2.443), 9 (2.436), 20 (2.432),
  15 (2.427) and 10 (2.425); seeds 5 and 13 are above the specification's 2.48 GHz. Mean 2.171
  GHz, sd 0.303; vreg 0.415 to 0.629 V (mean 0.5416, sd 62.4 mV). Seed 4's operating point was found only from a guess of vreg
  at 0.62 V (its vreg is 0.610 V): the bench's first two tries, the ring sweep's guess at
  0.55 V and no guess, both ended in Newton's NaN, and the bench now tries 0.62 and 0.48 V next.

**Cause.** The ring's frequency follows vreg, and vreg follows the bias's mismatch
(known-here, Design: the beta multiplier and the reference built on it spread vref, and the
LDO passes it on). At ss_hot the seeds' vreg is 0.460 to 0.587 V (mean 0.5406, sd 37.5 mV) and
band 0's frequency at the window's top lies on a line in it: 10.6 GHz/V, correlation 0.990
over the 20 seeds (a fit to the bench's f_top_ghz_sNN and vreg_top_v_sNN); 3.6 GHz needs vreg at
0.530 V or more on that line. The ring's own thresholds move it little beside that: with no
mismatch the same deck gives 3.785 GHz at vreg 0.545 V, on the line's 3.759 GHz to within
0.7 %. At ff_cold the bottom follows vreg more loosely (4.6 GHz/V,
correlation 0.955 over the 20 seeds): there the ring's
current is mostly its fixed footer's, whose gate is the bias's vref, which spreads with the bias
too (`make mismatch-start`: vref sd 62.1 mV at ff_cold); this bench does not measure vref, so that
share is inferred, not measured.

**Why it falls short, and the way out.** The ring's nominal margins (3.78 against 3.6 GHz at
the top, 2.28 against 2.40 at the bottom) are 5 % each; a vreg spread of 37.5 mV (sd) is about
11 % of frequency (sd) at the top. Neither band unit nor window can widen both ends that far at once;
what closes it is a vreg and a vref that do not follow the thresholds: a bias and reference of
lower mismatch sensitivity (larger overdrive, fewer single-device Vgs in the reference). This
bench is the test for it.

**On the current design** (the ring with skew inverters and long-channel band capacitors, vreg =
vref = 0.86 vdd from the bias's divider; `MRANGE_JOBS=2 make mismatch-range` on commit 82e41b5,
transistors, mismatch): band 0 at the window's top at ss_hot, 125 C, 5.271 to 6.322 GHz (mean
5.898, sd 0.224; the least seed 3), every seed at 3.6 GHz or more; vreg 0.521 to 0.606 V, sd
18.25 mV. Band 15 at the window's bottom at ff_cold, -40 C, 1.784 to 2.007 GHz (mean 1.927, sd
0.048; the most seed 18), every seed at 2.40 GHz or less; vreg sd 19.04 mV. No seed failed; 18.8
and 25.1 wall minutes, 32.2 and 38.6 processor-minutes.
