# Results: Sequencer

CI here is the README's (section Results): `.ci/run` on a clean clone of commit 53b6b2c; the
README's row gives the figure, its corners and its run, and this note what it measures and the
figures beside it, from the same runs.

**What is measured.** Sequencer: cold start from the release to the loop's closing; a band search
that cannot succeed; the end bands' reach; the gain measurement.

**The figures.** 4146 reference cycles (16.58 us; 4291 when the search ends on code 0); a search
that cannot succeed ends in calibration failure after 1831 or 1976 cycles (bound 1978 then; 4015 and a bound of 4017 since the search that counts no fb edge restarts the LDO once, docs/notes/seq-ldo-restart.md), the loop
held open; code 15 counted up to 24 edges of 128 fast (18.75 %), or code 0 as slow, is taken and
the loop closed on it; Delta = N1 - N0 over 512 cycles at the forced trim 6, the trim from the
generated table (K = 28.4 counts), a Delta under 8 counts ends in calibration failure.

**Source and run.** Logic (Verilator); `make check`.
