# Pasco

Pasco is a spread-spectrum transmit-clock PLL for the serializer of a serial-link PHY: 2.48 to
3.5 GHz from a 250 MHz reference, fractional-N by multiphase switching (an eight-phase ring
oscillator, a phase mux that steps the divider's clock in eighths of a VCO period, under a
third-order MASH 1-1-1), 0.5 % triangle down-spread at 31.25 kHz, on the ASAP7 kit's
low-threshold FinFETs at 0.7 V, -40 to 125 C. It is pre-layout and uses the kit's predictive
models. A chip team receives SPICE netlists of the analog blocks (`spice/`), the logic in
SystemVerilog (`rtl/`), a C++ loop model (`model/`, with its own README) and a datasheet (not
written yet; `docs/architecture.md` holds the interface contract between the blocks, the
logic's ports, registers, clock domains and crossings).

## Block diagram

```
 ref 250 MHz -> pasco_pfd -up/dn-> pasco_cp -> pasco_lpf -vctrl-> pasco_vco (4-stage ring, 16 bands) -p0..p7-> pasco_pmux -ck-> pasco_counter -tc-> pasco_retime -fb-+
                  ^  ^            ^ trim, hold                       ^ vreg     ^ vfix = vref            ^ sel, ld=tc     ^ n                              |
                  |  rstb   pasco_bias -vref-> pasco_ldo ------------+                 p0 -> pasco_outbuf -> clkout (50 fF)                                 |
                  |          ^ en, fst  +-- vbn/vbp to pump and LDO                                                                                         |
                  +-------- logic (rtl/pasco_core.sv: registers, sequencer, lock detector, triangle on ref; MASH 1-1-1 and divider control on fb) <--------+
```

Each analog block is one hand-written SPICE subcircuit in `spice/`, whose opening comment gives
its topology, the reasons for its sizes and what its bench measured, with the command that
measured it; `spice/pasco_pll.sp` wires them. The logic (`rtl/pasco_core.sv` and its blocks)
has two clock domains: the registers (`pasco_regs`), the start-up sequencer (`pasco_seq`: LDO
enable and the bias's fast start, band search with `vctrl` held, pump trim from a generated
table, closing the loop), the lock detector (`pasco_lockdet`) and the triangle (`pasco_triangle`)
run on the reference; the MASH (`pasco_mash`) and the divider's control (`pasco_divctl`) run on
`fb`. `rtl/pasco_logic.sv` is its thin `d_cosim` wrapper: in ngspice the logic reaches the
transistor blocks through the kit's buffer cells. `rstb` holds the PFD and the counter in
reset (the phase mux has none). Modes: integer (the MASH cleared and held), fractional, spread.

## Results

Every figure below is from a simulation of the transistor netlists (transistors), of the logic,
or of the C++ loop model (model), or, where so marked, from a calculation with an equation (no simulation). The run that made
each figure is named. Rows of the specification not met or not built are in `signoff/pending`,
which CI prints. No figure here is a random jitter: no noise estimate has been made from measured
device noise yet. The model's figures come from the bench `model`, which measures every block
at the corner with short decks of its own and runs the model on the parameter file it writes;
the model's noise and spectrum are not built, so it gives no jitter, spur or peak power
reduction figure yet. The logic bench and the model's tests run on development parameter files
typed from block headers (`tests/cases/model/`), whose figures are not results.

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| Lock at typical, `lock_typical`: mean VCO frequency over the last 100 reference cycles against N_F x 250 MHz, fractional N_F = 12.79999924, the MASH acting, from the preset with a 1 ns phase error and a 150 ns settle | 25.0 ppm (signed +25.0 ppm; the 25 cycles before the window +138 ppm; start phase error 0.972 ns; the preset's free-running error -1143 ppm; vctrl 0.3184 V at the end) | error at most 200 ppm either way | transistors, logic under d_cosim | CI, `.ci/run` on a clean clone of commit 259c528 (2026-12-20), bench `loop` at tt (the same figures, to 0.01 ppm, as the development run `signoff sim signoff/pasco.toml loop --corner tt,ss_hot,ff_cold -j 3` on commit b28cb58) |
| Lock at every corner, `lock_corners` | tt 25.0 ppm; ss_hot 104.5 ppm (signed +104.5; the 25 cycles before -205 ppm; preset -3313 ppm); ff_cold: no figure, the main run stops with "Timestep too small" at 41.45 ns, one VCO period after the third fb edge, where the mux takes its first step (docs/notes/loop-first-run-second-fb-edge.md; pending) | at most 200 ppm | transistors | CI, `.ci/run` on a clean clone of commit 259c528 (2026-12-20), bench `loop` at tt, ss_hot and ff_cold |
| Bandwidth, `bandwidth`: the model's closed-loop -3 dB bandwidth after the sequencer's band search and trim, M = 9 (at N_F = 9.95) to 14 | tt 3.64 to 4.31 MHz; ss_hot 4.51 to 5.11 MHz (5.11 at M = 14, over the row); ff_cold 3.41 to 5.01 MHz (5.01 at M = 14, over the row): pending | 3 to 5 MHz | model, on the corner's measured parameters | `signoff sim signoff/pasco.toml model --corner C --out build/signoff/model_C` for tt, ss_hot and ff_cold, with the bench model's scripts of commit 2c30db5 (the blocks and logic as here); CI on a clean clone of commit 259c528 gave the same figures |
| Peaking, `peaking`, the same runs | at most 0.55 dB at tt, 0.35 dB at ss_hot, 0.85 dB at ff_cold | at most 1.5 dB | model | as above |
| Spread depth, `spread_depth`: the triangle's drop of the mean frequency, at 2.48 and 3.5 GHz | 0.498 and 0.496 % at tt (0.499 and 0.496 at ss_hot, 0.499 and 0.497 at ff_cold) | 0.45 to 0.55 % | model | as above |
| Cold start, `cold_start`: reset release to the lock flag through the LDO's wait, band search and trim, at 2.48 and 3.5 GHz | 11.02 us at every corner and both frequencies (the sequencer's fixed count to the loop's closing, 2625 reference cycles, and the lock detector's 128) | at most 20 us | model | as above |
| Lowest frequency, `range_low` (band 15 at the low end of the pump's own window at that corner and temperature) | 2.0464 GHz (ff_cold, -40 C); 1.59 to 2.05 GHz over the six points | at most 2.48 GHz | transistors | CI, `.ci/run` on a clean clone of commit 259c528 (2026-12-20), bench `ring` at the three corners, each at -40 and 125 C, over the pump's window there (before the mux's inputs' loads changed, on commit bd30e53: 2.0746 GHz, 3.852 GHz and 10.84 %) |
| Highest frequency, `range_high` (band 0 at the high end of the window) | 3.8693 GHz (ss_hot, 125 C); 3.87 to 6.39 GHz | at least 3.5 GHz | transistors | as above |
| Band overlap, `band_overlap` (worst adjacent pair) | 12.03 % (ff_cold, 125 C); at least 12.0 % at every point | at least 5 % | transistors | as above |
| Presets of the loop bench: band, trim and vctrl where the ring runs at 3.2 GHz, and the gain there | tt band 6, trim 9, 0.3174 V, 2.318 GHz/V; ss_hot band 2, trim 8, 0.3155 V, 2.304 GHz/V; ff_cold band 9, trim 9, 0.2997 V, 2.233 GHz/V | (design input) | transistors | `RING_BANDS="5 6 7" RING_TSTEP=3e-12 signoff sim signoff/pasco.toml vco --corner tt` and the same at ss_hot (bands 2 to 4) and ff_cold (8 to 10, 2 ps), as `benches/loop_presets.txt` gives |
| Loop bandwidth and peaking at the presets (pump 5.41, 5.48 and 5.80 uA; R and C at the corner's scale) | tt 3.70 MHz, 0.55 dB; ss_hot 4.65 MHz, 0.35 dB; ff_cold 3.11 MHz, 0.92 dB | 3 to 5 MHz, at most 1.5 dB | calculation of the linear third-order loop (spice/pasco_lpf.sp's equation) from the figures above; the rows `bandwidth` and `peaking` belong to the model and are pending | - |
| Pump current at trim 9, vctrl 0.325 V, up / down (tt); its window; up/down mismatch at 0.325 V | 5.40 / 5.43 uA (ss_hot 5.90 / 5.94, ff_cold 5.79 / 5.82); window 0.101 to 0.586 V (ss_hot 0.133 to 0.506, ff_cold 0.081 to 0.643); -0.52 % (ss_hot -0.68, ff_cold -0.52) | - | transistors | `signoff sim signoff/pasco.toml pump --corner tt` (and ss_hot, ff_cold) |
| Pump's vctrl hold (band search): level against the window's middle, release kick (tt) | 0.335 V against 0.344 V, 13.8 kohm, 0.21 mV | - | transistors | as above |
| PFD shortest up / dn pulse at zero error (reset delay), tt | 70.8 / 71.3 ps (48.4 ps at ff_cold, 107.5 ps at ss_hot), with the pump's earlier cut; no dead zone | - | transistors | `signoff sim signoff/pasco.toml pump --corner tt,ss_hot,ff_cold -j 2` on the pump's earlier cut (spice/pasco_pfd.sp) |
| LDO output, start-up (with the bias's fast start), rejection at 1 / 10 / 25 / 100 MHz, bias included | tt 0.551 V, 46.7 ns, -35.8 / -46.7 / -49.9 / -52.9 dB; ss_hot 65.8 ns, -30.0 / -33.3 / -37.4 / -46.7 dB; ff_cold 29.0 ns, -34.1 / -50.0 / -46.2 / -43.6 dB | - | transistors | `signoff sim signoff/pasco.toml ldo --corner tt` (and ss_hot, ff_cold) |
| Supply-induced jitter for 10 mV pp at 25 MHz, an estimate from the rejection at 25 MHz and the ring's gain to vreg (6.52 GHz/V, band 6, tt), not a simulation of jitter | 0.38 ps pp at tt, 2.1 at ss_hot, 0.73 at ff_cold | at most 15 ps pp (row `supply_jitter`, whose bench is not built: pending) | calculation from transistor figures (no simulation of jitter) | the ldo runs above and `benches/dev/ring_vreg_gain.sh` |
| Systematic spacing of the eight phases at ck (rms of the eight steps' errors against Tvco/8), ring at about 3.5 GHz, no mismatch | tt 0.76 ps, ss_hot 1.13 ps, ff_cold 0.55 ps (5.15 and 6.42 ps at tt and ss_hot before the mux's combiner was made symmetric); what is left is p0, about 1.5 ps late at tt: the output buffer's input carries one more wire load than the dummies of its first stage on p1..p7 (a development run with that load on the dummies gave 0.049 ps; not in the netlist yet, docs/notes/pmux-phase-symmetry.md) | the row `phase_spacing` (3 ps rms with mismatch) is pending: its bench is not built | transistors, logic under d_cosim | `signoff sim signoff/pasco.toml divider --corner tt` (and ss_hot; ff_cold at 2 ps, cases a and d outside signoff with its header and netlist) |
| Divider ratio error against K/8, cases 12.375 / 10.875 (tt); a case with the MASH acting | -0.43 / -0.21 ppm (ss_hot 2.91 / 3.03); MASH case: every division equals the reference MASH's (0 mismatches in 24 at tt and ss_hot); shortest ck pulse 132.8 ps (no glitch); clkout rise 17.1 ps into 50 fF (28.9 at ss_hot) | - | transistors, logic under d_cosim | as above |
| MASH: period from its odd seed, mean, range | 2^17 for each of 20 fractions tried, the mean exact; -3..+4 | - | logic (Verilator) | `make check` |
| Sequencer: cold start from the release to the loop's closing; a band search that cannot succeed | 2625 reference cycles (10.5 us); ends in calibration failure after 2616 cycles (bound 2618), the loop held open | - | logic (Verilator) | `make check` |
| Logic bench around the model, `logic_bench`: 44 cases (cold starts at N_F 9.95 to 14 at three corners' parameters, every mode, loss of lock and relock, refused register writes, searches that cannot succeed) | 0 failures | 0 | logic (Verilator) in the model, on development parameters | `signoff sim signoff/pasco.toml logic --corner tt`, and bench logic in CI |
| Output bits unknown after reset, `logic_reset` | 0 bits | 0 | logic (Icarus) | `make check`, and bench reset in CI |

## Commands

    make sim     # the main job: the closed loop on transistors at the typical corner, printing its figures
    make test    # what .ci/run calls: build, unit tests, `signoff run signoff/pasco.toml` whole, and signoff/pending

`make sim` runs `signoff sim signoff/pasco.toml loop --corner tt`, the same bench that CI's
sign-off runs at every corner: the whole loop (`pasco_pll`, every block as transistors) with the
logic acting under `d_cosim` (its preset start: the sequencer bypassed, the loop closed from the
release), in fractional mode at N_F = 12 + 419430/2^19 = 12.79999924 (3.2 GHz; the fraction is
not a multiple of 1/8), from the corner's preset band, trim and control voltage
(`benches/loop_presets.txt`) with a 1 ns phase error, for 150 ns of settling and 100 measured
reference cycles (benches/loop.sh). It takes about 65 minutes of one core (see the
cost below) and prints `freq_error_ppm` (the size of the error of the mean VCO frequency over
the last 100 reference cycles against N_F x 250 MHz), the same error with its sign, the signed
error over the 25 cycles before them, the start's phase error, the preset's error, the final
control voltage and the cost of the run.
`make build` alone builds the kit-cell copy, the measurement tool, the model, the logic bench,
the logic's tests and its d_cosim library; `make check` runs the unit tests (C++ known-answer
tests of the measurement code, the model and the logic bench; the logic's Verilator tests and
the Icarus reset bench). The model runs alone as `build/cmake/model/pasco_model PARAMS SCENARIO`
(`model/README.md`); the logic bench as `bash benches/logic.sh` (about half a minute).

`.ci/run` installs what it uses (Debian packages through apt where missing), builds from source,
runs `make test` and prints its wall time. It expects `../shared` beside the clone.

### Tools

The project needs `signoff`, the machine's sign-off command: `make test` ends with
`signoff run signoff/pasco.toml`, whose last line is its verdict. Only SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that failed is on `signoff/pending` with its reason.
It also needs ngspice 45 with the kit's BSIM-CMG OSDI models (`$PDK_ROOT/asap7`), Verilator,
Icarus Verilog, g++, cmake and python3 (the trim table's and the parameter files' generators).

## Cost of a run

| What | Figure | Run |
|---|---|---|
| One BSIM-CMG evaluation, per device and Newton iteration | 6 to 7 us on an idle machine, 10 to 14 us with four to six other runs on it; the loop has about 700 devices (phase mux 342, counter 115, ring 91, PFD 58, the kit's buffers at the edge 36, pump 27, bias 19, retiming flop 13, LDO 11, output buffer 8) | development runs, docs/notes/loop-timestep-cost.md |
| Largest time step of the loop bench | 5 ps with trtol 7: its deck ran through at tt; 6 and 7 ps, and 4 ps with trtol 7, stopped with "Timestep too small" | development runs, docs/notes/loop-timestep-cost.md |
| Closed loop, main run: simulated ns per wall minute | in CI 12.38 ns/min at tt (584.6 ns in 47.2 minutes) and 15.43 at ss_hot (37.9 minutes), side by side with the other benches; 10.1 and 10.6 ns/min in the development run beside four to eight other runs | CI, `.ci/run` on a clean clone of commit 259c528; the development run `signoff sim signoff/pasco.toml loop --corner tt,ss_hot,ff_cold -j 3 --out build/signoff/loopv1` on b28cb58 |
| Closed loop at tt: steps per VCO cycle, Newton iterations per step | 63.9 (the 5 ps step is the bound: 1/(3.2 GHz x 5 ps) = 62.5), 4.34 | as above |
| Closed loop, whole bench at one corner (operating point, a 36 ns first run, the 585 ns main run) | about 62 minutes at tt in the development run (the first two about 4); in CI the ss_hot and ff_cold runs started about 13 minutes after tt's, once the sign-off's ten jobs had room | as above |
| CI (`.ci/run` on a clean clone, 8 cores) | 3840 s (64 minutes), verdict SIGNOFF OPEN (9 of 21 rows met, every other on `signoff/pending`; the fault caught): build and unit tests about 4 minutes, the sign-off's benches 57.5 minutes (longest path: the loop at ss_hot, started after tt's), the fault 2 minutes | CI, `.ci/run` on a clean clone of commit 259c528 (2026-12-20) |
| Bench `model` at one corner (its block decks and the model's runs) | 24.4 minutes at tt, 22.4 at ss_hot, 31.1 at ff_cold, beside the loop runs and other benches; in CI 25.4, 24.6 and 35.2 | `signoff sim signoff/pasco.toml model --corner C` (bench_minutes) |
| The C++ model against the transistor loop | the model ran the loop bench's scenario (preset start, N_F 12.79999924, 1 ns phase error) for 20 us at 207.7 simulated us a wall second; the transistor loop at tt ran 10.1 ns a wall minute (0.168 ns a second): about 1.2 million times faster (the model on development parameters, `tests/cases/model/dev_params.txt`) | `build/cmake/model/pasco_model tests/cases/model/dev_params.txt tests/cases/model/preset_frac.txt t_end_us=20` (speed_us_per_s), against the loop run above |

CI aims at 30 minutes; the loop bench alone takes about an hour of one core, since its cost is
about 700 devices x 4.3 iterations x 117 000 steps. Device count and the run's length are the
levers left (the phase mux's 342 devices first: its symmetric combiner came first); the step
is bounded by the models.

## Layout of the project

- `spice/` one block a file, and `pasco_pll.sp`, the top (wiring only)
- `rtl/` the logic: `pasco_core.sv` (the top, named ports) and its blocks (`pasco_regs`,
  `pasco_seq`, `pasco_trim_table` (generated by `tools/gen_trim_table.py`), `pasco_lockdet`,
  `pasco_triangle`, `pasco_mash`, `pasco_divctl`, the synchronisers), `pasco_logic.sv` its
  d_cosim wrapper
- `model/` the C++ event-driven loop model around the Verilated `pasco_core` (`model/README.md`)
- `benches/` the benches' scripts and decks (`loop`, `model`, `ring`, `logic`, `reset`, which
  the sign-off runs; `presets`, `vco`, `ldo`, `pump`, `divider`, the blocks' own benches), the loop's
  presets (`loop_presets.txt`), `benches/logic/` the logic bench's program, `benches/lib/` their
  shared shell code and the loop deck's writer, `benches/behavioural/` the stand-ins of the
  development deck (no signoff bench uses them), `benches/dev/` development decks
- `measure/` the C++ measurement code (`pasco_measure`: frequency, time-interval error,
  periods, lock, phase spacing), with its known-answer tests in `tests/measure/`
- `tests/logic/` the logic's Verilator known-answer tests and the Icarus reset bench;
  `tests/model/` the model's, `tests/logic_bench/` the logic bench's own tests;
  `tests/cases/` the inputs the tests use (the model's parameter files with their generators);
  `tests/faults/` the planted faults (patches), which the sign-off applies to a copy
- `tools/` generators of committed files
- `signoff/` the configuration (`pasco.toml`), the locked copy of the limits
  (`pasco.limits.toml`) and `pending`
- `docs/architecture.md` the contract between the blocks and the logic's ports, registers,
  domains and crossings; `docs/notes/` one note for each design failure met, with its cause and fix
