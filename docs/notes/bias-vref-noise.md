# bias: the reference filter's 12 Mohm was a noise source on vref, vreg and the ring's footer

**What was seen.** A review of pasco_bias found that its reference filter (Rf = 12 Mohm,
Cf = 0.25 pF to vss, 53 kHz) leaves about 47 nV/rtHz on vref at 500 kHz, which the LDO passes
to vreg and which the ring's fixed footer (its gate on vref) also follows. The bench `ldo`'s new
noise deck (benches/ldo_noise.sp: `.noise` of the bias and the LDO about their operating point,
the ring as its mean resistance, noiseless, and its footer's gate on vref) confirms it on the
netlists of commit 40c518a: vref 46.3 nV/rtHz at 500 kHz and 124.5 uV rms over 10 kHz to 125 MHz at tt, vreg
47.1 nV/rtHz and 134.2 uV rms (`signoff sim signoff/pasco.toml ldo --corner tt`, transistors).
Through a loop of 4 MHz (taken as a first-order high-pass on the ring's phase) that is at most
11.5 ps rms of jitter at tt and 13.1 ps at ss_hot at 3.5 GHz (an estimate: a calculation from
the simulated noise and the ring's gain, below; a review's calculation had put it at 7.1 ps at
tt), twice the specification's 6 ps of random jitter for everything together.

**Cause.** A resistor's noise, 4kTR, passes to the capacitor below the corner (446 nV/rtHz for
12 Mohm at 300 K) and falls as 1/(R C^2) above it; integrated, it is kT/C (129 uV rms for
0.25 pF), whatever R is. The corner was set for the supply rejection (the supply-jitter row is
at 25 MHz) and the capacitor was kept small so that the bias's 40 uA branch could charge it
within the sequencer's fast-start pulse (docs/notes/bias-vref-filter-fast-start.md): the
smallest capacitor is the noisiest filter. The ring turns vref's and vreg's noise into
frequency at 6 to 8 GHz/V, and a loop of a few MHz does not follow it.

**Fix.** The same corner with a hundred times the capacitance: Rf = 120 kohm, Cf = 25 pF
(53 kHz, 3 us at tt). 4kTR falls to 44.6 nV/rtHz below the corner and kT/C to 12.9 uV rms
(calculation). A larger C would buy little: what is left on vref is the bias core's flicker
noise, below.
The fast start had to change with it: P3's 40 uA through the old 2-fin switch took 0.9 us to
bring 10 pF within 0.1 mV (development run, the bench's power-up without the ring), so while
fst is high
- a transmission gate of 80 + 80 fins shorts Rf (a PMOS switch alone passes little while vref
  is low: 10 fins carried about 150 uA with 0.4 V across them, development run);
- a replica of the reference branch at twenty times its current (its mirror's gate switched
  onto vbp, its multiplier's foot switched to vss) drives r, so that r's source impedance falls
  to about 150 ohm and vref comes up with the core. Both branches' multipliers stand on a foot
  switch at the same current a fin (the main one held on, Nswm), so they aim at the same r;
  Ra went from 18k to 17.6k to keep vref where it was;
- on fst's fall the gate opens first and the replica lets go one inverter later (fs2): released
  together, the replica's release kicked vref by 0.48 mV at ss_hot (a development run with a
  replica of 24).

**Figures** (the bench `ldo`, transistors; `signoff sim signoff/pasco.toml ldo --corner C --out
build/signoff/ldo_C`, before on commit 40c518a), new against before:
- tt: vref_noise_nv at 10 kHz / 100 kHz / 500 kHz / 1 MHz / 10 MHz 274.5 / 50.36 / 8.1 / 3.821 /
  0.3541 (510.8 / 209.5 / 46.3 / 23.2 / 2.329); vreg 284.6 / 52.4 / 9.881 / 6.401 / 4.97 (519.7 /
  211.9 / 47.08 / 23.98 / 5.485); integrals vref 39.43 uV (124.5), vreg 61.85 uV (134.2); through
  4 MHz, vref 39.37 (123.6), vreg 42.58 (125.8); start_ns 58.97 (45.38), fst_step_mv 0.0045
  (0.0096), vref_start_err_mv 0.1783 (0.2775), rf_drop_mv -0.0275 (-0.2737).
- ss_hot: vref 232 / 34.94 / 5.653 / 2.7 / 0.2534 (568.6 / 199.5 / 42.45 / 21.26 / 2.133); vreg
  264.3 / 40.71 / 10.68 / 8.551 / 7.544 (598.4 / 207.3 / 44.8 / 23.4 / 7.764); integrals vref
  30.74 (126.1), vreg 58.78 (139.3); through 4 MHz 30.7 (125.4) and 39.48 (131.8); start_ns 82.83
  (64.7), fst_step_mv 0.0518 (0.0199), vref_start_err_mv -0.3878 (0.4167), rf_drop_mv -0.0289
  (-0.592).
- ff_cold: vref 237.7 / 60.04 / 11.13 / 5.307 / 0.4997 (418 / 225.9 / 56.14 / 28.28 /
  2.843); vreg 240.7 / 60.82 / 11.87 / 6.515 / 3.665 (419.9 / 226.3 / 56.35 / 28.56 / 4.625);
  integrals vref 39.57 (124.9), vreg 56.79 (131.5); through 4 MHz 39.45 (123.7) and 40.93
  (124.3); start_ns 38.99 (28.91), fst_step_mv -0.009 (0.0119), vref_start_err_mv 0.0371 (0.13),
  rf_drop_mv -0.0283 (-0.1194); the start-up deck ran through at its 2 ps step.
- Supply rejection at 1 / 10 / 25 / 100 MHz: tt -35.16 / -42.75 / -45.11 / -48.73 dB (-35.94 /
  -48.5 / -51.25 / -52.72), ss_hot -29.34 / -32.16 / -36.01 / -45.2 (-30.19 / -33.62 / -37.85 /
  -47.05), ff_cold -34.01 / -64.05 / -54.22 / -48.91 (-34.01 / -47.63 / -44.57 / -42.43).
- The fast start needs no longer pulse: released at the bench's 128 ns (the sequencer holds fst
  for 144 ns) it leaves vref within 0.4 mV of its operating point at every corner.
- Wall minutes of each bench run: 5.9 (tt), 4.7 (ss_hot), 12.9 (ff_cold); before, 6.4, 6.5 and
  13.4, each beside one to four other runs.

**Jitter, an estimate** (a calculation from the simulated device noise and the ring's gain; not
a random-jitter figure, and the ring's, pump's and divider's own noise are not in it). The ring
moves by Kvreg with vreg (its footer held) and by Kfix with its footer's gate (benches/dev/
ring_vreg_gain.sh: the gain with the footer tied to vreg, less Kvreg). A loop of 4 MHz taken as a
first-order high-pass on the ring's phase leaves Sphi(f) = K^2 Sv(f) / (f^2 + fb^2), so the
integrated jitter from one node is K * lp4m / (fb * 2 pi f0), lp4m being the bench's integral
through a 4 MHz low-pass; vreg carries most of vref's noise, so the two are added as
amplitudes, an upper bound. At f0 = 3.5 GHz:
- tt (Kvreg 6.29, Kfix 1.77 GHz/V; band 6 at 0.325 V, 2.96 GHz): 3.05 + 0.79 = 3.8 ps rms
  (before 9.00 + 2.49 = 11.5 ps);
- ss_hot (7.72 and 1.09 GHz/V; band 1 at 0.40 V, 3.22 GHz): 3.46 + 0.38 = 3.8 ps (before 13.1);
- ff_cold (8.03 and 2.11 GHz/V; band 6 at 0.325 V, 3.55 GHz): 3.73 + 0.95 = 4.7 ps (before 14.3).
The gains come from `bash benches/dev/ring_vreg_gain.sh HEADER BAND VCTRL` (a development
script, transistors) with each corner's header from the runs on commit 40c518a; at 3.5 GHz the
ring's gains would be somewhat higher than at the bands' 2.96 to 3.55 GHz. Added as powers
instead of amplitudes the new figures are 3.2, 3.5 and 3.9 ps.

**What is left.**
- The bias core's flicker noise, carried by r below the filter's corner: of vref's 4 MHz-weighted
  noise at tt, P1 gives 50 %, N1 16 %, P2 14 %, Rf 9 %, P3 4 %, R1 3 % (a development `.noise` run
  of the bench's noise deck, each device's parts summed by name: ngspice's per-device totals for
  the OSDI devices are not the sums of their parts and were not used). P1 and N1 are the
  contract's 4-fin diodes (docs/architecture.md, "Bias currents"). r reaches the core only
  through P3's gate, so a low-pass on P3's gate (with its own fast start) or a longer core would
  take most of it; neither is done. The pump's currents are mirrors of the same vbn and vbp.
- The LDO's own noise (its OTA, flat near 5 nV/rtHz to its bandwidth) is about 8 % of vreg's
  weighted noise at tt: pasco_ldo is unchanged.
- Supply rejection at 10 to 100 MHz fell by 2 to 6 dB (tt: -42.75 / -45.11 / -48.73 dB at 10 / 25
  / 100 MHz against -48.5 / -51.25 / -52.72). vref itself now rejects the supply better (-56 dB
  at 10 MHz against -50 dB, a development AC run at tt); the old figures owed those dB to the
  old vref's feedthrough, which partly cancelled the LDO's own supply path to vreg. The LDO's
  own rejection is now what vreg shows. The supply-jitter estimate at 25 MHz (10 mV pp, 6.52
  GHz/V) becomes about 0.66 ps pp at tt against the 15 ps of its row (calculation).
- A MOS capacitor is no choice for Cf: nmos_lvt at l = 500 nm gives 1.0 fF a fin (model, tt), so
  25 pF would be about 25 000 fins (some 360 um^2 of device), but its gate leakage (4.4 pA a fin
  at tt, 9.0 pA at ss_hot, model) would drop 13 mV at tt and 33 mV at ss_hot across Rf. The drop
  is the leakage a farad times RC, whatever R and C are: the 0.25 pF filter had it too. Cf wants
  a metal capacitor, which the kit does not model (about 12 500 um^2 at an assumed 2 fF/um^2).
- Benches that release fst sooner than the sequencer: the ring sweep (benches/lib/ring_sweep.sh,
  `RING_TFST`, 40 ns by default, used by the ring, vco and model benches) chose 40 ns because
  the old bias without the pump's load had vref up by then. With 25 pF it has not: released at
  40 ns, with no pump on the bias (development runs of bias and LDO, the ring as a resistor),
  vref is 5.6 mV low at tt, 29.8 mV low at ss_hot and 0.35 mV low at ff_cold, and then creeps up
  with the filter's 3 us; at ss_hot a release at 80 ns leaves it 0.57 mV low, at 100 ns 0.03 mV
  high, at 128 ns 0.13 mV high. Those benches need fst held for at least 100 ns, the sequencer's
  128 ns to be safe, or the ring is measured on a vreg that is low and drifting.
- The replica's mismatch: with each threshold drawn at 10 mV, r moves by 18 mV for P3 or its
  replica and by 13 mV for Nd or its replica (development operating points at tt), so in silicon
  vref's step when fst falls is about 31 mV rms, decaying with the filter's 3 us: about 5.9 mV at
  the sequencer's 5 us LDO wait and 1.1 mV at 10 us (calculation). The bench, without mismatch,
  sees none of it.
