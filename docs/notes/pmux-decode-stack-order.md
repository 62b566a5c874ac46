# Phase mux: the decode's NMOS stacks reordered for the hand-over gave two enables on together

**Tried.** The clearing flop's stage-1 node e_x rises through its literal and clock PMOS, and
must also charge the stack's inner nodes when the literal that turns off is low in the NMOS
stack: on the current ring at ss_hot with no mismatch, e_a to e_x took 18.7 ps where the leaving
literal is next to e_x (bit 2, flops 3 and 7), 29 ps in the middle (bit 1) and 36 ps at the
bottom (bit 0, flops 0, 2, 4, 6), and the bit-0 flops held the least margin (25.8 ps; 18.09 ps
on seed 13): docs/notes/pmux-handover-margin-ring.md. A development copy of
spice/pasco_pmux.sp put in each en_i flop's stack, from e_x down, the literal of the bit that
changes when ptr leaves i, then the one that changes when ptr arrives at i, then the third
(same devices, same gates on each literal, so every net's load the same).

**Seen** (the bench spacing's deck at ss_hot, `SPACING_SEEDS=13 signoff sim
signoff/pasco.toml spacing --corner ss_hot` on that copy, and the same with vt_sigma 0; not
kept): with no mismatch the clearing margins rose as meant on the bit-0 flops (flop 4 from
25.78 to 44.55 ps, flop 0 from 26.09 to 44.95), but handover_overlap_ps was 66.79 ps (seed 13:
71.90 ps, seven burst steps where the walk makes six, and the spacing measure stopped: phase 6
had no held edge). Each even flop i fired for 25 to 70 ps on the step from i + 2 to i + 3: en6
while ptr went 0 to 1, en0 at 2 to 3, en2 at 4 to 5, en4 at 6 to 7.

**Cause.** For flop 6 (ptr == 5, literals g2, gb1, g0) the new stack had g0 next to e6_x, gb1
below it and g2 at the bottom. On the step 0 to 1, g0 rises 121.6 ps after p0 (the step's own
phase), 20.8 ps before r0 rises and samples flop 6: g0 and gb1 on, g2 off, so e6_x shares its
charge with the two inner nodes, left at 0 V since ptr was 7, and fell to 0.308 V, under vdd/2,
just as r0 rose. The decode of the step from i + 2 to i + 3 changes shortly before flop i's
sampling edge (r_(i+2)'s rise; 20.8 ps for bit 0 here). In the design's order (bit 2 at the top,
bit 0 at the bottom) the literal that moves then either turns off (bits 1 and 2, on the odd
flops) or sits at the bottom (bit 0, on the even flops), where it joins no inner node to e_x;
with bit 0 at the top it turns on and joins both.

**Outcome.** Not kept. The stage-1 pull-up at 2 fins (docs/notes/pmux-handover-margin-ring.md)
gave the margin without touching the stacks.
