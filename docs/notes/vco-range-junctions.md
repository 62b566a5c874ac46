# vco: the junctions took the top band below the range

**What was seen.** Once every FinFET carried its drain and source junctions
(spice/pasco_junctions.inc), the ring's band 0 at the top of the pump's window at ss_hot, 125 C
fell from 3.889 to 3.449 GHz and band 15 by 6 % (a design review's runs, the ring alone given
junctions): `range_high` (at least 3.5 GHz) would fail. With every block's junctions and wire
loads, the earlier band capacitors (38, 76, 152, 304 fins) gave band 0 3.428 GHz at 0.496 V
there (the top of that point's window) and band 15 1.957 GHz at 0.085 V at ff_cold, -40 C (the
bottom of its window) (`bash benches/dev/ring_points.sh RUNDIR OUT "0 1 7 8 14 15" "LO HI"`, a
development script: the ring bench's deck at a few bands, through the corner header of a
`signoff sim ... ring` run).

**Cause.** The junctions add to every ring node: each carries the drains of its main and latch
inverters, 100 fins (about 2.9 fF at zero bias by the junction rule, a calculation). On top,
the depleted capacitors of the clear bands are a large part of band 0's load: with the unit
at 38 and at 23 fins, 1/f of band 0 at ss_hot, 125 C fell linearly with the unit, and the
line puts 51 % of band 0's period there in the band capacitors (a calculation from those two
development runs: 1/f = 0.142 + 0.150 K ns, K the unit over 38 fins; band 15 at ff_cold,
-40 C: 1/f = 0.108 + 0.403 K ns). So the band unit moves both ends: a smaller unit lifts band 0
at the slowest point and band 15 at the fastest alike.

**Fix.** The unit is 31 fins (31, 62, 124, 248 a node), which by those lines puts band 0 at
ss_hot, 125 C at 3.79 GHz and band 15 at ff_cold, -40 C at 2.29 GHz, both about 3 % inside the
design's targets (3.5 x 1.05 = 3.675 GHz and 2.48 / 1.05 = 2.36 GHz); the main inverters, the
latch and the footers keep their sizes and lengths, so the starving and the gain stay as they
were in proportion. The ring bench (`signoff sim signoff/pasco.toml ring --corner C -j 2` at the
three corners, each at -40 and 125 C, with the start-up of docs/notes/vco-ring-dead-state.md on
every node): f_high_ghz 3.7695 at ss_hot, 125 C (the lowest of the six points), f_low_ghz
2.2846 at ff_cold, -40 C (the highest), overlap at least 13.53 % (ff_cold, 125 C); every point's
figures are in spice/pasco_vco.sp. At ss_hot, 125 C band 0 is now slowest at the top of the
window (3.7695 GHz against 4.501 at -40 C): at full drive hot is slower; at the window's bottom
ff_cold runs faster cold than hot (2.2846 against 2.0814 GHz for band 15).
