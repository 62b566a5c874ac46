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
