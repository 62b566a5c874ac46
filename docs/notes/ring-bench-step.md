# Ring bench: its sweep at the loop deck's step

**Seen.** The ring bench (rows range_low, range_high, band_overlap) swept the ring at a largest
step of 2 ps (1.5 ps at ff_cold, where 2 ps had stopped at the window's top), and its six
points took 17 to 21 minutes each in CI on commit 13d53e9, 112 of the sign-off's 466
core-minutes, beside the loop runs, the longest path, which the runs beside them slow.

**Change.** The bench sweeps at 5 ps, the loop deck's largest step, which the model's ring table
also uses now (docs/notes/vco-model-table-step.md). The same ring runs slower at a coarser step
(the trapezoidal rule's error on its edges), so both ends of the range read lower. Development
runs, `RING_TSTEP=5e-12 signoff sim signoff/pasco.toml ring --corner C --at temp=T` on commit
190399a, against CI's run of the bench on 13d53e9 (the finer step):

| point | f_low, GHz | f_high, GHz | worst overlap | minutes a point (development) |
|---|---|---|---|---|
| ff_cold, -40 C | 2.2795 against 2.2811 (-0.07 %) | 6.2852 against 6.3195 (-0.54 %) | 20.06 against 20.23 % | 4.2 |
| ff_cold, 125 C | 2.0825 against 2.0837 (-0.06 %) | 5.4981 against 5.5208 (-0.41 %) | 13.58 against 13.68 % | 3.9 |
| ss_hot, 125 C | 1.7316 against 1.7323 (-0.04 %) | 3.7832 against 3.7901 (-0.18 %) | 14.56 against 14.61 % | 3.5 |

(the three side by side, nothing else on the machine; the pump's window the same in both). The
rows' worst points are ff_cold at -40 C for range_low (2.2811 GHz against at most 2.48) and
ss_hot at 125 C for range_high (3.7901 against at least 3.5): margins of 8 %, which the step moves
by 0.07 and 0.18 % of frequency. The high end reads lower at 5 ps, the side that the row
judges; the low end reads lower too, by 0.07 % at most, the optimistic side for range_low. At
ff_cold, -40 C the window reached 0.633 V at 5 ps with no stop. tt was not run at 5 ps before
this change went into CI. CI on commit 24707f7 gave the same figures at those three points and,
at the other three: tt, -40 C 2.1307 against 2.1320 GHz (-0.06 %) and 5.2769 against 5.2957
(-0.36 %); tt, 125 C 1.9236 against 1.9245 (-0.05 %) and 4.5636 against 4.5754 (-0.26 %);
ss_hot, -40 C 1.9481 against 1.9491 (-0.05 %) and 4.4639 against 4.4754 (-0.26 %). In that
CI, beside the loop and model runs at niceness 10, a point took 10.6 to 11.6 minutes (17.1 to
20.6 at the finer step on commit 13d53e9).

**Cost (moved from benches/ring.sh's header).** At the 5 ps step 3.5 to 4.2 minutes a point
(ff_cold at -40 and 125 C, ss_hot at 125 C, three points side by side, nothing else on the
machine); at the finer step 7.6 and 9.4 minutes of one core a point at tt and ff_cold, -40 C (the
two points side by side on the eight-core machine with other runs on it). The power-up that the
sweep was before ran 197 simulated ns, against 147 now, and took 23.9 and 26.3 minutes at those
points in CI beside the loop and model runs (docs/notes/vco-sweep-op-start.md).
