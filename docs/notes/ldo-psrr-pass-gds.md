# ldo: supply rejection at 25 MHz is set by the pass device's output conductance

**What failed.** At ss_hot (vdd 0.665 V, 125 C) the pass device has 115 mV across it at
full load, about 3.4 thermal voltages. Its output resistance there is only about
0.2 V / I_D (measured per fin: r_ds * I_D = 0.17 to 0.32 V at source-drain 0.115 V over
source-gate 0.25 to 0.4 V); twice or four times the channel length hardly helps
(0.21 instead of 0.20 V), because the drain bias, not the barrier lowering, limits it. With
the gate tracking vdd, the rejection is about r_ds against the output impedance: with 100 pF
on vreg and a slow loop it was 8 to 13 dB. The first fast loop (2000 fins, Rg = 2 kohm)
gave 15.6 dB at ss_hot, full load.

**Fix.** The loop does the work at 25 MHz: above the loop's bandwidth of the lag network's
zero, the OTA's gain is gm * Rg, so the closed-loop output impedance below the unity-gain
frequency is about 1 / (gm * Rg * gm_pass), independent of the output capacitor, and the
rejection is about gds_pass / (gm * Rg * gm_pass). Rg went to 4 kohm and the pass device to
3000 fins (deeper in weak inversion, more gm and less triode at the same current). The output
capacitor (120 pF) then only sets the phase margin: 59 deg at worst (ff_cold, -40 C, 3 mA)
in the loop-break deck.

**Later.** These figures were for a 3 mA load. The ring draws 0.35 to 0.62 mA at band 8, and
the pass device is now 600 fins with Rg 4 kohm and Cq 2.5 pF
(docs/notes/ldo-pass-size-light-load.md): the ldo bench gives psrr_25mhz_db = -52.5 at tt
and -38.0 at ss_hot, bias included.

**The other temperature ends, moved from the block's header.** ss_hot at -40 C and ff_cold at
125 C were run with an earlier cut of the bias only (an 8 Mohm filter with a start-up bypass):
psrr at 1 / 10 / 25 / 100 MHz -33.5 / -53.2 / -46.7 / -49.9 dB and -25.1 / -39.8 / -42.2 /
-46.7 dB, pm_deg 81.9 and 81.6. Not run again since on the current bias.
