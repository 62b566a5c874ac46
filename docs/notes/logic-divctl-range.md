# Divider control: counts outside the specification's range

**Seen.** A review of `rtl/pasco_divctl.sv`: before the first fb edge n was M itself, unclamped
(n = 0 for M = 0), against its own comment; nothing held N_F to the specification's 9.95 to 14,
so n = 8 was reachable (M = 9 with a small F, or a register not written); the test checked n in
9..14 but not K in 76..116.

**Cause.** The block trusted its inputs: the clamp acted on n alone, and only after the first
edge, so a word outside the specification reached the counter as a different ratio.

**Fix.** The ratio word {M, F} is clamped to 9.95 <= N_F <= 14 (5216666 to 7340032 in units of
2^-19) before anything reads it: K, the MASH's input and n before the first edge. K then spans
76..116 and n 9..14 whatever the input, inside the counter's 8..15 (spice/pasco_counter.sp).
`tests/logic/test_divctl.cpp` checks n before the first edge for words from 0 to the top (4a), K
and n from the outputs over a million random words over the whole 23-bit span, both ends of each
reached (4d), and the register block flags a word outside the span before it gets here. The
divider bench's case b moved from M = 9, Fi = 7 (N_F 9.875, now clamped) to M = 10, Fi = 7:
`DIVIDER_CASES=b signoff sim signoff/pasco.toml divider --corner tt --out build/signoff/divider_b`
gave ratio_err_ppm_b = -1.578, ck_min_high_ps = 155.71, ck_min_low_ps = 142.62 (no glitch),
clkout_rise_ps = 17.144, tvco_ps_b = 310.4 (cases a and c not rerun). Run with `make logic-test`.
