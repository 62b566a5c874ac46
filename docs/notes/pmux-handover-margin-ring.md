# Phase mux: where the hand-over margin went on the current ring, and the stage-1 pull-up

**Seen.** The bench spacing at ss_hot (handover_margin_ps: the least time from an enable flop's
stage-1 node settling to the edge that samples it) gave 18.09 ps in CI on commit 1c5e984 (seed
13, the clearing flop of the step 4 to 5), against the design's own 20 ps; on the earlier ring
(vreg 0.55 V, commit 53b6b2c) 35.00 ps at the least in CI, 39.90 ps with no mismatch in a
development run. The mux is
the same in both (spice/pasco_pmux.sp differs in comments only).

**Runs** (transistors, the bench's own deck with more nodes saved: every phase p_k, every ring
node q_k, bus, gb_k, e_k_a; a development copy of benches/spacing_seed.sp and, for vt_sigma 0,
of the corner header, in a scratch folder `$TMPDIR/ho`; not kept):

    SPACING_SEEDS=13 SPACING_KEEP=1 signoff sim signoff/pasco.toml spacing --corner ss_hot --out $TMPDIR/ho/sp13

the same with the header's vt_sigma set to 0 (the seed's draws all 0), and the same no-mismatch
run on a checkout of 53b6b2c (the earlier ring). Each crossing below is `pasco_measure first`
on the kept waveform (ck, r, g, gb, e_x, e_a at vdd/2; p at vreg/2; q at its mid-swing). The
runs reproduce CI: 18.09 ps on seed 13; 25.78 ps with no mismatch; 39.92 ps on the earlier
ring with no mismatch (39.90 in the earlier development run).

**The chain on the worst step** (4 to 5: ptr 110 to 111, g0 rises, gb0 falls and opens flop
4's literal PMOS; flop 4 is sampled by r6's rise), ps, 3.50 GHz, Tvco 285.3 to 285.5 ps:

| | earlier ring, no mismatch | current ring, no mismatch | current ring, seed 13 |
|---|---|---|---|
| p4 rise to r4 fall / to bus rise / to ck rise | 13.73 / 49.58 / 82.84 | 13.36 / 50.62 / 83.56 | 14.58 / 51.30 / 85.06 |
| ck to g0 / g0 to gb0 | 38.34 / 16.65 | 38.44 / 16.55 | 38.76 / 16.76 |
| gb0 to e4_a / e4_a to e4_x (vdd/2) | 12.90 / 36.18 | 12.94 / 36.00 | 12.71 / 36.96 |
| p4 rise to p6 fall / p6 fall to r6 rise | 211.06 / 15.77 | 196.66 / 16.62 | 192.55 / 15.79 |
| sampling edge (p4 rise to r6 rise) | 226.83 | 213.28 | 208.34 |
| margin (e4_x to r6) | 39.92 | 25.78 | 18.09 |
| p6 high time; p 20-80 % rise / fall | 139.73; 15.6 / 14.0 | 125.26; 18.4 / 16.5 | 129.36; 19.1 / 16.3 |
| ck high time | 174.5 | 159.5 | 148.3 |

Against the earlier ring the chain from p4 to e4_x is within 0.6 ps (mux delay +0.72, pointer
+0.10, decode -0.23): the 14.14 ps are the sampling edge, 13.55 ps earlier, because p6 is high
14.47 ps shorter (r6's own delay +0.85). r_(i+2)'s rise is p_(i+2)'s fall; it lies 6/8 Tvco after
p_i only for phases of 50 % duty, and the current ring's are 43.9 % (earlier 49.0 %). The ck
high time shows the same (-15.0 ps). On seed 13 the rest (-7.69 ps against no mismatch) is
mostly the same edge again: p6 rises 8.1 ps early against p4 (its place in the ring under the
draws), so r6 rises 4.94 ps earlier; the mux delay +1.50, the pointer and decode +1.25.

**Why the phases' duty fell** (ring node q4 and its buffer, the last 2.5 ns of the runs, no
mismatch): q swings 0.144 to 0.571 V on the current ring (mid-swing 0.357 V) and 0.062 to
0.552 V on the earlier one (0.307 V): its low level is vsn, the starving node, 82 mV higher
now; q's edges are slower, 40.4 / 33.0 ps (20-80 %, rise / fall) against 30.6 / 25.4 (band 5 at
3.5 GHz against band 1). The phase buffer (3/4 fins on vreg, its NMOS source on vss) switches at
0.297 V (DC sweep, p = vreg/2, ss_hot, vreg 0.5743 V; 0.284 V at the earlier ring's 0.5452 V):
60 mV below q's mid-swing now, 23 mV before. So p rises late (q's fall to p's rise 23.7 ps,
earlier 17.5) and falls early (9.7 ps, earlier 14.2), and q's own low time at mid-swing is
139.2 ps (143.0 before): p high 125.3 = 139.2 - 23.7 + 9.7, and 139.7 = 143.0 - 17.5 + 14.2 on
the earlier ring. About 10.7 of the 14.5 ps are the buffer's threshold against q's raised swing,
3.8 ps q's own duty. The ring's supply and the logic's are not the cause (vreg 0.574 against
0.545 V; the mux on vdd in both).

**Options to restore 20 ps, judged:**
1. *The en flops' stage-1 pull-up at 2 fins* (the three literal PMOS and the clock PMOS of each
   flop; the mux's own rule, 2 fins on series PMOS): run, and kept (spice/pasco_pmux.sp). Seed
   13: 35.33 ps (setting flops 44.36, no overlap, six burst steps, spacing 6.274 ps rms against
   6.243); no mismatch: 37.15 ps (now the step 3 to 4, g2's; setting 45.99), spacing 0.0992 ps
   rms against 0.1006, first edge after a step -2.60 ps at most (-2.64). On the worst step of
   seed 13: e4_a to e4_x 18.75 ps (36.96), gb0 to e4_a 10.01 (12.71), paid for by the literals'
   load: ck to g0 +2.05, g0 to gb0 +1.57. The setting flop's fall through the NMOS stack now
   also discharges e_a's larger drains (setting margin 57.57 to 44.36 ps on seed 13). The old
   enable is off 29.9 ps (27.2 before) or more before its phase rises again on seed 13, 34.4
   (30.8) with no mismatch. Cost: 32 fins, no device; each r_k carries one PMOS fin more (every
   phase alike; the ring benches' stand-in, benches/lib/pmux_front.sp, keeps its 4 + 4 fins).
   The 20 seeds (`signoff sim signoff/pasco.toml spacing --corner ss_hot`, SPACING_JOBS=2, on
   the changed file; 40.1 minutes, 76.8 processor-minutes): handover_margin_ps 28.97 at the
   least (seed 10, a clearing flop; 29.22 seed 12, every other seed 32.8 or more), setting
   flops 37.73, no overlap on any seed, six burst steps on every seed; spacing 2.72 to 7.065
   ps rms (mean 4.027, sd 1.385; worst seed 2) against CI's 2.70 to 7.03 (mean 4.00, sd 1.38)
   on the 1-fin cut, and the first edge after a step -2.34 to -2.84 ps on the seeds' means,
   -4.02 at the most (CI: 2.2 to 2.8, 3.9). The spacing under mismatch is 0.03 ps worse at the
   worst seed: each r_k's edge is slower with the clock PMOS's extra fin, so its own devices'
   draws move ck a little more. A lighter cut, the literal PMOS at 2 fins and the clock PMOS
   left at 1 (r_k's load as before), gave 28.25 ps on seed 13 (setting 50.17, spacing 6.244 ps
   rms against 6.243) and 34.80 ps with no mismatch (setting 51.97, spacing 0.1012 ps rms
   against 0.1006, the first edge after a step -2.63 ps), and over the 20 seeds (the same
   command, 37.0 minutes) 26.95 ps at the least (seed 10; setting 43.58), no overlap, six
   burst steps, spacing 2.699 to 7.026 ps rms (mean 4.004, sd 1.379), the first edge after a
   step -3.99 ps at the most: less margin, and the spacing under mismatch as on the 1-fin cut.
2. *Reordered decode stacks* (each flop's NMOS stack with the literal of the bit that leaves i
   next to e_x): run, and dropped: docs/notes/pmux-decode-stack-order.md.
3. *Sampling from a rising phase edge* (each en_i clocked by NOT r_(i+6), p_(i+6)'s rise, 6/8
   Tvco after p_i whatever the duty, through one more inverter per flop, 16 devices): a
   calculation on the 1-fin cut: the edge at 6/8 Tvco (214.05) + r's fall (13.4) + an
   inverter's rise (about 12) = 240 ps, +26 ps of margin, but the old enable would then clear
   26 ps later, leaving about 5 ps (no mismatch, 30.8 - 26) and 1 ps (seed 13) before its
   phase rises again. Not taken. A flop on r_(i+6)'s fall (an n-type TSPC with the dual
   decode) would sample at about 227.5 ps, the earlier ring's place, with about 17 ps left on
   the clear; a redesign of the flop, not run.
4. *Phase buffers that switch nearer q's mid-swing* (a ring change): DC sweeps at ss_hot give the
   switching level 0.313 V for 2/4 or 3/6 fins, 0.328 V for 2/6 and 0.339 V for 1/4 (0.297 V
   today); with q's slopes at mid-swing (6.35 mV/ps rising, 7.75 falling) each millivolt buys
   0.286 ps of margin: +4.4, +8.9 and +12.0 ps. It changes every ring node's load and the
   phases' drive: the ring's tables, range and spacing to re-run.
5. *Less starving* (vsn back near 0.06 V, q's mid-swing 50 mV lower): about +14 ps by the same
   slope, and more overdrive against the phase-spacing draws (signoff/pending, phase_spacing),
   but it is the ring's range design.
6. *gb_k from the pointer flops' own complementary node* (no output inverter on the leaving
   literal): saves 15 to 23 ps on the steps whose leaving literal is a gb_k (flops 0, 1, 3, 4),
   a calculation; it loads a dynamic node of the TSPC flop with four decode gates and the
   increment. Not run.
