# Closed loop: the first run stopped at ff_cold, 20 ps after its second fb edge

**Seen.** In CI's run of bench `loop` on commit 1cb4942 (`.ci/run` on a clean clone, run folder
build/signoff/pasco/spec/loop/ff_cold), the first run (no reference, rstb released at 30 ns,
run to 39 ns) stopped with "Timestep too small" at 37.437 ns: ngspice's log names no cause
("cause unrecorded"). The first fb edge after the release had come at 33.634 ns, the second at
37.417 ns, 20 ps before the stop. At tt and ss_hot the same run went through (their first fb
edges at 33.644 and 33.628 ns).

**Cause.** The same as every stop of the loop deck (docs/notes/loop-timestep-cost.md): Newton
fails inside the kit's BSIM-CMG devices at a point where many nodes move at once, and an fb edge
is such a point (the counter's reload, the mux's step, the logic's event and its bridges, and
here the PFD with dn already latched, since no reference is running). The first run only needs
the first fb edge; the second one was simulated for nothing.

**Fix.** The first run ends at TRST + 6 ns, between the first fb edge (3.6 ns after the release
at every corner) and the second (7.4 ns after it) (benches/lib/loop_deck.sh, `loop_start`); the
first fb edge is read with `pasco_measure first`, since `freq` needs two edges. Up to its end it
takes the same steps as before (at ff_cold the first 6738 points up to 33.6 ns and the first fb
edge, 33.6344885 ns, are the same in both runs), so the reference's start and the main run are
unchanged at tt and ss_hot.

**Not fixed at ff_cold.** The main run at ff_cold then stopped the same way at 37.387 ns, 21 ps
after its own second fb edge (37.366 ns; its reference started at 32.634 ns), in
`signoff sim signoff/pasco.toml loop --corner ff_cold --out build/exp/ffc` (not kept). So at
ff_cold the divider's second edge after the release is a point where the run stops whether the
reference runs or not; `lock_corners` stays pending with this as its reason. What to try next:
the release and the first reference edge at another phase of the ring (a different TRST), or
a smaller step for the first 10 ns after the release only.
