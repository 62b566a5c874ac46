# spice/pasco_bias.sp: the earlier vref filter's figures, moved out of the block's header

The block's header gives the bench command and what it prints on the current design (vref's
filter of 120 kohm and 25 pF). These are the figures of earlier runs that it carried, as it had
them (the runs were not kept; the cause and fix of the filter's change are in
docs/notes/bias-vref-noise.md).

**The bench ldo with the earlier filter (12 Mohm, 0.25 pF),** `signoff sim signoff/pasco.toml
ldo --corner C` on commit 40c518a (6.4, 6.5 and 13.4 wall minutes at tt, ss_hot and ff_cold):
start_ns 45.38 / 64.7 / 28.91, vref_start_err_mv 0.278 / 0.417 / 0.13, and psrr at 1 / 10 / 25 /
100 MHz of -35.94 / -48.5 / -51.25 / -52.72 dB (tt), -30.19 / -33.62 / -37.85 / -47.05 (ss_hot),
-34.01 / -47.63 / -44.57 / -42.43 (ff_cold). The filtered vref rejects the supply better above
its corner (-56 against -50 dB at 10 MHz, a development AC run at tt), but the old vref's
feedthrough partly cancelled the LDO's own supply path to vreg at tt and ss_hot, so vreg's
rejection at 10 to 100 MHz is now the LDO's own there: 2 to 6 dB less than before (more at
ff_cold, where the two added). The current filter's runs took 5.9, 4.7 and 12.9 wall minutes
beside other runs.

**Noise with the earlier filter,** the same runs (density in nV/rtHz at 10 kHz / 100 kHz /
500 kHz / 1 MHz / 10 MHz, the integral over 10 kHz to 125 MHz in uV rms, that integral through
a 4 MHz low-pass):
- tt: vref 510.8 / 209.5 / 46.3 / 23.2 / 2.329, 124.5, 123.6; vreg 519.7 / 211.9 / 47.08 /
  23.98 / 5.485, 134.2, 125.8
- ss_hot: vref 568.6 / 199.5 / 42.45 / 21.26 / 2.133, 126.1, 125.4; vreg 598.4 / 207.3 / 44.8 /
  23.4 / 7.764, 139.3, 131.8
- ff_cold: vref 418 / 225.9 / 56.14 / 28.28 / 2.843, 124.9, 123.7; vreg 419.9 / 226.3 / 56.35 /
  28.56 / 4.625, 131.5, 124.3

**The jitter estimate from that noise** (a calculation, the same equation as the header's):
11.5, 13.1 and 14.3 ps rms at tt, ss_hot and ff_cold, against 3.8, 3.8 and 4.7 with the current
filter. The ring's gains in both (Kvreg and Kfix) came from `bash benches/dev/ring_vreg_gain.sh
HEADER BAND VCTRL` with each corner's header of the runs on commit 40c518a.
