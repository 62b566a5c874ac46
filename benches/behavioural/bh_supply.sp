* Behavioural stand-ins for pasco_bias and pasco_ldo, for the development deck only.
* Same ports as the blocks in spice/. The bias gives fixed levels through 10 kohm; the LDO
* gives vreg = vref through 5 ohm with 20 pF, while en is high.
.subckt pasco_bias vdd vss en vbn vbp vref fst
Bn vbni vss V = v(en) > 0.35 ? 0.30 : 0
Bp vbpi vss V = v(en) > 0.35 ? v(vdd)-0.30 : v(vdd)
Br vrefi vss V = v(en) > 0.35 ? 0.55 : 0
Rn vbni vbn 10k
Rp vbpi vbp 10k
Rr vrefi vref 10k
.ends pasco_bias

.subckt pasco_ldo vdd vss en vref vbn vreg
Bo vregi vss V = v(en) > 0.35 ? v(vref) : 0
Ro vregi vreg 5
Co vreg vss 20p
.ends pasco_ldo
