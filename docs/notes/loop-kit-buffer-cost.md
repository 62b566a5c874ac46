# Closed loop: the kit's extracted buffer cells at the bench's edge set most of its cost

**Seen.** The whole loop deck (benches/lib/loop_deck.sh, tt, 3 ps, the divider held in reset,
the reference low: the power-up alone) had not simulated its first 20 ns after 14 minutes,
and the bench's own first run (70 ns) did not end within its 10-minute time-out in CI
(build/signoff/pasco/spec/loop/*). Development runs of pieces of that deck at the same step
(scratch decks, not kept), 10 or 20 ns of the power-up each:
- ring, LDO and bias alone (120 devices): 20 ns in 21 s, 2.9 Newton iterations a point;
- the loop deck with the logic left out (n and sel held low through kit buffers), with the
  pump, or the pump and the PFD, taken out of the top: none had ended its 10 ns after 2.5 to
  4 minutes;
- the last of those with the ten kit buffer cells at the bench's edge (BUFx4 on ref, BUFx2 on
  rstb, n0..n3 and sel0..sel2) replaced by 1 kohm resistors: 10 ns in 42 s, 2.6 iterations a
  point, with the ring, LDO, bias, phase mux, counter, retiming flop and output buffer all in.

**Cause.** Not found in full. The kit's cells in its extracted netlist
($PDK_ROOT/asap7/netlist/asap7sc7p5t_28_L.sp) carry parasitic networks of tiny resistors and
capacitors (femtofarads and below) on every internal node; ten of them at the deck's edge slow
the whole transient by an order of magnitude or more, and several of the time-step stops met
earlier named their nodes (ra at a BUFx4 input, xrstbuf's internal nodes;
loop-timestep-cost.md).

**Fix.** Every bench's edge now uses the kit's schematic cells (benches/lib/kit_cells.sh makes
the run-time copy from asap7sc7p5t_28_L.cdl; BUFx2 is four transistors, ports A VDD VSS Y). A
development run of the closed loop with them (run loopK, not kept:
the bench's deck at tt, 3 ps, reference from 53 ns) ran its power-up at about 6 ns of simulated
time a minute, against under 1.4 with the extracted cells, and then stopped with "Timestep too
small" at 53.1 ns, as the reference's first edge reached the PFD: a stop of the kind that
docs/notes/loop-cshunt.md is about. With the schematic cells and without cshunt, a 15 ns
power-up of the whole loop deck at 3 ps took 72 s at 2.06 Newton iterations a point (development
run x2, not kept).
