# PFD in the pump bench: "Timestep too small" at a reset above a 2 ps step

**What was seen.** The dynamic deck of bench `pump` (pump_phase.sp: PFD, pump, bias, filter, ref
and fb through kit buffers) runs to its end with a largest time step of 2 ps. With 4 ps it
stopped with "Timestep too small" (step 5e-24 s) a few tens of ps after a pair of ref and fb
edges, that is in the PFD's reset (in one run 50 ps after edges 5 ps apart, the locked case);
with 8 ps it stopped at the first edges. The same came with KLU and with Sparse, with trap,
gear and trap damped by xmu = 0.3 (0.45 once passed at 4 ps), with gmin, reltol, trtol and
bypass changed, with an ideal bias in place of pasco_bias, with no pump, and with ideal sources
through 100 ohm in place of the kit buffers: a deck of the PFD alone on ideal sources, started
by a supply ramp, stops the same way at 4 and 8 ps, and ran its 28 ns at 2 ps. The node that
ngspice names (ref, refi, vbn) changes from run to run. With the PFD replaced by two kit
inverters the deck ran at 4 ps. Adding {cwire} on the PFD's ports, removing the delay's
capacitor, setting L = 20 nm, or 1 fF more on its nets (on some nets, on all) only moved the
time of the stop: one such variant ran at 8 ps and a close one stopped at 4 ps.

**Cause.** Not found: a Newton failure at every step size in the PFD's reset, where several
of its nodes switch within a few ps of each other.

**Fix.** The dynamic deck's largest step is 2 ps (KLU, trap), at which every run reached its
end at tt, ss_hot and ff_cold; the bench checks that it did (pasco_tend). A loop deck that
steps the PFD at more than 2 ps may stop the same way.
