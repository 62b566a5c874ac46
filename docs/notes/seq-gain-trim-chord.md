# Sequencer: the gain measured over a chord into the ring's bend (forced trim 15)

Symptom. With the gain calibration's forced-up step at trim 15, the model's bandwidth at
M = 9 .. 14 on the model bench's parameter files came out at tt 3.87-4.51, ss_hot 4.47-5.42
(over the 5 MHz ceiling at M = 9, 10 and 14), ff_cold 3.01-4.64 MHz (model:
`build/cmake/model/pasco_model P benches/model_bandwidth.txt`, P the parameter files at each
corner, `bw_m<M>_run_mhz`, the logic built with GAIN_TRIM = 15).

Cause. Delta = N1 - N0 counts the ring's mean gain over the chord Vh .. V1,
V1 = Vh + Icp(T0) Rh. The ring's frequency against vctrl bends (its gain falls above about
0.4 V), and trim 15's chord is about 110 mV at tt, reaching into the bend, while the loop locks
just above Vh (band c + 1). So the chord's gain was lower than the gain at the lock point: the
gain at the lock point over the chord's, `bw_m<M>_chord15_gain_ratio` of the same runs, is 1.06
to 1.20 at tt, 1.22 to 1.43 at ss_hot, 1.01 to 1.29 at ff_cold for M = 11 .. 14 (a calculation
on the model's ring table at the runs' operating points). A gain read low gives a larger trim,
and the bandwidth ran high where the ring bends most (ss_hot).

Fix. The forced trim is GAIN_TRIM = 6 (pasco_core, pasco_seq; tools/gen_gain_table.py takes it
as a constant and fails unless pasco_core's is the same): a chord of 57 mV at tt, 82 at ss_hot,
47 at ff_cold (`bw_m<M>_chord_mv`), where the loop locks. The rule is
t = round((a + GAIN_TRIM) K / Delta - a) with K unchanged (28.4: K is the Delta for which the
forced trim itself is right, GAIN_WIN Rh 1006 A*Hz/V / f_ref for any forced trim). With it the
ratio is 0.89 to 1.22 (`bw_m<M>_chord_gain_ratio`), and the bandwidth tt 3.48-4.15, ss_hot
3.75-4.63, ff_cold 2.62-4.17 MHz (the same command on the present RTL), peaking at most 0.59,
0.39 and 1.07 dB.

Still open. At ff_cold, M = 9 and 10 lock on band 15 at 0.157 V, below Vh (no faster band
reaches 2.48 GHz there: docs/notes/seq-band-reach-ff-cold.md), where the ring's gain is lower
than the chord's (ratio 0.67 and 0.68): the trim comes out small and the bandwidth is 2.62 and
2.64 MHz, under the 3 MHz floor. Delta has a resolution of about +-2 counts in some 22 at tt's
design point: one to two trim steps there.
