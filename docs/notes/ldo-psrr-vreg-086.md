# ldo: vreg's supply rejection at 10 to 100 MHz fell with vreg at 0.86 vdd

**What failed.** With vref and vreg at 0.86 vdd the ldo bench's rejection (AC, bias included)
at 1 / 10 / 25 / 100 MHz is -28.3 / -31.0 / -28.6 / -29.8 dB at tt, -31.2 / -27.7 / -26.1 /
-32.6 dB at ss_hot and -24.2 / -28.3 / -27.3 / -26.0 dB at ff_cold (`signoff sim
signoff/pasco.toml ldo --corner C`, transistors), where the design with vreg at 0.55 V gave
-35.2 / -42.8 / -45.2 / -48.8, -29.4 / -32.2 / -36.1 / -45.3 and -34.0 / -64.1 / -54.2 / -48.9
(docs/notes/ldo-header-history.md).

**Cause.** Two parts.
- At 1 MHz, vref itself: r is 0.86 vdd and the filter (37.4 kHz at tt) passes 37.4 kHz / 1 MHz
  of it, -29.9 dB on vref at tt (development AC run), where the earlier reference followed vdd
  at about 0.31 V/V behind a 53 kHz corner. This is the ratiometric reference's price; the
  filter's -57.6 dB at 25 MHz leaves vref out of it there.
- At 10 to 100 MHz, the LDO's own path: the pass device has vdd - vreg, about 0.1 V, across it
  (0.15 V before), about three thermal voltages, where its output conductance is large
  (docs/notes/ldo-psrr-pass-gds.md). The OTA's changes are not the cause: the mirror without
  Rs and Rp gave -27.9 dB at 25 MHz (tt, development AC run), the 600-fin pass device -19.9 dB,
  Cq of 5 pF -28.4 dB, Rg 2 or 8 kohm -27.0 or -30.1 dB.

**What it costs.** The supply-jitter estimate of the README's row (10 mV pp at 25 MHz times
the rejection at 25 MHz, times the ring's gain to vreg at its 3.5 GHz band, over 2 pi x 25 MHz
x 3.5 GHz): 5.3 ps pp at tt, 7.5 at ss_hot and 5.7 at ff_cold with the gains of the current
ring at vreg 0.55 V (7.82, 8.33 and 7.17 GHz/V), against the row's 15 ps pp (calculation; the ring's gain at the
new vreg is not measured). Open: more loop gain at 25 MHz, or more headroom for the pass
device, which the fixed vreg of 0.86 vdd does not give.
