# Ring bench: the power-up at the start band and the hold level

**Why.** The ring bench's sweep starts from the operating point with the ring's pair set apart
(docs/notes/vco-sweep-op-start.md), so it proves no start. The ring's start from a power-up was
timed only by the ldo bench (band 8 at 0.325 V, at each corner's own temperature) and, on the
mismatch seeds, by `make mismatch-start`. The product powers up at the sequencer's start band,
band 0 (the band register's reset value in rtl/pasco_seq.sv: the search begins after the LDO's
wait of 1250 reference cycles), with vc_hold high from reset, so that vctrl sits at the pump's
hold level, the middle of its window; the sequencer holds fst high for 144 ns after ldo_en (the
bias needs at least 128). Band 0 is the fastest band, and the ring's latched state
(docs/notes/vco-ring-dead-state.md) has to be escaped at every corner and temperature end.

**Case.** benches/lib/ring_sweep.sh, ring_start_run: the ring bench's circuit
(benches/ring_sweep.sp filled as a power-up) with vdd ramped from 0 V in 1 ns, en following it
through 1 kohm, fst's buffer input high with the supply and low at 128.5 ns (128 ns after en's
rise through vdd/2), band 0, vctrl rising with the supply to the window's middle through
1 kohm, and no initial condition (uic). The start is the ldo bench's ring_start_ns definition
(from en's rise to the first full swing of p0 from which it keeps swinging). The run is 80 ns at
the bench's 5 ps step; the bench fails if the ring starts later than 60 ns after en or stops
swinging fully before the end.

**Figures** (transistors, nominal devices; `signoff sim signoff/pasco.toml ring --corner C --at
temp=T --out DIR` at each of the six points, one bench at a time on the shared eight-core
machine; start_hold_ns, start_hold_vreg_up_ns, start_hold_f_ghz, and the wall minutes of the
sweep and of the power-up beside it, sweep_minutes and start_minutes. Development runs of
ring_start_run alone at the same points gave the same starts to the printed digit):

| point | hold level (V) | start after en (ns) | vreg within 2 % (ns) | band 0 at the hold (GHz) | sweep / power-up / bench (min) |
|---|---|---|---|---|---|
| ss_hot, 125 C | 0.317 | 34.949 | 51.965 | 3.5225 | 3.7 / 1.9 / 3.8 |
| ss_hot, -40 C | 0.328 | 38.384 | 57.585 | 3.9791 | 3.9 / 1.7 / 3.9 |
| tt, 125 C | 0.332 | 22.119 | 33.470 | 4.2862 | 3.2 / 1.9 / 3.2 |
| tt, -40 C | 0.344 | 23.760 | 37.720 | 4.8124 | 4.0 / 1.9 / 4.0 |
| ff_cold, 125 C | 0.347 | 13.384 | 20.525 | 5.2051 | 3.9 / 2.1 / 4.0 |
| ff_cold, -40 C | 0.359 | 13.740 | 22.270 | 5.804 | 5.3 / 3.4 / 5.4 |

The sweep's figures at every point were CI's to the printed digit (f_low_ghz, f_high_ghz and
overlap_pct: the deck's new fields leave the sweep as it was).

The ring starts at every point, before vreg has settled (it starts under the start-up's forcing
as vreg comes up: spice/pasco_vco.sp); the slowest is ss_hot at -40 C, 38.4 ns, so the bound of
60 ns leaves 22 ns, and the run's end at 80 ns leaves 42 ns of running after the slowest start
(the start-up's forcing ends 42 to 48 ns after the supply at ss_hot: spice/pasco_vco.sp's
header). The bias here carries no pump: the ldo bench's start deck, with the pump's gates on
vbn and vbp, brings vreg up later (39 to 82 ns), at band 8.

**Cost.** The power-up's 80 simulated ns at 5 ps took 1.7 to 3.4 wall minutes beside the sweep
(about 40 % of the sweep's 147 ns of work), and the bench's wall time stayed within 0.1 minute of
the sweep's at every point. Where no core is free for it, it adds up to that 40 %: at CI's
slowest point so far (11.6 minutes) about 16 minutes, against the bench's 24-minute time-out.

**Which ring.** These runs are of the ring before commit 82e41b5 (its start-up timer and forcing
devices, band unit 31 fins at l = 40 nm). Where this note names spice/pasco_vco.sp's header, it
means that ring's header; its start-up figures are now in docs/notes/vco-header-history.md. The
current ring's power-ups at the six points are in spice/pasco_vco.sp's header (start_hold_ns);
benches/ring.sh's header carried the figures above until they moved to
docs/notes/ring-header-history.md.
