# Charge pump: the steering pump's charge at zero phase error

**What was seen.** The first cut of the drain-steered pump (dump followers of 2 fins on both
sides, cascodes 78 fins, output switches 32 fins) gave 0.17 fC a cycle at zero phase error with
the filter held at 0.325 V (pump bench's dynamic deck run outside signoff, tt, 2 ps): a static
phase offset of 13 ps at 13 uA. With the filter at 0.15 and 0.50 V (3 ps runs) it was +0.49 and
-0.32 fC.

**Cause.** Two parts.
- Charge sharing. Between pulses the followers hold the cascodes' drains pc and nc at their own
  levels (0.389 and 0.340 V in that cut); while a switch is on its node sits at out. At each pulse
  the charge of the node's capacitance (cascode drain, switch and follower) between the two
  levels goes into out, so it depends on vctrl: -2.3 fC per volt in that cut, about 1 fF a side.
- The PFD's complementary outputs are an inverter apart: up leads upb, dn leads dnb. On the up
  side the follower turns off first, the current charges pc for those few ps, and that charge
  reaches out when the switch turns on. On the down side the switch turns on first; with nc idling
  at out's level the follower keeps supplying the current until dnb falls, so the down side lost
  about an inverter delay of its current at each pulse.

**Fix.** The followers are sized for their idle levels: 12 fins up (pc at 0.270 V) and 2 fins
down (nc at 0.344 V, tt, trim 6), so that the sharing cancels the skew at 0.325 V: 0.055 fC at tt,
0.003 fC at ss_hot, 0.138 fC at ff_cold (bench pump, build/signoff/cp_pump). The dependence on
vctrl stays: +0.43 and -0.43 fC at 0.15 and 0.50 V at tt, -2.4 to -2.9 fC per volt over the
corners. Smaller cascodes and switches (40 and 16 fins) gave -1.4 fC per volt, but the cascodes
went back to 78 fins for the trim-15 window at -40 C (note "Charge pump: the trim-15 window
closed at 0.45 V at ff_cold"). A copy of dn delayed by one more inverter on the down switch (two
more devices), so that the down follower too turned off first, gave -0.004 fC at tt and no
smaller dependence on vctrl (+0.47 and -0.48 fC); it was not kept. Holding pc and nc at out's
level between pulses would take a buffer of out that works from 0.15 to 0.50 V on a 0.665 V
supply.
