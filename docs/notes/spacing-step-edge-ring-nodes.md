# Spacing bench: seeds that its measure cannot read with the phases on the ring's nodes

**Seen.** `SPACING_JOBS=2 signoff sim signoff/pasco.toml spacing --corner ss_hot` on the ring
whose phases are its own nodes (spice/pasco_vco.sp: no phase buffers, p(k) swinging from the
starving node vsn, about 0.15 V, to vreg) (seeds 18 to 20 in a second run, `SPACING_SEEDS="18 19 20"`)
measured 15 of the 20 seeds and stopped five in pasco_measure spacing:
  - seeds 2, 15, 18 and 19: "phase 4 (6, 2, 3) has 0 held edge(s) ... the mux does not hold
    every phase";
  - seed 13: "a step edge's shift against the reference's phase is 3.082e-11 s, over T/16".
Each had tuned normally (bands 4, 5 and 4, 3.499 to 3.503 GHz), and the hand-over was clean:
seed 2's steps, read by pasco_measure handover from its waveform, had 63.1 ps of margin and no
overlap of two enables. ck's periods around each step on seed 13 (in ring periods, the first
after the step and the next): 1.108 and 1.032, 1.116 and 1.024, 1.085 and 1.019, ... against
1.125 and 1.000 for a clean step: the first edge after a step comes 5 to 14 ps early against
the same phase's held edges (2.8 to 3.0 ps with the earlier ring, docs/notes/
spacing-bench-measure.md), and in the burst of seven one step's edge passed T/16.

**Cause (likely, not proven).** The mux's input inverters r_k now see the ring's node directly,
whose low level is vsn, not 0: r_k's NMOS stays slightly on through the low half, r_k's high
level and the combiner branch's inner nodes sit lower, and the branch that takes over at a step
starts further from the state that it holds in the periods after.

**Check.** The same ring with phase buffers p(k) = NOT q(k) from vreg to vss on each node (3/4
fins, l = 20 nm: full-swing phases) in place of the direct drive, the spacing bench on seeds 13
and 15 (`SPACING_SEEDS="13 15" SPACING_JOBS=2 signoff sim signoff/pasco.toml spacing --corner
ss_hot` on a copy of the tree with that netlist): both measured, the first edge after a step at
-2.88 and -3.56 ps at the most (as with the earlier ring; seed 13 had 30.8 ps without the
buffers), 18.1 ps of hand-over margin on seed 13, and 6.24 and 4.14 ps rms of step error. So the low level at vsn is
what moves the step edges; the buffers bring the measure back and add their own draws.
A bench that cannot read a seed fails it, so the row stays open either way; restoring the
buffers (or a level shift with the ring's drive) is the repair to weigh against their share of
the spacing error.
