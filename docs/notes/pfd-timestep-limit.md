# PFD in the pump bench: "Timestep too small" at a ref or fb edge above a 2 ps step

**What was seen.** The dynamic deck of bench `pump` (pump_phase.sp: PFD, pump, bias, filter, ref
and fb through kit buffers) ran to its end with a largest time step of 2 ps, but stopped with
"Timestep too small" (step 5e-24 s) at 4 ps and more, always at or just after a ref or fb edge:
with KLU and with Sparse, with trap and with gear, with gmin, reltol and trtol changed. The node
that ngspice named changed from run to run (vbn, refi) and was not the cause: the same stop came
with an ideal bias in place of pasco_bias, with no pump, and with the kit buffers replaced by
resistors; with the PFD replaced by two kit inverters the deck ran at 4 ps. With Sparse and kit
BUFx2 cells on ref and fb (200 ohm) one 60 ns run reached its end at 4 ps, but with BUFx4 cells
(100 ohm) the same deck stopped at 0.36 ns.

**Cause.** Not found. It comes from the PFD's fast internal edges (a few ps) meeting the largest
step; a short deck of the PFD alone on ideal sources ran at 4 ps and stopped at 8 ps.

**Fix.** The dynamic deck uses a largest step of 2 ps (KLU, trap), at which every run so far has
reached its end; the bench checks that it did (pasco_tend). A loop deck that steps the PFD at
more than 2 ps should expect the same stop.
