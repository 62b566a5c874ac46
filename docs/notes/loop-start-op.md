# Closed loop: the start, from a power-up to an operating point

**Seen.** The loop bench started with a power-up: every node at 0 V, the supply ramped in 1 ns.
In the whole transistor loop the bias, the pump and the LDO then took 45 to 95 ns to come up
(vreg 0.48 V at 28 ns, 0.53 V at 42 ns and 0.549 V at 66 ns in a development run at tt, against
11.9 ns in the bench ldo), and the PFD woke with dn latched: the retiming flop's output rose
briefly as its nodes left 0 V, dn stayed high with no reference to reset it, and the pump drew
the filter away from its preset (vctrl 0.312 V to 0.237 V in 12 ns, run x4 in /tmp/pr, not
kept). Every lock run paid the power-up twice (its first, short run and the main one).

**Fixes.**
1. The PFD has a reset (pasco_pfd's rstb, released with the divider): while rstb is low, up
   and dn are held low and the pump is off. With it vctrl held at 0.3114 to 0.3116 V until the
   first fb edge after the release (run lead_loop1).
2. The start is an operating point. ngspice finds none for the whole loop (the divider's
   dynamic flops: docs/notes/divider-op-start.md; the whole deck's gmin stepping failed with
   singular matrices at the models' inner nodes in a development run). So the bench takes the
   operating point of every block but the divider (bias, LDO, ring, PFD held in reset, pump,
   filter held at the preset, output buffer) in a deck of its own, and starts the closed loop
   from those node voltages with uic, the divider's nodes from 0 V and one differential pair of
   the ring (q0, q4) set apart so that the ring starts at once.
3. vdd is among the initial conditions. Without it the first such start charged every
   capacitor that ends on vdd by 0.7 V at t = 0 (uic takes a capacitor's initial voltage from
   its nodes' initial values, an unlisted node counting as 0 V): the LDO's gate network went
   to 1.12 V, above the supply, and vref fell to 9 mV within 20 ns (run x8 in /tmp/pr).

**Left as it is, and why.** uic starts the device models' inner nodes at 0 V (ngspice accepts
no initial condition on them), so the start still kicks the nodes around the largest devices:
at t = 0 the LDO's pass gate jumped from 0.457 to 0.953 V and en to 0.86 V. They recover: at tt
vreg peaked 13 mV high at 2 ns and was back within 1 mV by 12 ns, and the ring's period, 304.6
ps at 2 ns, settled at 315.0 ps by 13 ns (run x8, 20 ns, the divider held in reset). The bench
releases the divider, the logic and the PFD at 12 ns, after that.
