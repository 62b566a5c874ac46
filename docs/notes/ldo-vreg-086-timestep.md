# ldo bench: the start-up deck stopped at 4 ps with vreg at 0.86 vdd

**What failed.** With vref and vreg at 0.86 vdd (0.602 V at tt, against 0.55 V before) the ldo
bench's start-up deck (benches/ldo_start.sp: the power-up of bias, LDO, pump and the ring at
band 8) stopped at tt with "Timestep too small" at 87.5 ns, 4 ps largest step, "trouble with
node en" (`signoff sim signoff/pasco.toml ldo --corner tt`, development run of the bench on the
new bias and LDO). vreg had reached 0.6015 V and the ring was running: the higher supply gives
the ring's and the buffers' nodes faster edges, and a 4 ps step is past what the kit's
BSIM-CMG (no Newton limiting) survives there; the node that ngspice names is only the first it
checks (the section on ngspice's time step in the project's known facts).

**Fix.** The deck's largest step is 3 ps at tt and ss_hot (2 ps at ff_cold as before;
benches/ldo.sh, LDO_TSTEP still overrides it), the step that the whole-loop decks budget.
