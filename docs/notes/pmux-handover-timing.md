# Phase mux: the hand-over at ss_hot, and an increment without a parity flop

**Seen.** With the enable flops clocked by r_(i+1) (5/8 Tvco after p_i rises), the
design review of commit a1b900a found two enables on together for about one VCO period at
ss_hot (257 to 262 ps on one seed), on the steps 0 to 1, 3 to 4 and 4 to 5 of its nominal deck,
with ck's next edge 7.1 to 7.5 ps after the old phase's place and its high time cut to 162 to
163 ps. A development copy of the model bench's divider stage deck (the deck that CI's
clean-clone run of commit 2345bf8 wrote at ss_hot: the ring at band 1 and its 3.5 GHz control
voltage, sel stepped 0 to 7 one eighth at a time, every enable, every en flop's stage-1 node
e_i_x and the pointer saved; development runs with ngspice in a scratch folder `$TMPDIR/mux1`,
not kept) showed the same: 255 ps of
overlap at the longest, 771 ps in all over the seven steps, ck's high time 162.0 to 200.3 ps.

**Cause.** The pointer's outputs change about 40 ps after ck, and ck comes 83 ps after its
phase at ss_hot, so the decode changes about 123 ps after p_i rises. The enable flop that must
clear (decode 1 to 0) has to pull its stage-1 node e_i_x up through its clock PMOS and a
literal PMOS in series (1 fin each), which conducts only while its clock r is low: on four of
the seven steps e_x had not crossed vdd/2 by the sampling edge at 5/8 Tvco (179 ps), so the old
enable stayed on one more period, while the new one set on time (its e_x falls through NMOS:
27 to 57 ps before its edge). Measured at the pointer's outputs the margin looked like 60 to
68 ps; the flop's own stage-1 node is where the setup is decided.

**Fix.** Each en_i flop is clocked by r_(i+2) (6/8 Tvco after p_i rises): an eighth later, every
phase still clocking one flop, so each phase's load is unchanged (benches/lib/pmux_front.sp and
the ring's tables stand). The same deck with the new cut:
- no two enables on together at any time (longest overlap 0);
- e_x of the clearing flop crosses vdd/2 38.8 to 59.1 ps before its sampling edge, of the
  setting flop 71.6 to 100.3 ps before;
- the old enable is off at least 36.6 ps before its own phase rises again, the new one on at
  least 41.6 ps before its phase rises (sampling another eighth, 35.7 ps, later would leave
  under 1 ps between the old enable's clear and its phase's rise: a calculation, not a run);
- ck's high time 172.7 to 177.1 ps on every step; mux delay 82.96 ps (83.17 before) and the
  spacing at ck 0.121 ps rms (0.185 before), by the bench's own reduction of the same deck.
No mismatch was drawn in these runs.

**Fewer devices.** The same cut replaces the increment's parity flop, its input mux, the binary
XOR chain and the three toggle gates (67 devices) with the Gray successor computed from the
pointer itself (i0 = XNOR(g2, g1); i1 = g2 ? g1 AND NOT g0 : g1 OR g0; i2 = g2 ? g1 OR g0 : g1
AND NOT g0) and a hold mux on ne (32 devices): 338 devices in the mux, 373 before, which is
4.4 % of the loop deck's 795 BSIM-CMG evaluations. No stored state is left beside the
pointer, so every power-up state has its successor at the first ck edge. The next-state path
is shorter by one gate (eq and ne select the next state directly, where eq went through a NOR
with the parity and an inverter before).
