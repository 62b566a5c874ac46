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
