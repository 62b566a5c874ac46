# Loop bench: the presets' trims held the gain without R1, so the bench's loop ran off its bandwidth

**Seen.** The loop bench's presets (benches/loop_presets.txt) took each corner's trim as the one
that holds Icp x Kvco / N at the loop filter's design value, 1006 A*Hz/V. The bandwidth goes as
Icp x R1 x Kvco / N, and R1 moves with the corner's rscale (0.8 at ff_cold, 1.2 at ss_hot), so the
loop that the bench ran was not the calibrated product's: by the loop's equation (spice/pasco_lpf.sp;
a calculation, no simulation) 3.88 MHz at tt, 4.60 MHz at ss_hot (trim 8) and 3.12 MHz at ff_cold
(trim 7), where the sequencer's gain measurement, whose count goes through the hold's resistance
made of R1's resistors, sets near 4 MHz at every corner (the bench model's bandwidth rows). The
slow loop at ff_cold left the largest error of the three lock runs: 120.5 ppm (CI on commit
24707f7), with tt at 50.9 and ss_hot at 32.6.

**Cause.** The presets' trim rule was written before the sequencer measured the loop's gain with
R1 in it; it kept R1 at its nominal value at every corner.

**Fix.** The trim is the one that holds Icp x R1 x Kvco / N nearest 1006 A*Hz/V x 20 kohm, R1 at
the corner's scale: tt 9 (as before), ss_hot 6, ff_cold 10; the equation gives 3.88, 3.76 and
3.92 MHz with them. Development runs of the whole bench at ss_hot and ff_cold with the new trims
and the old reference steps (`signoff sim signoff/pasco.toml loop --corner C` in copies of the
project at commit a1b900a with the new presets, three corners side by side on the machine alone;
in scratch folders, not kept) read:

| corner | trim | freq_error_ppm | phase_error_fb4_ns | wall minutes |
|---|---|---|---|---|
| tt | 9 | 50.94 (the same as CI on 24707f7) | -1.0000 | 57.7 |
| ss_hot | 6 | 112.6 (32.6 at trim 8) | -1.0139 | 56.4 |
| ff_cold | 10 | 19.3 (120.5 at trim 7) | -0.9785 | 61.3 |

The loop at ss_hot now has the bandwidth of the product there and settles more slowly than the
4.60 MHz loop did; the largest error of the three falls from 120.5 to 112.6 ppm. The trims moved
the part of the 1 ns start that the loop takes back before the fourth fb edge, so the reference
steps of ss_hot and ff_cold were moved by the remainder over 0.845 ns a ns (0.872 to 0.856 and
-0.119 to -0.094 ns); CI's run of the bench gives the figures with them.

**The earlier ring's presets** (vreg 0.55 V, the ring before its skew inverters; benches/loop_presets.txt
until the ring and the 0.86 vdd supply replaced it): tt band 7, trim 9, 0.3162 V, step 0.838 ns;
ss_hot band 2, trim 6, 0.3178 V, 0.856 ns; ff_cold band 11, trim 10, 0.3133 V, -0.094 ns, with the
ring's gain at 3.2 GHz 2.43, 2.29 and 2.65 GHz/V. The present ring's gain there is 1.8 times
that, so the trims that hold the loop's product are 3, 1 and 4.
