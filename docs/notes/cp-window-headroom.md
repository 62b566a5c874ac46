# Charge pump: the control window was short at ss_hot

**What was seen.** With cascodes of 8 fins a unit (0.31 uA a fin), bench `pump` gave a window
(up and down within 10 % of their values at 0.325 V and within 5 % of each other, trim 6) of
0.127 to 0.528 V at tt but 0.158 to 0.480 V at ss_hot (0.665 V, 125 C), short of the 0.15 to
0.50 V that docs/architecture.md states; the mismatch reached +5.7 % at 0.15 V and -7.2 % at
0.50 V there.

**Cause.** The cascodes' gates are the bias's diode voltages (2.5 uA a fin), so each mirror's
drain sits at about n*Vt*ln(density ratio) below them: 70 mV, two to three thermal voltages,
where a mirror in weak inversion still depends on its drain voltage; the output's swing moves
that drain through the cascode. Longer cascodes or mirrors (L = 42 nm) made it worse
(ss_hot 0.162 to 0.479 V and 0.169 to 0.476 V): the larger Vgs lowers the mirror's drain further.

**Fix.** Cascodes of 16 fins a unit (0.16 uA a fin), in the references and every group: the
mirrors' drains rise by about n*Vt*ln 2. Window 0.114 to 0.559 V at tt, 0.149 to 0.490 V at
ss_hot, 0.099 to 0.599 V at ff_cold. 32 fins a unit gave no more at ss_hot (0.151 to 0.490 V),
where the 0.665 V supply leaves 0.165 V for the up side's three devices at 0.50 V.

**Since then.** The pump was cut again as a current-steering pump of 23 devices with its trim in the reference (spice/pasco_cp.sp); this note is of the first cut, whose trim groups sat at the output.
