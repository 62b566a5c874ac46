# ldo: 3000 fins of pass device left vreg 33 mV high at ss_hot under the ring's load

**What was seen.** With the real ring as the load (0.40 to 0.46 mA at band 8), the ldo bench at
ss_hot (0.665 V, 125 C) gave vreg = 0.572 V for vref = 0.539 V, a DC loop gain of 16.8 dB and
46.6 mV/mA of load regulation. At tt the LDO regulated, but its own supply rejection (bias on
a clean supply) was only -20 dB from 100 kHz to 25 MHz.

**Cause.** The pass device was sized for 3 mA. At 0.4 mA its 3000 fins carry 0.15 uA each and
need only 0.13 to 0.2 V of source-gate voltage, so the OTA's output sits that close to vdd and
the output-side mirror device is in triode: the OTA's gain collapses. After the tail had been
raised to 400 uA for the start-up, the 2 kohm in the mirror's diode (sized for 50 uA a side)
and the 30-fin pair and 48-fin mirror were also far from their design point (pair at the edge
of triode, the mirror's two drains 0.17 V apart). An open-loop AC run showed the OTA's output
moving 2.07 V per volt of vdd at zero input: that imbalance, over the OTA's gain, was the
-20 dB floor.

**Fix.** Pass device 600 fins (source-gate about 0.27 V at the ring's current, 0.36 V at
1.8 mA); pair 60 fins and mirror 96 fins (both l = 42n) on a 200 uA tail (80 fins), Rd 300 ohm,
Rg 4 kohm with Cq 2.5 pF (the zero stays at 16 MHz, the slew is 80 mV/ns). Loop-gain runs with
a 1.2 kohm load (benches/dev/ldo_loopgain.sh's method): offset 1.3 mV and 43.9 dB at tt, 3.6 mV
and 31.3 dB at ss_hot, 81 to 83 deg of phase margin. The ldo bench with the ring: vreg 1.3 mV
over vref at tt, 5 mV over at ss_hot (125 C), loop_dc_db 43.9 and 32.3, and the supply
rejection with the bias included -19 dB at 1 MHz and -40 to -52 dB at 10 to 25 MHz at tt.
At 1.8 mA (300 ohm) the loop gain is 30 dB at tt and 15 dB at ss_hot: a band whose ring draws
that much would need more fins.
