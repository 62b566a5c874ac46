# Closed-loop deck: the time step collapsed under ngspice's default solver

**Seen.** The development deck of the closed loop (behavioural stand-ins for ring, PFD, pump,
supply and divider; twenty kit buffer cells at the bench's edge) stalled: after about 0.15 to
0.35 ns of simulated time the step fell to tens of femtoseconds and did not recover (runs of
1 ns did not end in 5 minutes). The same deck without the kit cells, or with any one group of
them (band, trim or enable buffers alone), ran in under a second. Smaller maximum steps
(1 ps, 2 ps) and Gear integration did not help.

**Cause.** Not the circuit: the matrix of many extracted kit cells (each with its own tiny
parasitic resistors and capacitors) under ngspice's default Sparse 1.3 solver. With
`.options klu` the same deck ran 20 ns in 29 s, 5594 time points, 7 iterations a point.

**Fix.** The closed-loop deck (benches/lib/loop_deck.sh) sets `.options method=trap klu`. KLU
is not used where `.noise` runs (known to break it). Static bench inputs (band, trim, enable)
now reach the IP through 1 kohm source resistances instead of kit buffers, which cuts the
device count; the logic's n and sel and the reset still go through kit buffers.

Measured in that run: about 6 us of model evaluation per BSIM-CMG device per iteration, which
is what sets the cost of the transistor loop.
