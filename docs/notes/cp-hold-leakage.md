# Charge pump: the vctrl hold's switches leaked into the filter at ss_hot

**What was seen.** The first cut of the pump's hold (a divider of two 10 kohm resistors from
vdd and vss to out, each behind a two-fin switch, both off while hold is low) raised the pump's
leakage with both output switches off and out at 0.325 V from 12 pA to 5.5 nA at ss_hot
(bench pump, trim 10): 3.5 ps of static phase offset at 6.3 uA, and 0.022 fC a reference cycle
against the pump's own 0.034 fC at zero phase error.

**Cause.** Each off switch sits between a rail and out with the full rail-to-out voltage across
it (its resistor carries no current, so the switch's drain is at out), and an off low-threshold
FinFET at 125 C leaks nanoamperes a fin; the pmos and nmos leakages do not cancel.

**Fix.** One-fin switches at the kit's default length behind 20 kohm resistors: 2.75 nA at
ss_hot, 0.02 nA at tt (bench pump, `signoff sim signoff/pasco.toml pump --corner ss_hot`).
Two-fin switches 42 nm long gave 2.65 nA but moved the held level 21 mV below the window's
middle at ss_hot, where the longer nmos outran the pmos. Stacking two switches a side would cut
the leakage further but leaves a node between two off devices, which is what stopped the DC
sweeps of an earlier cut at -40 C (note "Charge pump: trimmed-off groups left a node floating").
