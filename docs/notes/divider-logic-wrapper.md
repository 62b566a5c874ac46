# Divider bench: its logic vector no longer matched the wrapper's ports

What was seen (reading the deck against the wrapper; the old deck was not run again): after
the logic's d_cosim wrapper (rtl/pasco_logic.sv) took the register write port in place of the
preset word pins, the divider bench's deck still drove the old 29-bit input vector (M and F on
the preset pins, the preset strap, rstb, fb, and the reference held low) into a wrapper whose
input is 27 bits. ngspice only warns ("mismatched XSPICE/co-simulator input counts") and runs
on with the bits out of place, so the logic would see neither the ratio word nor a reference;
spice_run (benches/lib/spice.sh) stops on that warning, so every case failed after its run.

Cause: the bench wrote its own logic boundary, apart from the loop deck's, so the wrapper's
change reached the loop deck and not this one. The wrapper also no longer releases the divider
from its rst_n: the counter's reset is the logic's div_rstb, which the sequencer raises on a
reference edge after software's restart, so a deck without a reference never releases it.

Fix: the divider bench takes the logic's boundary from the loop deck's writer
(benches/lib/loop_deck.sh: `logic_ref_lines`, `logic_ref_pulse`, `logic_in_lines`,
`logic_outs`, shared by both decks, the loop deck's output unchanged byte for byte): the
reference through 100 ohm into a kit buffer, the logic's reset and op_start strap, software's
writes on reference edges 3 to 7 (OVR, F_LO, WORD_HI, CTRL with the case's mode, CMD's
restart), and n, sel and div_rstb through dac_bridges into kit buffers over a 1 fF route
estimate. The counter is released at 41.05 ns, 49 ps after the reference's edge 11, and the
bench checks that it rose within 0.5 ns of that edge. Case c runs in integer mode (CTRL's
mode 0) now that the mode is a register. A short run at tt (cases a and c, to 53 ns: the
release, then fb's first edges at 12 VCO periods, 3.419 ns) checked the deck before the full
runs.

Cost: the release at 41 ns (against 3 ns with the preset pins) adds 38 ns to every case:
114 to 135 simulated ns a case. That short run ran 53 ns in 10.1 wall minutes of one core at
tt (18455 points, 3.9 iterations a point, on a machine with six other runs), so a whole case
takes 21 to 26 minutes there, and two cases one after the other do not fit signoff's 40
minutes for the bench: where only two cores may be used, run the cases two at a time
(`DIVIDER_CASES="a b"`, then `"c d"`, each with `DIVIDER_JOBS=2`).
