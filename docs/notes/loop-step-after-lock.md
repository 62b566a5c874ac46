# The loop bench's fractional-word step: why it follows the lock's window

**What was tried.** The first cut of the step (benches/loop.sh, not run on transistors) put it
before the rows' 100 cycles, as a loop bench is usually laid out: software's F_LO and WORD_HI on
reference edges 39 and 40, so that the logic's crossing would take the new word at its tick on
edge 42 (165 ns, 120 ns after the released PFD's first edge), then 150 ns of settle and the
rows' 100 cycles, 717 ns in all.

**What happened.** The replay of the deck's logic inputs on pasco_logic
(tests/logic/test_loopdeck.cpp, Verilated, no transistors) showed the bench's run equal to the
run without the step up to fb edge 141, about 605 ns: the word reached the divider only after
the lock detector's flag rose (reference edge 139, 553 ns), not at the tick on edge 42.

**Cause.** The logic is built so: from the preset's start through the lock wait the sequencer
holds the start word (pasco_seq's word_hold, rtl/pasco_seq.sv, "The start word"), so that the
band, the gain and the lock are all for one word, and a word written in that interval reaches
the divider once the sequencer is in RUN. The lock detector counts 128 clean samples from the
release, so RUN begins at about 553 ns at every corner (CI's loop runs on commit 8d72d59:
552.97, 553.90 and 553.04 ns at tt, ss_hot and ff_cold). No step can reach the divider earlier
without changing the product.

**Fix.** The step follows the lock's window: the rows' 100 cycles stay where they were (after
the 150 ns settle, to 597 ns), the step's writes fall on edges 151 and 152, after the window and
with the sequencer in RUN, the crossing takes the word at the tick on edge 154 (613 ns), and the
run goes on for 120 ns of the step's response (735 ns in all, against 597 before the step). A
step that the rows' window followed would need the run to about 1.15 us (lock at 553 ns, then a
settle and 100 cycles), 60 % more of the loop's time than this layout, which CI's 120 minutes do
not hold beside the rest of the sign-off. The bench stops if the lock flag has not risen before
the step's first write or falls after it.

**Also found in the same work.** Where the crossing takes the word is decided by fb's edges: the
source register changes on the tick's reference edge and the fb domain samples it on its next fb
edge, and in a locked loop fb's edges lie within a few tens of ps of the reference's (CI's runs
on commit 8d72d59 at edge 42: fb 16.9 ps after the reference's edge at tt, 58.3 at ss_hot, 6.9
before it at ff_cold). The model's fb edges differ from the transistors' by a few ps, so a step
placed by time could land one division apart in the two, and the MASH's sequence would then
differ from there on (thousands of ppm a reference cycle). So the model takes the word by fb's
edges (its scenario key step_fb_edge): the bench counts the transistor run's fb edges from the
release to the first one after the tick's edge at the PFD, and the model's word changes after
its fb edge before that one (benches/lib/preset_agreement.sh, step_agreement).

**The step's size.** Set on the model's agreement with the transistor loop without a step (CI's
loop runs on commit 8d72d59, 440 to 590 ns): single reference cycles differ by up to 91, 120 and
136 ppm at tt, ss_hot and ff_cold, so a step of 1/32 of a unit (2441 ppm) reads 3.7 to 5.6 % of
itself from that floor and 1/64 7.5 to 11 %.
