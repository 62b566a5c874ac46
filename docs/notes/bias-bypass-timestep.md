# Bias: a slowly released bypass device stopped every long transient

**Seen.** With the first ring-and-divider decks (pasco_bias, pasco_ldo, pasco_vco and the
divider blocks, started by a supply ramp, no operating point), every run at a largest step of
8 ps stopped about 10 ns after en rose, with "Timestep too small; ... trouble with node en" and
a step of 1e-23 s; the closed-loop pre-run stopped the same way at 37 ns. The same happened with
Sparse and KLU, trap and gear, reltol 1e-4, vntol 1e-7, gmin 1e-10, itl4 40 and rshunt or
cshunt on every node; at 4 and 5 ps the runs went through but took 4 to 6 Newton iterations a
point instead of 2. The bench ldo had met the same failure at ff_cold and had gone to a 4 ps step.

**Cause.** The start-up bypass of the reference's filter in pasco_bias: a PMOS across the
8 Mohm filter resistor, its gate pulled up from en through 450 kohm and 0.1 pF, so that it left
conduction over tens of ns with almost no voltage across it. With that device deleted and
nothing else changed, the same deck ran its 30 ns at 8 ps with 2.05 iterations a point.

**Fix.** No bypass: the filter is 50 kohm with 50 fF (2.5 ns, 64 MHz), fast enough for the
start-up on its own. The reference's rejection of supply ripple between 100 kHz and 64 MHz is
lost with it; the supply-jitter bench that measures it comes later. (A first choice of 0.2 pF,
10 ns, left vreg 1.5 % low 45 ns after the supply.)
