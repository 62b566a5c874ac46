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
114 to 135 simulated ns a case. At tt each case ran as a bench run of its own, at most two at
once, on a machine with six to eight other runs: 18.4 (b), 19.6 (d), 20.6 (a) and 22.5 (c)
wall minutes of one core (run_minutes_*; 44595 points and 3.9 iterations a point in case d).
Two cases one after the other do not fit the bench's time-out, so where only two cores may be
used the cases run one or two at a time, each with its own `--out`; every case at once, as
signoff runs the bench, takes about the longest case (four at once were not timed), and the
time-out in signoff/pasco.toml is 1.5 times that, rounded up (34 minutes).

What ran on this deck (transistors, the logic under d_cosim), at tt:
`DIVIDER_JOBS=1 DIVIDER_CASES=X signoff sim signoff/pasco.toml divider --corner tt` for
X = a, b, c and d. The loop deck that benches/lib/loop_deck.sh writes was checked against
main's library for the same settings (the closed loop with and without the release, a second
ratio and band, and the operating-point deck with its top): byte for byte the same.
- Every case: the counter released at 41.0493 ns (release_ns_*), Tvco 284.92 ps (3.510 GHz:
  band 5 at 0.325 V, where the vco bench read 3.514 GHz on the current ring).
- Ratio: ratio_err_ppm_a / _b / _c / _d = 2.643 / 3.22 / -0.7331 / 1.146; case d follows the
  reference MASH in every fb period from the sixth (mash_mismatches_d = 0, K_t over a span of
  2); case c, in integer mode, holds K = 112 (fb_spread_ps_c 0.29 ps).
- ck's shortest pulses 153.9 ps high and 125.4 ps low over the four runs (no glitch); clkout's
  slowest 20-80 % rise 17.96 ps into 50 fF.
- The phases' spacing: no figure. In cases a and b `pasco_measure spacing` stops on a gap of
  9.70 eighths: the phase mux's en3 clears one VCO period late on every step of its pointer
  from 3 to 4, so the first ck edge on p4 comes 25 ps early. That is the mux's own timing, not
  the bench's (docs/notes/pmux-enable-decode-timing.md, with the mux's inner nodes read from a
  copy of the case-b deck), so the bench fails in cases a and b (exit 9, after every other
  figure) until the mux is changed; the bench was not eased for it.

At ss_hot only cases a and d ran (`--corner ss_hot`, the same command; ff_cold not run): the
release at 41.055 ns, Tvco 286.01 ps, and the mux loses whole ck pulses (8 of case a's 21
divisions one VCO period long, ratio_err_ppm_a 4.04e+04; mash_mismatches_d = 12), the same mux timing
(docs/notes/pmux-enable-decode-timing.md). Case d's bench run exits 0 with those figures: no row judges mash_mismatches_d.
