* no_finfet: the good block with its FinFETs taken out; the draw must refuse it.
.include ../../../spice/pasco_junctions.inc
.subckt mm_inv vdd vss a y
Rk y vdd 10meg
Cw_y y vss {cwire}
.ends mm_inv
