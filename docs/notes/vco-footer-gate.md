# vco: the fixed footer's gate on vreg doubled the ring's pull by its supply

**What was seen.** The ring's frequency moves with vreg by about 8.3 GHz/V at band 6 (design
review's figure), which with the LDO's supply rejection of the time set the supply-induced jitter
(docs/notes/bias-vref-filter-fast-start.md).

**Cause.** The fixed footer Nfix, which carries most of the ring's current, had its gate on
vreg: a change of vreg moved the ring's current through the inverters' own drive and again
through the footer's gate.

**Fix.** Nfix's gate is a new port of pasco_vco, vfix, at the end of its port list, wired in
pasco_pll to the bias's vref: the LDO's own reference, filtered at 53 kHz, which follows neither
vdd above that nor vreg. Its DC value is vreg's less the LDO's offset (vref 0.5496 V against
vreg 0.5509 V at tt), so the ring's frequencies move little. Every bench that places pasco_vco
ties vfix to the bias's vref, as pasco_pll does.

**Gain to vreg** (`bash benches/dev/ring_vreg_gain.sh HEADER BAND VCTRL`, a development script:
the ring alone on a vreg source at 0.545 and 0.555 V, vfix held at 0.5496 V or tied to vreg):
- tt, band 6 at 0.325 V (3.21 GHz): 6.52 GHz/V with vfix held, 8.44 GHz/V tied to vreg;
- ss_hot, band 1 at 0.40 V (3.61 GHz): 8.45 against 9.66 GHz/V;
- ff_cold, band 6 at 0.325 V (3.81 GHz): 8.20 against 10.49 GHz/V.
The footer was 13 to 23 % of the ring's gain to vreg; the rest is the inverters' own drive, which
only the LDO's rejection keeps from the supply.
