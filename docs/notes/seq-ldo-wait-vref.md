# Sequencer: vref and vreg at the end of the LDO's wait (LDO_WAIT = 1250 cycles, 5 us)

**The question.** rtl/pasco_seq.sv waits LDO_WAIT = 1250 reference cycles (5 us) after ldo_en
rises before the band search, and gives as the reason "a 100 kHz vref pole" (three time
constants of 1.6 us). The bias of today has no such pole in the start: its filter is Rf 170 kohm
with Cf 25 pF (37.4 kHz, 4.25 us at tt; 6.1 us at ss_hot), and a transmission gate driven by fst
shorts Rf for the first FST_CYCLES = 36 cycles (144 ns), so vref follows the divider's node r
through about 400 ohm (spice/pasco_bias.sp). What the filter then lets go with its time constant
is only the error that vref has when fst falls.

**What was run** (transistors; every FinFET with its junctions, every net with its wire load):
pasco_bias and pasco_ldo as in pasco_pll, the bias loaded by the pump (pasco_cp, switch inputs
at a PFD held in reset, trim 4, hold on as the sequencer keeps it through the wait) with the loop
filter pasco_lpf on its output, the ring's fixed footer (50 fins at l = 40 nm) as the gate on
vref, and **the ring's current drawn by the ldo bench's own stand-in resistor**, vreg_v / iring
at band 8 and 0.325 V from that bench's figures (640.1, 875.2 and 446.1 ohm at tt, ss_hot and
ff_cold): the ring itself is not in the deck, so its ripple on vreg is not in these figures.
en and fst come from kit buffers (BUFx2) with 20 ps edges: en at the release (20 ns), fst with
it, fst falling 144 ns later; the wait ends 5 us after en. Final values: the operating point
with en high and fst low. Two starts: "op", the state with vdd up and en low (the chip held in
reset long after power-up, vref's capacitor charged towards vdd: 0.662 V at tt), and "powerup",
vdd ramped from 0 in 1 ns with every node at 0 V and en released 19 ns after the ramp. The
command (development script, not in CI; a run takes under a minute a corner):

    LWV_START=op      bash benches/dev/ldo_wait_vref.sh $TMPDIR/lwv tt ss_hot
    LWV_START=powerup bash benches/dev/ldo_wait_vref.sh $TMPDIR/lwv tt ss_hot ff_cold

At ff_cold the "op" start has no operating point (ngspice's stepping fails with en low at
-40 C: gmin and source stepping and the transient op all stop on NaN), so its long reset is a
power-up with en released at 30 us instead (the state reached by the transient; at ss_hot that
start gives the "op" start's figures to the last digit):

    LWV_START=powerup LWV_TEN=30e-6 LWV_TSTOP=70e-6 bash benches/dev/ldo_wait_vref.sh $TMPDIR/lwv ff_cold ss_hot

Largest step 1 ns, reltol 1e-5, to 40 us (70 us with the late release).

**Figures** (mV against the final value; cycles of the 4 ns reference from en's rise to the
last time the node leaves the band):

| corner, start | vref, vreg final (V) | vref at fst's fall | vref at 5 us | vreg at 5 us | vreg within 1 mV | vreg within 0.1 mV | vref within 0.1 mV | vctrl at 5 us |
|---|---|---|---|---|---|---|---|---|
| tt, op | 0.601889, 0.598966 | +0.102 | +0.049 | +0.047 | 11.6 cycles | 448 | 498 | -0.000 |
| ss_hot, op | 0.571953, 0.575189 | +0.093 | +0.049 | +0.047 | 20.1 | 310 | 364 | +0.000 |
| tt, powerup | as above | +0.100 | +0.049 | +0.046 | 17.7 | 435 | 485 | -0.98 |
| ss_hot, powerup | as above | -0.038 | +0.000 | +0.000 | 26.4 | 34.0 | 34.1 | -4.85 |
| ff_cold, powerup | 0.631914, 0.625717 | +0.128 | +0.038 | +0.035 | 11.2 | 536 | 578 | -0.06 |
| ff_cold, release at 30 us | as above | +0.128 | +0.038 | +0.035 | 7.9 | 536 | 578 | +0.000 |

(The last point of each run, at 40 or 70 us, is within 0.001 mV of the operating point.) When fst
falls vref sits on r (0.601991 V against r's 0.601990 at tt): the error it carries is the final
drop across Rf, the leakage of the gates on vref (the OTA's input and the ring's footer, about
0.1 mV, rf_drop_mv in spice/pasco_bias.sp), which builds up with the filter's time constant; at
ss_hot from a power-up the start's own error happens to cancel it.

**What it moves.** vreg follows vref (the LDO is a unity follower: vreg = vref = 0.86 vdd, plus
the OTA's offset). With the ring's gain to vreg from the model bench (vco_kvreg_ghz_per_v in
benches/model_params: 1.335, 2.616 and 0.209 GHz/V at tt, ss_hot and ff_cold), the vreg errors
at the end of the wait move the ring by 63 kHz (18 ppm at 3.5 GHz) at tt, 122 kHz (35 ppm) at
ss_hot and 7 kHz (2 ppm) at ff_cold, against the band search's resolution of 0.8 % (8000 ppm).
vref also drives the ring's fixed footer directly; that gain (Kfix) has not been measured, so its
share is not in these figures; at a similar gain it would add the same order, some tens of ppm.

**The wait.** For vref and vreg alone 5 us is far more than needed: vreg is within 1 mV of its
final value 27 cycles after en at the worst of these runs (ss_hot, power-up), before fst has
even fallen. The smallest LDO_WAIT that puts vreg within 1 mV is then set by fst: 40 cycles
(FST_CYCLES 36, and four for en's and fst's paths to the bias, so that the search never counts
while the filter is shorted), with the ldo bench's start with the real ring (start_ns 66.4 at
ss_hot, vreg within 2 %) inside it. The 100 kHz pole in pasco_seq.sv's comment is not what sets
the wait. But LDO_WAIT cannot shrink alone as the logic stands: pasco_core stops unless
HOLD_SETTLE <= LDO_WAIT, and in a cold start the LDO's wait is what covers the hold's settling
(vctrl pulled to Vh through Rh + R1 on C1, 1.0 us at tt and 1.46 us at ss_hot). These runs show
that this settling, not vref, is the wait's binding part: from a power-up with the release
soon after the supply, vctrl is still 4.85 mV short of Vh at ss_hot after 5 us (0.98 mV at tt),
about 0.6 % of frequency at the ring's 4 GHz/V near 3.2 GHz, of the order of the search's 0.8 %
resolution. So 5 us is right for the hold (and if anything short for it at ss_hot from a
power-up); the comment's reason should name the hold, and a shorter LDO_WAIT needs the hold's
settle counted on its own first.
