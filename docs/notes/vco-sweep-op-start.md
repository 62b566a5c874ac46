# VCO sweep: the start from the operating point

**Seen.** The ring sweep (benches/ring_sweep.sp through benches/lib/ring_sweep.sh: the benches
ring and vco and the model bench's ring stage) was a power-up from 0 V on every node (uic), and
its first segment was 110 ns longer for the start of bias, LDO and ring and for the bias's fast
start (fst held 100 ns): 110 of the ring bench's 197 simulated ns (32 segments) and of the
model stage's 331 (80 segments). In CI on ede54b1 a ring point took 22.6 to 26.3 minutes of one
core (bench_minutes) and the model's ring stage 29.1 minutes at tt, beside every other run.

**Change.** The sweep starts from the operating point, as the closed loop does
(benches/lib/loop_deck.sh; docs/notes/loop-start-op.md): a run of the same circuit's operating
point (en high, fst low, the first segment's band code and vctrl), written by wrnodev, then the
transient from an operating point computed with every node held there (.ic, no uic), the
ring's pair q0/q4 set apart (q0 at vreg, q4 at 0). The supply is at {vdd} from t = 0 and fst is
held low. Loads, boundary, steps (2 ps, 1.5 ps at ff_cold) and segments are as they were.

1. The operating point at ff_cold, -40 C failed by every route of ngspice (Newton's iterates to
   NaN, gmin and source stepping failed, then "Timestep too small" in the transient op). A guess
   (.nodeset) of vreg and vref at 0.55 V and of the ring's nodes at 0.29 V made it converge at
   once (dynamic gmin stepping); with the guess the point converged at all six ring points
   (band 0 at the window's low end) and the model's three (band 0 at 0.15 V), and where the run
   without it converged too (the other eight), it gave the same vreg to the last printed digit
   and every ring node at the ring's mid-point (development runs of the operating point's deck
   alone, through the corner headers of CI's ring and model runs).
2. The first segment's extra length, 60 ns (was 110). Development runs of band 0 at the
   window's low end with 80 ns of extra, `RING_TFIRST=80e-9 bash benches/dev/ring_points.sh
   RUNDIR OUT 0 VLO` (transistors): from the operating point vreg first dips (the running ring
   draws more than the ring held at its mid-point) and comes back with the LDO's lag, and band
   0's frequency rises as f_inf - A exp(-t/tau) (a fit over 20 to 80 ns): tau = 13.0 ns at
   ss_hot, 125 C, 9.1 ns at tt, -40 C, 6.0 ns at ff_cold, -40 C. Within 100 ppm of f_inf from
   47 ns at ss_hot, 125 C (the slowest), 38 ns at tt, -40 C and 26 ns at ff_cold, -40 C; 60 ns is
   the slowest with one of its time constants as margin, and leaves 36 ppm at ss_hot, 125 C,
   15 ppm at tt, -40 C and under 1 ppm at ff_cold, -40 C (by the fit), against the 0.03 % to
   which every segment settles after its band step.

**The tables against the power-up deck's.** They moved, the same way everywhere and by what the
bias's start had left in the old deck. The old deck's sweep ran 110 to 331 ns after a power-up
whose fast start had held the bias's filter bypassed until 100 ns: vref was still near the
filter's input level, above its DC level (the leakage across the filter's resistor: rf_drop_mv
in the ldo bench), an error that the 25 pF filter lets go with its 3 us time constant (the ldo
bench's vref_start_err_mv: 0.178 mV at tt, 25 C, 0.037 mV at ff_cold, -40 C). The operating point
is that DC level. The difference of
the two levels, from the operating point's deck with fst high and with fst low (development
runs): vref +38 uV at tt, -40 C, +47 at ff_cold, -40 C, +32 at ss_hot, -40 C, +124 at ss_hot,
125 C, +190 at tt, 25 C, +1299 at tt, 125 C and +2364 at ff_cold, 125 C, and vreg with it
within 5 uV. vreg over each measured window, old deck against new: 20 to 29 uV higher at tt, -40 C, 29
to 31 at ff_cold, -40 C, 174 to 194 at tt, 25 C (the model's table), 2268 to 2368 at ff_cold,
125 C; at ss_hot, 125 C 239 uV in the first segment down to 29 at the end (the old power-up had
not settled there: band 0's frequency was still falling at 110 ns). Every frequency of the new
tables is lower, by (new / old - 1, from ring_freq.txt at full precision, CI's run of ede54b1
as the old):
- tt, -40 C: -37 to -116 ppm (`signoff sim signoff/pasco.toml ring --corner tt --at
  temp=-40`); printed figures (5 digits) by up to 129 ppm, f_low_ghz 2.1321 -> 2.132,
  f_high_ghz 5.2961 -> 5.2957, the overlaps by 0.01 points at most;
- ff_cold, -40 C: -41 to -124 ppm (`signoff sim signoff/pasco.toml ring --corner ff_cold
  --at temp=-40`); printed by up to 118 ppm, f_low_ghz 2.2812 -> 2.2811, f_high_ghz 6.3202 ->
  6.3195, the overlaps unchanged in their 4 digits;
- ss_hot, 125 C: -37 to -491 ppm (development run of the whole sweep, `bash
  benches/dev/ring_points.sh RUNDIR OUT "0 1 ... 15" "0.138 0.496"`);
- ff_cold, 125 C: -3319 to -5942 ppm (the same, "0.141 0.553");
- the model's table at tt, 25 C: -385 to -624 ppm (the same, the model's five control voltages).
Segment by segment the frequency's change has the sign and the size of vreg's: 0.9 to 5.6 ppm
a microvolt (the model's kvreg stage gives 2.2 ppm a microvolt at tt for vreg alone, 7.76 GHz/V
at 3.48 GHz in CI's run, and vref also moves the footer). So the new tables are the ring at the
bias's settled level, where the loop deck starts too; the old ones were the ring 110 to 331 ns
into a power-up. No row's verdict turns on it: the figures nearest their limits, f_low_ghz at
ff_cold, -40 C and f_high_ghz at ss_hot, 125 C, moved by -44 and -110 ppm.

**The ring's start.** The sweep no longer proves that the ring starts from a power-up (its
start_ns is gone from benches/ring.sh). The ldo bench's start deck (benches/ldo_start.sp), a
power-up of bias (loaded by the pump), LDO and the real ring with no initial condition, now
times it with the ring bench's old definition and tests (ring_start_ns, benches/ldo.sh), in the
bench ldo and in the model bench's ldo stage, at each corner's own temperature with band 8 at
0.325 V: ring_start_ns = 27.387 at ff_cold (`signoff sim signoff/pasco.toml ldo --corner
ff_cold`), 41.786 at tt through the model's path (benches/ldo.sh with LDO_FOR_MODEL=1 alone,
with the model bench's cell list; its other 55 figures were CI's to the digit). en's rise is
read from the waveform (pasco_measure), as the ring bench read it: the deck's own t_en, a
measure inside .control, takes {vdd/2} as half of the node vdd's vector and falls within the
supply ramp's first picoseconds, about 0.5 ns before en's rise through vdd/2 (a small test deck
showed it: 1.56 ps against 501 ps), so the ldo bench's start_ns, which counts from t_en, reads
about 0.5 ns long. The ring
bench proved the start at six points (band 0 at the window's low end, no pump on the bias);
this is three (tt, ss_hot, ff_cold at their own temperatures), with the slower start that the
pump's load gives.

**Cost.** Simulated time 197 -> 147 ns for the ring bench, 331 -> 281 ns for the model's ring
stage; the operating point's run takes about a second. The ring bench's sweep at tt, -40 C, old
and new side by side on one machine (development runs of benches/dev/ring_points.sh, every band
at 0.083 and 0.605 V; each gave its bench's frequencies to every digit): 579 s of one core as
the power-up, 461 s from the operating point. The bench itself: 7.6 minutes at tt, -40 C and 9.4
at ff_cold, -40 C (bench_minutes, the two side by side with other runs on the machine), against
23.9 and 26.3 in CI (beside the loop and model runs). The model's ring stage at tt: 15.2
minutes in a development run beside other runs (29.1 in CI).
