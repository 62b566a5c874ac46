# Pump bench: the kit's cells made transients ten times slower

**What failed.** With the kit's BUFx2 cells on ref and fb, a 6 ns transient of PFD and pump took
96 s at a 1 ps largest step: 15 Newton iterations a time point. The cells' extracted netlists
hold resistors of 0.03 ohm; with the default abstol (1 pA) the current through them never
meets its tolerance in few iterations. The same deck with plain inverters took 9 s.

**Fix.** `.options abstol=1e-9` (1 nA, against pump currents of 10 to 50 uA) in the pump's decks:
10 s, 2 iterations a time point, the same waveforms.
