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

**Moved from the header of the current design (OTA mirror of 768 fins degenerated and shunted,
pass device 1200 fins, vreg = vref = 0.86 vdd; the text came in with commit 82e41b5; the runs
were not kept), as it stood.** The earlier design's figures that the header set
beside today's (docs/notes/ldo-offset-mirror.md, docs/notes/ldo-psrr-vreg-086.md):

```
the mirror's at 0.25 (+2.5 and +2.4 mV), where the undegenerated 96-fin mirror passed 0.8 to 1.0
(development operating points at 1 mA; docs/notes/ldo-offset-mirror.md).
...
1 to 3.5 mV at 1 mA (docs/notes/ldo-offset-mirror.md); 600 fins lost regulation at 3 mA
(63 mV at ss_hot).
...
at 10 to 100 MHz it is the LDO's own, about -22 to -28 dB with the ring of today as the load,
where it was -32 to -49 dB with vreg at 0.55 V
```

The bench ldo at the other temperature ends, with the earlier ring as the load:

```
With the earlier ring (before its skew inverters) as the load: at ss, -40 C (signoff sim
signoff/pasco.toml ldo --corner ss_hot --at temp=-40): vreg_v 0.5684,
start_ns 65.5, ring_start_ns 39.3, psrr -29.1 / -29.5 / -28.5 / -31.8 dB at 1 / 10 / 25 /
100 MHz, load_reg 7.93 mV/mA, loop 35.5 dB / 59.2 MHz / 82.2 deg, iring 0.413 mA at 3.09 GHz,
vreg noise lp4m 16.1 uV. At ff, 125 C (--corner ff_cold --at temp=125): vreg_v 0.6390, start_ns
28.8, psrr -24.7 / -38.7 / -30.1 / -28.1 dB, load_reg 11.3 mV/mA, loop 23.5 dB / 87.5 MHz /
85.3 deg, iring 0.881 mA at 3.66 GHz, vreg noise lp4m 23.8 uV.
```

The mismatch seeds' power-ups, with the earlier ring as the load (the bias's side of the same
runs: docs/notes/bias-header-history.md):

```
Power-ups of the same seeds with the earlier ring (MSTART_JOBS=2 MSTART_TEND=200e-9 signoff sim
signoff/pasco.toml mismatch_start --corner ss_hot): vreg 0.5266 to 0.6131 V, mean 0.5787 V,
sd 18.65 mV; every seed's ring started (spice/pasco_bias.sp has the rest). Not run at ff_cold.
```
