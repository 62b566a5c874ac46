# Closing the loop: what was run on the way to the transistor loop

What was run, in order, and what it showed. The runs were development runs in scratch folders
(`$TMPDIR/case`), not kept; each item names the command or the deck.

1. **Behavioural stand-ins throughout** (`STANDIN="vco pfd cp divider supply" bash
   benches/behavioural/loop_dev.sh`, tt, N_F = 12.8, run bhA): the MASH and divider control
   acted (fb periods moved in steps of one eighth of a VCO period, 3.88 to 4.09 ns); the mean fb
   period over blocks of 10 reference cycles went 4110, 4022, 3985, 3970 ps and then back up to
   3991 to 3999 ps by 560 ns, and vctrl settled near 0.41 V, so the loop was pulling in. The run
   stopped at 608 ns with "Timestep too small" inside the behavioural divider (one d_cosim model
   clocked by the eight phases through adc_bridge), and the frequency on clkout could not be
   measured: the two-transistor placeholder of the output buffer, driven by the behavioural
   ring's soft phases, stayed between 0.38 and 0.52 V. That run is not a lock figure.
2. **Ring, LDO and bias as transistors, the rest behavioural** (`STANDIN="pfd cp divider"`,
   run swap1): it ran at 6.5 ns of simulated time a minute, because the behavioural divider
   puts an event (and a time-step break) at every edge of all eight phases, and was ended
   (the process killed) at 98 ns. No lock figure.
3. **Every block as transistors** (bench `loop`): the swaps of the PFD and pump and of the
   divider were not made one at a time with the other blocks behavioural; the transistor
   divider runs faster than its behavioural stand-in, so the whole transistor loop was the next
   run. The failures it met are in loop-start-singular-matrix.md, bias-bypass-timestep.md,
   loop-ring-start-delay.md and pfd-timestep-limit.md.

4. **Runs of the transistor loop toward a lock figure** (bench `loop`'s script with the corner
   header of signoff, outside it, at tt): at 8, 5 and 4 ps every run stopped with "Timestep
   too small" between 10 and 40 ns (bias-bypass-timestep.md, loop-timestep-cost.md); at 3 and
   2.5 ps the runs went on but their first, short run (70 ns, reference low) took over 50
   minutes, so none reached the main run's measured window in the time there was; a run with
   the reference placed directly at 53 ns (no first run) and one with the kit's schematic
   buffers at the edge (loop-kit-buffer-cost.md) were the last tries, and the second stopped at
   the reference's first edge. No lock figure on transistors came out of them.

5. **Swaps from the behavioural loop, one block back at a time** (`benches/behavioural/loop_dev.sh`
   with the bench's start from an operating point, tt; development runs, not kept): with the
   pump alone behavioural (`STANDIN="cp"`) the run stopped with "Timestep too small" at 67 ns;
   with the PFD and the pump behavioural (`STANDIN="pfd cp"`) it stopped the same way at
   550.6 ns, before its measured window. The cause was not looked into (the behavioural pump,
   a B-source, switches its current in one step); no lock figure came from either, and the
   swap went on to the whole transistor loop.
6. **The whole transistor loop, first lock** (bench `loop`'s script at tt with the release at
   40 ns, a 200 ns settle, a largest step of 5 ps and trtol 7; run loop4,
   not kept): it locked. Over the last 100 reference cycles before it stopped the mean
   frequency was -54 ppm from N_F x 250 MHz, the phase error of each cycle within -40 to 0 ps,
   the preset's error -150 ppm. It stopped with "Timestep too small" at 634.7 ns of 644.6 ns,
   at a reference edge that coincided with an fb edge (the PFD's reset with both inputs
   rising), after 181 minutes of main run with four or five other runs on the machine
   (1.137 million Newton iterations), so the bench's measure had no end to read: not a lock
   figure of the bench. It showed that the loop locks and that the run was too long for CI;
   the bench now releases at 30 ns and settles for 150 ns (loop-timestep-cost.md).

So the step-by-step swap with lock kept at each step was not carried out as such; each failure
that the transistor loop met has its own note.

Later: the behavioural stand-ins of this note (`benches/behavioural/`, with `loop_dev.sh`
and the Makefile's `behavioural-build`) were removed. Their divider stand-in carried the
logic itself through the wrapper's earlier preset pins, which the wrapper no longer has, and
the loop deck's writer no longer writes decks without the logic; no bench had used them since
the whole transistor loop ran.
