# bias: the start-up lets go, and the operating point with fst low is unique

**What failed before.** On the earlier core (one degenerated pair, N2 of 16 fins against N1 of
4, K = 4) a die at ff_cold (-40 C) with every FinFET's threshold drawn with 10 mV sat with vbn
at 0.236 V, vbp at 0.463 V and the start-up's node y at 0.21 V, still pulling: its DC solution
with fst low kept y there, a third operating point beside the zero-current state and the
intended one. In weak inversion at -40 C that core's regenerative margin n*kT/q*ln(K) was
about 36 mV, the size of two 10 mV draws, so the core's own loop gain at low current could
fall below one and the start-up's injection then held an equilibrium of its own.

**The loop, broken at vbn.** Force vbn to a value V and let the rest of the bias settle (en
high, fst low). Every other node then has one solution:
- y: Rsu (1 Mohm from vdd) against Nns, whose gate is V; Nns's current rises with V and falls
  with y, so y(V) is one value, falling as V rises.
- vbp: the diode P1 sources what N2 (gate V, source over R1) and Nnk (gate y) sink; both sinks
  fall as vbp falls toward them and P1's current rises as vbp falls, so the current balance at
  vbp is monotonic in vbp and has one root.
- sp and the current of P2 (gate vbp, source under R2): one value, by the same monotony.
So F(V), the current that P2 pushes into vbn less what N1 (the diode at vbn) sinks, is a single
function of V, and the bias's operating points are exactly the zeros of F. At V = 0 the
zero-current state is no zero of F: y is high, Nnk pulls vbp down and P2 pushes current into
vbn. A zero with the start-up still injecting would need y high at the zero, so Nns nearly
off there (vbn below about 0.24 V); a third state would need F to fall to zero below the
intended point and rise again.

**Why none can exist with 10 mV draws.** Both pairs are degenerated (N2 over R1, P2 under R2,
each 256 fins against the 4-fin diodes, K = 64), so at low current, where the resistors drop
nothing, the loop's current gain is K_n*K_p = 4096 reduced by exp(-(sum of the four draws)/(n
kT/q)): in voltage, the regenerative margin is n*kT/q*ln(K) on each side, about 2 x 1.1 x 20 mV
x 4.16 = 180 mV at -40 C (Vgs at 10 uA of a 4-fin against a 256-fin device, development
operating points: 110 mV for nmos_lvt and 126 mV for pmos_lvt at -40 C, tt; 176 and 208 mV at
ss_hot, 125 C). The four draws sum to 20 mV rms, so the loop's gain at low current stays above
one to nine sigma. As the current rises the resistors take up the margin, and the gain falls
monotonically through one at the single intended point (the curve of ln(I_P2/I_N1) against
the current is the margin less I*(R1 + R2) in weak inversion, falling in I). With the loop's
gain above one everywhere below that point, F > 0 there whatever the start-up does, so no
state below it can hold; above it the start-up is off (y at a few millivolts: Nns, 2 fins at
vbn 0.28 to 0.33 V, sinks several microamps against Rsu's 0.7 uA). The start-up's own draws
(Nns, Nnk, Npsw) move only how hard and how long it pushes, not where F crosses zero.

**The sweep.** `MSTART_SWEEP=1` in benches/mismatch_start.sh breaks the loop this way for the
20 mismatch seeds (benches/lib/mismatch.sh's draws; the bias alone, its vbn port forced through
a 0 V sense source from one source swept 0 to vdd in 0.5 mV steps) and counts the zeros of F.
Transistors, the bias's schematic with every FinFET's draw:

    MSTART_SWEEP=1 signoff sim signoff/pasco.toml mismatch_start --corner C [--at temp=T] --out $TMPDIR/case

| corner, temperature | zeros a seed (min, max) | vbn at the zero (V) | push at vbn = 0 (uA) | least push below the zero less 20 mV (uA) | y at the zero, worst (V) |
|---|---|---|---|---|---|
| tt, -40 C | 1, 1 | 0.292 to 0.319 | 13.2 to 15.6 | 2.77 | 0.0124 |
| tt, 125 C | 1, 1 | 0.282 to 0.308 | 18.7 to 21.0 | 3.22 | 0.0087 |
| ss, -40 C | 1, 1 | 0.301 to 0.327 | 10.5 to 12.5 | 2.28 | 0.0117 |
| ss, 125 C (ss_hot) | 1, 1 | 0.293 to 0.319 | 15.0 to 16.9 | 2.66 | 0.0083 |
| ff, -40 C (ff_cold) | 1, 1 | 0.287 to 0.314 | 17.1 to 20.1 | 3.51 | 0.0131 |
| ff, 125 C | 1, 1 | 0.277 to 0.303 | 24.0 to 26.8 | 3.99 | 0.0093 |

Every seed has one zero at every temperature end, and below it the bias pushes at least 2.3 uA
into vbn (ss, -40 C): no third state, and at the zero y is at most 13 mV, so Nnk is off and the
start-up injects nothing there. The push never dips toward zero where the start-up hands over
to the core (vbn near 0.24 V), which is where the earlier core's third state sat.

**The power-ups.** The transient check: the 20 seeds powered up with the LDO, the pump's hold
and the ring from vdd at 0 with no initial condition (`MSTART_JOBS=2 MSTART_TEND=200e-9 signoff
sim signoff/pasco.toml mismatch_start --corner ss_hot`, transistors): every seed's ring started,
38.9 to 43.4 ns after en, with vreg 0.527 to 0.613 V. Not run at ff_cold (2 ps steps, about 300
core-minutes); there the sweep above is the evidence.
