# Mismatch range bench: the settle from the operating point

**Seen.** The first cut of `benches/mismatch_range.sh` measured each seed's ring over 25 to 40 ns
after the operating point (the deck of `benches/mismatch_range.sp`, band 0 at the pump's window
top, ss_hot, 125 C, 5 ps step), on the budget of about 15 ns of settled oscillation. Its frequency
was still falling there: the first half of the measured window against the second half read
-743 ppm (seed 1) and -722 ppm (seed 2). From the operating point (the ring held at its
mid-point) vreg first rises above its running level and then comes back down slowly (seed 1:
0.5384 V at the point, 0.5424 V at 10 to 15 ns, 0.5411 V at 35 to 40 ns), and the frequency follows
it; the steps between successive 5 ns windows (2.85, 2.20, 1.52 MHz) fit a decay with a time
constant of about 16 ns. (The ring bench's note on its own start, docs/notes/vco-sweep-op-start.md,
describes band 0 at the window's lower end, where the frequency rises to its settled value.)
Development runs: `MRANGE_SEEDS="1 2" MRANGE_TSTOP=40e-9 MRANGE_TMEAS0=25e-9 signoff sim
signoff/pasco.toml mismatch_range --corner ss_hot --out $TMPDIR/case` (transistors, mismatch).

**Fix.** The transient runs 75 ns and measures from 60 ns, the ring sweep's own 60 ns of settle
from the same kind of operating point. Seed 1 then reads 3.7550 GHz against 3.7595 at 25 to 40 ns,
seed 2 3.3748 against 3.3788: the short window read 0.12 % high, on the side that flatters the
goal. At 60 to 75 ns the halves differ by at most tens of ppm (settle_top_ppm_sNN and
settle_bot_ppm_sNN in the bench's output; the results are in benches/mismatch_range.sh's header).

**Check against the ring bench.** With no mismatch (`--at vt_sigma=0`, seed 1, so every
delvtrand is 0) the bench gives the ring bench's figures for the same point:
band 15 at the window's bottom at ff_cold, -40 C, 2.2795 GHz, the ring bench's f_low_ghz in CI to
every printed digit; band 0 at the window's top at ss_hot, 125 C, 3.7849 GHz against the ring
bench's f_high_ghz of 3.7832 (+0.045 %; the sweep reaches that segment last, after some 140 ns).
Settle 8.6 and 27.6 ppm. Runs: `MRANGE_SEEDS=1 signoff sim signoff/pasco.toml mismatch_range
--corner ff_cold --at vt_sigma=0 --out $TMPDIR/case` and the same at ss_hot (transistors).

**Cost.** 75 ns at 5 ps: 1.5 to 3.6 wall minutes and about as many processor minutes a seed on
the shared eight-core machine (load 7 to 10), against 1.1 for the 40 ns cut.
