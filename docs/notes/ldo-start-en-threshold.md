# LDO start bench: en's threshold read from the wrong vdd

**Failure.** The LDO's start deck (benches/ldo_start.sp) measured en's rise with
`meas tran t_en when v(en)={vdd/2} rise=1` inside its `.control` block. There, ngspice reads
`vdd` in the braces as the vector of the node vdd, not as the parameter `vdd`, and the
supply ramps from 0 V in the first nanosecond, so the threshold was near 0 V: a test deck gave
1.56 ps where en crosses half the supply at 501 ps. The bench's start_ns (and the model's
ldo_start_ns, which the bench model's ldo stage takes from the same deck) counted from that
point, about 0.5 ns early, so they read about 0.5 ns long. The deck's `t_fst` (fst's fall, which
the bench only checks to lie within 1 ns of the fast start's end) used the same expression.
Found while the ring's start check moved into this deck (docs/notes/vco-sweep-op-start.md),
whose ring_start_ns already read en's rise from the waveform.

**Fix.** benches/ldo.sh takes en's rise through vdd/2 from the waveform (pasco_measure first on
v(en), the level half of the corner's vdd) for start_ns and ring_start_ns alike, and fills
vdd/2 into the fst measure as a number (@VHALF@). The figures move by about 0.5 ns: in the
README's LDO start figures, which came from the earlier deck, and in the
model's ldo_start_ns at the next run of the bench model.

**Checked.** benches/ldo.sh with LDO_FOR_MODEL=1 (the model bench's ldo stage) at tt, on the
corner header and cell netlist of CI's bench model on commit e625266 (a development run of the
script alone, 257 s): start_ns 58.21 ns against that CI's 58.71, every other of its figures
(vreg_v, ring_start_ns 41.786 ns, fst_step_mv, the supply rejection table and the rest) the
same to the last digit.
The bench ldo whole at ff_cold (`signoff sim signoff/pasco.toml ldo --corner ff_cold --out
build/signoff/dev-ldo`, its 240 ns deck with the 100 MHz ripple and the fst check): start_ns
38.36 ns (38.9 in the README's earlier run), ring_start_ns 27.387 ns, fst's fall found within
1 ns of the fast start's end at the number vdd/2, exit 0.
