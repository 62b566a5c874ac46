# ldo: the start-up deck lacked the pump's hold port

**What failed.** The bench `ldo`, run as a stage of the bench `model`
(`signoff sim signoff/pasco.toml model --corner tt`), stopped before its first time step:
ngspice read `Too few parameters for subcircuit type "pasco_cp" (instance: xxcp)` in
benches/ldo_start.sp. The deck loads the bias with the pump, as in the loop, and its `Xcp`
line still had the pump's ports from before the pump gained its vctrl hold (port `hold`,
last). The bench had not been run since that change.

**Fix.** The deck's pump now has its hold input held low (off) through 1 kohm, as its other
inputs are, so the pump loads the bias exactly as the idle pump of the loop does. The
bench `model` runs the bench `ldo`'s decks at every corner, so a port change that the deck
misses now stops a sign-off bench instead of waiting for the next hand run.
