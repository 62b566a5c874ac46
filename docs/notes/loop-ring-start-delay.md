# Closed loop: the ring started 27 to 33 ns after the supply

**Seen.** In the first closed-loop runs on transistors (supply ramped from 0 V, every node at
0 V but one ring node, q0, set to 0.3 V at t = 0 to break the ring's symmetry) clkout made its
first edge 26.7 ns after the supply at tt, although the LDO is within 2 % of its output by
about 11 ns (bench ldo). With the divider released at 20 ns, the bench's short first run
(which finds the first fb edge, to place the reference 1 ns before it) saw only one fb edge
in its 12 ns window and stopped.

**Cause.** The differential ring is symmetric by design: the kick on q0 is spent while vreg is
still 0 V (every device off), and as vreg rises all eight nodes rise together to the ring's
metastable point, from which the oscillation grows out of numerical noise alone. In silicon,
device noise starts it at once; in a noiseless transient it takes tens of ns.

**Fix.** The loop bench releases the divider and logic at 50 ns and gives its first run 20 ns
after that; the ring and vco benches give their first segment 45 ns. A start-up aid in the
ring (or a kick timed after the LDO is up) would shorten every closed-loop run by about 30 ns
and is a candidate for the start-up work (sequencer and cold start).
