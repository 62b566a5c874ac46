# Loop bench: the start was 1 ns only at tt

**Seen.** The rows lock_typical and lock_corners start the loop from its presets with a 1 ns
phase error. The bench places it without a first run: the divider's release on the reference's
edge 11 and the divisions by M (12) up to the fourth fb edge, each 0.25 ns short, were to leave
fb about 1 ns ahead at the fourth fb edge. In CI on commits ede54b1 and e625266 the fourth fb
edge led by 0.828 ns at tt but by only 0.263 ns at ss_hot and 0.321 ns at ff_cold: there the
first fb edge came 0.535 and 0.474 ns after the PFD's first reference edge, against 0.136 ns
before it at tt. The loop at those two corners settled a third of the rows' step.

**Cause.** Where the first fb edge falls is n VCO periods after the release less the divider's
latency, and the ring's phase at the release: both move with the corner (about two VCO periods
between tt and ss_hot here). A start that is placed by the divider alone is placed at one corner.

**Fix.** The bench's reference takes a phase step at the release: every edge after edge 11
comes ref_step_ns later (benches/loop_presets.txt, a column a corner; benches/lib/loop_deck.sh
writes the reference as a PWL of the same edges, through the same 100 ohm and kit buffer).
Nothing before the release changes, so the first fb edge falls where it did; the fourth moved by
0.84 to 0.85 ns a ns of step (the loop takes back part of it in three reference cycles). Two
rounds of development runs of the bench's deck to 70 ns (`LOOP_SETTLE=-378e-9 signoff sim
signoff/pasco.toml loop --corner C`) set the steps: 0.205, 0.870 and 0.805 ns gave the fourth fb
edge -0.9996, -0.9997 and -1.0007 ns from the reference's fourth edge after the release (the
same in CI on commit f4f5050). With the logic's output cells as kit inverters since, the steps
were set again the same way (0.838, 0.872 and -0.119 ns: benches/loop_presets.txt). The
bench stops when its run's figure is more than 0.15 ns from 1 ns, so a change to a block that
moves the start shows as a stopped bench, not as a lock figure of another scenario.

**Moved from benches/loop_presets.txt (the steps of earlier cuts).**
to 0.85 ns a ns of step. Set by development runs of the bench's deck to 70 ns (`LOOP_SETTLE=
-378e-9 signoff sim signoff/pasco.toml loop --corner C`): with the logic's output cells as
kit inverters (INVx2, benches/lib/loop_deck.sh), steps of 0.829, 0.872 and -0.143 ns put the
fourth fb edge at -0.9926, -1.0000 and -0.9800 ns from the reference's fourth edge after the
release at tt, ss_hot and ff_cold (the first fb edge at -0.332, -0.335 and -0.306 ns), and the
steps below are those moved by the remainder over 0.845: with them CI's bench loop on commit
13d53e9 read -1.0000, -1.0006 and -1.0001 ns (phase_error_fb4_ns). With the BUFx2 output cells that stood there before, steps of
0.205, 0.870 and 0.805 ns had given -0.9996, -0.9997 and -1.0007 ns (CI on commit f4f5050);
the inverters move rstb's arrival by about 20 ps and with it the ck edge that the counter's
release catches (docs/notes/loop-logic-output-cells.md). The trims of ss_hot and ff_cold
moved since (8 to 6 and 7 to 10, above), and with them the part of the step that the loop
takes back before the fourth fb edge: development runs of the whole bench at those trims on
the steps 0.872 and -0.119 ns (`signoff sim signoff/pasco.toml loop --corner C`, on commit
a1b900a with this file's trims) read -1.0139 and -0.9785 ns, and the steps below for those two
corners are those moved by the remainder over 0.845 (tt's trim and step did not move). The
bench stops if its run's phase error at the fourth fb edge is more than 0.15 ns from 1 ns.
