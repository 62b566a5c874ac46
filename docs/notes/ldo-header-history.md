# spice/pasco_ldo.sp: the earlier LDO's figures, moved out of the block's header

The block's header gives today's design and its bench figures. These are the figures that the
header carried for the earlier design (OTA mirror 96 fins with no degeneration, pass device 600
fins, bleeder 20 fins; vref from the earlier beta-multiplier reference at about 0.55 V), as it
had them (`signoff sim signoff/pasco.toml ldo --corner C`, C = tt, ss_hot, ff_cold; transistors;
the runs were not kept). Why the design changed: docs/notes/ldo-offset-mirror.md.

```
Measured by the bench ldo (transistors, every FinFET with its junctions and every net with its
wire load: a power-up as in the loop's, vdd ramped from 0 in 1 ns, en following it through
1 kohm, the bias's fast start held until 128 ns, the bias loaded by the pump; the ring
pasco_vco running as the load at band 8 and vctrl 0.325 V, with no initial condition; AC with
the ring as its mean resistance and the bias's fast start off; .noise at the bias point), with
the bias's reference filter of 120 kohm and 25 pF (spice/pasco_bias.sp):
  signoff sim signoff/pasco.toml ldo --corner tt      (and --corner ss_hot, --corner ff_cold)
                                            tt        ss_hot      ff_cold
  vreg_v (V)                               0.5512     0.5454      0.5500
  start_ns (en to vreg within 2 %)          58.7       82.3        38.9
  psrr at 1 / 10 / 25 / 100 MHz (dB)  -35.2/-42.8/  -29.4/-32.2/  -34.0/-64.1/
    (AC, bias included)                 -45.2/-48.8  -36.1/-45.3  -54.2/-48.9
  psrr_100mhz_ring_db (transient, ring)    -48.6      -45.3       -49.0
  psrr_worst_db (below the bias's 53 kHz)  -10.5       -6.8       -12.0
  load_reg_mv_per_ma                        4.34      15.4         1.74
  loop_dc_db / ugb_mhz / pm_deg        43.8/82.6/80.7 32.0/30.4/80.8 49.7/192/79.2
  iring_ma, fring_ghz (band 8, 0.325 V)  0.462, 3.10  0.353, 2.53  0.619, 3.67
  vreg noise (nV/rtHz) at 10 k / 100 k /   284.6/52.4/  264.3/40.7/  240.6/60.8/
    500 k / 1 M / 10 MHz                   9.88/6.40/4.97 10.7/8.55/7.54 11.9/6.51/3.67
  vreg noise, 10 kHz to 125 MHz (uV rms)    61.9       58.8        56.8
  vreg noise through a 4 MHz low-pass (uV)  42.6       39.5        40.9
The noise is .noise of the LDO and the bias (every device's noise model as the kit gives it) at
the bias point, an estimate from device noise; vref's own noise is in spice/pasco_bias.sp.
The other temperature ends (ss_hot at -40 C, ff_cold at 125 C) are not run on the current bias
(an earlier cut's figures: docs/notes/ldo-psrr-pass-gds.md).
```
