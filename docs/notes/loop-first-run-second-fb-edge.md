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

**Again with the repaired blocks (second attempt).** With the symmetric phase mux, the pump of
0.41 uA a unit and its filter (R1 20 kohm, C1 30 pF, C2 0.25 pF), the ring's footer on vref and
the logic's synchronous release (`signoff sim signoff/pasco.toml loop --corner tt,ss_hot,ff_cold
-j 3 --out build/signoff/loopv1`, commit b28cb58), the first run at ff_cold went through, and
the main run stopped with "Timestep too small" ("cause unrecorded") at 41.451 ns. Its fb edges
came at 33.698, 37.412 and 41.124 ns: the stop is one VCO period (0.31 ns) after the third, the
edge at which the mux first takes a target other than 0 (the logic's fb domain leaves its reset
at the second edge), so it is the mux's first step of a phase, at the next ck edge. At tt and
ss_hot the same run went on.

**Third attempt: a smaller step.** The same main deck (build/exp/ffc, not kept) with its largest
step at 3 ps stopped at 41.811 ns (two VCO periods after that fb edge, "cause unrecorded"), and
at 4 ps at 36.705 ns, before the second fb edge ("trouble with node vrst#branch"). A smaller
step moves the stop and does not remove it, and 3 ps would make the run 5/3 as long, past CI's
time. Not fixed: `lock_corners` stays pending at ff_cold. Left to try: the mux's first step
without the reference (a first run that goes past it), and a look at which device's model
diverges at ff_cold, -40 C (the kit's BSIM-CMG has no Newton limiting: known-here, "What a
transistor loop run costs").

Later: the loop bench no longer has a first run (the logic releases the divider on a reference
edge and the main run starts from the operating point), and every FinFET has its junctions.
On that deck the ff_cold run went through at the 5 ps step: 62.0 ppm over the 100 measured
cycles (`signoff sim signoff/pasco.toml loop --corner tt,ss_hot,ff_cold -j 3`, with the phase
mux's cut before its pointer's compare moved to Gray code; the ss_hot run of the same command
read 4538 ppm, the pointer's timing failure of docs/notes/pmux-pointer-timing.md).
