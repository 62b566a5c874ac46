# Closed loop: the tt preset 8 % slow once every FinFET has its junctions

**Seen.** With the junctions on every FinFET and a wire load on every net, the loop bench's tt
preset (band 6, trim 9, vctrl 0.3174 V, from the vco bench before the junctions) runs the ring
at 2.950 GHz, 7.8 % under N_F x 250 MHz = 3.2 GHz: clkout from 41 to 69 ns, before the
release (then on the reference's edge 18), in a short run of the loop bench (`LOOP_SETTLE=-385e-9 signoff sim
signoff/pasco.toml loop --corner tt`, 90 ns, its lock measure refusing the short window as it
must), the pump off and the PFD in reset. The bench presets in the loop's own deck
(`signoff sim signoff/pasco.toml presets --corner tt`) gave 2.86544 / 2.95606 / 3.04484 GHz at
0.28 / 0.32 / 0.36 V on band 6 (2.243 GHz/V) and stopped, as it must, with 3.2 GHz outside its
three voltages. To reach 3.2 GHz on band 6 the loop would have to take vctrl about 0.11 V up;
the pump's 5.4 uA into C1 (30 pF) moves it by at most 0.18 V a microsecond, so the loop cannot
pull in within the bench's 150 ns settle.

**Cause.** The junctions add capacitance on every ring node (spice/pasco_junctions.inc; on the
ring alone they lowered its top band by 11 % at ss_hot), and the presets in
`benches/loop_presets.txt` were measured without them.

**Fix.** The ring is being re-banded for the junctions, and the presets are then to be measured
again in the loop's own deck (the bench presets). Meanwhile the same bench with
`PRESETS_BAND=4 PRESETS_VCTRL="0.24 0.30 0.36"` gave 3.07591 / 3.2048 / 3.34789 GHz, 3.2 GHz at
0.2979 V (2.267 GHz/V): a development preset of band 4, trim 10 (Icp*Kvco/N = 1031 A*Hz/V
against the filter's 1006; trim 9 gives 958) and 0.2979 V, which a development run of the loop
bench used (`LOOP_PRESETS=FILE` with the line `tt 4 10 0.2979`); its figures are in
docs/notes/loop-logic-interface.md. `benches/loop_presets.txt` is left as it stands until the
ring's bands are settled.

**Runs.** The loop bench at tt on the presets as they stand gave freq_error_ppm 14702 (limit
200) with preset_error_ppm -78283, vctrl still rising (0.4628 V at the end); on the development
preset it gave 35.40 ppm with preset_error_ppm -271.5 (docs/notes/loop-logic-interface.md, both
transistors, the logic under d_cosim).
