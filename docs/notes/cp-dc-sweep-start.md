# Pump bench: a down sweep found no operating point at 0 V (ff, -40 C)

**What failed.** At ff_cold (ff, -40 C, 0.735 V) the static deck's DC sweep of trim 15 with the
pump switched down stopped at its first point, the output held at 0 V ("Timestep too small",
gmin and source stepping both failing; ngspice exit 1). The same sweep run down from vdd to
0 V, and the up sweeps run from 0 V up, converged. At 0 V the down side's cascode and mirror
are both in triode, far from where they sit at any other point of the sweep.

**Fix.** Each static sweep starts where its own side is in saturation: up from 0 V to vdd,
down from vdd to 0 V. The window and current figures read the sweeps by interpolation, so the
direction does not change them (tt: the same figures to the last digit).
