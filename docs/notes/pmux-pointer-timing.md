# Phase mux: the pointer stepped past its target at ss_hot

**Seen.** After every FinFET got its junctions and every net its wire load, the model bench
at ss_hot stopped in its divider stage: "ck edges of segment 4 spread by 252.886 ps: the
pointer was not settled" (`signoff sim signoff/pasco.toml model --corner ss_hot`). In that
stage sel is held at 0, 1, ..., 7 in turn and ck must settle on phase sel. With sel = 4 the
ck edges never settled: ck took a new phase at every VCO period (ck periods of 292 to 386 ps
against Tvco 285.9 ps) for the whole segment, then settled at once when sel became 5. The
same deck at tt read every phase within 0.22 ps of its place.

**Cause.** A timing failure of the pointer's next-state logic. A development copy of the
stage's deck at ss_hot with the pointer's nodes saved showed, one VCO period (295 ps) after
the pointer stepped from 3 to 4: eq at 0.51 V of 0.665, the toggle of g0 at 0.34 V and
falling, and g0's next state at 0.59 V, so the flop took a toggle and the pointer stepped on
to 5. It then went round the eight phases and failed the same way at 4 each time. The path
was: the pointer's TSPC flop and its 1-fin output inverters (g2 crossed vdd/2 63 ps after
ck; each g_k drives four decode gates, three pass-gate XORs and a mux), three pass-gate XORs
in series (a = g2^g1, pp = a^g0, e0 = pp^t0: the compare was in binary), the NOR3 of eq,
the toggle's NOR, its inverter and the next-state mux. From 3 to 4 (binary 011 to 100)
every bit of the binary pointer changes, so every XOR of the chain switches: the longest
case. The increment also took the parity pp from the same chain, and with pp settling before
eq, the g0 toggle rose and had to fall again within the period. The earlier cut (no
junctions, fewer wire loads) met this path at ss_hot; the added capacitance did not.

**Fix** (spice/pasco_pmux.sp):
- the compare is in Gray code: the target's flops take sel in Gray code (two pass-gate XORs
  behind inverters of sel, off the critical path: sel is static between loads), and each
  e_k = g_k ^ t_k is one pass-gate XOR whose gates are the target's static levels;
- the increment takes the pointer's parity from a flop pf (d = pp ^ ne): after every edge it
  is the parity of the new pointer whatever it held before, so a power-up state is right
  after one VCO period, and the XOR chain is off the increment's path;
- the pointer's output inverters have 2 fins.
373 devices (342 before).

**Check.** The same development deck with the new cut at ss_hot (47.6 ns, sel 0 to 7): ck
settles on every phase, at 83.2, 118.8, 154.6, 190.4, 225.9, 261.4, 297.5 and 333.4 ps after
p0's edge (steps 35.5 to 36.1 ps against Tvco/8 = 35.7 ps); at every ck edge the three
next-state inputs are within 2 mV of a rail; the latest of them crossed vdd/2 192 ps after
its ck edge (the step from 3 to 4), against 270 ps in the earlier cut, leaving about 94 ps
of the 286 ps period. The bench figures are in the block's header.
