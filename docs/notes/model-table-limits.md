# Model: runs outside the ring's table and the pump's window gave figures

**Seen.** The model continued the ring's band tables (nine points a band, 0.15 to 0.50 V) by
straight lines with the end slopes, and the pump's currents outside its window by a linear
fall to the rails, and said nothing. In forced losses of lock (N_F stepped from 12.8 to 10.2 or
to 14 after a cold start) a review's runs on an earlier ring relocked within the sequencer's
wait (`RELOCK_WAIT`) at vctrl 0.062 to 0.066 V or 0.53 to 0.63 V: outside the table and
mostly outside the pump's window, where the transistor pump gives no current. Those relocks
were the model's guesses, printed as figures.

**Cause.** Neither block knew where its measurement ends, and the loop checked nothing.

**Fix.** `RingVco::table_lo()`/`table_hi()` and `ChargePump::window_lo()`/`window_hi()` (the
parameter file's `cp_window_lo_v` and `cp_window_hi_v`, the pump bench's window) give the
limits; the loop checks vctrl over every interval at the phase integral's panel points (1 ns
apart at most), against the table while the divider runs and against the window while the
PFD's up or dn is on. A run stops at the first crossing with status 4, a message naming the
time, vctrl and the limit, and no figure; a transient scenario whose purpose is to leave them
says `outside = flag` and gets `time_outside_tables_us` and the list of figures that rest on
the guesses (model/README.md, What the model knows). The bandwidth analysis always stops.

The table is checked only while the divider runs: in a cold start's LDO wait the counter is held
and the ring reaches no fb edge and no figure, while the hold is still lifting vctrl from 0 V
(the first checked sample at the LDO's start was 0.197 / 0.168 / 0.216 V at tt / ss_hot /
ff_cold on CI's parameter files, and 0.068 V on the development file, whose older filter lifts
it more slowly).

**Outcomes** (model runs `pasco_model benches/model_params/<corner>.txt SCENARIO` on CI's
parameter files from commit 82e41b5, the scenarios of the bench model and the loop bench's
preset agreement; vctrl's extremes where it was checked): none stops, none leaves the limits.

| scenario | tt min / max (V) | ss_hot | ff_cold | status |
|---|---|---|---|---|
| bandwidth, M = 9 .. 14, spread at 10 and 14 | 0.332 / 0.394 | 0.305 / 0.396 | 0.311 / 0.402 | 0 |
| cold start 2.48 GHz (N_F 9.95) | 0.334 / 0.394 | 0.305 / 0.396 | 0.311 / 0.402 | 0 |
| cold start 3.5 GHz (N_F 14) | 0.334 / 0.394 | 0.305 / 0.396 | 0.352 / 0.402 | 0 |
| spread N_F 10, 80 us | 0.334 / 0.394 | 0.305 / 0.396 | 0.316 / 0.402 | 0 |
| spread N_F 14, 80 us | 0.334 / 0.394 | 0.305 / 0.396 | 0.352 / 0.402 | 0 |
| preset agreement's start (0.5 us; start phase error -1 to +1 ns by 0.5) | 0.317 / 0.357 | 0.313 / 0.350 | 0.318 / 0.361 | 1 (its lock flag needs 128 cycles), as before |

The extremes are the sequencer's: the held search at Vh and the forced-up step's chord at trim 6.
The limits: table 0.15 .. 0.50 V at every corner; window 0.105 .. 0.577 (tt), 0.140 .. 0.492
(ss_hot), 0.084 .. 0.635 V (ff_cold). Every figure of these runs is as before but the jitter
estimates (docs/notes/model-pump-noise-on-time.md) and the bandwidth at M = 9
(docs/notes/model-bandwidth-dither.md).

**Forced losses of lock** (`tests/cases/model/loss_of_lock.txt`: cold start at N_F 12.8, the
word stepped at 25 us, 50 us; `outside = flag`), on the same files:

| step | corner | vctrl min / max (V) | first crossing | time outside: all / table / pump on outside the window (us) | final vctrl, band |
|---|---|---|---|---|---|
| 12.8 to 10.2 | tt | 0.098 / 0.394 | 27.77 us, ring_table_lo | 21.85 / 21.85 / 0.41 | 0.111 V, 9 |
| 12.8 to 10.2 | ss_hot | 0.091 / 0.396 | 28.82 us, ring_table_lo | 20.48 / 20.48 / 4.50 | 0.099 V, 6 |
| 12.8 to 10.2 | ff_cold | 0.169 / 0.402 | none | 0 | 0.185 V, 12 |
| 12.8 to 14 | tt | 0.334 / 0.420 | none | 0 | 0.410 V, 9 |
| 12.8 to 14 | ss_hot | 0.305 / 0.425 | none | 0 | 0.417 V, 6 |
| 12.8 to 14 | ff_cold | 0.357 / 0.463 | none | 0 | 0.449 V, 12 |

On the current ring the step to 10.2 at tt and ss_hot relocks in the same band below the table
(and at ss_hot below the pump's window, 0.140 V): its lock, settling and final figures are
flagged, not results. The other four stay inside.
