# Closed loop: the start, from a power-up to an operating point

**Seen.** The loop bench started with a power-up: every node at 0 V, the supply ramped in 1 ns. In
the whole transistor loop the bias, the pump and the LDO then took 45 to 95 ns to come up (vreg
0.48 V at 28 ns, 0.53 V at 42 ns and 0.549 V at 66 ns in a development run at tt, against 11.9 ns
in the bench ldo), and the PFD woke with dn latched: the retiming flop's output rose briefly as
its nodes left 0 V, dn stayed high with no reference to reset it, and the pump drew the filter
away from its preset (vctrl 0.312 V to 0.237 V in 12 ns, development run x4 of the loop bench's
deck, not kept). Every lock run paid the power-up twice (its first, short run and the main one).

**Fixes.**
1. The PFD has a reset (pasco_pfd's rstb, released with the divider): while rstb is low, up
   and dn are held low and the pump is off. With it vctrl held at 0.3114 to 0.3116 V until the
   first fb edge after the release (run loop1).
2. The start is an operating point. ngspice finds none for the whole loop (the divider's
   dynamic flops: docs/notes/divider-op-start.md; the whole deck's gmin stepping failed with
   singular matrices at the models' inner nodes in a development run). So the bench takes the
   operating point of every block but the divider (bias, LDO, ring, PFD held in reset, pump,
   filter held at the preset, output buffer) in a deck of its own, and starts the closed loop
   from those node voltages, the divider's nodes from 0 V and one differential pair of the ring
   (q0, q4) set apart so that the ring starts at once; at first with uic (3, 4).
3. vdd is among the initial conditions. Without it the first start with uic charged every
   capacitor that ends on vdd by 0.7 V at t = 0 (uic takes a capacitor's initial voltage from
   its nodes' initial values, an unlisted node counting as 0 V): the LDO's gate network went
   to 1.12 V, above the supply, and vref fell to 9 mV within 20 ns (development run x8).
4. No uic. Under uic ngspice starts the device models' inner nodes at 0 V (it accepts no
   initial condition on them), and their charge kicked the nodes around the largest devices at
   t = 0: the LDO's pass gate jumped from 0.457 to 0.953 V, en to 0.86 V and the reference node
   r from 0.550 to 0.298 V, and how they came back depended on the first time steps (development
   run x8). The closed loop's transient now starts from an operating point that ngspice
   computes with every node held (.ic without uic): the analog part at its own operating point,
   the divider's local nets and nets of the top at 0 V (listed from the cell netlists by
   benches/lib/loop_deck.sh), the ring's pair set apart. With every node held that point
   converged at once (no gmin or source stepping) where the whole loop's own operating point
   had failed, the inner nodes start where their terminals put them, and the bias held vbn at
   0.2983 V and vref at 0.5496 V from the first step on (run x10, 80 ns, the divider in reset).

**What is left.** The operating point is that of a ring held at its metastable middle, whose
current differs from the running ring's: vreg moves from 0.5487 V to 0.5509 V after the start
with a time constant of about 10 ns (the LDO's Rg-Cq lag), 0.5508 V at 30 ns and 0.5509 V from
39 ns on (run x10), and with it the ring's period, 0.5 % over the first 20 ns. The loop bench
releases the divider, the logic and the PFD at 30 ns, when vreg is within 0.1 mV (0.03 % of
frequency) of where it settles; the bench presets measures the free-running ring from 40 to 48
ns.
