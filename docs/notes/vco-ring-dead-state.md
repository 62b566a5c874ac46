# vco: the ring had a stable state in which it does not oscillate

**What was seen.** With its even nodes at vreg and its odd nodes at 0 V, the ring stays there:
p0 swings by less than 1 nV at tt, ss_hot and ff_cold (a design review's runs). From a
symmetric power-up a small pattern of thresholds towards that state leaves it there too: with
the ring's eight main and eight latch NMOS' thresholds shifted by +10 mV on the even nodes and
-10 mV on the odd (`RING_NOSTART=1 RING_SHIFT=0.01 bash benches/dev/ring_start.sh RUNDIR OUT 0
0.335 40e-9`, a development script through the corner header of a `signoff sim ... ring` run:
`alter @n.xvco.nmn0[delvtrand] = 0.01` and so on), pasco_vco without a start-up (the present
netlist with the start-up's lines taken out) settled at tt, 125 C with the even nodes at 0.158 V and the odd at 0.496 V,
vsn lifted to 0.115 V by the crowbar currents, and p0 still (band 0, vctrl 0.335 V; the same at ss_hot,
125 C, and with +/-30 mV at ss_hot, 125 C and ff_cold, -40 C). Every bench forced the
oscillating state at its start with an initial condition (`.ic v(xvco.q0)=0.3`, or q0 high and
q4 low from an operating point), so none saw it; a dead ring counts no edges, and the
sequencer's band search would end in calibration failure.

**Cause.** The eight main inverters alone form one loop of eight inversions (q0, q5, q2, q7,
q4, q1, q6, q3): an even loop, which holds still with its nodes alternating, even high and odd
low or the reverse. In that state every differential pair is common (q(k) = q(k+4)), and each
node is held by its main inverter against its latch inverter. The latch inverters (3/8 of the
main) do not break it, and no latch ratio can: the fight that holds the latched state (a main
device against the opposite latch device of the same node, main PMOS against latch NMOS on a
high node, main NMOS against latch PMOS on a low one) is the fight that every transition of the
oscillation must win. In a mode analysis of the symmetric point (a calculation, single-pole
stages of gain A for the main and A_L for the latch inverter), the latched mode grows as
A - A_L - 1 and the oscillation as 0.71 A + A_L - 1 (in units of the inverse stage time constant);
the first is positive whenever the main inverter's gain exceeds the latch's by more than one, so
both grow out of a symmetric start, and which one wins is decided by noise
and mismatch. In a noiseless simulation the ring's own asymmetry (pasco_outbuf on p0) started
it; in silicon mismatch decides.

**Fix.** A start-up in pasco_vco sets the pairs apart while vreg comes up (spice/pasco_vco.sp,
"Start-up"): a timer node ps behind 300 kohm and 0.1 pF from vreg (30 ns at tt), two small
inverters on vreg giving pk = NOT ps and pkb = NOT pk, and while ps lags vreg, four 2-fin PMOS
pull q0..q3 up and four 2-fin NMOS pull q4..q7 down. That is a snapshot of the oscillation with
every pair apart, which neither latched state can hold; the forcing is weak, so the ring starts
oscillating under it as soon as vreg is up and the forcing only decides the side on which the
ring leaves its balance point. A push on q0..q3 against q4..q7 has no component along the
latched mode (the alternating pattern of the eight-loop: q(k) and q(k+4) sit four places apart
on it, and the push gives them opposite signs), so it feeds the oscillation alone. Once the ring
runs, the eight devices are off (pk at vss, pkb at vreg). Each ring node carries one 2-fin drain
of them, so the nodes' loads stay alike; the 12 devices bring the ring to 103 FinFETs. The
state still exists: a deck that starts from an operating point (where ps is at vreg and the
start-up off) must set a pair apart itself, and the divider bench and the model bench's kvreg
deck do (their comments say why). The start-up re-arms when vreg falls: ps follows vreg down
through 300 kohm.

**Proof.**
- The ring bench is now a power-up with no initial condition on any node (vdd from 0 in 1 ns,
  en following through 1 kohm; benches/ring_sweep.sp) and prints `start_ns`, from en's rise to
  the first full swing of p0 (a rise through 90 % of vreg after p0 was below 10 % of it) from
  which p0 keeps swinging; it fails if the ring does not start, stops swinging, or starts after
  its first measured window. `signoff sim signoff/pasco.toml ring --corner C -j 2` at tt,
  ss_hot and ff_cold, each at -40 and 125 C: start_ns = 8.82 and 11.62 (tt, -40 and 125 C),
  15.27 and 19.23 (ss_hot), 5.09 and 6.84 (ff_cold), with band 0 at the window's low end;
  vreg is within 5 % 6 to 22 ns after the supply, and the ring was already oscillating while
  vreg rose (start_ns counts to a full swing of the final vreg).
- Development runs (`RING_SHIFT=0.03 bash benches/dev/ring_start.sh RUNDIR OUT 0 0.335 70e-9`
  and `RING_SHIFT=-0.03`, through the corner headers of those ring runs),
  band 0 at 0.335 V, where the sequencer holds the ring while the LDO comes up: with the ring's
  main and latch NMOS' thresholds at +30 mV on the even nodes and -30 mV on the odd, and the
  reverse (3 sigma of the specification's mismatch, on every device, towards each latched
  state), the ring oscillated at all six points, and the forcing ended (pk below 50 mV) 18 to
  20 ns after the supply at ff_cold, 28 to 32 ns at tt and 42 to 48 ns at ss_hot. The same deck
  and patterns without the start-up (`RING_NOSTART=1`) latched: +/-30 mV at ss_hot, 125 C, +30 mV
  at ff_cold, -40 C, +10 mV at tt and ss_hot, 125 C.
- The earlier forced starts were taken out of the ring bench's deck (benches/ring_sweep.sp),
  which benches ring and vco share, and of the model bench's ring deck (benches/model_ring.sp),
  both power-ups. They stay where a deck starts from an operating point: the divider bench
  (benches/divider.sh, benches/divider_case.sp) and the model bench's kvreg deck
  (benches/model_kvreg.sp), whose comments say so.

**Limits.** The forcing ends when the timer has run about 0.7 of its time constant after vreg
is up; by a calculation (ps lags a ramping vreg by the time constant times the ramp's slope), a
vreg ramp slower than twice the time constant (60 ns at tt, 86 ns at ss_hot, 38 ns at ff_cold)
would end it before vreg is up. The LDO's start in the ring bench is 2.5 to 13 ns from 5 to
95 %. A restart of the LDO sooner than a few time constants after it went down gets a shorter
forcing.
