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
                  ^  ^                ^ trim                         ^ vreg                                  ^ sel, ld=tc     ^ n                              |
                  |  rstb       pasco_bias -vref-> pasco_ldo --------+             p0 -> pasco_outbuf -> clkout (50 fF)                                     |
                  |                   +-- vbn/vbp to pump and LDO                                                                                           |
                  +------------------------------------------------------------------------ logic (rtl/pasco_logic.sv: MASH 1-1-1 and divider control) <---+
```

Each analog block is one hand-written SPICE subcircuit in `spice/`, whose opening comment gives
its topology, the reasons for its sizes and what its bench measured, with the command that
measured it; `spice/pasco_pll.sp` wires them. The logic (`rtl/`) runs at the reference rate,
clocked by `fb`; in ngspice it runs under `d_cosim` and reaches the transistor blocks through
the kit's buffer cells. `rstb` holds the PFD, the counter and the logic in reset (the phase mux has none).

## Results

Every figure below is from a simulation of the transistor netlists (transistors), of the logic,
or, where so marked, from a hand calculation; the C++ loop model is not built yet, so no figure
comes from it. The run that made each figure is named. Rows of the specification not met or not
built are in `signoff/pending`, which CI prints. No figure here is a random jitter: no noise
estimate has been made yet.

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| Lock at typical, `lock_typical`: mean VCO frequency over the last 100 reference cycles against N_F x 250 MHz, fractional N_F = 12.79999924, the MASH acting, from the preset with a 1 ns phase error and a 150 ns settle | 46.2 ppm (signed -46.2 ppm: the VCO a little slow; the 25 cycles before the window +3712 ppm, the end of the acquisition; start phase error 0.976 ns; vctrl 0.3177 V at the end); the bench's main deck outside CI, with a stop time 4 fs earlier and a pause every 50 ns: -46.17 ppm | error at most 200 ppm either way | transistors, logic under d_cosim | CI, `.ci/run` on commit 1cb4942 on a clean clone (2026-12-19, build/signoff/pasco), bench `loop` at tt; outside CI the bench's main deck run by ngspice, build/exp/FA (not kept; docs/notes/loop-timestep-cost.md) |
| Lock at every corner, `lock_corners` | tt 46.2 ppm, ss_hot 54.7 ppm; ff_cold: no figure, the run stops with "Timestep too small" 20 ps after the divider's second edge after its release (docs/notes/loop-first-run-second-fb-edge.md; pending) | at most 200 ppm | transistors | CI, `.ci/run` on commit 1cb4942 on a clean clone (2026-12-19, build/signoff/pasco), bench `loop` at tt, ss_hot, ff_cold |
| Lowest frequency, `range_low` (band 15 at vctrl 0.15 V; worst of tt, ss_hot, ff_cold at -40 and 125 C) | 2.2255 GHz (ff_cold, -40 C); 1.62 to 2.23 GHz over the six points | at most 2.48 GHz | transistors | CI, `.ci/run` on commit 1cb4942 on a clean clone (2026-12-19, build/signoff/pasco), bench `ring` at the three corners, each at -40 and 125 C |
| Highest frequency, `range_high` (band 0 at vctrl 0.50 V; worst) | 3.8835 GHz (ss_hot, 125 C); 3.88 to 6.27 GHz | at least 3.5 GHz | transistors | as above |
| Band overlap, `band_overlap` (worst adjacent pair) | 10.18 % (ff_cold, -40 C); 10.2 to 12.4 % | at least 5 % | transistors | as above |
| Oscillator gain at 0.28 to 0.36 V in the loop's own deck, and where the ring runs at 3.2 GHz | tt band 6: 2.431 GHz/V, 0.3176 V; ss_hot band 2: 2.152 GHz/V, 0.3147 V; ff_cold band 9: 2.724 GHz/V, 0.3049 V | (design input) | transistors | `signoff sim signoff/pasco.toml presets --corner tt,ss_hot,ff_cold -j 3 --out build/signoff/presets_3` (benches/loop_presets.txt) |
| Oscillator gain at mid-window, band 6, in the ring bench's deck | 2.275 GHz/V (band 0 2.755, band 15 1.729) | (design input) | transistors | `signoff sim signoff/pasco.toml vco --corner tt --out build/signoff/vco_tt3` |
| Loop bandwidth and peaking at tt, band 6, trim 4 (10 uA) | 3.94 MHz, 0.43 dB at 2.275 GHz/V; 4.24 MHz, 0.41 dB at 2.431 GHz/V; 0.72 dB with R and C 20 % low | 3 to 5 MHz, under 1.5 dB | hand calculation of the linear loop from the measured gains and pump current (spice/pasco_lpf.sp), at tt only; the rows `bandwidth` and `peaking` belong to the model and are pending | - |
| Pump current at trim 6, vctrl 0.325 V, up / down (tt) | 12.48 / 12.55 uA; window 0.102 to 0.583 V (0.133 to 0.502 V at ss_hot, 0.082 to 0.640 V at ff_cold) | - | transistors | `signoff sim signoff/pasco.toml pump --corner tt,ss_hot,ff_cold -j 2 --out build/signoff/cp_pump` |
| PFD shortest up / dn pulse at zero error (reset delay), tt | 70.8 / 71.3 ps (48.4 ps at ff_cold, 107.5 ps at ss_hot); the charge at 5 ps of error is the pump's full current (no dead zone) | - | transistors | as above |
| LDO output, start-up, rejection at 1 / 10 / 100 MHz (tt) | 0.551 V, 11.9 ns, -10.4 / -10.4 / -23.4 dB | - | transistors | `signoff sim signoff/pasco.toml ldo --corner tt --out build/signoff/ldo_tt2` |
| Divider ratio error against K/8, cases 12.375 / 9.875 / 14 (tt) | -0.36 / 2.12 / -0.16 ppm; shortest ck pulse 145 ps (no glitch); clkout rise 17.1 ps into 50 fF | - | transistors, logic under d_cosim | `signoff sim signoff/pasco.toml divider --corner tt --out build/signoff/divider_tt` |
| MASH: mean output over 2^16 cycles equals F's fraction; range -3..+4; first 32 outputs against a C++ reference | all pass | - | logic (Verilator) | `make check` |
| Output bits unknown after reset, `logic_reset` | 0 bits | 0 | logic (Icarus) | `make check`, and bench reset in CI |

## Commands

    make sim     # the main job: the closed loop on transistors at the typical corner, printing its figures
    make test    # what .ci/run calls: build, unit tests, `signoff run signoff/pasco.toml` whole, and signoff/pending

`make sim` runs `signoff sim signoff/pasco.toml loop --corner tt`, the same bench that CI's
sign-off runs at every corner: the whole loop (`pasco_pll`, every block as transistors) with the
MASH acting, in fractional mode at N_F = 12 + 419430/2^19 = 12.79999924 (3.2 GHz; the fraction
is not a multiple of 1/8), from the corner's preset band, trim and control voltage
(`benches/loop_presets.txt`, measured by bench `presets`) with a 1 ns phase error, for 150 ns of
settling and 100 measured reference cycles (benches/loop.sh). It takes about 80 minutes of one
core (see the cost below) and prints `freq_error_ppm` (the size of the error of the mean VCO
frequency over the last 100 reference cycles against N_F x 250 MHz), the same error with its sign,
the signed error over the 25 cycles before them, the start's phase error, the preset's error, the final control voltage and the cost of the run.
`make build` alone builds the kit-cell copy, the measurement tool, the logic's tests and its
d_cosim library; `make check` runs the unit tests.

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
| One BSIM-CMG evaluation, per device and Newton iteration | 6 to 7 us on an idle machine, 10 to 14 us with four to six other runs on it; the loop has about 700 devices (phase mux 332, counter 115, ring 91, PFD 58, the kit's buffers at the edge 36, pump 23) | development runs, docs/notes/loop-timestep-cost.md |
| Largest time step of the loop bench | 5 ps with trtol 7: its deck ran through at tt; 6 and 7 ps, and 4 ps with trtol 7, stopped with "Timestep too small" | build/exp/ runs, docs/notes/loop-timestep-cost.md |
| Closed loop at tt, main run: simulated ns per wall minute | 7.7 ns/min (584.6 ns in 75.6 minutes, five other runs on the machine); in CI 7.80 ns/min at tt (75.0 minutes) and 8.31 at ss_hot, beside each other and, for the first 40 minutes, six ring sweeps | build/exp/FA; CI, `.ci/run` on commit 1cb4942 on a clean clone (2026-12-19, build/signoff/pasco) |
| Closed loop at tt: steps per VCO cycle, Newton iterations per step | 63.9 (the 5 ps step is the bound: 1/(3.2 GHz x 5 ps) = 62.5), 4.38 | as above |
| Closed loop, whole bench at one corner (operating point, a 36 ns first run, the 585 ns main run) | about 83 minutes; in CI (its first run then 39 ns) 80 minutes at tt, 75 at ss_hot | as above |
| CI (`.ci/run` on a clean clone, 8 cores) | 4954 s (83 minutes), verdict SIGNOFF OPEN: build and unit tests about 2 minutes, then the sign-off, whose longest path is the loop at tt (80 minutes); the six ring sweeps took about 38 minutes beside it | CI, `.ci/run` on commit 1cb4942 on a clean clone (2026-12-19, build/signoff/pasco) |

CI aims at 30 minutes; the loop bench alone takes well over an hour of one core, since its
cost is about 700 devices x 4.4 iterations x 117 000 steps. Device count and the run's length
are the levers left (the phase mux's 332 devices first); the step is bounded by the models.

## Layout of the project

- `spice/` one block a file, and `pasco_pll.sp`, the top (wiring only)
- `rtl/` the logic: `pasco_mash.sv`, `pasco_divctl.sv`, `pasco_logic.sv`
- `benches/` the benches' scripts and decks (`loop`, `ring`, `reset`, which the sign-off runs;
  `presets`, `vco`, `ldo`, `pump`, `divider`, the blocks' own benches), the loop's presets
  (`loop_presets.txt`), `benches/lib/` their shared shell code and the loop deck's writer,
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
