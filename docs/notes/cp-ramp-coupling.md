# Charge pump: a transient ramp misread the static currents

**What failed.** The first static measurement latched the PFD up (then down) with single edges
and ramped the output through 100 ohm from 0 to vdd in 30 to 60 ns. The up current read 26.77 uA
at 0.325 V where a DC sweep gives 26.18 uA (2.2% high), and its shape against the output
voltage was wrong. The ramp's dV/dt couples through the cascodes' gate-drain capacitance into
vcp (0.2 pF behind 20 kohm), which moves the p reference's mirror gate ap (31 kohm) by about
2.5 times as much: an AC run shows v(ap)/v(out) = -s * 31 kohm * 4 fF. A loop's vctrl moves a
thousand times slower, so this is the bench's error, not the pump's.

**Fix.** The static currents come from DC sweeps (the `pump_static.sp` deck). The same run
first failed at 10 and 20 ps of largest time step with "Timestep too small" at vbn; 2 ps holds.
