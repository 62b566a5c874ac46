# ldo: "timestep too small" at the en edge

**What failed.** Transients that switch `en` (50 ps edges through 1 kohm into kit
inverters) stopped now and then a few tens of picoseconds into the edge with
`Timestep too small ... trouble with node "ena"`, the step falling to 6e-23 s: Newton
does not converge at that time point however short the step. Which runs failed moved
with every small change (edge delay by 13 ps, one more copy of the circuit, reltol, trtol,
xmu, chgtol, a 1 fF capacitor): about one run in twelve with a 50 ps largest step.
With the model cards' `igcmod` set to 0 (gate tunnelling off, in a scratch copy, for the
diagnosis only) none of 24 runs failed, so the gate-current model of the OSDI BSIM-CMG is
where Newton stalls; it is not a fault of the circuit. `rshunt` did not help.

Two things in the circuit made it worse and were changed:
- with `en` low and no load, `vreg` was held only by leakage; the operating point then
  needed gmin stepping, and failed with three copies in one deck. `pasco_ldo` now pulls
  `vreg` to vss while `en` is low (Nvoff, gated by a local inverter), a good thing to do
  anyway, since the ring's supply then starts from a known state;
- the tail and bleeder switch nodes (`ts`, `bs`) and the tail node `tn` float while `en` is
  low; megohm keep-alive resistors to vss give them a DC path (they draw 0.1 uA or less
  when enabled).

**Fix in the bench.** No deck of the ldo bench switches `en`: as in the closed loop, the
start-up deck ties `en` high through 1 kohm and starts every node from 0 V (`uic`), so bias,
LDO and ring start together without an edge on `en`; the AC deck holds `en` high and starts
from the enabled operating point, which converges at every corner. A bench that does switch
`en` should keep its largest step at 10 ps (0 failures in 28 runs at 20 ps over seven
corner-temperature pairs and four edge delays; 2 of 28 failed at 50 ps).

**Seen again with the ring as the load.** The ldo bench's start-up deck (every node from 0 V,
`en` high through 1 kohm, the ring pasco_vco as the load) stopped at ff_cold with `Timestep
too small ... trouble with node "en"` 7 to 30 ns into the run, at a 5 ps largest step. Scratch
runs to 12 ns at ff_cold: it still failed with the model cards' `igcmod` set to 0, with `en`
driven through 1 ohm instead of 1 kohm, with 1 pF on `en`, with the bias's and LDO's
en-gated pull-ups removed and with `gmin=1e-15`; it ran through with the ring replaced by a
1.2 kohm resistor, and with a largest step of 4 or 2 ps. So the node named is not where
Newton fails: the failure comes with the ring's own start-up (the same runs print
`singular matrix` warnings at the ring's nodes). Two things were changed: the LDO lost its
tail and bleeder switches (Ntsw, Nbsw, 64 and 8 fins gated by `en`; vbn is held at vss by the
bias while `en` is low, so the tail is off without them), after which one 60 ns run at
ff_cold went through at 5 ps; and the start-up deck's largest step is 4 ps.
