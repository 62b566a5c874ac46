# Pump bench: the charge a cycle at 3 and 4 ps

**What was seen.** With the steering pump, the bench's dynamic decks run to their ends with
largest steps of 3 and 4 ps at tt, ss_hot and ff_cold (no "Timestep too small"; every corner
header carries cshunt), but the charge a cycle moved from the 2 ps run's by up to 0.13 fC at 3 ps
and 0.15 fC at 4 ps, against the 0.065 fC that 5 ps of phase error gives at 13 uA. (q - q0)/error
at +5 ps read 6.2 uA at tt in a 3 ps development run (Icp 13.1 uA), and the fitted gain at ff_cold
was 17.4 uA at 4 ps against 13.4 uA at 2 ps (build/signoff/cp_pump_4p, cp_pump).

**Cause.** Not isolated. The output switches couple the PFD's edges (about 10 ps) into out
directly, and i(vm) carries spikes of tens of uA a few ps long at each edge, which a 3 or 4 ps step
resolves with two or three points. The trapezoidal rule's alternating current in the filter's
capacitor (about 9 uA from step to step) is not the cause: the integral's trapezoids cancel it.

**Fix.** The bench's figures come from its 2 ps runs (the default). PUMP_MAXSTEP=3p or 4p runs
the same decks at the loop deck's steps, to check that they run through; their charges are not
quoted as figures.
