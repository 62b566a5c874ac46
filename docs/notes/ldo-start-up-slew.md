# ldo: start-up took over 100 ns, set by slow bias nodes and the gate's lag capacitor

**What was seen.** Started as the closed loop starts (every node at 0 V, `uic`, vdd on and en
high through 1 kohm) with the ring as the load, vreg was still at 4 mV after 100 ns. vbn
reached its value only after about 20 ns, vref had risen to 0.27 V by 100 ns, and the pass
device's gate stayed at vdd.

**Cause.** Three time constants, each too long for a 30 ns budget:
- vbn and vbp carried 1 pF each, which the 10 uA core slews at 10 mV/ns;
- vref's filter was 50 kohm with 2 pF (100 ns);
- the OTA's output drives the lag network's 20 pF (Cq) through 4 kohm from a 100 uA tail:
  the gate, which starts at vdd (pass device off), moves at about 5 mV/ns, 60 ns for the
  0.3 V it must travel. The OTA's input device Nm2 stays off until vref is up, so the three
  add.

**Fix.** Cbn and Cbp 0.2 pF; vref's filter 5 kohm with 0.2 pF (1 ns); tail 160 fins (400 uA,
with its switch 64 fins), Cq 10 pF and Rg 1 kohm: the gate slews at about 40 mV/ns and the
zero of Rg and Cq moves from 2 to 16 MHz. The ldo bench at tt then gives start_ns = 23.4
(en to vreg within 2 %), a peak of 0.553 V, and 70.6 deg of phase margin at the ring's load.
A slower slew is the price of a larger Cq or Rg: keep their product and the tail together.

**Later.** The OTA was then resized for the ring's load (docs/notes/ldo-pass-size-light-load.md):
a 200 uA tail (80 fins, no switch) into Cq = 2.5 pF through Rg = 4 kohm, which keeps the zero
at 16 MHz and slews at 80 mV/ns; and vref's filter became a 400 kHz one with a start-up bypass
(docs/notes/bias-vref-supply-rejection.md). The ldo bench then gives start_ns = 10.8 at tt,
22.5 at ss_hot and 6.7 at ff_cold.
