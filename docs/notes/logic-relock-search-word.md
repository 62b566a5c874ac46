# Triangle: a search after RELOCK's time-out could hold a mid-ramp word

**Seen.** In spread mode, when the loop lost lock and RELOCK timed out into a new search, the
search, the gain measurement and the lock were made at the triangle's word where it stood in
RELOCK instead of the programmed word, at one of the tick's eight phases. With N_F 10.0 and
DEPTH 327 after 3000 to 3007 cycles of RUN the word held was 5223365 (N_F 9.96278, where 10.0 is
5242880); at RUN the triangle restarted from its top, so the word stepped up by 19515 LSB (0.37 %
of N_F) just after lock, where its steps are 52 or 53. From the RTL (Verilated), test_core X11:
`make build/logic/test_core/test_core && build/logic/test_core/test_core` with the previous
rtl/pasco_triangle.sv: 7 of 8 phases passed, the eighth (a tick in the cycle after the time-out)
held 9.96278 for 4249 reference cycles, in every fb edge of the search.

**Cause.** RELOCK's time-out drops `run` (the sequencer leaves RELOCK, so `running || relock` is
low) and `hold` on one edge. The triangle's output was chosen by its state register alone
(`st_q == T_RUN`), which the next edge clears, so in the first cycle of the search it still gave
the held mid-ramp word. The crossing's source registers (`word_x`, pasco_core) take the word at
each tick and, under `word_hold` (high from that cycle), freeze what they take at the first tick:
when the tick fell in that cycle they froze the mid-ramp word for the whole interval. This
contradicted the triangle's own description ("while run is low w_o = w") and the sequencer's (the
start word is the one the search is made for).

**Fix.** `pasco_triangle` gates its output with `run` itself: `w_o = (run && st_q == T_RUN) ?
w_q - v_q : w`, so the output is the programmed word from the cycle in which `run` falls. No
register or timing of the triangle changes. Tests (all in `make logic-test`):
- test_core X11: the RELOCK time-out forced at each of the 8 tick phases (a cold start with the
  behavioural ring, 3000 + k cycles of RUN, dn held high until the time-out): `word_x` is 10.0 at
  every reference edge from the first tick after the time-out to RUN, the fb domain's word at
  every one of about 3080 fb edges of the search; band 10, the forced-up step and the lock wait
  pass; at RUN the word is 10.0 and its first change is the triangle's first step, 52 down
  (A div 500, A = 26160), then 55 or 56 steps of 52 or 53 in 60 ticks, no other change.
- test_triangle T5: `run` (with `hold`, and without) falling mid-ramp gives `w_o = w` in that
  cycle, before any edge, and after it; raised again, the top until the first step of 52.
The C++ model reads the core's `n` and `sel` only (model/verilated_core.cpp), not the crossing's
word, and has no scenario that loses lock, so no model test was added.
