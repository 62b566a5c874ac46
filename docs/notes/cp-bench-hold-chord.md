# Pump bench: a probe outside pasco_cp cannot read the pump's current into the hold

**What was seen.** The first cut of the hold's operating points (bench pump, the hold on, the
bench's source resistor made 1e12 ohm so that out is left to the hold) read the pump's current
with a 0 V source between pasco_cp's out pin and the bench's node: with up on at trim 15 out
rose by 107.7 mV and the source read 1.077e-13 A, so the bench stopped ("up at trim 15 moved the
hold by 0.107689 V with 1.07689e-13 A").

**Cause.** The hold's divider (its two 20 kohm resistors and their switches) sits inside
pasco_cp, on the same out node as the pump's output devices. A source outside the cell carries
only what leaves the cell: with the bench's resistor at 1e12 ohm, 0.108 V / 1e12 ohm. The
pump's current into the hold never passes through it.

**Fix.** The current is read where the pump alone sets it: trim 15's up current with the output
held at the hold's up level, from the same deck's DC sweep of trim 15 with the hold off, read at
that level by straight lines between its points. The hold's source resistance is the chord
(V_up - V_idle) / I_up(V_up): 13.781 kohm at tt (V_idle 0.3350 V, V_up 0.4427 V, I_up 7.814 uA),
against the small-signal slope of the hold's DC sweep with the pump idle, 13.809 kohm
(`signoff sim signoff/pasco.toml pump --corner tt`).
