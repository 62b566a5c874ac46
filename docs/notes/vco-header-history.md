# spice/pasco_vco.sp: the ring bench's earlier figures, moved out of the block's header

The block's header gives the ring bench's figures from CI's run on the current decks. It carried
these of earlier decks (the runs were not kept):
- The ring bench's earlier deck, a power-up with no initial condition (CI on commit ede54b1; the
  sweep started 110 ns after the power-up, before the bias's vref filter had settled, so vreg sat
  up to 2.4 mV high and the frequencies up to 0.59 % high against the deck that now starts from
  the operating point: docs/notes/vco-sweep-op-start.md), the bias with its 25 pF filter and
  fst released at 100 ns; start_ns from en's rise to p0's first full swing:

  | point | window (V) | f_low_ghz | f_high_ghz | overlap_pct | start_ns |
  |---|---|---|---|---|---|
  | tt, -40 | 0.083 - 0.605 | 2.1321 | 5.2961 | 21.23 - 29.26 | 24.00 |
  | tt, 125 | 0.138 - 0.526 | 1.9289 | 4.5913 | 14.37 - 22.67 | 22.26 |
  | ss_hot, -40 | 0.082 - 0.574 | 1.9468 | 4.4681 | 21.64 - 28.33 | 39.18 |
  | ss_hot, 125 | 0.138 - 0.496 | 1.7324 | 3.7905 | 14.57 - 21.44 | 34.89 |
  | ff_cold, -40 | 0.085 - 0.633 | 2.2812 | 6.3202 | 20.23 - 30.35 | 13.73 |
  | ff_cold, 125 | 0.141 - 0.553 | 2.0906 | 5.5525 | 13.63 - 24.06 | 13.56 |

- The same bench with the bias's earlier filter (12 Mohm, 0.25 pF) and fst released at 40 ns:
  f_low_ghz 1.7265 to 2.2846, f_high_ghz 3.7695 to 6.3227, overlap 13.53 % at least and start_ns
  5.09 to 19.23: the bias's slower start moved the start, not the range.

The ring's start from a power-up is now timed by the ldo bench's start deck (ring_start_ns).

## The ring before the skew inverters and the long band capacitors

The ring of eight main inverters (32/40 fins), latch inverters (12/16), a start-up timer
(300 kohm, 0.1 pF, two inverters and eight 2-fin forcing devices), phase buffers p(k) = NOT q(k)
(3/4 fins, on vreg), footers 48 fixed / 40 on vctrl / 20-fin lift and band capacitors of
31 x 2^b fins at l = 40 nm (103 FinFETs), measured behind the LDO at vreg = 0.55 V with the bias's
vref on the footer, in CI (`signoff sim signoff/pasco.toml ring --corner tt,ss_hot,ff_cold -j 6`):

| point | window (V) | f_low_ghz | f_high_ghz | overlap_pct |
|---|---|---|---|---|
| tt, -40 | 0.083 - 0.605 | 2.1307 | 5.2769 | 21.12 - 29.20 |
| tt, 125 | 0.138 - 0.526 | 1.9236 | 4.5636 | 14.33 - 22.63 |
| ss_hot, -40 | 0.082 - 0.574 | 1.9481 | 4.4639 | 21.61 - 28.29 |
| ss_hot, 125 | 0.138 - 0.496 | 1.7316 | 3.7832 | 14.56 - 21.41 |
| ff_cold, -40 | 0.085 - 0.633 | 2.2795 | 6.2852 | 20.06 - 30.28 |
| ff_cold, 125 | 0.141 - 0.553 | 2.0825 | 5.4981 | 13.58 - 23.99 |

`signoff sim signoff/pasco.toml vco --corner tt` (25 C): kvco_b0 2.722, kvco_b6 2.334, kvco_b15
1.86 GHz/V; 3.2 GHz nearest 0.325 V: band 7 at 0.3128 V (2.364 GHz/V there); at ss_hot (125 C)
band 2 at 0.3157 V (2.296 GHz/V), at ff_cold (-40 C) band 11 at 0.3078 V (2.232 GHz/V). Its start
(development runs of benches/dev/ring_start.sh with the thresholds shifted by 30 mV towards either
latched state): the forcing ended 18 to 20 ns after the supply at ff_cold, 28 to 32 ns at tt and
42 to 48 ns at ss_hot; without the timer the same deck left the ring latched
(docs/notes/vco-ring-dead-state.md).

## Moved from the header of the current ring (latch and skew inverters, phase buffers)

The header of commit 82e41b5 brought in this text; the runs were not kept. As it stood:

- Beside the footers' tuning: "the gain is about 1.7 to 2.2 times the earlier ring's"
  (docs/notes/vco-range-centring.md gives about 1.7 at the preset band).
- "Devices: 107 FinFETs (103 in the earlier ring with its timer)."
- The ring current, on the ring before its phase buffers were put back, the figure to which
  the header's "about 0.6 mA at ss_hot and 2.0 mA at ff_cold, -40 C, band 0 at the window's
  top" pointed:

```
Ring current (development runs before the phase buffers were put back, ideal vreg at
0.86 vdd, the same loads; the current from vreg): tt, 25 C 0.90 mA (band 15 at 0.12 V) to
1.23 mA (band 0 at 0.55 V); ss_hot, 125 C 0.59 to 0.78 mA; ff_cold, -40 C 1.42 to 1.99 mA
(the footers set it: it moves with vctrl and little with the band).
```

- The start with the thresholds shifted towards the latched state, through the real bias and
  LDO (the check that docs/notes/ring-skew-start.md ran with an ideal vreg):

```
Start: power-ups with no initial condition through the real bias and LDO (development runs on
  the ring before its phase buffers were put back, not rerun since; `RING_SHIFT=X
  RING_ALTER=... bash benches/dev/ring_start.sh RUNDIR OUT 0 VH 150e-9`, the
  corner header of a signoff run at each temperature end; the ring's main, latch and skew NMOS
  thresholds shifted by +X on the even nodes and -X on the odd, X = +-30 mV, towards either
  latched state; band 0, the band register's start, and vctrl at the hold level):
    point (shift)       vreg at 95 %   p0's first full swing   p0 at 148 to 150 ns
    tt, -40 C (-30 mV)     35.2 ns           27.7 ns              7.178 GHz
    tt, 125 C (+30 mV)     35.6 ns           28.0 ns              6.394 GHz
    ss_hot, -40 C (-30 mV) 50.9 ns           40.3 ns              5.338 GHz
    ss_hot, 125 C (+30 mV) 51.3 ns           40.4 ns              4.936 GHz
    ff_cold, -40 C (-30 mV) 22.5 ns          17.9 ns              9.289 GHz
    ff_cold, 125 C (+30 mV) 22.8 ns          17.9 ns              7.975 GHz
  (times from the supply's start; the ring swings before vreg's last 5 %). The ring with its
  latch at 12/16 fins and no skew inverters (a control, ideal vreg) stayed latched in both
  shifted cases: docs/notes/ring-skew-start.md.
```
