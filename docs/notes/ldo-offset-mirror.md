# ldo: the OTA's mirror added its draws to vreg at 0.86 vdd; degenerated and shunted

**What failed.** With vref at 0.86 vdd (0.572 V at ss_hot, 93 mV below vdd) the earlier OTA
(NMOS pair of 60 fins, PMOS mirror of 96 fins at l = 42 nm with no degeneration, pass device of
600 fins) passed its mirror's draws to vreg at 0.8 to 1.0 of the pair's: a 10 mV draw on Nm1
moved vreg by -9.5 mV at ss_hot and -10.0 mV at ff_cold, one on Nm3 by +7.8 and +9.8 mV (1 mA
load; development operating points of bias and LDO). Over the 20 mismatch seeds the pair's own
difference of draws (Nm1 less Nm2) has an sd of 17.4 mV, the floor of one pair on these seeds,
and the mirror's (Nm3 less Nm4) 14.9 mV, correlated with it so that a mirror share c adds to the
pair's: the sd of vreg's offset would be 17.4, 19.6, 20.7 and 23.2 mV for c = 0, 0.2, 0.3 and
0.5 (calculation from the seeds' draws, benches/lib/mismatch.sh). The 600-fin pass device also
lost regulation at 3 mA: vreg 63 mV below vref at ss_hot and 17.5 mV at ff_cold.

**Cause.** The mirror's share is its transconductance over the pair's. Degenerating it takes a
drop from the 93 mV of headroom that the pair's drain needs: the pair's drain-source voltage is
vdd - vref + Vgs(pair) - Vsg(mirror) - I*Rs, about 0.16 V - I*Rs at ss_hot.

**Tried** (ss_hot / ff_cold, 1 mA, development operating points; c is Nm3's effect over Nm1's):
- mirror 384 or 768 fins (less Vsg, more headroom) with Rs 400 to 500 ohm: c 0.54 to 0.63;
- Rs 800 ohm with the 768-fin mirror: c 0.37 / 0.42, the pair at 0.13 V at ss_hot and vreg
  12.7 mV high at 0.3 mA (the output-side mirror device at 0.068 V, in triode);
- shunt resistors Rp from vdd to each side, taking part of the pair's current off the mirror,
  which leaves the mirror's Vsg lower and frees headroom for Rs: Rp 3 kohm lowered the gain
  until the systematic offset reached -15 to -22 mV at 1 mA; Rp 6 kohm with Rs 1 kohm gave
  c = 0.26 / 0.25, pair 0.160 / 0.146 V.

**Kept.** Mirror Nm3/Nm4 768 fins at l = 42 nm, Rs3/Rs4 1 kohm, Rp3/Rp4 6 kohm, Rd 300 ohm; pass
device 1200 fins (vreg 25 mV below vref at 3 mA at ss_hot and 12 mV at ff_cold, where the
ring draws its most; 1 to 3.5 mV at 1 mA); bleeder 80 fins (a minimum load of about 0.2 mA,
which keeps the output-side mirror device out of triode at the ring's lightest load). Over the 20 seeds' operating points
vreg's sd is 18.97 mV at ss_hot and 19.23 mV at ff_cold (`MSTART_OP=1 signoff sim
signoff/pasco.toml mismatch_start --corner C`, transistors, vreg on 1.1 kohm): the pair's 17.4
mV and what the mirror adds. The power-ups of the same seeds with the ring as the load gave
18.65 mV at ss_hot (`MSTART_JOBS=2 MSTART_TEND=200e-9 signoff sim signoff/pasco.toml
mismatch_start --corner ss_hot`). The loop's DC gain falls (22 dB at ss_hot, 37 dB at ff_cold at
about 0.5 mA, against 32 and 47 dB) and its phase margin rises (79 to 88 deg at 0.3 to 0.5 mA,
82 to 110 deg at 3 mA; development AC runs).

**What is left.** The pair's own draws: 17.4 mV on these seeds, 14 mV rms by the
specification's sigma, is the floor of a unity follower with one pair and no chopping.
