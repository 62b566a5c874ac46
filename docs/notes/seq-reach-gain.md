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
