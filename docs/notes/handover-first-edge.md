# The phase mux's hand-over edge does not reach fb

**Seen.** The bench spacing finds the first ck edge after each pointer step early against the
same phase's held edges: 2.21 to 3.96 ps on the 20 seeds' means at ss_hot (5.25 ps at the
most), 1.19 to 3.97 ps on 200 seeds (5.64 at the most; `signoff sim signoff/pasco.toml spacing
--corner ss_hot`, `make spacing-200`, figures step_edge_shift_*), 2.8 to 3.0 ps in its first
runs with no mismatch (docs/notes/spacing-bench-measure.md). The branch that takes over starts
from another state of its inner nodes: while its enables are off, its node between P(r_i) and
P(enb_i) sits at vdd and its node between N(en_i) and N(r_i) at 0 V (each held by its phase's
own device), where in the periods that follow they share bus's swing (spice/pasco_pmux.sp,
the combiner; a reading of the netlist). The shift comes with every step, so it follows the
modulator's sequence and is not random. The question: can the edge that the retiming flop turns
into fb be such a first edge, so that the shift enters the loop's phase?

**The divider's timing** (read: spice/pasco_pmux.sp, spice/pasco_counter.sp,
spice/pasco_retime.sp, spice/pasco_pll.sp's wiring, rtl/pasco_divctl.sv, the architecture's
section on fractional division). Number one division's ck rising edges from its reload edge
E0, the edge at which tc is high:
1. On E0 the counter loads n, the mux's target flops take sel (their D is ld ? sg : t, ld wired
   to tc), and the retiming flop samples tc high: fb rises on E0, d_rt later. The pointer's flops
   take dg = ne ? inc(ptr) : ptr on the same edge, with ne from the target before E0, which ptr
   has reached: no step on E0 (the new target reaches the compare a flop delay and an XOR, a
   NOR3 and an inverter after E0, after the pointer's flops have evaluated).
2. On E1 .. Ed, d = (sel - ptr) mod 8 = K mod 8, ne is high and ptr steps by one an edge (its
   outputs about 40 ps after ck at ss_hot). The en flops sample the new decode on r_(i+2), 6/8
   Tvco after p_i rises (the old enable clears) and on r_(i+3) (the new one sets), so the new
   branch's first edge is the next ck edge, 9/8 Tvco later: the hand-over's first edges are
   E2 .. E(d+1).
3. The counter's tc flop takes c == 2 on E(n-1); tc is high on En, the next reload: fb's next
   rise is on En. fb falls on the next division's E1 (tc low), which is not a first edge either
   (the steps of that division come out on its E2 onwards); the PFD and the fb domain use fb's
   rise.
4. pasco_divctl registers the next pair on fb's rise (n = floor(K/8), sel + K mod 8), which the
   counter and the mux take on the next reload: the pair loaded on E0 is one division old, and
   its K = 8 n + d. The logic clamps N_F to 9.95 .. 14 and the MASH's y to -3 .. +4, so K spans
   76 .. 116: n >= 9 and d <= 7.
So the last first edge of a division, E(d+1), comes at E8 at the latest, and fb's edge En at E9
at the earliest: with d >= 1 steps fb rises on the (n - d)-th edge of the division's last phase,
never its first: the 2nd at K = 79 (n = 9, d = 7; N_F = 9.95 with y = 0 among others), the 3rd
at K = 78 and 87, the 4th or later at every other K (with d = 0 there is no hand-over in the
division at all). A first edge would be fb's only with n <= d + 1, that is n = 8 and d = 7
(K = 71): the counter could count it, the logic never asks it.

**Timing figures this rests on** (transistors, the model bench's divider stage, the present
parameter files benches/model_params/C.txt from CI's bench `model` on commit ab2c428): phase to
ck (div_mux_delay_ps) 63.0 / 83.2 / 47.1 ps at tt / ss_hot / ff_cold, ck to tc
(div_counter_delay_ps) 28.9 / 39.0 / 22.1 ps, ck to fb (div_retime_delay_ps) 26.9 / 36.1 /
20.6 ps, against a ck period of at least Tvco = 286 ps at 3.5 GHz (9/8 Tvco on a step, less the
hand-over's few ps); the enable flops' stage-1 node settling 38.8 ps or more before its sampling
edge at ss_hot without mismatch, 35.0 ps with it (spice/pasco_pmux.sp, Timing). The early first
edge shortens one ck period by its shift and lengthens the next by as much; the counter and the
retiming flop see ck periods of 280 ps and more, with tens of ps of their own delay.

**Run** (transistors, the logic under d_cosim, no mismatch; the bench divider's case d at tt,
`DIVIDER_CASES=d signoff sim signoff/pasco.toml divider --corner tt --out $TMPDIR/div_tt`: the
ring at 3.51 GHz (Tvco 284.92 ps), M = 12, F = 3 x 2^16 + 23130, the MASH acting; its own figures
as the README's: mash_mismatches_d 0, ratio_err_ppm_d -0.7686; 29.3 wall minutes on a busy
machine). Read from its waveform over 45 to 127 ns: `pasco_measure spacing divider_d.dat --col
'v(ck)' --level 0.35 --hyst 0.05 --ref 'v(p0)' --ref-level 0.2754 --by-ref --held` (vreg/2 on
p0), and each ck and fb edge from `pasco_measure first` and `periods` placed by a development
script, not kept:
- 70 pointer steps in 19 divisions of K = 98, 99, 100 (n = 12, d = 2, 3, 4; the steps counted
  in each division equal to K mod 8 in every one); the first edge after a step -1.10 ps on the
  mean against its phase's held place, -1.30 ps at the most (step_edge_shift_mean_ps /
  _max_ps), smaller at tt than the 2.8 to 3.0 ps of the bench spacing's first runs at ss_hot
  without mismatch;
- the edge after a first edge (the second on its phase, where fb rises at K = 79) -0.11 to
  +0.10 ps from its phase's held place (21 of them, mean -0.01 ps), as the later held edges
  (-0.19 to +0.13 ps); spacing_sys_rms_ps 0.088;
- every fb edge's ck edge ended a gap of 7.995 to 8.002 eighths and came n - d - 1 = 7, 8 or 9
  edges after the division's last first edge, as counted above (steps on E0 .. E(d-1) would
  have given n - d); ck to fb 26.57 to 26.79 ps;
- the fb periods against K Tvco/8: -0.24 to +0.16 ps (rms 0.113), the phases' static spacing's
  size, with no trend in the steps a division (means -0.07, +0.04 and -0.03 ps at 4, 3 and 2
  steps).
Not run: the divisions with the fewest edges after a hand-over (K = 79, n = 9, d = 7), which only
a ratio near 9.95 gives and the bench's cases do not; their fb edge is a second edge, which the
run places within 0.11 ps of its held place. Not run with mismatch.

**So.** The pointer steps on the ck edges that follow fb's edge (E1 .. Ed of the division that
fb's edge starts), never in the ck cycle whose edge becomes fb, and its last hand-over's first
edge comes n - d - 1 >= 1 ck cycles before the next fb edge. The model's divider needs no
step_edge_shift_ps: its fb edge is the counter's n-th ck edge after the reload (PhaseMux,
Loop), a held edge for every ratio that the logic gives, and no parameter file changes. The model counts divisions whose fb edge would be a hand-over's first
edge (n <= d + 1 with d >= 1 steps) as `divider_fb_on_handover` (printed by every transient run:
0 with the logic's ratios; tests/model/test_model_divider.cpp: every division with n = 8 and
seven steps, none with n = 8 and six, n = 9 and seven, or the stub logic at N_F = 9.95 and
12.8), so that a wider counter span or a looser clamp would show. Where the shift does act is
inside the divider (the ck period after a step) and in the bench spacing's figure, which keeps
it apart from the static spacing (step_edge_shift_* beside spacing_rms_ps).
