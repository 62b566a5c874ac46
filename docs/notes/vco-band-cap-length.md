# Bands: the ratio of band 0 to band 15, and the MOS capacitor's length

**Seen.** The ring's band ratio at the hold level was 1.75 (ss_hot, 125 C) to 2.01 (ff_cold,
-40 C), where the corners, with vreg = 0.86 vdd, ask about 2.33 with no margin: band 0 at the
window's top at ss_hot (3.78 GHz) and band 15 at its bottom at ff_cold (2.279 GHz) had no 5 %
margin.

**Cause.** About half of band 0's node capacitance was the clear bands' capacitors in
depletion. A MOS capacitor's depleted value is its gate's overlap and fringe capacitance, which
goes with its fins and not with its length; its inverted value goes with both. Charge of a
10-fin nmos_lvt capacitor over a gate ramp of 0 to vreg, source and drain at 0 (set) or at vreg
(clear), in fF (development runs, one device, the corner's header):

| l (nm) | ss_hot 125 C, vreg 0.572: set / clear / ratio | ff_cold -40 C, vreg 0.632 |
|---|---|---|
| 20 | 0.471 / 0.311 / 1.51 | 0.618 / 0.340 / 1.82 |
| 40 | 0.613 / 0.311 / 1.97 | 0.903 / 0.340 / 2.66 |
| 80 | 0.896 / 0.311 / 2.88 | 1.474 / 0.340 / 4.33 |
| 120 | 1.180 / 0.311 / 3.79 | 2.044 / 0.340 / 6.01 |
| 200 | 1.747 / 0.311 / 5.61 | 3.185 / 0.340 / 9.37 |

The clear value is the same at every length; at 40 nm the band capacitors could not give the
ratio without slowing band 0 below the range.

**Fix.** Band capacitors at l = 120 nm, 25 x 2^b fins a node: the ratio of set to clear is about
3.8 at ss_hot and 6.0 at ff_cold, so band 15 reaches low at the fast corner while band 0 keeps
its speed; the ratio being lower at the slow corner also keeps the band steps small there, where
3.5 GHz lies near the fast bands. The channel's own time constant at 120 nm (about 36 times that
of a 20-nm device) stays within a few ps.

**Tried first: metal capacitors behind per-node switches.** Each ring node with an ideal
capacitor (4 fF x 2^b) to a node y of its own, an NMOS switch from y to vss and a 200 kohm keeper
from y to the ring node (development runs, ideal vreg at 0.86 vdd): the band ratio was large
(4.35 at ss_hot, 125 C, 2.88 at ff_cold, -40 C, at the window's middle), but the capacitors
scale with the corner's cscale (1.2 at ss_hot, 0.8 at ff_cold), so band 15 ran 2.9 times faster
at ff_cold, -40 C than at ss_hot, 125 C (band 0: 1.93 times), and the steps at ss_hot near
3.5 GHz would have been about 26 %: rejected. MOS capacitors do not scale with cscale.
