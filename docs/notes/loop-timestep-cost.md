# Closed loop on transistors: the step that the models allow, and what a run costs

**Seen, first.** Runs of the transistor decks stopped with "Timestep too small" (step 1e-23 s,
Newton failing at every step size from the last accepted point) whenever the largest step was
above 2 to 4 ps; the node that ngspice names changes from run to run. The PFD alone stopped at
4 ps, the pump bench's deck at 4 ps, the ring bench at 3 ps at ff_cold, -40 C, and the whole
loop deck at 3 ps at its PFD's first edges (development runs of the benches' decks, not kept).
No tolerance, integration method or solver option moved it. One BSIM-CMG evaluation costs 7 to
11 us per device and Newton iteration, so the loop of about 750 devices at 3 ps, 3.8 iterations
a point and 0.9 us of simulated time needed 2 to 3 hours of one core: more than CI's time.

**Fixes.**
1. `cshunt=1e-16` in every corner header (docs/notes/loop-cshunt.md): with it the PFD ran its
   33 offsets at 5 and 6 ps with no stop (7 of 33 stopped at 8 ps), and the PFD with the pump
   ran at 4 ps.
2. The kit's schematic cells at the benches' edges (docs/notes/loop-kit-buffer-cost.md).
3. `set xtrtol=7` in the loop's decks: ngspice tightens the truncation-error tolerance to trtol 1
   when XSPICE devices (the logic's bridges and d_cosim) are in a deck; xtrtol puts back its
   default of 7. The whole loop deck, 16 ns from its start with the divider held in reset
   (development runs xt_5, xt_6, xt_8 and x8 at tt, not kept):

   | largest step, trtol | points | Newton iterations | ring frequency, 13 to 16 ns |
   |---|---|---|---|
   | 4 ps, trtol 1 (forced) | 4317 | 17 500 | 3.1738 GHz |
   | 5 ps, trtol 7 | 3219 | 13 896 | 3.1720 GHz (-0.06 %) |
   | 6 ps, trtol 7 | 2686 | 12 702 | 3.1703 GHz (-0.11 %) |
   | 8 ps, trtol 7 | 2056 | 10 724 | 3.1664 GHz (-0.23 %) |

   (the 4 ps row scaled from its 20 ns run). The loop bench takes 5 ps with trtol 7: 21 % fewer
   iterations than 4 ps, where the PFD had no stop at 5 and 6 ps. The presets bench runs at the
   same step, so the presets carry the same 0.06 % (benches/presets.sh).
4. A shorter run: the start from an operating point (docs/notes/loop-start-op.md) in place of a
   power-up, and a loop filter that settles in 200 ns (docs/notes/loop-settling-tail.md).

**Which step survives a whole run.** Whether a run ends is a matter of its whole length: a
stop can come at any fb edge (the PFD's reset, the logic's event, the counter's reload and the
mux's step all at once) or reference edge. The first lock (run loop4, 5 ps, trtol 7, a
release at 40 ns and a 200 ns settle: docs/notes/loop-bring-up.md) stopped at 634.7 ns of
644.6 ns, at a reference edge that met an fb edge. Runs of the bench's own main deck at tt
(written by `LOOP_SETTLE=-385e-9 signoff sim signoff/pasco.toml loop --corner tt --out
build/exp/base`, its first reference edge at 32.644 ns, then copied with the step and trtol
changed and run with ngspice directly, with a stop and a resume every 50 ns to print the
progress; runs in build/exp/, not kept; six or seven runs side by side on the 8 cores):

| largest step, trtol | to 80 ns: iterations, points, wall | run to 584.6 ns |
|---|---|---|
| 5 ps, 7 (the bench) | 70 833, 16 234, 617 s | ran through (run FA): 522 923 iterations, 119 484 points, 4534 s |
| 5 ps, 3 | - | ran through (FI): 531 241 iterations, 4561 s |
| 5 ps, 7, reference through BUFx2 | - | ran through (FR): 522 335 iterations, 4457 s |
| 4.5 ps, 7 | - | running at 550 ns when stopped to free the machine |
| 5 ps, 1 | 79 656, 18 814 (1532 rejected), 687 s | running at 500 ns when stopped |
| 4 ps, 1 | 88 869, 21 858 (960 rejected), 774 s | running at 450 ns when stopped |
| 4 ps, 7 | stopped at 34.64 ns (the reference's falling edge) | - |
| 6 ps, 7 | 64 787, 13 563, 562 s | stopped at 85.04 ns (an fb edge, 0.4 ns after the reference's) |
| 6 ps, 1 | - | stopped at 41.37 ns |
| 7 ps, 7 | - | stopped at 53.64 ns (the fb edge, 1 ns after the reference's) |

`itl4=30` (Newton's limit of iterations a point, 10 by default) changed nothing: the same 88 809
iterations to 100 ns as the bench's deck. The three runs that ended agree: -46.2, -45.4 and
-46.4 ppm over the last 100 reference cycles. Every 50 ns of the bench's run took the same
44 800 iterations, before lock and after it (4.38 a point), so loop4's 1.137 million
iterations were spent around the stop it met. Larger steps save little (6 ps: 9 % fewer
iterations to 80 ns) and stopped within 90 ns; 4 ps with trtol 7 stopped sooner than 5 ps. The
bench keeps 5 ps and trtol 7: the one setting of the bench's own deck that is seen to run
through (a deck that differed only in a limit that never bit, itl4, took the same 88 809
iterations to 100 ns: the same deck takes the same steps). A change to any block
or to the presets gives a new sequence of steps, which can meet a stop: a stopped run fails the
bench (benches/lib/spice.sh), it is never read as a figure.

**Cost, as run.** The bench's main run at tt (run FA above): 584.6 ns in 75.6 minutes with five
other runs on the machine, 7.7 simulated ns a minute, 63.9 steps a VCO period and 4.38 Newton
iterations a step; with the operating point and the first run (39 ns then, 36 ns now), about 83 minutes. The
README's "Cost of a run" has the figures of CI's run.

**Measured again on the current deck (junctions on every device, the PFD's own reset, CI's
decks of commit ede54b1).** The bench's main deck at tt and ff_cold, copied from CI's run folder
with its stop cut short and one option changed at a time, run with ngspice directly in a scratch
folder (`$TMPDIR/case`), not kept:

| corner, change | span | iterations | points | wall, runs beside it |
|---|---|---|---|---|
| tt, the bench (5 ps) | 0 to 60 ns | 49 747 | 12 234 | 497 s, six |
| tt, 6 ps | 0 to 60 ns | 43 928 (-11.7 %) | 10 225 | 445 s, six |
| tt, 8 ps | 0 to 60 ns | 37 545 (-24.5 %) | 7 806 | 374 s, six |
| tt, gear | 0 to 60 ns | 51 427 (+3.4 %) | 12 452 | 508 s, six |
| tt, reltol 2e-3 | 0 to 60 ns | 49 378 | 12 234 | 490 s, six |
| tt, vntol 1e-5 | 0 to 60 ns | 49 501 | 12 234 | 491 s, six |
| tt, abstol 1e-9 | 0 to 30 ns | 24 865 (the same) | 6 126 | 273 s, three |
| tt, abstol 1e-9, reltol 5e-3, vntol 1e-5, chgtol 1e-13 | 0 to 30 ns | 24 208 (-2.6 %) | 6 126 | 254 s, three |
| tt, the bench, alone on the machine | 0 to 30 ns | 24 865 | 6 126 | 201 s, none |
| ff_cold, 6 ps | 0 to 150 ns | 122 698 (818 a ns; the bench, CI: 884 a ns, -7.5 %) | 25 931 | 1126 s, two |
| ff_cold, 7 ps | 0 to 120 ns | 90 702 (756 a ns, -14.5 %) | 18 209 | 845 s, two |
| ff_cold, 8 ps | stopped at 73.1 ns ("Timestep too small") | - | - | - |

The tolerances do not set the iterations (about 4.06 a point at tt whatever reltol, vntol and
abstol are): the switching within each 5 ps step does. Larger steps buy less at ff_cold than at
tt, where the iterations a point rise with the step (4.42 at 5 ps, 4.98 at 7 ps), and they move
the ring: clkout over the reference's edges 7 to 11 at tt ran at 3.199995 GHz at 5 ps, 3.197959
at 6 ps (-637 ppm) and 3.192657 at 8 ps (-2294 ppm), against which the presets (benches/presets.sh,
at the bench's step) would have to be measured again. The same 30 ns ran 23 % faster alone on
the machine than with two other loop runs and a build beside it (201 s against 262 s): the
runs beside the loop slow it even where they leave cores idle. The bench keeps 5 ps and
trtol 7.

**Where a step's time goes (a profile).** `perf record` of the bench's main deck at tt cut to
8 ns (CI's deck as `LOOP_SETTLE=-385e-9 signoff sim signoff/pasco.toml loop --corner tt` wrote
it on commit f692957, alone on the machine, 37.8 s): 68.7 % of the samples in the kit's
bsimcmg.osdi (61.2 % its eval function, 5.5 % its Jacobian load), 18.2 % in libm (pow, log and
exp, called by it), and about 10 % in ngspice itself, KLU's factorisation and the XSPICE event
code included. So a run's cost is the BSIM-CMG evaluations, FinFETs x Newton iterations x
steps; the solver, the logic's co-simulation and the tolerances are not where it goes.

**What the loop's wall time is made of (commit a1b900a with the presets' new trims,
docs/notes/loop-presets-trim-rscale.md).** Three development runs of the whole bench, one a
corner, side by side on the machine with nothing else running (`signoff sim signoff/pasco.toml
loop --corner C` in copies of the project in scratch folders, not kept): tt 57.7, ss_hot 56.4 and
ff_cold 61.3 wall minutes (10.36, 10.6 and 9.73 simulated ns a minute, 4.08, 3.99 and 4.42
iterations a step), against 55.9, 54.5 and 61.1 in CI on commit 24707f7, where nine more runs
shared the machine for the first half hour. So the runs beside the loops in CI do not lengthen
the sign-off's longest path: the loop deck costs an hour of one core by itself.
- The settle cannot shrink. The 100-cycle mean error from the same runs' waveforms, for a
  window that starts s ns after the first reference edge that the released PFD sees
  (`pasco_measure lock --cycles 100 --end-at`): at s = 150 / 140 / 130 / 120 ns, tt -51 / -95 /
  -133 / -199 ppm, ss_hot -113 / -162 / -203 / -274, ff_cold +19 / -31 / -74 / -150. The bench
  keeps 150 ns.
- Saving only the 13 vectors that the bench reads (`.save`) did not make it faster: the deck at
  tt cut to 20 ns, run twice as a pair beside the three runs above, took 80.5 and 97.3 s as it is
  and 93.8 and 106.0 s with `.save`, with the same 16 628 iterations each time.
- What is left is the devices. The phase mux holds 373 of the deck's 795: its input stage,
  enable flops, combiner and output 186, its pointer, target, compare and increment 187. Options
  for fewer, none built or simulated yet: the Gray increment straight from the pointer's state
  (g0' = XNOR(g2, g1); g1' = g2 ? g1 AND NOT g0 : g1 OR g0; g2' = g2 ? g1 OR g0 : g1 AND NOT g0),
  which needs no parity flop or XOR chain (about 35 devices fewer); the target's flops clocked by
  tc rather than loaded through muxes at ck (about 14 fewer; the steps then start one VCO period
  earlier in the division, whose length does not change); enables as latches transparent while
  their own phase is low (about 24 fewer, and the pointer's change then has until the old
  phase's next rise, a whole VCO period after that phase's edge, where the flops sample it five
  eighths of a period after it). Those three are about 9 % of the deck's
  evaluations, about 5.5 minutes at ff_cold.

**The machine's speed.** Two clean-clone CIs an hour apart, on commits 9c4947a and ffcac38 (the
second changes only text), ran the same simulations to the iteration (the same figures to the
digit, 4.08 / 3.99 / 4.42 iterations a step at tt / ss_hot / ff_cold) in 3601 and 2135 s: the
loop runs went at 10.88 / 10.99 / 10.27 and then 19.16 / 19.46 / 17.49 simulated ns a wall
minute. Of the six clean-clone CIs since commit f4f5050, five took 55 to 64 minutes; the machine's
speed, not the project, set the sixth at 35.6.

**The bench model's cost (moved from benches/model.sh's header).** In CI on commit 13d53e9, at
niceness 10 beside the three loop runs and six ring runs: 27.7, 26.1 and 31.0 wall minutes at tt,
ss_hot and ff_cold; at ff_cold pump 18.2, ldo 19.0, ring 22.9 (its nine points at 5 ps; 38.9
minutes for five points at 1.5 ps in CI on commit e625266), kvreg 1.4, divider 8.0. Beside three
to five other runs and with no niceness, before the ring's sweep started from its operating
point: tt 26.0 minutes (ring 17.6), ff_cold 35.7. The bench `vco` took about 16 minutes of one
core at tt for all 16 bands beside other runs, 5 to 8 for three bands, both as the power-up that
its deck was before.

**Built since.** The Gray increment straight from the pointer's state, with the enable flops
moved one eighth later for the hand-over's margin (docs/notes/pmux-handover-timing.md): the mux
holds 338 devices, the loop deck 760. Not built: the target's flops clocked by tc (they would hold
the target on their dynamic nodes through a whole division, up to 14 VCO periods at 2.48 GHz,
where the flops on ck are refreshed every period) and the enables as latches (a latch opens
when its phase falls, so the new enable would set when the next phase falls, 179 ps after the
old phase's edge at ss_hot, while the old one clears when the decode settles, which starts
123 ps after that edge at the pointer's outputs: the clear and the set a few ps apart, an
estimate from these delays, not simulated).
