# Phase mux: the step from p3 to p4 leaves en3 on for one VCO period more (tt, 3.5 GHz)

(The mux as it was before its compare went to Gray code with 2-fin pointer inverters,
docs/notes/pmux-pointer-timing.md; the runs below are on that earlier cut, 342 devices.)

What was seen: the divider bench at tt (the ring at band 5, 0.325 V, Tvco 284.92 ps, 3.510 GHz;
the mux with junctions on every device and the wire loads of every net) could not measure the
phases' spacing in cases a and b. `pasco_measure spacing` stops on "the gap before edge 39
(t = 7.70472e-08 s) is 9.703 eighths of the period guess, not 8 or 9" (case a). Reading ck's
rising edges against the ring's phases: in steady state ck follows the selected phase by
62.4 ps (p_i at vreg/2 to ck at vdd/2), but the first edge on p4 after each step of the pointer
from 3 to 4 comes 24.9 to 25.2 ps early (8 such edges in case a, 18 in case b, every one of
them; no other step shows it), and the edge after it is late by the same amount, so each
division's length, the ratio and the MASH sequence stay right (ratio error a few ppm, 0
mismatches in case d) while the spacing of the eight steps is broken.
Runs: `DIVIDER_JOBS=2 DIVIDER_CASES="a b" signoff sim signoff/pasco.toml divider --corner tt`
(its waveforms), and a copy of its case-b deck run alone to 57 and 55 ns with the mux's inner
nodes saved (ngspice through the same corner header and start-up file; development runs, not
a bench).

Cause (schematic, those runs): each en_i flop (TSPC) is clocked by r_(i+1), which rises 5/8 of
Tvco after p_i's edge, and its first stage, a clocked NAND3 of ptr's Gray literals for i, must
have settled before it. The window left from ck's edge is 5/8 Tvco less the mux's own 62 ps:
121 ps at 3.51 GHz. The step 3 -> 4 (Gray 010 -> 110) is the only one whose leaving decode
(ptr == 3: gb2, g1, gb0) waits on an inverted output of the bit that changes, and g2 is the
slowest bit: from ck's edge at 53.6124 ns (case b), g2 rose 49.3 ps later, gb2 (a 1-fin
inverter of g2 driving four NAND3 inputs and four pass-gate XOR sources) fell 59.4 ps after
that, e3_a rose at 53.7298 ns and r4, en3's clock, at 53.7335 ns: e3_x, charged through two
series 1-fin PMOS, had not risen, so en3 sampled "selected" and stayed on until r4's next rise
(en3 fell at 54.0454 ns, one Tvco late). With en3 and en4 both on through p3's next rise,
branch 3 pulls bus up 35.6 ps before p4 does, and ck's edge lands 25 ps before p4's. The good
step 4 -> 5, for comparison: g0 31.6 ps after ck, gb0 23.5 ps after that, e4_x risen 90 ps
after ck, 57 ps before r5 rose.

Fix (in spice/pasco_pmux.sp; not made here, the cell is its owner's): more window or a faster
decode, for example gb_k taken from the pointer flop's own complementary stage instead of an
inverter of g_k, stronger drivers on g2 and gb2 (their loads are the heaviest), or the en flops
clocked a phase later with the hand-over re-checked. Its header's timing line ("ptr settles
some five gate delays after the ck edge, about 40 ps, an estimate, not measured") is what
failed: from ck's edge to e3_x settled it is above 121 ps at tt. ss_hot, ff_cold and the loop's
3.2 GHz were not run with this deck; at 3.2 GHz the window would be about 138 ps (a calculation: 5/8 of Tvco less 62 ps, plus r4's own delay of about 5 ps).

At ss_hot (`DIVIDER_JOBS=1 DIVIDER_CASES=a signoff sim signoff/pasco.toml divider --corner
ss_hot`, and the same with d; band 1 at 0.39 V, Tvco 286.01 ps) it is worse: whole ck pulses
are lost. In case a, 8 of the 21 divisions after the release last 13.375 or 13.274 VCO periods
against 12.375 (ratio_err_ppm_a 4.04e+04, a gap of 16.98 eighths at ck), and in case d 12 fb
periods differ from the reference MASH's (ratio_err_ppm_d 5.032e+04); ck's shortest low pulse
is 92.5 ps. The mux's inner nodes were not read there; a missed set of the next enable (both
enables off through a phase's edge) would give exactly a lost pulse, so the cause is likely the
same window. The divider bench at 3.5 GHz fails at tt and ss_hot until the mux is changed.

Since: the mux with the Gray-code compare and 2-fin pointer inverters (merged from main) passes
at tt in cases a and b (spacing 0.0589 and 0.0768 ps rms; benches/divider.sh's header); its
cases c and d and ss_hot, where the earlier cut lost pulses, were not run on it yet.
