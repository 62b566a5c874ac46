# Pasco

Pasco is a spread-spectrum transmit-clock PLL for the serializer of a serial-link PHY: 2.48 to
3.5 GHz from a 250 MHz reference, fractional-N by multiphase switching (an eight-phase ring
oscillator, a phase mux that steps the divider's clock in eighths of a VCO period, under a
third-order MASH 1-1-1), 0.5 % triangle down-spread at 31.25 kHz, on the ASAP7 kit's
low-threshold FinFETs at 0.7 V, -40 to 125 C. It is pre-layout and uses the kit's predictive
models. A chip team receives SPICE netlists of the analog blocks (`spice/`), the logic in
SystemVerilog (`rtl/`), a C++ loop model (`model/`, not built yet) and a datasheet (not written
yet; `docs/architecture.md` holds the interface contract between the blocks).

## Block diagram

```
 ref 250 MHz -> pasco_pfd -up/dn-> pasco_cp -> pasco_lpf -vctrl-> pasco_vco (4-stage ring, 16 bands) -p0..p7-> pasco_pmux -ck-> pasco_counter -tc-> pasco_retime -fb-+
                  ^                   ^                              ^ vreg                                  ^ sel, ld=tc     ^ n                              |
                  |             pasco_bias -vref-> pasco_ldo --------+             p0 -> pasco_outbuf -> clkout (50 fF)                                     |
                  |                   +-- vbn/vbp to pump and LDO                                                                                           |
                  +------------------------------------------------------------------------ logic (rtl/pasco_logic.sv: MASH 1-1-1 and divider control) <---+
```

Each analog block is one hand-written SPICE subcircuit in `spice/`, whose opening comment gives
its topology, the reasons for its sizes and what its bench measured; `spice/pasco_pll.sp` wires
them. The logic (`rtl/`) runs at the reference rate, clocked by `fb`; in ngspice it runs under
`d_cosim` and reaches the transistor blocks through kit buffer cells.

## Results

Every figure below is from a simulation of the transistor netlists (transistors) or, where so
marked, from a hand calculation; the C++ loop model is not built yet, so no figure comes from it.
The run that made each figure is named. Rows of the specification not met or not built are in
`signoff/pending`, which CI prints.

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| Lock at typical, `lock_typical` (mean VCO frequency over the last 100 reference cycles, fractional N_F = 12.8) | not measured yet (pending): CI's run of bench `loop` is ended by its 10-minute time-out before the first 70 ns are simulated. No development run reached lock either: runs at 4 to 8 ps stopped with "Timestep too small", runs at 2.5 and 3 ps were too slow to finish in the time there was, and one with the kit's schematic buffers stopped at the reference's first edge (docs/notes/loop-timestep-cost.md, loop-kit-buffer-cost.md) | at most 200 ppm | transistors | CI, `signoff run` (see Cost of a run) |
| Lock at every corner, `lock_corners` | not measured: the bench's 10-minute time-out in CI ends each run (pending) | at most 200 ppm | transistors | CI, `signoff run` |
| Lowest frequency, `range_low` (band 15 at vctrl 0.15 V; worst of tt, ss_hot, ff_cold at -40 and 125 C) | 2.229 GHz (ff_cold, -40 C); 1.62 to 2.23 GHz over the six points | at most 2.48 GHz | transistors | CI, `signoff run` (bench ring at tt, ss_hot, ff_cold, each at -40 and 125 C) |
| Highest frequency, `range_high` (band 0 at vctrl 0.50 V; worst) | 3.902 GHz (ss_hot, 125 C); 3.90 to 6.29 GHz | at least 3.5 GHz | transistors | as above |
| Band overlap, `band_overlap` (worst adjacent pair) | 10.14 % (ff_cold, -40 C); 10.1 to 22.0 % | at least 5 % | transistors | as above |
| Oscillator gain at mid-window, band 6 (the band of 3.2 GHz at tt) | 2.275 GHz/V (band 0 2.755, band 15 1.729) | (design input) | transistors | `signoff sim signoff/pasco.toml vco --corner tt`, build/signoff/vco_tt3 |
| Loop bandwidth and peaking at tt, band 6, trim 4 | 4.0 MHz, 1.12 dB | 3 to 5 MHz, under 1.5 dB | hand calculation of the linear loop from the measured gain and pump current (spice/pasco_lpf.sp); the model's rows are pending | - |
| Pump current at trim 6, vctrl 0.325 V, up / down | 26.06 / 26.19 uA (window 0.114 to 0.559 V; 0.149 to 0.490 V at ss_hot) | - | transistors | `signoff sim signoff/pasco.toml pump --corner tt`, build/signoff/pasco.sim.pump |
| PFD shortest up/dn pulse (reset delay), no dead zone down to 5 ps | 66 ps | - | transistors | as above |
| LDO output, start-up, rejection at 1 / 10 / 100 MHz (tt) | 0.551 V, 11.9 ns, -10.4 / -10.4 / -23.4 dB | - | transistors | `signoff sim signoff/pasco.toml ldo --corner tt`, build/signoff/ldo_tt2 |
| Divider ratio error against K/8, cases 12.375 / 9.875 / 14 (tt) | -0.36 / 2.12 / -0.16 ppm; shortest ck pulse 145 ps (no glitch); clkout rise 17.1 ps into 50 fF | - | transistors, logic under d_cosim | `signoff sim signoff/pasco.toml divider --corner tt`, build/signoff/divider_tt |
| MASH: mean output over 2^16 cycles equals F's fraction; range -3..+4; first 32 outputs against a C++ reference | all pass | - | logic (Verilator) | `make check` |
| Output bits unknown after reset, `logic_reset` | 0 bits | 0 | logic (Icarus) | `make check`, and bench reset in CI |


Random jitter and phase noise are not estimated yet (the `.noise` and impulse-sensitivity
estimate comes with the loop model). No figure here is a random jitter.

## Commands

    make sim     # the main job: the closed loop on transistors at the typical corner, printing its figures
    make test    # what .ci/run calls: build, unit tests, `signoff run signoff/pasco.toml` whole, and signoff/pending

`make sim` runs `signoff sim signoff/pasco.toml loop_full --corner tt`: the whole loop
(`pasco_pll`, every block as transistors) with the MASH acting, in fractional mode at
N_F = 12 + 419430/2^19 = 12.8 (3.2 GHz, a fraction that is not a multiple of 1/8), from a preset
band, trim and control voltage (benches/loop_presets.txt) with a 1 ns phase error, for 400 ns of
settling and 100 measured reference cycles. It takes 2 to 3 hours of one core (see the cost
below); bench `loop_full` is the bench `loop` without the 10-minute time-out that CI's run of
`loop` has (docs/notes/loop-timestep-cost.md). It prints
`freq_error_ppm` (the mean VCO frequency over the last 100 reference cycles against
N_F x 250 MHz), the error over the 50 cycles before them, the start's phase error, the final
control voltage and the cost of the run. `make build` alone builds the kit-cell copy, the
measurement tool, the logic's tests and its d_cosim library; `make check` runs the unit tests.

`.ci/run` installs what it uses (Debian packages through apt where missing), builds from source,
runs `make test` and prints its wall time. It expects `../shared` beside the clone.

### Tools

The project needs `signoff`, the machine's sign-off command: `make test` ends with
`signoff run signoff/pasco.toml`, whose last line is its verdict. Only SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that failed is on `signoff/pending` with its reason.
It also needs ngspice 45 with the kit's BSIM-CMG OSDI models (`$PDK_ROOT/asap7`), Verilator,
Icarus Verilog, g++ and cmake.

## Cost of a run

| What | Figure | Run |
|---|---|---|
| One Newton iteration of the whole transistor loop (about 770 BSIM-CMG devices, OSDI) | 7.4 ms (9.5 to 11 us a device) | development runs of the loop deck, /tmp/pasco_runs/me/ (not kept); docs/notes/loop-timestep-cost.md |
| Largest time step at which the transistor decks run through | 3 ps for the loop and divider, 2 ps for the ring sweep (larger steps stopped ngspice) | as above |
| Closed loop at tt: simulated ns per wall minute | 8.2 ns/min at a 4 ps step for the first 45 ns (3.8 iterations a point); under 1.4 ns/min for the power-up at the bench's 3 ps step (its first run, 70 ns, did not end within its 10 minutes in CI); about 6 ns/min at 3 ps with the kit's schematic buffers at the bench's edge in place of the extracted ones | development runs diag/a, diag2/x1 and loopK in /tmp/pasco_runs/me (not kept); CI, `signoff run`, build/signoff/pasco/spec/loop/tt |
| Closed loop at tt: steps per VCO cycle | 104 at the bench's 3 ps step (the step is the bound: 1/(3.2 GHz x 3 ps)) | bench loop's settings |
| Closed loop, whole bench run at one corner (about 0.9 us at 3 ps) | 2 to 3 hours of one core (estimate from the figures above); more than CI's 30 minutes, so CI ends it by time-out | - |
| CI (`.ci/run` on a clean clone, 8 cores) | 1864 s (31 minutes), verdict SIGNOFF OPEN: build and unit tests about 2 minutes, the sign-off 29 minutes, most of it the six ring sweeps at 2 ps, while the loop bench runs its 10-minute time-out at each corner; two development runs shared the machine. The run before, on commit f79cad2 with one development run beside it, took 1408 s | `.ci/run` on commit b525911, 2026-12-19 03:32 UTC |


## Layout of the project

- `spice/` one block a file, and `pasco_pll.sp`, the top (wiring only)
- `rtl/` the logic: `pasco_mash.sv`, `pasco_divctl.sv`, `pasco_logic.sv`
- `benches/` the benches' scripts and decks (`loop`, `ring`, `vco`, `ldo`, `pump`, `divider`,
  `reset`), `benches/lib/` their shared shell code and the loop deck's writer,
  `benches/behavioural/` the stand-ins of the development deck (no signoff bench uses them),
  `benches/dev/` development decks
- `measure/` the C++ measurement code (`pasco_measure`: frequency, time-interval error,
  periods, lock), with its known-answer tests in `tests/measure/`
- `tests/logic/` the logic's Verilator known-answer tests and the Icarus reset bench;
  `tests/cases/` the inputs the tests use
- `signoff/` the configuration (`pasco.toml`), the locked copy of the limits
  (`pasco.limits.toml`) and `pending`
- `docs/architecture.md` the contract between the blocks; `docs/notes/` one note for each design
  failure met, with its cause and fix
