# ldo: vreg took about 95 ns in the loop's power-up, 11 ns in the ldo bench

**What was seen.** In the whole loop's power-up (benches/lib/loop_deck.sh without an operating
point: vdd ramped from 0 in 1 ns, every node from 0 V under uic, en following vdd through
1 kohm) vreg reached 0.551 V only after about 95 ns and the pump gave no current for 45 to
70 ns, while the ldo bench gave start_ns = 10.8 to 11.9 at tt.

**Cause.** Two things, found with development decks (build/exp, not kept): the ldo bench's deck
(bias, LDO, ring at band 8) with its supply ramped as in the loop's power-up, with and without
pasco_cp on vbn and vbp (switch inputs at a PFD-in-reset's levels, trim 4), at tt:
- The bench did not load the bias with its next stage. pasco_cp hangs its reference mirror and
  its cascode gates' RC filters (20 kohm with 0.2 pF on vcn and on vcp) on vbn and vbp. Without
  it, vbn was at 0.2991 V at 16 ns and vreg at 0.5516 V (its final 0.5509 V by 32 ns); with
  it, the start-up circuit let go at vbn = 0.22 V (y fell below 0.11 V by 8 ns), the core then
  crept to its point on its own (vbn 0.2892 V at 40 ns, 0.2974 V at 64 ns, 0.2981 V at 80 ns;
  the beta multiplier's loop gain is near one close to its point, so it approaches it slowly
  when its nodes carry more capacitance), r and vref crept with it, and vreg, which follows
  vref, was at 0.5268 V at 40 ns, 0.5481 V at 60 ns and 0.5506 V at 80 ns: the 95 ns. The pump's
  current, a mirror of vbn, creeps the same way.
- The bench's supply was at its full value from t = 0 under uic, which puts 0.7 V across every
  capacitor that ends on vdd (Cbp, the LDO's Cq), turning the bias's PMOS and the pass device
  fully on at once. With the supply ramped instead (and no pump) vreg still came up by 16 to
  20 ns, so this flattered the bench a little; the pump's load is most of the difference.

**Fix.** What belongs to the bias and the LDO:
- The ldo bench now starts as the loop's power-up does (supply ramped, en following it) and
  loads the bias with pasco_cp as pasco_pll does, so start_ns is the loop's.
- The reference's filter is slow again (12 Mohm, 0.25 pF; docs/notes/bias-vref-filter-fast-start.md)
  and its fast-start switch is held by the sequencer: vref keeps for the filter's 3 us whatever
  error r has when fst falls, so fst must outlast the core's creep. Released at 40 ns with the
  pump on the bias, vref froze 23 mV low (0.5259 V against 0.5496 V, development run at tt);
  the sequencer holds fst for at least 128 ns (32 reference cycles), when r is within 0.1 mV.
- Not done: a faster core start under the pump's load, which would shorten both the hold and
  every power-up deck; the 128 ns hold is the bound until then. The closed loop's lock runs
  start from an operating point and do not meet this.

**Which part of the pump.** Two more development runs of the same deck (tt, the earlier cut of
the bias, build/exp, not kept):
- pasco_cp with its cascode-gate filter capacitors (Cfn on vcn, Cfp on vcp, 0.2 pF each behind
  20 kohm from vbn and vbp) cut to 1 fF: vbn 0.3060 V at 8 ns and 0.2991 V at 16 ns, vreg
  0.5519 V at 16 ns and 0.5509 V from 40 ns: as fast as without the pump. The two filters are
  the whole of the slow start: they double the capacitance on the core's nodes, which only the
  core's own 10 uA charges, and Cfp, tied to vdd, follows the supply up and must be drawn down
  through vbp.
- the bias's start-up device Nns at 1 fin (instead of 2), or 1 fin at l = 40 nm, so that it lets
  go later: r within 0.1 mV of its point at about 88 and 80 ns instead of about 100 ns, with y
  left at 17 and 28 mV in operation. Not worth its cost to the start-up's margin.
So the cure lies in the pump's filters (smaller capacitors, or the filters driven from a buffered
copy of vbn and vbp) or in a bias output for the cascodes of its own; pasco_cp is not part of
this change.

**Figures** (`signoff sim signoff/pasco.toml ldo --corner C`, fst released at 128 ns):
- tt: start_ns = 46.7, vref_start_err_mv = 0.28; ss_hot: 65.8 and 0.41; ff_cold: 29.0 and
  0.13 (start_ns was 11.9 at tt in the earlier deck, supply at full from t = 0 and no pump).
