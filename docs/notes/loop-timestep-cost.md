# Closed loop on transistors: the step that the models allow, and what a run costs

**Seen, first.** Runs of the transistor decks stopped with "Timestep too small" (step 1e-23 s,
Newton failing at every step size from the last accepted point) whenever the largest step was
above 2 to 4 ps; the node that ngspice names changes from run to run. The PFD alone stopped at
4 ps, the pump bench's deck at 4 ps, the ring bench at 3 ps at ff_cold, -40 C, and the whole
loop deck at 3 ps at its PFD's first edges (runs in /tmp/pasco_runs/ and /tmp/pr, not kept).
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
   (runs xt_5, xt_6, xt_8 and x8 in /tmp/pr, not kept, tt):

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

**Cost, as run.** The whole loop at tt with the earlier pump (750 devices), a 4 ps step and trtol
1, from an operating point (run lead_loop3, build/signoff/lead_loop3, not kept): 667 ns of main
run in 101 minutes, 6.6 simulated ns a minute, 85.6 steps a VCO period and 4.08 Newton iterations
a step, on a machine shared with one or two other runs. The README's "Cost of a run" has the
figures of the bench as it is.
