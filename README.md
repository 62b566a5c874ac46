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
 ref 250 MHz -> pasco_pfd -up/dn-> pasco_cp -> pasco_lpf -vctrl-> pasco_vco (4-stage ring, 16 bands, own start-up) -p0..p7-> pasco_pmux -ck-> pasco_counter -tc-> pasco_retime -fb-+
                  ^  ^  |          ^ trim, hold                       ^ vreg     ^ vfix = vref                      ^ sel, ld=tc     ^ n                              |
                  |  |  +-up_ld/dn_ld (buffered, to the lock detector)                 p0 -> pasco_outbuf -> clkout (50 fF)                                       |
                  |  pfd_rstb pasco_bias -vref-> pasco_ldo ----------+                                                                                            |
                  |          ^ en, fst  +-- vbn/vbp to pump and LDO                                                                                               |
                  +-------- logic (rtl/pasco_core.sv: registers, sequencer, lock detector, triangle on ref; MASH 1-1-1 and divider control on fb) <--------------+
```

Each analog block is one hand-written SPICE subcircuit in `spice/`, whose opening comment gives
its topology, the reasons for its sizes and what its bench measured, with the command that
measured it; `spice/pasco_pll.sp` wires them. Every FinFET carries its source and drain
junctions by one rule, stated where it is defined (`spice/pasco_junctions.inc`: an unshared
diffusion nfin x 27 nm wide and 34 nm long; the kit's model cards leave their junction section
empty, so BSIM-CMG's default junction parameters apply to those areas), and every local net
carries its wire load `{cwire}`, ports included; `tests/netlist` holds every netlist in
`spice/` and the benches' stand-in for the phase mux's inputs (`benches/lib/pmux_front.sp`) to
both rules, checks the junction rule's own definitions and allows no parameter, multiplier or
dot-line that could undo them, and names what breaks them. The logic (`rtl/pasco_core.sv` and its
blocks) has two clock domains: the registers (`pasco_regs`), the start-up sequencer
(`pasco_seq`: LDO enable and the bias's fast start, band search with `vctrl` held and the PFD
in reset, a measurement of the loop's gain at the searched band and the pump trim taken from it,
closing the loop), the lock detector (`pasco_lockdet`, fed by the PFD's
buffered `up_ld` and `dn_ld`) and the triangle (`pasco_triangle`) run on the reference; the
MASH (`pasco_mash`) and the divider's control (`pasco_divctl`) run on `fb`.
`rtl/pasco_logic.sv` is its thin `d_cosim` wrapper: in ngspice the logic reaches the transistor
blocks through the kit's buffer cells, and every bench that runs the loop runs the chip's logic
(software's register writes, the sequencer's release). `rstb` holds the counter in reset and
`pfd_rstb`, the last port of `pasco_pll`, the PFD (the phase mux has none): the sequencer keeps
the PFD in reset through the band search and the gain measurement, except in the gain
measurement's forced step, and releases both on one reference edge when it closes the loop.

The calibration (`rtl/pasco_seq.sv`, `docs/architecture.md`). Bandwidth goes as
Icp x R1 x Kvco / N, and all four move with the corner and the band. After the band search the
sequencer counts fb's edges over 512 reference cycles twice at the searched band: N0 with vctrl
held at the hold's level Vh and the PFD in reset, and N1 with vctrl left floating at the level
V1 = Vh + Icp(12) x Rh to which the pump's up current at trim 12 pushed the hold (the divider
in reset, so the PFD's up stays on). Rh, the hold's source resistance, is made of the same
resistors as R1, so Delta = N1 - N0 is the product that sets the bandwidth, measured at the
corner; the trim is the one that brings it to the loop filter's design value (a generated
table, `tools/gen_gain_table.py`), in steps of 8.8 to 5.0 % of the pump's current where the
loop works (`docs/notes/seq-trim-step.md`). The band search takes the band just slow at Vh, so that the
loop locks inside the measured chord; where it runs out of bands (band 15 still fast) the loop
locks below the chord on the ring's starved end, and the trim adds the gain that the ring's
nominal curve loses there (`docs/notes/seq-reach-gain.md`). Modes: integer (the MASH cleared and held), fractional, spread.

## Results

Every figure below is from a simulation of the transistor netlists (transistors), of the logic,
or of the C++ loop model (model), or, where so marked, from a calculation with an equation (no
simulation). The run that made each figure is named. Every transistor figure here is with
every FinFET's junctions and every net's wire load. Rows of the specification not met or not
built are in `signoff/pending`, which CI prints. The random jitter (row `random_jitter`) is an
estimate from simulated sensitivities and device noise, not a noise transient: the bench
`model`'s noise stage measures the ring's impulse sensitivity from small charge kicks in one
transient, the ring's node noise by `.noise` at the cycle's bias points and the pump's output
noise on transistors, and the model shapes them and R1's thermal noise through the linearised
loop (docs/notes/model-noise-stage.md); the other jitter figures below are estimates from
simulated device noise or supply rejection and the ring's gain, by a calculation, and say so.
The model's figures come from the bench `model`, which measures every block at the corner
with short decks of its own and runs the model on the parameter file it writes; the model's
spectrum is not built, so it gives no spur or peak power reduction figure yet. The logic bench and the model's tests run on
development parameter files typed from block headers (`tests/cases/model/`), whose figures are
not results; the logic bench's corner files are still typed from the headers of the blocks
before the junctions and the ring's re-banding (they test the logic, not the blocks).

The latest CI: `.ci/run` on a clean clone of commit 04a18ba (2026-12-23, 8 cores, ../shared
beside it, an empty HOME): 5330 s (88.8 minutes), exit 0, SIGNOFF OPEN, 13 of 21 rows met,
every row not met on `signoff/pending`, both planted faults caught. The commits after it change
comments, documents and the pending list's reasons only. The earlier CIs: docs/notes/ci-history.md.

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| Lock at typical, `lock_typical` ([note](docs/notes/results-lock-typical.md)) | 57.35 ppm at tt (signed -57.35 ppm) | error at most 200 ppm either way | transistors, logic under d_cosim | CI on commit 04a18ba, bench `loop` at tt |
| Lock at every corner, `lock_corners` ([note](docs/notes/results-lock-corners.md)) | tt 57.35 ppm; ss_hot 96.00 ppm; ff_cold 4.58 ppm | at most 200 ppm | transistors, logic under d_cosim | CI on commit 04a18ba, bench `loop` at every corner |
| The model against the transistor loop on the fractional-word step, `model_agreement`: N_F down by 1/32 (-2441 ppm) after the lock's window, the step's first 120 ns, reference-cycle-averaged frequency ([note](docs/notes/loop-step-after-lock.md)) | largest difference, % of the step: tt 3.80 (rms 1.63), ss_hot 3.59 (rms 1.60), ff_cold 8.21 (rms 4.06) | at most 20 % | transistors against model | CI on commit 04a18ba, bench `loop` at every corner |
| The model against the transistor loop from the loop bench's preset start, first 150 ns, the start phase error at the PFD's own reference input, `preset_agreement_*` ([note](docs/notes/results-model-agreement.md)) | rms / largest difference, % of the transistor loop's peak error: tt 0.93 / 2.44; ss_hot 1.04 / 2.90; ff_cold 0.95 / 3.10 (the reference 23.2, 25.6 and 21.4 ps late at the PFD) | - (the row `model_agreement` judges the fractional-word step, above) | transistors against model | CI on commit 04a18ba, bench `loop` at every corner |
| Bandwidth, `bandwidth`, M = 9 (N_F = 9.95) to 14 ([note](docs/notes/results-bandwidth.md)) | 3.88 to 4.18 MHz: tt 4.09 / 4.12 / 4.03 / 3.90 / 3.89 / 4.16 MHz at M = 9 / 10 / 11 / 12 / 13 / 14; ss_hot 3.94 / 3.98 / 3.88 / 4.16 / 3.92 / 4.17; ff_cold 4.18 / 4.00 / 3.99 / 4.15 / 3.94 / 3.99; with every band table scaled by 0.97 and 1.03 (`bw_ring_pm3_min_mhz`, `_max_mhz`): 3.70 to 4.32 MHz | 3 to 5 MHz (the design's goals: 3.6 to 4.4, and 3.3 to 4.7 with the scaled rings) | model | CI on commit 04a18ba, bench `model` at tt, ss_hot and ff_cold |
| Peaking, `peaking` | at most 0.52 dB at tt (M = 13), 0.38 dB at ss_hot (M = 11), 0.76 dB at ff_cold (M = 14) | at most 1.5 dB | model | as above |
| Spread depth, `spread_depth`, at 2.5 and 3.5 GHz ([note](docs/notes/results-spread-depth.md)) | 0.498 and 0.496 % at tt, 0.498 and 0.496 % at ss_hot, 0.500 and 0.497 % at ff_cold | 0.45 to 0.55 % | model | as above |
| Cold start, `cold_start`, reset release to the lock flag, at 2.4875 and 3.5 GHz ([note](docs/notes/results-cold-start.md)) | tt 17.29 and 17.10 us; ss_hot 17.85 and 17.10 us; ff_cold 17.53 and 17.29 us | at most 20 us | model | as above |
| The lock point's largest distance from the hold level over the bandwidth runs and the spread's ends, `vlock_from_hold_mv` ([note](docs/notes/model-vlock-from-hold.md)) | tt 28.2 mV (M = 14), ss_hot 47.9 mV (M = 14), ff_cold 32.8 mV (M = 9) | - (the design's own bar: at most 100 mV) | model | as above |
| Lowest frequency, `range_low` ([note](docs/notes/results-range-low.md)) | 1.9151 GHz at ff_cold, -40 C; at -40 / 125 C: tt 1.8989 / 1.7494, ss_hot 1.7624 / 1.6077, ff_cold 1.9151 / 1.7920 GHz | at most 2.48 GHz | transistors | CI on commit 04a18ba, bench `ring` at every corner and temperature end |
| Highest frequency, `range_high` ([note](docs/notes/results-range-high.md)) | 5.9529 GHz at ss_hot, 125 C; at -40 / 125 C: tt 9.061 / 7.5471, ss_hot 6.9743 / 5.9529, ff_cold 11.383 / 9.2925 GHz | at least 3.5 GHz | transistors | as above |
| Band overlap, `band_overlap`, worst adjacent pair | 15.06 % at ff_cold, 125 C; at -40 / 125 C: tt 28.69 / 17.65, ss_hot 30.54 / 19.54, ff_cold 25.53 / 15.06 % | at least 5 % | transistors | as above |
| The ring's start from a power-up at the sequencer's start band (0), vctrl at the hold level, en to p0's first full swing, `start_hold_ns` ([note](docs/notes/range-ring-start-hold.md)) | at -40 / 125 C: tt 26.17 / 27.56 ns, ss_hot 37.10 / 38.66 ns, ff_cold 16.85 / 17.80 ns; at band 8, 0.325 V (`ring_start_ns`, bench ldo): tt 27.4, ss_hot 40.5, ff_cold 17.3 ns | (the ring starts by itself; the bench's bound 60 ns) | transistors | CI on commit 04a18ba, bench `ring` at every point; bench ldo as in its row |
| Presets of the loop bench at 3.2 GHz: band, trim, vctrl, and the reference's phase step at the release ([note](docs/notes/results-presets.md)) | tt band 9, trim 6, 0.3444 V, -0.066 ns; ss_hot band 6, trim 2, 0.3397 V, 0.856 ns; ff_cold band 11, trim 8, 0.3464 V, 0.002 ns (the trims of the half-step DAC: the former 3, 1, 4's currents) | (design input) | transistors | vctrl: `PRESETS_BAND=B PRESETS_VCTRL="0.30 0.34 0.38" signoff sim signoff/pasco.toml presets --corner C`; bands: `signoff sim signoff/pasco.toml vco --corner C`; trims: a calculation; steps: development runs of bench `loop` cut short (all named in `benches/loop_presets.txt`), on commit 82e41b5 |
| Oscillator gain at tt, bands 0, 9 and 15 | 6.664, 3.958 and 3.031 GHz/V | - | transistors | `signoff sim signoff/pasco.toml vco --corner tt` on commit 82e41b5 |
| Pump current at trim 9, vctrl 0.325 V, up / down; its window; up/down mismatch at 0.325 V; trims 0 and 15 | tt 3.64 / 3.66 uA, window 0.099 to 0.589 V, -0.47 %, trim 0 1.76 uA, trim 15 4.90 uA; ss_hot 4.26 / 4.29 uA, 0.131 to 0.507 V, -0.78 %, 2.13 / 5.67 uA; ff_cold 3.61 / 3.63 uA, 0.079 to 0.647 V, -0.47 %, 1.73 / 4.86 uA | - | transistors | `signoff sim signoff/pasco.toml pump --corner C` for C = tt, ss_hot, ff_cold, on the netlist of commit b2e3fe2 (the DAC's half step) |
| PFD with the pump: shortest up / dn pulse at zero error; the detector's gain near zero error ([note](docs/notes/results-pfd-gain.md)) | pulses 85.5 / 85.9 ps at tt, 129.3 / 129.9 at ss_hot, 58.4 / 58.7 at ff_cold, no dead zone; gain 2.98, 3.55 and 2.93 uA per 2 pi at trim 6 (tt, ss_hot, ff_cold; 3.0 uA of the half-step DAC) | - | transistors | the pulses as above; the gain CI on commit 3791aed, bench `model`, its pump stage (the same in CI on commit 04a18ba) |
| Pump's vctrl hold: level with the pump idle / with up on at trim 15; source resistance; vctrl's drift over 240 ns of a search, PFD in reset ([note](docs/notes/results-pump-hold.md)) | tt 0.3350 / 0.4024 V, 13.79 kohm, 0.003 mV; ss_hot 0.3094 / 0.4105 V, 17.91 kohm, -0.001 mV; ff_cold 0.3572 / 0.4087 V, 10.62 kohm, 0.003 mV | - | transistors | as above |
| LDO output, start-up from en, rejection at 1 / 10 / 25 / 100 MHz, bias included ([note](docs/notes/results-ldo.md)) | tt 0.599 V, 45.0 ns, -25.1 / -25.5 / -24.0 / -25.1 dB; ss_hot 0.575 V, 66.4 ns, -26.0 / -22.9 / -21.8 / -27.6 dB; ff_cold 0.626 V, 28.5 ns, -22.2 / -24.3 / -23.6 / -22.6 dB | - | transistors | `signoff sim signoff/pasco.toml ldo --corner C` for C = tt, ss_hot, ff_cold, on commit 82e41b5 |
| Bias noise at vref and vreg, .noise: density at 500 kHz, integral over 10 kHz to 125 MHz ([note](docs/notes/results-bias-noise.md)) | vref 3.95 nV/rtHz, 11.7 uV rms at tt (12.0 at ss_hot, 12.0 at ff_cold); vreg 7.2 nV/rtHz, 51.5 uV rms at tt (54.0, 46.7) | - | transistors (.noise, an estimate) | the ldo runs above |
| Random jitter, `random_jitter`, 10 kHz to 125 MHz at 3.5 GHz, spread off, M = 14 ([note](docs/notes/model-noise-stage.md)) | 4.30 ps rms at ss_hot: ring nodes 2.59, the ring's footers 1.22, pump 1.26, R1 2.95, reference 0 ps (the specification states no reference noise); the ring's free-running phase noise -84.96 dBc/Hz at 1 MHz, -105.06 at 10 MHz; ISF rms 0.326; beside it (not judged) tt 3.62 ps, ff_cold 3.11 ps | at most 6 ps (ss_hot) | model on transistor noise (an estimate from .noise and the ISF, not a noise transient) | CI on commit 04a18ba, bench `model` at every corner |
| Jitter from the bias's and LDO's noise, an estimate, the vreg term ([note](docs/notes/results-bias-jitter.md)) | 0.27 ps rms at tt, 0.68 at ss_hot, 0.04 at ff_cold (the fixed footer's term on vref not measured) | - (not in `random_jitter`'s 4.30 ps; about +0.05 ps in quadrature at ss_hot) | calculation from transistor figures: kvreg_ghz_per_v x vreg_noise_uv_lp4m / (2 pi x 4 MHz x 3.5 GHz) | the ldo runs above and CI's bench `model` (kvreg) |
| Supply-induced jitter for 10 mV pp at 25 MHz, an estimate ([note](docs/notes/results-supply-jitter.md)) | 1.52 ps pp at tt, 3.89 at ss_hot, 0.25 at ff_cold | at most 15 ps pp (row `supply_jitter`: pending) | calculation from transistor figures: kvreg_ghz_per_v x 5 mV x 10^(psrr_25mhz_db / 20) / (pi x 25 MHz x 3.5 GHz), vreg's path only | the ldo runs above and CI's bench `model` (kvreg) |
| Phase mux, no mismatch: rms of the eight phases' errors at ck; mean delay from phase k's edge to ck ([note](docs/notes/results-pmux-spacing.md)) | 0.092 ps rms at tt, 0.106 at ss_hot, 0.073 at ff_cold; delay 62.38, 84.54 and 45.99 ps | - (row `phase_spacing`: bench `spacing`, next rows) | transistors | CI on commit 04a18ba, bench `model` (its divider stage) at tt, ss_hot and ff_cold |
| Phase spacing with mismatch, `phase_spacing`, 20 fixed seeds at ss_hot, 3.5 GHz ([note](docs/notes/results-phase-spacing.md)) | 2.72 to 7.04 ps rms over the 20 (mean 4.02, sd 1.39; the worst seed 2), every seed at 3.5 GHz (band 0 at the window's top 5.28 GHz at the least): not met | at most 3 ps rms, every seed at 3.5 GHz | transistors (mismatch) | CI on commit 04a18ba, bench `spacing` at ss_hot |
| The phase mux's hand-over under mismatch: least margin to the sampling edge, longest overlap of two enables ([note](docs/notes/results-pmux-handover.md)) | margin 28.94 ps (the clear; the set 37.49 ps); no overlap; the first edge after a step 2.3 to 2.8 ps early on the seeds' means, 4.0 at the most | at least 20 ps, no overlap (the design's own bars) | transistors (mismatch) | as above |
| The spacing bench on 200 seeds at ss_hot ([note](docs/notes/results-spacing-200.md)) | 199 of 200 with figures: 0.89 to 8.97 ps rms (mean 3.93, sd 1.45), 143 over 3 ps, 188 over 2 ps, the worst seed 143; every seed reaches 3.5 GHz (band 0 at the window's top 5.28 GHz at the least); hand-over margin 24.53 ps at the least, no overlap; seed 184 gave no figure (no held edge of phase 4 in its window) | - | transistors (mismatch) | `make spacing-200` on commit 05bbdcf (193 seeds before its time-out) and `SPACING_SEEDS` on commit a9f92ed for the rest (the same netlists; the note) |
| Power-up of the 20 mismatch seeds: the ring's start, vreg ([note](docs/notes/results-mismatch-start.md)) | every seed's ring started: ss_hot 39.82 to 43.23 ns from en, vreg 0.523 to 0.610 V (sd 18.64 mV); ff_cold 16.6 to 38.52 ns, vreg 0.573 to 0.662 V (sd 19.01 mV) | - | transistors (mismatch) | `make mismatch-start` on commit decedf8 (171.2 and 344.9 processor-minutes) |
| The ring's range on the 20 mismatch seeds: band 0 at the pump window's top at ss_hot, 125 C; band 15 at its bottom at ff_cold, -40 C; vreg's sd ([note](docs/notes/range-mismatch-seeds.md)) | top 5.271 to 6.322 GHz, 20 of 20 at 3.6 GHz or more (the least seed 3), vreg sd 18.25 mV; bottom 1.784 to 2.007 GHz, 20 of 20 at 2.40 GHz or less (the most seed 18), vreg sd 19.04 mV | - (goals: at least 3.6 GHz, at most 2.40 GHz on every seed; vreg sd at most 20 mV) | transistors (mismatch) | `make mismatch-range` on commit 82e41b5 (MRANGE_JOBS=2; 32.2 and 38.6 processor-minutes) |
| Divider bench: systematic spacing at ck (cases a, b); ratio error (cases a / b / c / d); clkout's rise into 50 fF; case e, the sequencer's fastest count with the counter released in band 0: divisions off the logic's MASH ([note](docs/notes/results-divider.md)) | tt 0.064 and 0.066 ps rms, -0.86 / 2.44 / 1.03 / 0.46 ppm, 17.97 ps, e at 4.550 GHz 0 off; ss_hot 0.079 and 0.090 ps rms, 1.23 / -1.83 / 0.25 / -0.90 ppm, 27.22 ps, e at 3.667 GHz 0 off; ff_cold 0.058 ps rms, 1.60 ppm (case a), 12.25 ps, e at 3.982 GHz 0 off; ff at 125 C e at 4.912 GHz 0 off | - | transistors, logic under d_cosim | `DIVIDER_JOBS=1 DIVIDER_CASES=X signoff sim signoff/pasco.toml divider --corner C`, each case a run of its own (development runs, not kept), today's ring, the bench as in commit 0edd76f; not run: ff_cold cases b, c and d (the MASH case d among them); the other temperature ends but ff, 125 C (case e only); mismatch |
| MASH: period from its odd seed, mean, range | 2^17 for each of 20 fractions tried, the mean exact; -3..+4 | - | logic (Verilator) | `make check` |
| Sequencer: cold start from the release to the loop's closing; a band search that cannot succeed ([note](docs/notes/results-sequencer.md)) | 4146 reference cycles (16.58 us; 4291 when the search ends on code 0); calibration failure after 1831 or 1976 cycles, or 4015 after one LDO restart when no search counts an fb edge (bound 4017) | - | logic (Verilator) | `make check` |
| Logic bench around the model, `logic_bench`, 50 cases ([note](docs/notes/results-logic-bench.md)) | 0 failures | 0 | logic (Verilator) in the model, on development parameters | CI on commit 04a18ba, bench `logic` |
| Output bits unknown after reset, `logic_reset` | 0 bits | 0 | logic (Icarus) | CI on commit 04a18ba, bench `reset` |

## Commands

    make sim     # the main job: the closed loop on transistors at the typical corner, printing its figures
    make test    # what .ci/run calls: build, unit tests, `signoff run signoff/pasco.toml` whole, and signoff/pending
    make spacing-200     # the spacing bench on mismatch seeds 1 to 200 at ss_hot (not in CI)
    make mismatch-start  # power-ups of the 20 mismatch seeds at ss_hot, then ff_cold (not in CI)

`make sim` runs `signoff sim signoff/pasco.toml loop --corner tt`, the same bench that CI's
sign-off runs at every corner: the whole loop (`pasco_pll`, every block as transistors) with the
chip's logic acting under `d_cosim`: software's register writes on the reference's edges 3 to 7
(the preset band and trim, the ratio word, the mode and CMD's restart), then the sequencer's
release of the divider and the PFD on edge 11; fractional mode at
N_F = 12 + 419430/2^19 = 12.79999924 (3.2 GHz; the fraction is not a multiple of 1/8), from the
corner's preset band, trim and control voltage (`benches/loop_presets.txt`), for a 150 ns
settle and 100 measured reference cycles, then the fractional-word step and 120 ns of its
response: one run of 735 ns after an operating point (benches/loop.sh). It takes 77 to 86
minutes of one core in CI (the cost below), and prints
`freq_error_ppm` (the size of the error of the mean VCO frequency over the last 100 reference
cycles against N_F x 250 MHz), the same error with its sign, the signed error over the 25
cycles before them, the start's phase error, the preset's free-running error, the lock flag,
the final control voltage, the model against the step's response and against the run's first 150 ns from the same preset start
(on the bench model's parameter file at the corner from a run of that bench, `benches/model_params/`, whose header names the run) and the
cost of the run.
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
Icarus Verilog, g++, cmake and python3 (the gain table's and the parameter files' generators).

## Cost of a run

CI prints, after the sign-off, each bench run's wall minutes and core-minutes
(`tools/run_cost.sh`). CI on a clean clone of commit 04a18ba (fifteen sign-off jobs on eight
cores, `SIGNOFF_JOBS`; the benches `ring`, `model` and `spacing` run their decks at niceness 10,
so that the three loop runs keep a core each): the loop 79.2 / 77.2 / 85.6 wall minutes at tt /
ss_hot / ff_cold, the longest path; the model 52.3 / 49.9 / 57.0 wall minutes (126.6 / 121.6 /
142.2 core-minutes, its stages side by side); the ring's six points 20.3 to 24.1; the spacing
bench 41.6 (84.4 minutes of processor time); the faults 45 s; 1073.0 core-minutes in all;
CI 5330 s (88.8 minutes), over the project's 60 (signoff/pending, ci_time). Where a loop step's
time goes and what sets the run's length: docs/notes/loop-timestep-cost.md; the earlier CIs'
costs: docs/notes/ci-history.md.

## Layout of the project

- `spice/` one block a file, and `pasco_pll.sp`, the top (wiring only); `pasco_junctions.inc`,
  the junction rule that every block includes
- `rtl/` the logic: `pasco_core.sv` (the top, named ports) and its blocks (`pasco_regs`,
  `pasco_seq`, `pasco_gain_table` (generated by `tools/gen_gain_table.py`), `pasco_lockdet`,
  `pasco_triangle`, `pasco_mash`, `pasco_divctl`, the synchronisers), `pasco_logic.sv` its
  d_cosim wrapper
- `model/` the C++ event-driven loop model around the Verilated `pasco_core` (`model/README.md`)
- `benches/` the benches' scripts and decks (`loop`, `model`, `ring`, `spacing`, `logic`,
  `reset`, which the sign-off runs; `presets`, `vco`, `ldo`, `pump`, `divider`, the blocks' own
  benches; `spacing200` and `mismatch_start`, the mismatch runs that `make spacing-200` and
  `make mismatch-start` start), the
  loop's presets (`loop_presets.txt`), the bench model's parameter files from CI that the loop
  bench runs the model on (`model_params/`, copied by `tools/import_model_params.sh`),
  `benches/logic/` the logic bench's program,
  `benches/lib/` their shared shell code, the loop deck's writer, the model's comparison with
  the transistor loop from the preset start (`preset_agreement.sh`), the phase mux's input
  stage as a load (`pmux_front.sp`) and the mismatch draw with its fixed seeds (`mismatch.sh`),
  `benches/dev/` development decks (no signoff bench uses them)
- `measure/` the C++ measurement code (`pasco_measure`: frequency, time-interval error,
  periods, lock, phase spacing (by one fitted period, or against the ring's own phase and from
  held edges only), the phase mux's hand-over timing, the comparison of two frequency series),
  with its known-answer tests in `tests/measure/`
- `tests/netlist/` the netlist rules' check (junctions on every FinFET, a wire load on every
  net) and its known-answer cases; `tests/mismatch/` the mismatch draw's known-answer test (an
  independent implementation of its formula, its statistics and its faults); `tests/logic/` the logic's Verilator known-answer tests and
  the Icarus reset bench; `tests/model/` the model's, `tests/logic_bench/` the logic bench's own
  tests; `tests/cases/` the inputs the tests use (the model's parameter files with their
  generators, the netlist check's cases); `tests/faults/` the planted faults (patches), which
  the sign-off applies to a copy
- `tools/` generators of committed files, `cores.sh` (the cores a job count may use) and
  `run_cost.sh`, the cost of a sign-off run bench
  by bench (CI prints it)
- `signoff/` the configuration (`pasco.toml`), the locked copy of the limits
  (`pasco.limits.toml`) and `pending`
- `docs/architecture.md` the contract between the blocks and the logic's ports, registers,
  domains and crossings; `docs/notes/` one note for each design failure met, with its cause and fix
