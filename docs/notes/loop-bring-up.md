# Closing the loop: what was run on the way to the transistor loop

What was run, in order, and what it showed. Runs were made in /tmp/pasco_runs/me/ (not kept).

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

So the step-by-step swap with lock kept at each step was not carried out as such; each failure
that the transistor loop met has its own note.
