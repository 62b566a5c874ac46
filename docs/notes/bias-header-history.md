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

**The beta-multiplier reference (vref = 4*I*R2 + (1 + Ra/Rb)*Vgs(Nd), filter 120 kohm and 25 pF,
replica fast start), before the divider** (docs/notes/bias-beta-multiplier-mismatch.md): the header's
figures as it had them (transistors; the runs were not kept):

```
Measured by the bench ldo (a power-up: vdd ramped from 0 in 1 ns, en following it through
1 kohm, fst high until 128 ns from a kit buffer, the bias loaded by the pump as in pasco_pll;
the LDO with the real ring running as its load; AC and .noise about the operating point with
fst low, a stand-in for the ring's footer gate on vref; transistors), with
  signoff sim signoff/pasco.toml ldo --corner tt --out build/signoff/ldo_tt
vref_v = 0.5499, ibias_ua = 9.96 (a 4-fin nmos_lvt mirror of vbn, drain at 0.3 V), vbn_v =
0.2983, vbp_v = 0.3873; the LDO's start_ns = 58.97 (en to vreg within 2 %: vref comes up with
the core and the replica), fst_step_mv = 0.0045, vref_start_err_mv = 0.178 (vref after the
start less its operating point), rf_drop_mv = -0.027 (the gates' leakage on vref across Rf),
psrr_1mhz_db = -35.16, psrr_10mhz_db = -42.75, psrr_25mhz_db = -45.11, psrr_100mhz_db = -48.73
(bias included); psrr_worst_db = -10.5, below the filter's corner, where the PLL's loop follows
the ring.
At ss_hot (signoff sim signoff/pasco.toml ldo --corner ss_hot --out build/signoff/ldo_ss_hot):
vref_v = 0.5402, ibias_ua = 10.8, start_ns = 82.83, fst_step_mv = 0.052, vref_start_err_mv =
-0.388, rf_drop_mv = -0.029, psrr -29.34 / -32.16 / -36.01 / -45.2 dB at 1 / 10 / 25 / 100 MHz,
psrr_worst_db = -6.83.
At ff_cold (signoff sim signoff/pasco.toml ldo --corner ff_cold --out build/signoff/ldo_ff_cold,
its start-up deck at 2 ps):
vref_v = 0.5496, ibias_ua = 10.51, start_ns = 38.99, fst_step_mv = -0.009, vref_start_err_mv =
0.037, rf_drop_mv = -0.028, psrr -34.01 / -64.05 / -54.22 / -48.91 dB, psrr_worst_db = -12.03.
Not run at the other temperature ends (ss_hot -40 C, ff_cold 125 C). Above the filter's corner
vreg's rejection at 10 to 100 MHz is the LDO's own: the filtered vref's feedthrough no longer
adds to it or cancels it (the earlier filter's figures: docs/notes/bias-header-history.md).
Noise (vref_noise_*, vreg_noise_*: density in nV/rtHz at 10 kHz / 100 kHz / 500 kHz / 1 MHz /
10 MHz, its integral over 10 kHz to 125 MHz in uV rms, and that integral through a first-order
4 MHz low-pass, lp4m; the bias's and the LDO's device noise, the ring's own not included), the
same runs:
  tt:      vref 274.5 / 50.36 / 8.1 / 3.821 / 0.3541 nV/rtHz, int 39.43 uV, lp4m 39.37 uV;
           vreg 284.6 / 52.4 / 9.881 / 6.401 / 4.97 nV/rtHz, int 61.85 uV, lp4m 42.58 uV;
  ss_hot:  vref 232 / 34.94 / 5.653 / 2.7 / 0.2534, int 30.74, lp4m 30.7; vreg 264.3 / 40.71 /
           10.68 / 8.551 / 7.544, int 58.78, lp4m 39.48;
  ff_cold: vref 237.7 / 60.04 / 11.13 / 5.307 / 0.4997, int 39.57, lp4m 39.45; vreg 240.7 /
           60.82 / 11.87 / 6.515 / 3.665, int 56.79, lp4m 40.93.
vreg's noise above 1 MHz is the LDO's own (its OTA, about 5 nV/rtHz up to its bandwidth).
Jitter from this noise, an estimate (a calculation from the simulated device noise above and
the ring's gains, not a random-jitter figure): with the loop taken as a first-order high-pass
at 4 MHz on the ring's phase, J <= (Kvreg * vreg_lp4m + Kfix * vref_lp4m) / (4 MHz * 2 pi f0),
Kvreg the ring's gain to vreg with its footer held, Kfix the footer's own. On the current ring
Kvreg at its 3.5 GHz band is 7.82, 8.33 and 7.17 GHz/V at tt, ss_hot and ff_cold (bands 5, 0
and 9; transistors, the model bench's kvreg stage in CI: the README, section Results, the
supply-induced jitter row), which puts the vreg term at 3.78, 3.74 and 3.34 ps rms; Kfix is not
measured on the current ring, so the vref term has no figure here (the whole estimate on an
earlier cut of the ring, 4.5 / 4.2 / 4.6 ps rms at its bands' own frequencies, and its gains:
docs/notes/bias-jitter-ring-gains.md). The ring's own, the pump's and the divider's noise are
not in these figures.
What is left is the core's flicker noise (above); docs/notes/bias-vref-noise.md.
```

**Moved from the header of the current design (vref from a divider of resistors, the
degenerated core; the text came in with commit 82e41b5; the runs were not kept), as it stood:**

The core's spread against the earlier core's (docs/notes/bias-beta-multiplier-mismatch.md):

```
the current spreads by 9.2 % (sd) at ss_hot and 16.9 % at ff_cold (-40 C, where the weak-inversion
part of the sum is smallest: 110 + 126 mV), against 27 % on the earlier core with one pair,
K = 4 and 77 mV (docs/notes/bias-beta-multiplier-mismatch.md).
```

The bench ldo at the other temperature ends, with the earlier ring (before its skew inverters)
as the LDO's load:

```
With the earlier ring as the LDO's load: at ss, -40 C (signoff sim signoff/pasco.toml ldo
--corner ss_hot --at temp=-40): vref_v 0.5716,
ibias_ua 6.56, vbn/vbp 0.3122/0.3343 V, start_ns 65.45, fst_step_mv 0.041, vref_start_err_mv
-0.143, rf_drop_mv -0.071, psrr_worst_db -1.85, vref noise lp4m 9.02 uV. At ff, 125 C
(--corner ff_cold --at temp=125): vref_v 0.6324, ibias_ua 17.55, vbn/vbp 0.2883/0.4343 V,
start_ns 28.81, fst_step_mv 0.118, vref_start_err_mv 0.242, rf_drop_mv -0.124, vref noise
lp4m 15.5 uV.
```

The mismatch seeds' power-ups, with the earlier ring as the load, and their cost:

```
Power-ups of the same seeds with the LDO, the pump's hold and the earlier ring (no initial
condition):
  MSTART_JOBS=2 MSTART_TEND=200e-9 signoff sim signoff/pasco.toml mismatch_start --corner ss_hot
  every seed's ring started, 38.9 to 43.4 ns from en (ring_start_max_ns 43.37); vref 0.5720 V
  mean, 0.01 mV sd; vreg 0.5266 to 0.6131 V (mean 0.5787 V, sd 18.65 mV); ibias 11.32 uA mean,
  9.22 % sd; the ring at band 0 on the hold level 3.13 to 3.83 GHz (134 core-minutes; the
  seeds' figures, summed by the bench's own code: its summary step stopped on an edit of the
  script during the run). Not run at ff_cold (2 ps steps, about 300 core-minutes).
```
