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
V1 = Vh + Icp(6) x Rh to which the pump's up current at trim 6 pushed the hold (the divider in
reset, so the PFD's up stays on). Rh, the hold's source resistance, is made of the same
resistors as R1, so Delta = N1 - N0 is the product that sets the bandwidth, measured at the
corner; the trim is the one that brings it to the loop filter's design value (a generated
table, `tools/gen_gain_table.py`). The band search takes the band just slow at Vh, so that the
loop locks inside the measured chord; where it runs out of bands (band 15 still fast) the loop
locks below the chord on the ring's starved end, and the trim adds the gain that the ring's
nominal curve loses there (`docs/notes/seq-reach-gain.md`). Modes: integer (the MASH cleared and held), fractional, spread.

## Results

Every figure below is from a simulation of the transistor netlists (transistors), of the logic,
or of the C++ loop model (model), or, where so marked, from a calculation with an equation (no
simulation). The run that made each figure is named. Every transistor figure here is with
every FinFET's junctions and every net's wire load. Rows of the specification not met or not
built are in `signoff/pending`, which CI prints. No figure here is a random jitter: the jitter
figures below are estimates from simulated device noise or supply rejection and the ring's
gain, by a calculation, and say so. The model's figures come from the bench `model`, which
measures every block at the corner with short decks of its own and runs the model on the
parameter file it writes; the model's noise and spectrum are not built, so it gives no jitter,
spur or peak power reduction figure yet. The logic bench and the model's tests run on
development parameter files typed from block headers (`tests/cases/model/`), whose figures are
not results; the logic bench's corner files are still typed from the headers of the blocks
before the junctions and the ring's re-banding (they test the logic, not the blocks).

CI below means `.ci/run` on a clean clone of commit 53b6b2c (2026-12-22, 8 cores, ../shared
beside it, an empty HOME): 2248 s (37.5 minutes), SIGNOFF OPEN, exit 0: every row of the
specification was met or failed under its pending row (11 of 21 items met), and the fault was
caught. It adds the bench `spacing` (row `phase_spacing`, which fails and is pending: next
rows) to the sign-off; against CI on commit 7aa75f0 (1774 s) every figure that both ran is the
same to the digit, and the netlists differ only in their comments. CI on a clean clone of
7c0e45a, the same benches before one shared copy of the benches' template filler and the
seeds' processor time, took 2182 s with the same figures. The longest path is still the loop at
ff_cold (29.1 minutes); the spacing bench's 20 seeds ran 17.2 wall minutes beside it (Cost of a
run). CI on a clean clone of 941997f (headers' run history moved to the notes, the spacing
bench's band bits as plain numbers) took 2162 s, SIGNOFF OPEN, exit 0, with the same figures.

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| Lock at typical, `lock_typical`: mean VCO frequency over the last 100 reference cycles against N_F x 250 MHz, fractional N_F = 12.79999924, the MASH acting, the logic's preset start (software's writes, the release on reference edge 11, the reference's phase step there), a 150 ns settle | 50.9 ppm (signed -50.9 ppm; the 25 cycles before the window -5048 ppm, the tail of the start; start phase error -1.000 ns at the fourth fb edge after the release, fb leading, with the reference's phase step of 0.838 ns at the release; -0.341 ns at the first; the preset's free-running error +1.3 ppm; vctrl 0.3155 V at the end; the lock flag up at 553.9 ns) | error at most 200 ppm either way | transistors, logic under d_cosim | CI, bench `loop` at tt |
| Lock at every corner, `lock_corners` | tt 50.9 ppm; ss_hot 111.6 ppm (signed -111.6; the 25 cycles before -4903 ppm; preset -36.1 ppm; trim 6; reference step 0.856 ns); ff_cold 20.9 ppm (signed +20.9; before -4910 ppm; preset +145.0 ppm; trim 10; reference step -0.094 ns): met at all three, each from a start 1 ns from lock at the fourth fb edge (-1.0003, -1.0004 and -0.9988 ns); the margin at ss_hot, the least, is 44 %. Against CI on commit 24707f7, whose presets' trims (ss_hot 8, ff_cold 7) ran the loop at 4.60 and 3.12 MHz by its equation where the calibrated product runs near 4 MHz (now 3.76 and 3.92; docs/notes/loop-presets-trim-rscale.md): ss_hot 32.6 ppm and ff_cold 120.5 ppm then. The 100-cycle mean with an earlier window, from development runs of this bench at these trims (the same deck, docs/notes/loop-timestep-cost.md): for a settle of 140 / 130 / 120 ns, tt -95 / -133 / -199 ppm, ss_hot -162 / -203 / -274, ff_cold -31 / -74 / -150 | at most 200 ppm | transistors, logic under d_cosim | CI, bench `loop` at tt, ss_hot and ff_cold |
| The model against the transistor loop from the loop bench's preset start: the frequency averaged over each reference cycle, over the first 150 ns after the released PFD's first reference edge (37 cycles), both from the same band, trim, vctrl and start phase error; the model on the bench model's parameter files of development runs on commit ab2c428 (`benches/model_params/`; equal, but for their headers, to the files that this CI's bench model wrote) | tt: rms difference 1.17 % of the transistor loop's peak error there (-18627 ppm), largest 2.87 % (the model's peak -18435 ppm; the model 93 ppm above on average); ss_hot: rms 1.28 %, largest 2.90 % (peaks -17312 and -17113 ppm); ff_cold: rms 1.59 %, largest 4.38 % (peaks -18123 and -17346 ppm), with the presets' trims 6 and 10 (1.26 / 2.75 % and 1.39 / 3.52 % at trims 8 and 7 in CI on commit 24707f7). Against CI on commit e625266 (tt 7.63 / 14.73 %, ss_hot 13.46 / 29.44 %, ff_cold 30.32 / 60.31 %): the model's ring table is measured at the loop's step and nine points, so that the model's ring at the presets runs +158, -35 and +144 ppm from N_F x f_ref against the loop's own +1.3, -35.0 and +145.6 ppm (docs/notes/vco-model-table-step.md), and the start is 1 ns at every corner | the row `model_agreement` judges a fractional-word step, not built yet (pending) | transistors against model | CI, bench `loop` at every corner (preset_agreement_*), on its own run's waveform |
| Bandwidth, `bandwidth`: the model's closed-loop -3 dB bandwidth after the sequencer's band search, gain measurement and trim, M = 9 (at N_F = 9.95) to 14 | tt 4.02 / 3.94 / 3.81 / 4.15 / 4.13 / 3.52 MHz at M = 9 / 10 / 11 / 12 / 13 / 14 (bands 15, 15, 12, 9, 7, 6; trims 10, 10, 10, 10, 11, 12); ss_hot 4.24 / 4.05 / 3.78 / 3.32 / 3.73 / 4.41 (bands 8, 8, 6, 4, 2, 0; trims 6, 6, 7, 7, 8, 8); ff_cold 4.96 / 4.67 / 4.44 / 4.32 / 4.11 / 4.33 (bands 15, 15, 15, 14, 12, 10; trims 12, 12, 11, 12, 12, 13): met at every M and corner, 3.32 to 4.96 MHz, but ff_cold M = 9 is 0.04 MHz (0.8 %) under the 5 MHz limit. The aim of 3.6 to 4.4 MHz is missed at five of the eighteen points (tt M = 14, ss_hot M = 12, ff_cold M = 9, 10 and 11): the gain measurement's count of about 20 edges resolves one trim step at best (docs/notes/seq-gain-trim-chord.md), the ring's gain bends across the chord, and at ff_cold M = 9 to 11 the loop locks on band 15 near the window's low end, where the reach correction adds the gain that the ring's nominal curve loses there (docs/notes/seq-reach-gain.md). Against CI on commit e625266 the model's ring table is now measured at the loop's 5 ps step and at nine control voltages (docs/notes/vco-model-table-step.md): its gain near the window's low end is higher with the points at 0.20 and 0.30 V, and ff_cold M = 9 went from 3.15 to 4.96 MHz, tt M = 9 from 3.42 to 4.02, tt M = 14 from 3.66 to 3.52, ss_hot M = 12 from 3.53 to 3.32 | 3 to 5 MHz | model, on the corner's measured parameters | CI, bench `model` at tt, ss_hot and ff_cold |
| Peaking, `peaking`, the same runs | at most 0.56 dB at tt (M = 14), 0.43 dB at ss_hot (M = 12), 0.71 dB at ff_cold (M = 13) | at most 1.5 dB | model | as above |
| Spread depth, `spread_depth`: the triangle's drop of the mean frequency, at 2.5 GHz (N_F = 10, its bottom at 2.4875 GHz) and 3.5 GHz | 0.498 and 0.496 % at tt, 0.498 and 0.496 % at ss_hot, 0.499 and 0.496 % at ff_cold (the registers programme 0.499 %) | 0.45 to 0.55 % | model | as above |
| Cold start, `cold_start`: reset release to the lock flag through the LDO's wait, band search, gain measurement and trim, at 2.4875 and 3.5 GHz; beside it the settling time, the last time the 100-cycle mean is more than 200 ppm off | tt 17.10 and 17.10 us (settled to 200 ppm at 18.23 and 17.17 us); ss_hot 17.53 and 17.92 (19.28 and 19.68); ff_cold 18.26 and 17.10 (19.09 and 17.86): the sequencer's 4146 reference cycles (16.58 us) to the loop's closing, 4291 when the search ends on code 0, then the pull-in and the lock detector's 128 clean samples. The margin under 20 us is 1.7 us at ff_cold at 2.4875 GHz | at most 20 us | model | as above |
| Lowest frequency, `range_low` (band 15 at the low end of the pump's own window at that corner and temperature; the sweep from the bias's, LDO's and ring's operating point, docs/notes/vco-sweep-op-start.md) | 2.2795 GHz (ff_cold, -40 C; 8.1 % under 2.48); 1.73 to 2.28 GHz over the six points (tt 2.1307 / 1.9236 at -40 / 125 C, ss_hot 1.9481 / 1.7316, ff_cold 2.2795 / 2.0825), at the loop deck's 5 ps step: 0.04 to 0.07 % under the finer step's at the points compared (docs/notes/ring-bench-step.md) | at most 2.48 GHz | transistors | CI, bench `ring` at the three corners, each at -40 and 125 C, over the pump's window there |
| Highest frequency, `range_high` (band 0 at the high end of the window) | 3.7832 GHz (ss_hot, 125 C; 8.1 % over 3.5); 3.78 to 6.29 GHz (tt 5.2769 / 4.5636, ss_hot 4.4639 / 3.7832, ff_cold 6.2852 / 5.4981), 0.2 to 0.5 % under the finer step's | at least 3.5 GHz | transistors | as above |
| Band overlap, `band_overlap` (worst adjacent pair) | 13.58 % (ff_cold, 125 C); at least 13.5 % at every point (tt 21.12 / 14.33, ss_hot 21.61 / 14.56, ff_cold 20.06 / 13.58) | at least 5 % | transistors | as above |
| The ring's start from a power-up (vdd from 0, no initial condition on any node; bias, LDO and ring with the pump on the bias, band 8 at 0.325 V): en through vdd/2 to p0's first full swing from which it keeps swinging | 41.8 ns at tt, 60.2 at ss_hot, 27.4 at ff_cold (each corner at its own temperature); the ring started at all three (the ring bench, which now starts from the operating point, measured it at its six points from its own power-up before: 13.6 to 39.2 ns, CI on commit ede54b1) | (the ring starts by itself) | transistors | CI, bench `model`, its ldo stage (ring_start_ns in the stage's figures) |
| Presets of the loop bench: band, trim and vctrl where the ring runs at 3.2 GHz in the loop's own deck (the logic's preset start without the release) | tt band 7, trim 9, 0.3162 V; ss_hot band 2, trim 6, 0.3178 V; ff_cold band 11, trim 10, 0.3133 V (`benches/loop_presets.txt`): each trim the one that holds Icp x R1 x Kvco / N, the product that the sequencer's gain measurement holds, nearest its design value, which the loop's equation puts at 3.88, 3.76 and 3.92 MHz (a calculation; before commit 8f9cb24 the trims held Icp x Kvco / N without R1's corner scale, 9, 8 and 7, and the bench's loop ran at 4.60 MHz at ss_hot and 3.12 MHz at ff_cold: docs/notes/loop-presets-trim-rscale.md); and the reference's phase step at the release that places the start 1 ns from lock, 0.838, 0.856 and -0.094 ns (set by development runs of the bench, which the file names); the bench `vco` put 3.2 GHz at 0.3128, 0.3157 and 0.3078 V on the same bands | (design input) | transistors | `PRESETS_VCTRL="0.27 0.31 0.35" signoff sim signoff/pasco.toml presets --corner C` for C = tt, ss_hot, ff_cold; `signoff sim signoff/pasco.toml vco --corner C` |
| Oscillator gain at tt, bands 0, 6 and 15 | 2.722, 2.334 and 1.860 GHz/V | - | transistors | `signoff sim signoff/pasco.toml vco --corner tt` |
| Pump current at trim 9, vctrl 0.325 V, up / down (tt); its window; up/down mismatch at 0.325 V | 5.40 / 5.43 uA (ss_hot 5.90 / 5.94, ff_cold 5.79 / 5.82); window 0.101 to 0.586 V (ss_hot 0.133 to 0.506, ff_cold 0.081 to 0.643); -0.52 % (ss_hot -0.68, ff_cold -0.52) | - | transistors | `signoff sim signoff/pasco.toml pump --corner C` for C = tt, ss_hot, ff_cold |
| PFD with the pump: shortest up / dn pulse at zero error; the detector's gain near zero error against Icp | 85.5 / 85.9 ps at tt, 129.3 / 129.9 at ss_hot, 58.4 / 58.7 at ff_cold; no dead zone; from the charge a cycle against phase error at trim 6 (13 errors, -200 to 200 ps, a 1 ps step; the model reads the table): 4.14, 4.59 and 4.43 uA per 2 pi near zero against Icp(6) of about 4.18 uA at tt | - | transistors | as above; the gain and the table from CI, bench `model`, its pump stage |
| Pump's vctrl hold (band search and gain measurement): level, pump idle and with up on at trim 15; the hold's source resistance from the two; vctrl's drift over 240 ns of a search (ref and fb running, fb 2.9 % slow) with the PFD in reset, and as the earlier wiring had it (PFD running) | 0.3350 / 0.4427 V, 13.78 kohm at tt (ss_hot 0.3094 / 0.4592 V, 17.91 kohm; ff_cold 0.3572 / 0.4462 V, 10.62 kohm); drift 0.003 mV at tt, -0.001 at ss_hot, 0.003 at ff_cold with the PFD in reset, against 35.8, 47.8 and 31.2 mV with it running (docs/notes/pfd-reset-band-search.md). The model's hold: its level with up on at trim 15 0.4428, 0.4582 and 0.4463 V beside the bench's; over its own band search vctrl moves by 0.97, 4.6 and 0.06 mV, the hold still settling from the cold start (pump idle), not the pump | - | transistors; model | `signoff sim signoff/pasco.toml pump --corner C`; CI, bench `model` (cold_*_held_search_drift_mv, cold_*_hold_up_level_v) |
| LDO output, start-up from en (the bias's fast start included), rejection at 1 / 10 / 25 / 100 MHz, bias included; the rejection from 10 kHz to 1 GHz that the model reads | tt 0.551 V, 58.2 ns, -35.2 / -42.8 / -45.2 / -48.8 dB; ss_hot 0.545 V, 81.8 ns, -29.4 / -32.2 / -36.1 / -45.3 dB; ff_cold 0.550 V, 38.4 ns, -34.0 / -64.1 / -54.2 / -48.9 dB (the start times 0.5 ns shorter than CI on commit e625266 read them: the deck's en threshold since, docs/notes/ldo-start-en-threshold.md); at tt -10.5 dB at 10 kHz, -17.1 at 100 kHz, -35.2 at 1 MHz, -42.8 at 10 MHz, -48.8 at 100 MHz, -52.6 at 1 GHz (16 points) | - | transistors | `signoff sim signoff/pasco.toml ldo --corner tt,ss_hot,ff_cold -j 3` on commit 96288c9; the table from CI, bench `model`, its ldo stage |
| Bias noise at vref and vreg, .noise at the bias point (the bias's and the LDO's device noise): density at 500 kHz, integral over 10 kHz to 125 MHz | vref 8.1 nV/rtHz, 39.4 uV rms at tt (30.7 at ss_hot, 39.6 at ff_cold); vreg 9.9 nV/rtHz, 61.9 uV rms at tt (58.8, 56.8); with the earlier 12 Mohm / 0.25 pF filter vref read 46.3 nV/rtHz and 124.5 uV | - | transistors (.noise: an estimate from the kit's device noise models) | as above |
| Jitter from the bias's and LDO's noise, an estimate: the ring's gain to vreg and to its footer's gate times the noise through a 4 MHz first-order high-pass on the ring's phase, at the frequency where the gains were taken (an earlier cut of the ring, band unit 38 fins: tt band 6 at 2.96 GHz, ss_hot band 1 at 3.22 GHz, ff_cold band 6 at 3.55 GHz; none at 3.5 GHz) | 4.5 ps rms at tt, 4.2 at ss_hot, 4.6 at ff_cold (3.8 / 3.8 / 4.7 as the header once gave them, divided by 3.5 GHz in place of each band's own frequency: docs/notes/bias-jitter-ring-gains.md); with the current ring's gain to vreg at its 3.5 GHz band (the model bench's kvreg stage) the vreg term alone is 3.78 / 3.74 / 3.34 ps, and the footer's gain on the current ring is not measured; the core's flicker noise (its 4-fin diode P1, 50 %) dominates what is left | the row `random_jitter` (6 ps rms) is pending: its noise stage is not built | calculation from transistor figures (no simulation of jitter) | the ldo runs above and `benches/dev/ring_vreg_gain.sh` (spice/pasco_bias.sp) |
| Supply-induced jitter for 10 mV pp at 25 MHz, an estimate from the rejection at 25 MHz and the ring's gain to vreg | 0.79 ps pp at tt, 2.38 at ss_hot, 0.25 at ff_cold: vreg's ripple (10 mV times the rejection at 25 MHz, -45.2 / -36.1 / -54.2 dB) times the ring's gain to vreg at its 3.5 GHz band (7.82, 8.33 and 7.17 GHz/V, the model bench's kvreg stage in CI, at the 3.5 GHz bands of its table at the loop's step: bands 5, 0 and 9), over 2 pi x 25 MHz x 3.5 GHz | at most 15 ps pp (row `supply_jitter`, whose bench is not built: pending) | calculation from transistor figures (no simulation of jitter) | the ldo runs above and CI's bench `model` |
| Phase mux: each phase's place at ck against k/8 of Tvco, the ring at its 3.5 GHz band, sel held at 0 to 7 in turn, no mismatch: rms of the eight errors; mean delay from phase k's edge to ck | 0.168 ps rms at tt, 0.121 at ss_hot, 0.120 at ff_cold; delay 62.9, 83.0 and 47.3 ps (the enable flops on r_(i+2) and the Gray increment from the pointer; 0.165, 0.185 and 0.119 ps, 63.0, 83.2 and 47.1 ps in CI on 2345bf8 with the earlier flops on r_(i+1): docs/notes/pmux-handover-timing.md) | the row `phase_spacing` (3 ps rms with mismatch) is judged by the bench `spacing` (next rows) | transistors | CI, bench `model` (its divider stage) at tt, ss_hot and ff_cold |
| Phase spacing with mismatch, `phase_spacing` (bench `spacing` at ss_hot: the eight phases at ck at 3.5 GHz, 20 fixed seeds, every FinFET's threshold drawn with 10 mV, each seed tuned as the sequencer tunes it: its band search at the hold level, vctrl inside the pump's window; each phase's place against the ring's own phase, from the edges that the mux makes while it holds the phase) | 6 of the 20 (seeds 2, 3, 7, 12, 18, 19) cannot reach 3.5 GHz, band 0 at the window's top running at 2.86 to 3.39 GHz: the bench fails. Spacing 1.86 to 7.14 ps rms over the 20 (mean 3.62, sd 1.45; the worst, seed 18, at its best 3.01 GHz), 5.02 ps the worst of the 14 at 3.5 GHz (seed 14): not met. (The same seeds in `make spacing-200`, on the bench's first cut: 1.87 to 7.14 and 5.01 ps.) No mismatch (vt_sigma 0, development run): 0.093 ps. Seed 1 with its thresholds drawn on one group of devices at a time: the ring's main inverters 2.30 ps, its phase buffers 2.10, its latch inverters 1.20, its band capacitors 0.12 (docs/notes/spacing-bench-measure.md); the six seeds short of 3.5 GHz are the six lowest in vreg (`make mismatch-start`, below) | at most 3 ps rms, every seed at 3.5 GHz | transistors (mismatch) | CI, bench `spacing` at ss_hot |
| The phase mux's hand-over under mismatch (the same runs: every pointer step of every seed, eight single steps and a burst of seven in one division): the least time from an enable flop's stage-1 node settling to the edge that samples it, and the longest time two enables were on together | margin 35.00 ps at the least (seed 1, a clearing flop; setting flops 66.85 ps), no overlap on any seed and step, six burst steps on every seed; the first ck edge after a step comes 2.21 to 3.96 ps early on the seeds' means (5.25 ps at the most), a hand-over effect outside the static spacing. Without mismatch: 39.90 ps (development run) | at least 20 ps, no overlap (the design's own bars) | transistors (mismatch) | as above |
| The spacing bench on 200 seeds (`make spacing-200`, seeds 1 to 200 at ss_hot) | on commit 2990ed1, 191 of the 200 gave figures: spacing 0.67 to 10.09 ps rms (mean 3.69, sd 1.66; 114 of the 191 over 3 ps, 169 over 2 ps); 53 of the 191 short of 3.5 GHz (band 0 at the window's top 2.17 to 3.50 GHz; 65 below 3.6 GHz), and one more (seed 46) at 3.5021 then 3.4996 GHz on two segments, taken as short; the worst of the 137 that reached 3.5 GHz 8.16 ps; hand-over margin 30.43 ps at the least, no overlap on any seed; the first ck edge after a step 1.19 to 3.97 ps early on the seeds' means (5.64 at the most). The other 9 failed on that cut: 2 found no operating point and 7 rings ran too slowly for the tuning's first measure (vreg 0.26 to 0.45 V). With the bench's fallbacks since (the operating point retried with ngspice's stepping and without the guess; the first measure over 3 to 10 ns; a ring that does not swing or does not clock the divider recorded as short with no spacing), those 9 seeds ran again (development run): 8 measured, 7 of them short (band 0 at the window's top 1.09 to 2.71 GHz, spacing 3.4 to 37.3 ps at those frequencies), seed 21 at 3.5 GHz with 3.81 ps, and seed 165 (vreg 0.264 V) with its ring at 0.708 GHz that does not clock the divider: over the 200, 62 short of 3.5 GHz | - | transistors (mismatch) | `make spacing-200` on commit 2990ed1 (72.6 wall minutes beside the mismatch-start runs, 514.7 core-minutes as the seeds' wall minutes); the 9 seeds again with `SPACING_SEEDS` on the bench's next cut, development run |
| Power-up of the 20 mismatch seeds (`make mismatch-start`: bias, LDO, the pump's hold and the loop filter, the ring at the sequencer's start band 0 with vctrl on the hold, its phases loaded as in the mux; vdd ramped from 0, no initial condition on any node; every FinFET's threshold drawn, benches/lib/mismatch.sh): the ring's start from en to its first full swing on p0 (the ldo bench's definition), and vreg and vref over 235 to 250 ns | every seed's ring started at both corners. ss_hot: 48.4 to 82.4 ns; vreg 0.416 to 0.579 V (mean 0.538, sd 41.7 mV), vref sd 28.3 mV. ff_cold: 19.0 to 51.6 ns; vreg 0.364 to 0.624 V (mean 0.537, sd 69.6 mV), vref sd 62.1 mV. The six seeds lowest in vreg at ss_hot (3, 7, 12, 18, 2 and 19: 0.416 to 0.525 V) are the six whose band 0 cannot reach 3.5 GHz there (the spacing bench): the bias's and the LDO's spread under mismatch sets them apart, not the ring's start | - | transistors | `make mismatch-start` on commit 2990ed1 (`signoff sim signoff/pasco.toml mismatch_start --corner C`, C = ss_hot then ff_cold; eight seeds at a time beside the spacing-200 run: 11.0 and 44.5 wall minutes, 73.5 and 310.1 core-minutes as the seeds' wall minutes, which that wait inflates) |
| Divider bench (the whole divider behind the ring with the logic under d_cosim, its MASH case) | tt, the ring at 3.51 GHz (Tvco 284.92 ps): systematic spacing at ck 0.061 and 0.067 ps rms (cases a and b; largest step error 0.102 and 0.129 ps); ratio errors 2.29 / 2.11 / -0.90 / -0.77 ppm in cases a / b / c (integer) / d (the MASH acting); ss_hot (Tvco 286.01 ps): 0.073 and 0.071 ps rms (0.147 and 0.118 ps); 1.24 / -0.49 / -0.98 / -2.09 ppm; ff_cold (Tvco 285.43 ps): 0.060 and 0.060 ps rms (0.092 and 0.125 ps); -0.05 / 0.62 / -0.47 / -1.67 ppm; at every corner every division of case d the reference MASH's (mash_mismatches_d 0); shortest ck high / low 158.96 / 125.10 ps at tt, 174.21 / 110.72 at ss_hot, 150.46 / 134.11 at ff_cold (no glitch); clkout's rise 17.96, 27.23 and 12.24 ps into 50 fF. The phase mux with its enable flops on r_(i+2) and the Gray increment from the pointer (338 devices): no two enables on together at ss_hot, where the earlier flops on r_(i+1) left two on for 255 ps on four of seven steps (docs/notes/pmux-handover-timing.md) | - | transistors, logic under d_cosim | `signoff sim signoff/pasco.toml divider --corner C` for C = tt, ss_hot, ff_cold, one corner at a time (8.6, 7.8 and 11.9 wall minutes at tt, ss_hot and ff_cold, four cases side by side; development runs of a copy of the project with this phase mux, not kept) |
| MASH: period from its odd seed, mean, range | 2^17 for each of 20 fractions tried, the mean exact; -3..+4 | - | logic (Verilator) | `make check` |
| Sequencer: cold start from the release to the loop's closing; a band search that cannot succeed; the end bands' reach; the gain measurement | 4146 reference cycles (16.58 us; 4291 when the search ends on code 0); a search that cannot succeed ends in calibration failure after 1831 or 1976 cycles (bound 1978), the loop held open; code 15 counted up to 24 edges of 128 fast (18.75 %), or code 0 as slow, is taken and the loop closed on it; Delta = N1 - N0 over 512 cycles at the forced trim 6, the trim from the generated table (K = 28.4 counts), a Delta under 8 counts ends in calibration failure | - | logic (Verilator) | `make check` |
| Logic bench around the model, `logic_bench`: 44 cases (cold starts at N_F 9.95 to 14 at three corners' parameters, every mode, loss of lock and relock, refused register writes, searches that cannot succeed) | 0 failures | 0 | logic (Verilator) in the model, on development parameters | CI, bench `logic` |
| Output bits unknown after reset, `logic_reset` | 0 bits | 0 | logic (Icarus) | CI, bench `reset` |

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
settle and 100 measured reference cycles: one main run of 597 ns after an operating point
(benches/loop.sh). It takes 27 to 29 minutes of one core in CI on 53b6b2c, and about twice that at the machine's usual speed (see the cost below), and prints
`freq_error_ppm` (the size of the error of the mean VCO frequency over the last 100 reference
cycles against N_F x 250 MHz), the same error with its sign, the signed error over the 25
cycles before them, the start's phase error, the preset's free-running error, the lock flag,
the final control voltage, the model against the run's first 150 ns from the same preset start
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

CI prints this table after the sign-off (`tools/run_cost.sh`): each bench run's wall minutes,
from its deck header's writing to its log's last line, and its core-minutes, the same for a
bench that runs one ngspice thread at a time and, for the bench `model`, which runs its stages
side by side, the sum of its stages' own minutes (its figure `core_minutes`). CI ran twelve
jobs at once on eight cores (`SIGNOFF_JOBS`); the benches `ring` and `model` run their decks at
niceness 10 (`SPICE_NICE`, benches/lib/spice.sh), so that the three loop runs, the longest path,
keep a core each while the other runs outnumber the cores. Their wall minutes, and so their
core-minutes here, hold that wait: they are not their CPU time. The bench `spacing` runs its 20
seeds eight at a time at niceness 10 and prints both: `core_minutes`, its seeds' wall minutes
summed (what the table counts), and `cpu_minutes`, their processor time. From CI on commit
53b6b2c:

| Bench | Corner | Wall minutes | Core-minutes |
|---|---|---|---|
| `loop` | tt / ss_hot / ff_cold | 28.1 / 27.4 / 29.1 | the same (63.9 steps a VCO cycle, the 5 ps step the bound; the deck's 760 FinFETs); the preset agreement on its waveform and the model's run seconds |
| `model` | tt / ss_hot / ff_cold | 19.6 / 18.9 / 21.1 | 42.0 / 40.7 / 49.3 (its stages side by side, beside the spacing bench's seeds) |
| `ring` | tt, ss_hot, ff_cold at -40 / 125 C | 7.7 / 7.2, 7.3 / 7.0, 8.3 / 7.4 | the same: 44.9 for the six |
| `spacing` | ss_hot | 17.2 (20 seeds, eight at a time) | 126.0 as the seeds' wall minutes; 41.8 minutes of processor time (`cpu_minutes`) |
| `logic`, `reset` | - | 0.1, 0.0 | 0.1, 0.0 |
| The fault (a rebuild of the logic bench's program and the logic bench on a patched copy) | - | 0.4 (25 s) | 0.4 |
| Sum of the sign-off's runs | | | 387.6: 48.5 minutes of eight cores if packed without a gap (the spacing bench's and the model's counted as wall minutes) |
| CI (`.ci/run`, 8 cores) | | 37.5 (2248 s): the sign-off's benches 36.1 (2166 s; the longest path the loop at ff_cold, 29.1), the fault 0.4 | |

CI on commit 7aa75f0, before the spacing bench, on a faster hour of the machine: 1774 s (the
loop 26.1 / 26.3 / 28.4, the model 12.2 / 11.5 / 13.9 wall and 26.1 / 25.1 / 30.4 core-minutes,
the ring 4.8 to 5.5 a point, 193.7 core-minutes in all). Beside the spacing bench's eight seeds the ring
took 1.4 to 1.5 times as long and the model 1.5 to 1.6 times, the loop, the longest path, 1.02
to 1.08 times (two CIs an hour apart, whose machine speed moves too).

The same CI at the machine's usual speed, an estimate: CI on commit 9c4947a, the loop deck with
795 FinFETs and the same iterations, took 3601 s (60.0 minutes: the loop 55.0 / 54.5 / 58.2
minutes, the model 23.0 / 22.1 / 26.6 wall and 49.8 / 48.0 / 57.1 core-minutes, the ring 9.6 to
11.2 a point, the fault 0.5 (31 s; 1.3 minutes in CI on commit 24707f7: signoff runs its commands
with OMP_NUM_THREADS=1, which the Makefile's nproc read as one job before commit 9c4947a,
docs/notes/ci-nproc-omp.md), 384.7 core-minutes in all); with 4.4 % fewer evaluations a loop
step, the loop at ff_cold would take about 55.6 minutes at that speed and CI about 57.4; with
the spacing bench beside it, which slowed the loop by 2 to 8 % in CI on 53b6b2c, about 59 to 62.
That is a scaling of measured figures, not a run: the machine's speed moves more than that from
hour to hour.

CI on commit 24707f7 (3819 s; the presets' earlier trims, the fault's build with nproc's one job) took the
loop 55.9 / 54.5 / 61.1 minutes, the model 25.7 / 24.1 / 28.7, the ring 10.6 to 11.6 a point,
408.3 core-minutes in all. CI on commit 13d53e9, the same but for the ring bench's step (2 ps, 1.5 ps at ff_cold), took
3664 s: the loop 57.1 / 55.9 / 59.0 minutes, the model 27.7 / 26.1 / 31.0, the ring 17.1 to
20.6 a point, 465.9 core-minutes in all. CI on commit f4f5050 (the loop deck with BUFx2 cells at the logic's outputs, 40 devices more,
the same iterations) took 3614 s: the loop 53.9 / 52.0 / 57.5 minutes, the model 27.1 / 26.0 /
30.1, the ring 17.0 to 20.9, 458.4 core-minutes in all. The smaller deck did not show as a
shorter run: the two CIs differ by 5 % in the loop's wall minutes at the same iterations, the
spread of this machine's speed from run to run. Against CI on commit e625266 (5612 s, 662.3
core-minutes): the model's ring stage measures at the loop's 5 ps step (22.9 minutes at ff_cold
for nine points, against 38.9 for five at 1.5 ps), and with less beside them every run went
faster: the loop from 81 to 90 minutes to 52 to 61 over the CIs above, the ring from
23 to 27 a point to 17 to 21 at the finer step and 9.6 to 11.6 at the loop's.

| What | Figure | Run |
|---|---|---|
| Where a loop step's time goes | 68.7 % in the kit's BSIM-CMG library (its eval function 61.2 %), 18.2 % in libm's pow, log and exp that it calls, about 10 % in ngspice, KLU and the logic's co-simulation | `perf record` of the bench's deck at tt cut to 8 ns, docs/notes/loop-timestep-cost.md |
| One BSIM-CMG evaluation, per device and Newton iteration | about 9.7 us alone on the machine, 11.7 to 12.6 us with two to seventeen other runs on it; the loop has 760 FinFETs (phase mux 338, counter 115, ring 103, PFD 66, the kit's cells at the edge 52, pump 27, bias 27, retiming flop 13, LDO 11, output buffer 8) | development runs, docs/notes/loop-timestep-cost.md |
| The loop deck's cost against its step and tolerances | 6 ps: 11.7 % fewer iterations at tt, 7.5 % at ff_cold, the ring 637 ppm slower; 8 ps: 24.5 % fewer at tt, and ff_cold stopped at 73 ns ("Timestep too small"); reltol, vntol and abstol move the iterations by 3 % at most; the same 30 ns 23 % faster alone on the machine than beside two other loop runs | development runs, docs/notes/loop-timestep-cost.md |
| The C++ model against the transistor loop | the model runs its scenarios at 308 to 366 simulated us a wall second (model_us_per_s, the slowest of its runs at each corner); the transistor loop at about 0.17 ns a wall second | CI, bench `model`, against the loop runs above |

CI aims at 60 minutes (the specification at 30) and took 29.6 here; 60.0 on commit 9c4947a and
35.6 on the next, ffcac38 (the same simulations to the iteration: the loop 31.2 / 30.7 / 34.1
minutes, the model 13.5 / 12.9 / 15.4, the ring 5.5 to 6.2 a point, 220.7 core-minutes; the same
work ran 1.7 times faster that hour), 34.0 on 2345bf8, 32.5 at the landing of 35674ed; 60.2,
61.1 and 63.7 on commits f4f5050, 13d53e9 and 24707f7, 55.0 at the landing of a1b900a
(signoff/pending, ci_time). On this machine at its usual speed the loop bench took 54 to 61
minutes of one core a corner with the deck's earlier 795 devices (x about 4.1 iterations x
120 000 steps), and it is the longest path. Three loop runs alone on the machine took as long as in CI (57.7, 56.4 and 61.3
minutes at tt, ss_hot and ff_cold, development runs: docs/notes/loop-timestep-cost.md), so the
other benches beside them do not set CI's time. The run's length is set by the rows' scenario
(the 1 ns start, then a settle of 150 ns, which cannot shrink: a window 10 ns earlier reads
-95 ppm at tt and -162 at ss_hot, 20 ns earlier -133 and -203; then 100 reference cycles), and
the step by the models (docs/notes/loop-timestep-cost.md). The lever left is the divider's
device count: the phase mux and the counter were 488 of the deck's 795 devices. Of the three
changes to the mux's pointer logic that the note names, the Gray increment straight from the
pointer's state is built (docs/notes/pmux-handover-timing.md: 35 devices fewer, 453 of 760); the
other two (the target's flops clocked by tc, the enables as latches) are not, because the
target would then hold its state on dynamic nodes for a whole division, and latches that open
when their phase falls would leave the old enable's clear and the new one's set a few ps apart
at ss_hot (an estimate from the mux's measured delays, not simulated).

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
