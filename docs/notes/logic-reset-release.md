# Logic: reset released asynchronously to fb

**Seen.** A review: rstb released the MASH and the divider control directly, asynchronously to
fb; the logic's own notes had left the release to the sequencer.

**Cause.** One asynchronous reset for every flop, with no synchroniser in either domain.

**Fix.** `rtl/pasco_rstsync.sv`: asserted at once, released on the second rising edge of the
domain's clock, one synchroniser in each domain (fb and ref, `rtl/pasco_core.sv`). In the fb
domain the release now comes at the second fb edge after rstb rises (fb does not run while the
counter is in reset), so the divisions up to the fourth fb edge are by floor(N_F) with sel 0,
where those up to the second were before; from then on the (n, sel) sequence is the old one, two
edges later. For the loop bench's start (N_F 12.8) this is two more divisions of 12 VCO periods
instead of 12.75: the fb edges come earlier against the reference. A short run of the loop bench
(`LOOP_SETTLE=-345e-9 signoff sim signoff/pasco.toml loop --corner tt`, stopped 60 ns after the
release, its lock measure refusing the short window as it must) gave K = 96, 96, 96 for the
divisions from the first fb edge to the fourth, then 102, 102, 103, 103, 101, 103, 102, 103, 102,
103, 102 (K from each fb period over the VCO period on clkout), the sequence that
tests/logic/test_loopdeck.cpp replays; the reference led fb by 0.976 ns at the first fb edge,
0.172 ns at the fourth and 0.007 to 0.10 ns from the fifth to the fifteenth. `tests/logic/test_logic.cpp` (L1, L2) and the Icarus reset
bench check the new sequence; `tests/logic/test_loopdeck.cpp` freezes it for the loop deck.
