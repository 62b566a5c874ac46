# ldo: the kit's BUFx2 has no DC solution with its output low

**What failed.** The ldo bench drove `en` from a PULSE source through 1 kohm into the kit's
`BUFx2_ASAP7_75t_L`, as planned. With the buffer's input at 0 V (so `en` low at t = 0) ngspice
found no operating point: dynamic gmin stepping, true gmin stepping and source stepping all
failed, and the "transient op" that follows ran for many minutes. The buffer alone, in a deck
of its own, shows the same; with its input at 0.7 V it converges at once. Input levels of
1 mV or -1 uV fail too, while 10 mV or -0.1 mV converge at some corners and not at others:
it is a numerical trap of this extracted netlist with the OSDI BSIM-CMG devices, not a
property of the circuit.

**Fix.** Where a deck needs `en` low at its operating point, drive it through two kit
inverters in series (`INVx1_ASAP7_75t_L`, then `INVx2_ASAP7_75t_L`), which converge at both
input levels at every corner and temperature end (checked with an operating point at TT, SS
and FF, at -40, 25 and 125 C). The ldo bench now ties `en` high through 1 kohm, as the closed
loop does, and needs neither.
