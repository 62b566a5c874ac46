# Closed loop on transistors: the first time step failed at power-up

**Seen.** The first deck of the whole transistor loop (benches/lib/loop_deck.sh, every block of
spice/ at tt) stopped 23 ps into the analysis: "Timestep too small", after "singular matrix"
warnings at, in turn, an internal node of a band capacitor in the ring (n.xpll.xvco.nc31#di),
a node of the phase mux (xpll.xpmux.gs0_s0) and internal nodes of the kit buffer on rstb. The
deck starts with `uic` (a ring has no useful operating point) and had the supply at 0.70 V
from t = 0 over nodes held at 0 V. 23 ps is where the logic's first outputs finish their 20 ps
ramp through dac_bridge.

**Cause.** Two things. (1) The ring's band nodes x0..x3 are held only by their switches; with
vreg at 0 V both switches are off and the node floats on capacitors alone. (2) A full supply over
an all-zero state is not a state of the circuit: every gate starts at a forbidden point and
nodes without a DC path at that instant make the matrix singular.

**Fix.** (1) pasco_vco gives each band node a 10 Mohm keeper to vreg (55 nA while the bit
is set, no effect on the band's capacitance). (2) The loop deck ramps vdd from 0 to {vdd} in
the first nanosecond and en follows the supply through 1 kohm, so the all-zero state at t = 0 is
the true state and the bias, LDO and ring start up as at power-up. With both, the same deck ran
its first 2 ns in 274 time points (2.8 iterations a point, 8.7 ms an iteration for about 770
BSIM-CMG devices); a variant with the supply ramp but the logic left out still met a singular
matrix at an internal node of the PFD, which the ramp alone cured once the logic was in.
