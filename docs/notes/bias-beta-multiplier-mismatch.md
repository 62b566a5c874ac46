# bias: the earlier reference spread vref and vreg under mismatch; the divider and a doubly degenerated core

**What failed.** The earlier pasco_bias made vref from the beta multiplier's current and single
devices' Vgs: vref = 4*I*R2 + (1 + Ra/Rb)*Vgs(Nd), I from a core of one degenerated pair (N1 of
4 fins, N2 of 16, K = 4, R1 6.2 kohm). With every FinFET's threshold drawn with 10 mV (the
specification's vt_sigma) the core's difference of Vgs, about 77 mV at ss_hot, moved by about a
seventh for each 10 mV of draw: over the 20 mismatch seeds at ss_hot the core's current was
10.6 uA mean with 2.8 uA sd (27 %), vref's sd 26.4 mV over 19 seeds and 42.6 mV with the
twentieth, vreg's sd 32 to 47 mV, the LDO's own offset 16.5 mV sd (development operating points
on that design). `make mismatch-start` on commit 2990ed1 (the README's row at the time) gave
vreg 0.416 to 0.579 V at ss_hot (sd 41.7 mV, vref sd 28.3 mV) and 0.364 to 0.624 V at ff_cold
(sd 69.6 mV, vref sd 62.1 mV); the six seeds lowest in vreg at ss_hot were the six whose band 0
could not reach 3.5 GHz. The ring moves about 7.8 GHz/V with vreg, so those dies lost their
range. The fast start's replica branch carried its own draws into vref (vreg 0.325 to 0.643 V
at 140 to 160 ns over 19 seeds at ff_cold), and one die at ff_cold never left its start-up
(docs/notes/bias-start-unique.md).

**Cause.** Every term of that vref rested on thresholds (P3, Nd, the core's four devices), and
the core's margin against its draws was one pair's 77 mV. No sizing fixes a sum of single
devices' draws: the specification draws 10 mV per instance whatever its fins.

**Fix.**
- vref = 0.86 vdd from a divider of resistors (ideal, no mismatch) behind the filter (Rf 170
  kohm, Cf 25 pF). vref and vreg then follow vdd at 0.86 V/V below the filter's corner, which
  the loop follows; what is left of vreg's spread is the LDO's offset
  (docs/notes/ldo-offset-mirror.md). No absolute reference was found that meets the spread's
  goal: any transistor-made voltage carries at least one pair's draws (about 14 mV rms) before
  the LDO adds its own.
- The fast start is the same divider's node r through a gate across Rf: no replica, so the
  release does not depend on the draws.
- The core: both pairs degenerated (N2 over R1 13.4 kohm, P2 under R2 15.4 kohm, 256 fins each
  against the 4-fin diodes, K = 64): the loop's sum of Vgs differences is about 288 mV at tt
  (134 + 154) and 236 mV at -40 C, against the same four draws.

**Figures now** (transistors; `MSTART_OP=1 signoff sim signoff/pasco.toml mismatch_start
--corner C [--at temp=T]`, the 20 seeds' operating points of the bias and the LDO with vreg on
1.1 kohm; the sd of the 4-fin copy's current of vbn):

| corner | ibias mean (uA) | ibias sd | vref sd (mV) | vreg mean (V) | vreg sd (mV) |
|---|---|---|---|---|---|
| tt | 9.74 | 13.1 % | 0.005 | 0.6018 | 19.55 |
| ss_hot | 11.32 | 9.2 % | 0.009 | 0.5769 | 18.97 |
| ss, -40 C | 6.19 | 17.0 % | 0.006 | 0.5650 | 19.38 |
| ff_cold | 9.38 | 16.9 % | 0.003 | 0.6281 | 19.23 |
| ff, 125 C | 16.97 | 9.2 % | 0.025 | 0.6421 | 19.40 |

**What is left.** The current is PTAT (6.2 to 17.0 uA over the temperature ends), as the
weak-inversion part of the sum is; the pump's trim takes it up. At -40 C the sum is smallest
and the spread 17 %; a larger K buys about n*kT/q*ln(4) = 28 mV a side for each factor of four
in fins.
