# Sequencer: the trim at the reach, the lock below the gain's chord (ff_cold, N_F 9.95)

**Seen.** The model's bandwidth at ff_cold for M = 9 and 10 (N_F 9.95 and 10) came out at
2.61 and 2.64 MHz against the specification's 3 to 5 MHz (every other case 3.48 to 4.71 MHz),
on band 15 locked at 0.157 V (`build/cmake/model/pasco_model P benches/model_bandwidth.txt`,
P the model bench's parameter file at ff_cold).

**Cause.** The sequencer measures the gain over the chord Vh .. Vh + Icp(6) Rh, and its band
rule (c + 1) puts the lock just above Vh, inside it. When the search runs out of bands (code 15
still fast at Vh, band 15 taken by the reach), the loop locks below Vh, on the ring's starved
end, where its gain falls: at ff_cold 0.67 of the chord's (the model's
`bw_m9_chord_gain_ratio`). The trim, read from the chord's Delta, was too small.

**Fix.** In that case only, the table reads Delta_eff = Delta (1 - BETA D0 / GAIN_WIN),
D0 = N0 - GAIN_WIN held to 0 .. 96 (what N0 at band 15 and Vh counts over the target rate),
BETA = 5/4, in integers Delta - ((Delta D0 5) >> 11) (rtl/pasco_seq.sv, its opening comment's
"reach"; REACH_BETA_NUM and REACH_BETA_DEN in pasco_core). BETA is a calculation on the model
bench's band-15 ring tables at the three corners (the figures are in pasco_seq); the raw Delta
stays in CAL and in the DELTA_MIN check. Known-answer tests: tests/logic/test_seq.cpp, Q13.

**Left.** At ff_cold, whose curve falls faster than the nominal, the correction is partial:
Delta_eff is about 0.80 of Delta at N_F 9.95 against a gain of 0.67 of the chord's. A ring whose
band 15 reaches lower at ff_cold (the note "Sequencer: the band search refused 2.48 GHz at ff_cold after the ring's re-banding", its Left) would remove the case.
With the correction (model, `build/cmake/model/pasco_model P benches/model_bandwidth.txt` on the
model bench's parameter files at the three corners): ff_cold M = 9 and 10 moved from 2.61 and
2.64 MHz (trim 8) to 3.24 and 3.23 MHz (trim 11), peaking from 1.07 and 1.05 to 0.89 and
0.88 dB; every other case at the three corners is unchanged (its band is not taken by the
reach). The cold start at ff_cold, N_F 9.95 (`pasco_model P benches/model_cold.txt
mode=fractional m=9 f=498074 t_end_us=25`): lock flag at 18.35 us (was 18.80), settled at
19.11 us (was 19.50), band 15, trim 11.

**BETA re-derived on the ring of commit 82e41b5 (BETA 7/2).** CI on a clean clone of commit
1c5e984 (the bench model's parameter files, nine points a band) put ff_cold's M = 9 and 10 at
3.58 and 3.19 MHz (trims 4 and 3 of the earlier DAC) with BETA 5/4: band 15 at Vh runs 5.1 and
4.5 % above the target there (D0 about 26 and 23; the model's bw_m<M>_hold_share_pct) and the
gain at the lock is 0.81 and 0.83 of the chord's, a loss of 3.7 and 3.6 times the share, where
the earlier tables had put it at about 1.25. The model's bandwidth runs on those files with the
finer pump DAC (docs/notes/seq-trim-step.md) and K = 30.7: BETA 3.5 gives 4.16 and 4.03 MHz
(3.70 and 3.97 with every band table scaled by 1.03, where the shares are 8.2 and 7.7 %), 4
gave 4.35 and 4.03 (4.25 and 4.33), 5/4 gave 3.58 and 3.60 (3.08 and 3.23). 7/2 keeps DEN a
power of two: Delta - ((Delta D0 7) >> 10), and 7 x 96 < 2 x 512 at the reach's bound.
