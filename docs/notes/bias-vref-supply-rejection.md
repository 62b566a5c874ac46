# bias: vref followed vdd by 0.3 V/V, and a filter that does not slow the start-up

**What was seen.** The ldo bench's supply rejection at tt was -13.2 dB at 1 MHz and -12.6 dB
at 10 MHz. Split AC runs (the bias on a rippled supply with the LDO on a clean one, and the
other way round) showed the bias's path alone at -10 dB: vref moved 0.31 V per volt of vdd.

**Cause.** P3, the mirror that feeds vref's branch, has only vdd - vref = 0.15 V across it, so
its current follows its drain voltage; the core's current adds about as much (vbn moves
67 mV/V). Twice the minimum length in the core's non-diode devices halved the core's part
but left vref's sensitivity at 0.31 V/V: P3's headroom dominates, and a lower vref would only
move the problem into a divider in the LDO.

**Fix.** A low-pass filter on vref, Rf = 2 Mohm with Cf = 0.2 pF (400 kHz), with a start-up
bypass: a PMOS (Nbyp, 4 fins) across Rf whose gate, dly, follows en through 450 kohm and
0.1 pF, so the filter is shorted for the first 10 to 20 ns after en rises and then opens
gradually. A linear filter alone cannot do it: its time constant is 1/(2 pi f), 400 ns
here, far over the 30 ns start-up budget. For the bypass to charge Cf quickly the branch
runs four times its former current (P3 16 fins, 40 uA, with R2, Ra, Rb a quarter and Nd
16 fins: the same voltages). The pull-down that held vref at vss while en is low (one fin)
leaked 3 nA at 125 C, 7 mV across 2 Mohm, and was removed: with en low, r is pulled down
and the bypass, on again, takes vref with it. The bias's path is then -18.6 dB at 1 MHz,
-33 dB at 10 MHz and -37 dB at 25 MHz (AC, tt).
