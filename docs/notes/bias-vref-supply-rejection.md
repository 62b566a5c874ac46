# bias: vref followed vdd by 0.3 V/V, and a filter that does not slow the start-up

**What was seen.** The ldo bench's supply rejection at tt was -13.2 dB at 1 MHz and -12.6 dB
at 10 MHz. Split AC runs (the bias on a rippled supply with the LDO on a clean one, and the
other way round) showed the bias's path alone at -10 dB: vref moved 0.31 V per volt of vdd.

**Cause.** P3, the mirror that feeds vref's branch, has only vdd - vref = 0.15 V across it, so
its current follows its drain voltage; the core's current adds about as much (vbn moves
67 mV/V). Twice the minimum length in the core's non-diode devices halved the core's part
but left vref's sensitivity at 0.31 V/V: P3's headroom dominates, and a lower vref would only
move the problem into a divider in the LDO.

**Fix.** A low-pass filter on vref, Rf = 8 Mohm with Cf = 0.2 pF (100 kHz), with a start-up
bypass: a PMOS (Nbyp, 4 fins) across Rf whose gate, dly, follows en through 450 kohm and
0.1 pF, so the filter is shorted for the first 10 to 20 ns after en rises and then opens
gradually. A linear filter alone cannot do it: its time constant is 1/(2 pi f), 1.6 us
here, far over the 30 ns start-up budget. For the bypass to charge Cf quickly the branch
runs four times its former current (P3 16 fins, 40 uA, with R2, Ra, Rb a quarter and Nd
16 fins: the same voltages). The pull-down that held vref at vss while en is low (one fin)
leaked 3 nA at 125 C, 7 mV across a 2 Mohm Rf, and was removed: with en low, r is pulled down
and the bypass, on again, takes vref with it. What is left across Rf (the off bypass's and
the OTA input's leakage) is 0.02 mV at 125 C. With Rf = 2 Mohm (400 kHz) the bias's path was
-18.6 dB at 1 MHz, -33 dB at 10 MHz and -37 dB at 25 MHz (AC, tt); with 8 Mohm the ldo bench,
bias included, gives psrr_1mhz_db = -30.6 at tt and -27.4 at ss_hot, with start_ns 10.8 and
22.5 as before. Below the filter's corner vref still follows vdd (psrr_worst_db = -10.5 at
tt, -6.8 at ss_hot, at 10 kHz), where the PLL's loop follows the ring.
