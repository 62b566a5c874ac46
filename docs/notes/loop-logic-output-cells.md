# Loop deck: kit inverters as the logic's output cells moved the start

**Failure.** The closed-loop deck (benches/lib/loop_deck.sh) drives every pin that the logic
drives (n, sel, band, trim, en, hold, div_rstb, fst, pfd_rstb) through a kit BUFx2 cell. To cut
the deck's cost, which is linear in its devices (835 FinFETs, 96 of them in kit cells), the
twenty BUFx2 were replaced by INVx2 (the same 6 + 6-fin output stage without the 2 + 2-fin input
stage) behind inverting dac_bridges, en's bridge not inverting. A development run of the main
deck at tt, cut to 60 ns (the loop bench's decks written by the library's functions, CI's corner
header and cell netlist of commit ede54b1), took 4.8 % less time for the same iterations
(472.7 s against 496.7 s; 49781 against 49747 iterations), and the ring's free-running frequency
before the release was the same (3.200004 against 3.199995 GHz). But rstb rose 20 ps earlier
(41.029 ns against 41.049 ns) and the first fb edge after the release came 0.632 ns later (45.496
against 44.864 ns), two VCO periods, so the phase error at the fourth fb edge, where the loop's
own divisions begin, was -0.302 ns instead of -0.828 ns: the bench no longer started the loop
with the 1 ns phase error of the rows lock_typical and lock_corners.

**Cause.** Not analysed further: the counter's first division after the release depends on where
rstb and the n and sel lines arrive against ck's edges, and removing a stage moved them.

**Fix.** Reverted: the logic's outputs keep their BUFx2 cells. A leaner deck has to keep the
release's timing, or the start has to be placed again and its phase error measured (the loop
bench prints phase_error_start_ns and phase_error_fb4_ns).

**Since.** The bench now places the start's phase error with a phase step of its reference at
the release (docs/notes/loop-start-phase-corners.md), so the output cells' timing no longer
has to be kept: the kit inverters are back (the bridges into them invert, en's does not), and
the steps were set again for them. With INVx2 and the BUFx2 cells' steps, development runs of
the deck to 70 ns read the first fb edge +0.632 ns later at tt (two VCO periods), 0.002 ns at
ss_hot, and 0.923 ns earlier at ff_cold (three periods): rstb arrives about 20 ps earlier, and
which ck edge the counter's release catches moves with it. The iterations of the 70 ns were the
same (57 470 against 57 488 at tt).
