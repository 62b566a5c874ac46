# "Timestep too small" at 2 to 6 ps: a small capacitance on every node (cshunt)

**Seen.** The kit's BSIM-CMG devices stopped ngspice with "Timestep too small" (the step falling
to 1e-23 s, the node it names changing from run to run) wherever a node switched fast, at steps
that varied with the deck. Development decks at tt (scratch folders, not kept):
- PFD alone (kit buffers on ref and fb, 5 fF on upb and dn), 33 runs with fb from 40 ps before
  to 40 ps after ref in steps of 2.5 ps, 13 ns each: at a largest step of 3 ps none stopped, at
  4 ps 2, at 6 ps 9. Most stopped at the first edges after the start or at the reset.
- Three kit buffers in a chain (BUFx4, BUFx2, INVx1 into 1 fF) driven through 100 ohm: stopped
  at 10 ps with a 5 ps input edge and at 20 ps with a 20 ps one.
- PFD driving the pump (pasco_bias, pasco_cp, pasco_lpf held at 0.325 V), fb walking 2 ps a
  cycle: stopped at 2 ps (6.9 ns in) and at 4 ps (0.95 ns in, as dn turned the pump's down
  switches on and their source node fell 0.23 V in one step), 4.4 Newton iterations a point.
- No option helped but one: chgtol 1e-16, xmu 0.2, gear, backward Euler (gear with maxord 1:
  31 of 33 stopped at 6 ps), reltol 3e-3, vntol 1e-5, itl4 50, abstol 1e-10 and 1e-9, gmin
  1e-10, rshunt 1e8 left the stops in place or moved them.

**Fix.** `.options cshunt=1e-16`: ngspice adds 0.1 fF from every circuit node to ground (not to
the models' inner nodes: 423 capacitors in the whole loop's deck of about 750 devices). It is
set once for every bench, as `[spice] options` in signoff/pasco.toml, so that every corner
header carries it. With it:
- the PFD's 33 runs at 6 ps: none stopped (at 10 ps, 32 of 33 still stopped);
- the buffer chain at 10 ps ran with both edges;
- the PFD and pump deck ran 60 ns at 4 ps with cshunt 1e-16, 1e-15 and 5e-15 alike, at 2.2
  Newton iterations a point instead of 4.4;
- the whole loop deck, 12 ns from its start, ran at 3, 4, 5 and 6 ps; it takes 3.9 to 4.5
  iterations a point there with or without cshunt (4.04 without, at 3 ps), and above 4 ps its
  step is held near 4 ps by the truncation error, not by the largest step.

**Cost to the design's figures.** 0.1 fF on nodes that carry 0.15 fF of wire load and the
devices' own capacitance. The ring (bias, LDO, ring and output buffer, band 6, vctrl 0.312 V,
2 to 6 ns after its start at tt) ran at 3.2690 GHz with it and 3.2796 GHz without: 0.32 % slower.

**Cause, as far as it was read.** Not proven by instrumenting ngspice. ngspice's OSDI load
routine evaluates each device at the last Newton iterate, with no predictor and no limiting of
its own (its built-in MOSFETs have both), and the kit's BSIM-CMG Verilog-A calls no `$limit`.
After a failed Newton attempt ngspice retries a smaller step from the last iterate, not from the
last accepted point; an attempt that has wandered to where the model's exponentials overflow
leaves every later one there, which is how the step falls to 1e-23 s. A node with no
capacitance of its own gives Newton no C/h term to hold it near its last value. The reading is
that cshunt's C/h on every node keeps the first attempt close enough.
