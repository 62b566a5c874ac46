# Closed loop on transistors: the step that the models allow, and what a run costs

**Seen.** Runs of the transistor decks stopped with "Timestep too small" (step 1e-23 s, Newton
failing at every step size from the last accepted point) whenever the largest step was above
a few ps; the node that ngspice names changes from run to run (en, ra, the mux's or the pump's
nodes). What was run (run folders under /tmp/pasco_runs/, not kept):
- PFD alone on kit buffers, ref and fb at 250 MHz (pfd/): stops at the first edges at 8 and 6 ps
  with fb 5 ps behind ref; runs 100 ns at 5 ps and 40 ns at 4 ps; trtol 100, chgtol 1e-12, itl4
  100 and reltol 1e-2 left the stop where it was, to the same time point. The bench pump met it
  at 4 ps in the locked case and runs at 2 ps (pfd-timestep-limit.md).
- Ring, LDO, bias and the divider blocks with static n and sel (perf2/): at 8 ps stopped about
  10 ns after en with the bias's first cut (bias-bypass-timestep.md); without its bypass device
  30 ns ran at 8 ps with 2.05 Newton iterations a point.
- The ring deck with the phase mux as the load (bench vco at tt, 4 ps): stopped at 284 ns;
  the bench ring at 3 ps ran at five of its six corner and temperature points and stopped at
  ff_cold, -40 C, 17.6 ns in (build/signoff/ring_all); at 2 ps that point ran through
  (build/signoff/ring_ffm40_2ps).
- The whole loop deck (diag/, 45 ns, divider released at 30 ns, 4 ps): three of four variants
  (logic under d_cosim, logic left out, reference held low) stopped 6 to 7 ns after the
  divider's release; the one that ran took 3.8 iterations a point.
- The divider bench runs at 3 ps at every corner.

**Cost.** One Newton iteration costs about 9.5 to 11 us per BSIM-CMG device (OSDI), whatever
the device's size: 7.4 ms for the whole loop's 770 devices (pasco_pmux 332, pasco_counter
115, pasco_vco 91, pasco_cp 71, pasco_pfd 56, pasco_bias 15, pasco_ldo 11, pasco_retime 13,
pasco_outbuf 8, and about 60 in the kit buffers at the bench's edge), and the loop takes 3 to
4 iterations a point. The loop bench needs about 0.9 us of simulated time (50 ns of power-up,
the 70 ns of its first, short run, 400 ns for the 1 ns phase error to settle,
loop-settling-tail.md, and the 400 ns of the 100 measured reference cycles): at 3 ps that is
about 300 000 points, so 2 to 3 hours of one core for one corner.

**Fix, for now.** The loop bench uses a largest step of 3 ps, at which the divider's bench
runs at every corner; the ring and vco benches use 2 ps. The loop bench's run does not fit in CI's time: its bench has a
time-out of 10 minutes, so the rows lock_typical and lock_corners fail in CI by time-out and
stand in signoff/pending with that reason; the bench loop_full (`make sim`) is the same script
without that time-out. What would bring the run into CI's time: buffers
at the bench's edge without the kit's extracted parasitics (loop-kit-buffer-cost.md: they slow
the deck by an order of magnitude), a PFD that runs at the loop's step, fewer devices in the
divider (the phase mux's enable flops and pointer are 43 % of the loop's
devices), a start that does not wait for the ring to start from numerical noise
(loop-ring-start-delay.md), and finding what in the models stops ngspice at larger steps.
