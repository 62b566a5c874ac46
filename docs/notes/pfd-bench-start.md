# PFD in the pump bench: the starting state and the starting operating point

**Edge pairing.** The first dynamic run began with fb leading ref by 1 ns. Its DC operating point
left the PFD in its up state, so the first fb edge only reset it and every later ref edge was
paired with the fb edge 3 ns after it: up pulses of 3 ns, an average of +19.6 uA where -6.5 uA
was due. Fix: a preamble of two fb edges and then one ref edge, which leaves the PFD idle from
any of its three states, before the periodic edges begin.

**Operating point at -40 C.** With the kit's BUFx2 cells on ref and fb, the whole deck's DC
operating point failed to converge at ff_cold (and, with other input cells, at ss -40 C); the
parts converged alone, and which combinations failed changed from corner to corner. Options
gmin, rshunt, itl1, noopiter and .nodeset did not cure it. Fix: the static deck (no PFD)
converges everywhere; its operating point at trim 6 is written with `wrnodev`, and the dynamic
run starts from those node voltages of the bias and the pump (`.ic`, `uic`, with vdd itself in
the list so that capacitors to vdd start right), with four reference cycles to settle before
the first average.

**DC latch.** A DC sweep of the pump with the PFD held up by `.nodeset` on its latch settled at
the latch's metastable point (up and dn both 0.40 V). The static deck drives the pump's switch
inputs from kit inverters at the latched PFD's rail levels instead.
