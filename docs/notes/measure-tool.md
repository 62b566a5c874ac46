# Measurement tool: failures met and their fixes

Short notes on what did not work while building `pasco_measure` and its known-answer tests,
why, and what was done.

## ngspice's wrdata format has two traps
- Without `set wr_singlescale`, wrdata writes a time column before every vector
  (`time v(a) time v(b)`); with `set appendwrite` each wrdata call adds its own header line
  in the middle of the file. Read naively, the first gives columns named `time` twice and
  the second a row of words. Fix: the reader refuses a second `time` column ("wrdata was run
  without set wr_singlescale") and a non-numeric row ("a second header?"), by name.
- The header is one blank-separated name a column (`time`, `v(xpll.p0)`,
  `v(p0)-v(xpll.n1)`), each padded to 15 characters, and every row starts and ends with a
  blank; fields are `%.8e`. So time has eight digits after the point: 1 fs at 100 ns to
  1 us. The synthetic files of the tests are written the same way, with the values taken at
  the time as printed.

## A clock that stops must not give a figure
- The first frequency test failed on its own 6.4 GHz clock: its synthetic edges ended
  2.7 periods before the data did, and the window check called it stopped. The check was
  right (a frequency taken from the edges before a stop reads as a good lock); the test's
  clock was made to run to the end of the data. Rule kept: the last edge in a window must
  lie within two mean periods of the window's end, and, when `--from` is given, the first
  within two of its start. `lock` and `refavg` require both clocks to run to the end.
- ngspice can cut an analysis short and exit 0 (see Known here, section ngspice), and
  `lock` takes the last reference cycles of whatever data there are, so a cut run would
  still be measured. Fix: every command takes `--tstop T` and fails if the data end before
  it.

## Linear interpolation sets a floor under per-period figures
- `refavg` on the lock test first read each 4 ns reference period to only +-1.5 ppm with
  time steps of 1 to 3 ps: linear interpolation across a curved 25 ps edge misplaces the
  crossing by tens of femtoseconds, and 6 fs over 4 ns is 1.5 ppm. The 100-period window of
  `lock` still read within 1 ppm. Fix: the test steps 0.5 to 1.5 ps, as a jitter run
  would (Known here, section ngspice: 200 steps a cycle), and the worst period then reads
  within 0.25 ppm. Benches that judge single reference periods, or TIE at the femtosecond
  level, need steps that fine.

## A window bound on an edge is not inclusive in practice
- `refavg --from 197e-9` dropped the period starting at the 197 ns reference edge: the
  interpolated edge lands at 196.99999998 ns. Windows select edges by their measured times;
  put window bounds between edges, not on them.

## Phase spacing: the first gap tolerance was too tight for the errors it measures
- `spacing` counts the eighths between consecutive ck edges from a period guess (REF's mean
  period) and first required each gap to lie within 0.25 eighth of 8 or 9. Its own known
  answer (offsets up to 6 ps apart at 285.7 ps, a guess 1 % off) failed: the gap read 8.606
  eighths, 0.17 of it from the spacing errors being measured and 0.09 from the guess. Fix:
  0.4 eighth, which still tells 8 and 9 from 7 and 10 (a glitch or a lost edge); the fit's
  residual check (at most T/16) catches a count that is wrong anyway.
