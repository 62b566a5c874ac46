# Charge pump: the trim-15 window closed at 0.45 V at ff_cold

**What failed.** With cascodes of 40 fins (0.31 uA a fin at trim 6), the pump bench's static
deck (run outside signoff) gave a trim-15 window of 0.114 to 0.450 V at ff_cold and 0.131 to
0.490 V at tt, short of 0.50 V, while trim 6 held 0.086 to 0.612 V at ff_cold.

**Cause.** The cascodes' gates are the bias's diode voltages (2.5 uA a fin). At trim 15 the
40-fin cascodes carry 0.6 uA a fin, so their gate-source voltage comes within n*Vt*ln 4 of the
diode's, and at -40 C (Vt = 20 mV) the mirrors' drains sat 43 mV (n) and 50 mV (p) from their
rails, about two thermal voltages, where a weak-inversion mirror's current still follows its
drain: from 0.30 to 0.50 V the up current fell by 3.4 % and the down current rose by 2.1 %.

**Fix.** Cascodes of 78 fins: the trim-15 window is 0.094 to 0.605 V at ff_cold and 0.114 to
0.560 V at tt (bench pump, build/signoff/cp_pump). The price is capacitance at the cascodes'
drains: the charge at zero phase error moves by -2.4 fC per volt of vctrl at tt where it moved by
-1.4 with 40 fins (3 ps runs) (note "Charge pump: the steering pump's charge at zero phase error").
