# benches/ring.sh: the earlier ring's figures, moved out of the bench's header

The bench's header says what its decks do and what it prints; the figures of the current ring
(latch and skew inverters, commit 82e41b5) are in spice/pasco_vco.sp's header. The bench's
header carried these figures of the earlier ring (the start-up timer, band unit 31 fins at
l = 40 nm), as they stood (the runs were not kept).

**The power-up at band 0 and the hold level** (the text came in with commit acc6523, before the
ring of commit 82e41b5; the same runs' table, with the hold levels and the runs' minutes:
docs/notes/range-ring-start-hold.md):

```
At the six points
(transistors, `signoff sim signoff/pasco.toml ring --corner C --at temp=T`) it started
13.384 to 38.384 ns after en: ff_cold 13.740 (-40 C) and 13.384 (125 C), tt 23.760 and
22.119, ss_hot 38.384 and 34.949, vreg within 2 % of its level 20.5 to 57.6 ns after en.
```

**Why the sweep steps at 5 ps** (the text came in with commit 24707f7; development runs at three
of the six points on commit 190399a against CI on 13d53e9: docs/notes/ring-bench-step.md):

```
a fifth of the cost, and the range figures 0.07 % lower at the window's low end and
0.2 to 0.5 % lower at its high end than at the finer step, against margins of 8 % (development
runs at three of the six points: docs/notes/ring-bench-step.md)
```

The margins of 8 % were the earlier ring's (range_low at ff_cold, -40 C and range_high at
ss_hot, 125 C); the current ring's least margins are in spice/pasco_vco.sp's header.
