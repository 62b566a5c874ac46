#!/bin/bash
# Bench `loop`: Pasco's whole closed loop on transistors, with the MASH acting.
#
# Every analog block of spice/pasco_pll.sp is the transistor netlist that signoff gives in
# $SIGNOFF_NETLIST; the logic (rtl/pasco_logic.sv, the wrapper of rtl/pasco_core.sv) runs under
# ngspice's d_cosim, clocked by ref and fb, and drives every pin of the IP that the chip's logic
# drives (n, sel, band, trim, en, the pump's hold, the divider's rstb, the PFD's pfd_rstb and
# the bias's fast start) through kit inverter cells; its lock detector reads the PFD's own
# lock-detector outputs (up_ld, dn_ld) through kit buffers. It runs the chip's logic, with the registers
# holding the preset: the deck writes them on reference edges as software would (OVR's band and
# trim, the ratio word, CTRL's preset and trim override, then CMD's restart), and the sequencer
# closes the loop and releases the divider and the PFD on a reference edge; one strap,
# op_start, holds the analog part's operating-point levels (en high, fst and hold low) from
# reset. The decks are written by benches/lib/loop_deck.sh, which says what sits at the bench's
# boundary and how the loop starts.
#
# The run: fractional mode at N_F = 12 + 419430/2^19 = 12.79999924 (F's integer eighths 6,
# its fraction 26214/65536, so not a multiple of 1/8), 3.2 GHz, from the corner's preset band,
# trim and control voltage (benches/loop_presets.txt). Two ngspice runs:
#   1. the operating point of the analog part with the filter held at the preset (seconds);
#   2. the main run from it: the reference from 1 ns, the logic's reset released at 0.5 ns,
#      software's five writes on the reference's edges 3 to 7, and the loop's release by the
#      logic on edge 11 (41 ns, the earliest after the ratio word's tick on edge 10); then
#      SETTLE (150 ns) from the next reference edge (45 ns, the first that the released PFD
#      sees) and 100 more reference cycles, the lock's window (to 597 ns); then the
#      fractional-word step: software writes F = 419430 - 16384 (F_LO on edge 151, WORD_HI on
#      edge 152), which the logic's crossing takes at its tick on edge 154 (613 ns), N_F from
#      12.79999924 to 12.76874924 (-2441.4 ppm, -7.8125 MHz at 250 MHz), and STEP_SPAN (120
#      ns) of its response: 735 ns in all. The ring runs free at the preset band from edge 4
#      (13 ns) with the pump off, so the preset's free-running frequency is measured before the
#      release, over edges 7 to 11 (25 to 41 ns). Earlier cuts of this deck and their figures:
#      docs/notes/loop-header-history.md.
# The start's phase error. No first run is needed to place it: the divider is released by the
# reference's edge 11, and its first fb edge follows n = 12 VCO periods later less its
# latency; the logic's fb domain leaves its reset two fb edges after the release (a synchronous
# release), so the divisions up to the fourth fb edge are by M (12, not 12.8), each 0.8 VCO
# period (0.25 ns) short, and fb gains about 0.7 ns on the reference by the fourth fb edge, where
# the loop's own divisions begin (docs/notes/loop-logic-interface.md). Where the first fb edge
# falls depends on the corner (the divider's latency and the ring's phase at the release; without
# a correction the fourth fb edge led by about a third of the 1 ns at ss_hot and ff_cold, and the
# logic's output cells move it by whole VCO periods: docs/notes/loop-start-phase-corners.md). So
# the reference takes a phase step at the release: every edge after
# edge 11 comes the corner's ref_step_ns later (benches/loop_presets.txt, which says how each was
# set; benches/lib/loop_deck.sh's LOOP_REF_STEP writes the reference as a PWL of the same
# edges), which puts the fourth fb edge 1 ns ahead of the reference's fourth edge after the
# release at every corner: the rows' 1 ns phase error, fb leading. Nothing before the release
# changes, so the first fb edge falls where it did; the bench stops if the run's phase error at
# the fourth fb edge (phase_error_fb4_ns) is more than 0.15 ns from 1 ns.
# The step. Why after the lock's window: the logic holds the start word from the preset's
# start through the lock wait (rtl/pasco_seq.sv, "The start word": a word written then reaches
# the divider once the sequencer is in RUN), and its lock detector counts 128 clean samples
# from the release, so the flag rises at about 553 ns at every corner (this bench's
# lock_flag_ns); a step that the rows' 100 cycles followed would need the run to about 1.15 us
# (docs/notes/loop-step-after-lock.md), so the lock's window stays the 100 cycles
# after the 150 ns settle, where it was, and the step follows it: the first tick whose writes
# fall after the window's end (edge 150), with the lock flag high from before the first write
# to the end (the bench stops otherwise). Its size: single reference cycles of the model and
# the transistor loop differ by about a hundred ppm without any step (a few tenths of a ps of an
# edge in 4 ns), a few % of a 1/32 step; 1/16 would take the PFD's phase error toward the end of
# the model's pump table (200 ps) (the figures: docs/notes/loop-step-after-lock.md). STEP_SPAN is three of the loop's time constants (1 / (2 pi 4 MHz), 40 ns). The agreement
# (row model_agreement: benches/lib/preset_agreement.sh, step_agreement) is the largest
# difference of the reference-cycle-averaged frequencies over STEP_SPAN from the tick's edge,
# as a share of the step's 7.8125 MHz.
# The settle: the loop's linear model (spice/pasco_lpf.sp's filter and equation, the pump at the
# presets' trims, R and C at the corner's scale; a calculation, not a simulation) put the mean frequency error of the 100
# cycles after a 150 ns settle for a 1 ns step at 24 to 42 ppm at tt, within 6 ppm at ss_hot
# and 71 to 116 ppm at ff_cold, and the last time that a 100-cycle mean is off by more than 200
# ppm at 114, 95 and 136 ns; the response is linear in the step, so 1.15 ns gives 1.15 times
# those errors (28 to 48 ppm at tt) and moves those times later by the loop's settling time
# constant times ln(1.15), a few ns: within the 150 ns. The preset's own error is printed so
# that one that has drifted shows; its tail (R1 C1, about 0.6 us) is not settled by 150 ns.
#
# Prints (pasco_measure, from the waveforms the runs write):
#   freq_error_ppm   the size of the error of the mean VCO frequency over the last 100
#                    reference cycles before the step (after the 150 ns settle, to 597 ns)
#                    against N_F x f_ref, in ppm (rows lock_typical,
#                    lock_corners, whose limit is a maximum: an error either way counts)
#   freq_error_signed_ppm  the same error with its sign (negative: the VCO runs slow)
#   freq_error_prev_ppm  the signed error over the 25 reference cycles before them
#                    (pasco_measure lock --end-at): the end of the settling, to set beside
#                    the measured window
#   phase_error_start_ns the first fb edge after the release less the first reference edge
#                    after it (negative: fb leads)
#   phase_error_fb4_ns   the same for the fourth fb edge and the fourth reference edge after
#                    the release, where the divisions by N_F begin: -1 ns +- 0.15 ns, or the
#                    bench stops
#   ref_step_ns      the reference's phase step at the release that placed it (the presets)
#   preset_error_ppm the ring's free-running frequency at the preset (clkout over the
#                    reference's edges 7 to 11, before the release), against N_F x f_ref
#   release_ns       where rstb crosses vdd/2 rising (the logic's div_rstb through its kit
#                    inverter): the reference's edge 11 at 41 ns and the path's delay
#   pfd_release_ns   the same for pfd_rstb (the logic's pfd_rstb, the PFD's own reset), which
#                    rises on the same edge
#   en_min_v, vchold_max_v, fst_max_v  the IP's en at its lowest and hold and fst at their
#                    highest over the run (the operating point's levels: vdd, 0 and 0)
#   lock_flag        1: the logic's lock flag rose before the step's first write (its detector
#                    counts 128 clean samples from the release, so at about 553 ns) and stayed
#                    high to the end, or the bench stops; lock_flag_ns, when it rose
#   vctrl_end_v      the control voltage at the end
#   agreement_pct    the model against this run on the fractional-word step: the largest
#                    difference of the reference-cycle-averaged frequencies over STEP_SPAN
#                    (120 ns) from the tick's reference edge at the PFD, as a share of the step (row
#                    model_agreement); beside it step_agreement_max_pct (the same),
#                    _rms_pct, _step_ppm, _tr_peak_ppm, _model_peak_ppm (each one's largest
#                    error against the stepped N_F x f_ref there), _mean_diff_ppm, _cycles,
#                    _max_at_ns, _fb_edge (the first fb edge after the tick's reference edge,
#                    counted from the release: the first division to sample the new word, on
#                    which the model takes it too) and _tick_fb_ps (the fb edge nearest the
#                    tick's edge; within 3 ps the bench stops), on the same parameter file as
#                    below (benches/lib/preset_agreement.sh, step_agreement)
#   preset_agreement_rms_pct, _max_pct, _tr_peak_ppm, _model_peak_ppm, _mean_diff_ppm,
#                    _cycles, _phase_error_start_ns, _ref_delay_ps   the model against this
#                    run's first 150 ns after the first reference edge that the released PFD
#                    sees (benches/lib/preset_agreement.sh): the model from the same preset and
#                    start phase error, taken at the PFD's inputs (fb1 less that edge at the
#                    PFD's ref input, after the kit's BUFx4: _ref_delay_ps later than its
#                    source's edge, from which phase_error_start_ns above is taken), on the bench model's parameter file at this corner from
#                    a run of that bench (benches/model_params/<corner>.txt, whose header names
#                    the run and its commit; LOOP_MODEL_PARAMS in development
#                    runs); the reference-cycle-averaged frequencies' rms and largest difference
#                    as a share of the transistor loop's peak error there
#   sim_ns_per_min, steps_per_vco_cycle, iterations_per_step, wall_min   the main run's cost
set -euo pipefail
ROOT=$(pwd)
. "$ROOT/benches/lib/spice.sh"
. "$ROOT/benches/lib/loop_deck.sh"
. "$ROOT/benches/lib/preset_agreement.sh"
loop_bench_env
need_file "$ROOT/spice/pasco_pll.sp" "the top-level netlist"
PRESETS=${LOOP_PRESETS:-$ROOT/benches/loop_presets.txt}   # another file only in development runs
need_file "$PRESETS" "the loop's presets"
# the model's measured parameters at this corner (copied from CI's run of the bench model)
AGREE_PARAMS=${LOOP_MODEL_PARAMS:-$ROOT/benches/model_params/$SIGNOFF_CORNER.txt}
need_file "$AGREE_PARAMS" "the model's parameters at $SIGNOFF_CORNER"

# The corner's preset: band, trim, control voltage, and the reference's phase step at the
# release (ns: benches/loop_presets.txt says how it was set).
read -r BAND TRIM VCTRL0 REFSTEP_NS < <(awk -v c="$SIGNOFF_CORNER" '$1 == c {print $2, $3, $4, $5}' "$PRESETS")
[ -n "${REFSTEP_NS:-}" ] || { echo "loop: no preset (band, trim, vctrl, reference step) for corner $SIGNOFF_CORNER in $PRESETS" >&2; exit 3; }
# a number here; its range is benches/lib/loop_deck.sh's (logic_ref_source), which stops the bench
awk -v d="$REFSTEP_NS" 'BEGIN { exit !(d ~ /^-?[0-9]*\.?[0-9]+$/) }' \
  || { echo "loop: the reference step '$REFSTEP_NS' ns for $SIGNOFF_CORNER in $PRESETS is not a number" >&2; exit 3; }
LOOP_REF_STEP=$(awk -v d="$REFSTEP_NS" 'BEGIN{printf "%.4e", d*1e-9}')
# the start's phase error at the fourth fb edge that the rows name (fb leading), and how far
# the run's may lie from it before the run is not the rows' scenario
PE_WANT_NS=-1.0; PE_TOL_NS=0.15

HEADER=$SIGNOFF_HEADER
NETLISTS=$SIGNOFF_NETLIST
M=12; F=419430
NF0=$(awk -v m=$M -v f=$F 'BEGIN{printf "%.12f", m + f/524288}')
# The fractional-word step (row model_agreement): F less 16384 (N_F down by 1/32, -2441.4 ppm:
# the down-spread's direction), written by software after the lock window so that the crossing
# takes it at the tick on reference edge 154 (613 ns), then STEP_SPAN of the step's response
# to the run's end (the header, The step).
LOOP_STEP_TICK=${LOOP_STEP_TICK:-154}
LOOP_STEP_F=$((F - 16384))
STEP_SPAN=${LOOP_STEP_SPAN:-120e-9}
NF=$NF0   # the ratio of the lock's window (before the step)
HALF=$(awk -v v="$SIGNOFF_VDD" 'BEGIN{print v/2}')
TSTEP=${LOOP_TSTEP:-$LOOP_DECK_TSTEP}   # the largest step (benches/lib/spice.sh)
SETTLE=${LOOP_SETTLE:-150e-9}  # from the first reference edge after the release to the start of the lock's 100 cycles
cd "$SIGNOFF_DIR"

# 1. The operating point of the analog part and its initial conditions; the schedule (TREL,
# TPFD0, TSTOP: benches/lib/loop_deck.sh, loop_start).
loop_start "$SIGNOFF_DIR"

# 2. The main run.
write_loop_deck "$SIGNOFF_DIR/loop.sp"
t0=$(date +%s)
spice_run "$SIGNOFF_DIR/loop.sp" "$SIGNOFF_DIR/loop.log" "$TSTOP"
wall=$(( $(date +%s) - t0 ))

"$MEAS" lock "$WAVE" --vco 'v(clkout)' --ref 'v(ref)' --level "$HALF" --ref-level "$HALF" \
  --cycles 100 --ratio "$NF" --tstop "$TSTOP" --end-at "$TLOCKEND" > lock.txt
# the 25 reference periods that end where the last 100 begin: the end of the settling
wfrom=$(sed -n 's/^window_from_s = //p' lock.txt)
[ -n "$wfrom" ] || { echo "loop: no window start in lock.txt" >&2; exit 8; }
"$MEAS" lock "$WAVE" --vco 'v(clkout)' --ref 'v(ref)' --level "$HALF" --ref-level "$HALF" \
  --cycles 25 --ratio "$NF" --tstop "$TSTOP" --end-at "$wfrom" > lock_prev.txt
prev=$(sed -n 's/^freq_error_ppm = //p' lock_prev.txt)
[ -n "$prev" ] || { echo "loop: no frequency error in lock_prev.txt" >&2; exit 8; }
# the start: the release as rstb shows it, and fb's first and fourth edges after it against
# the reference's first and fourth edges after it
rel=$("$MEAS" first "$WAVE" --col 'v(rstb)' --level "$HALF" --from 0 --tstop "$TSTOP" | sed -n 's/^first_edge_s = //p')
[ -n "$rel" ] || { echo "loop: rstb never rose (the logic did not release the loop)" >&2; exit 8; }
awk -v r="$rel" -v t="$TREL" 'BEGIN { exit !(r > t && r < t + 0.5e-9) }' \
  || { echo "loop: rstb rose at $rel s, not within 0.5 ns after the reference's edge $LOOP_REL_EDGE ($TREL s)" >&2; exit 8; }
# the PFD's own reset (pfd_rstb, the logic's pfd_rstb through its kit inverter): released on the
# same reference edge
prel=$("$MEAS" first "$WAVE" --col 'v(pfd_rstb)' --level "$HALF" --from 0 --tstop "$TSTOP" | sed -n 's/^first_edge_s = //p')
[ -n "$prel" ] || { echo "loop: pfd_rstb never rose (the logic did not release the PFD)" >&2; exit 8; }
awk -v r="$prel" -v t="$TREL" 'BEGIN { exit !(r > t && r < t + 0.5e-9) }' \
  || { echo "loop: pfd_rstb rose at $prel s, not within 0.5 ns after the reference's edge $LOOP_REL_EDGE ($TREL s)" >&2; exit 8; }
fbk=$rel
for k in 1 2 3 4; do
  fbk=$("$MEAS" first "$WAVE" --col 'v(fb)' --level "$HALF" --from "$(awk -v t="$fbk" 'BEGIN{printf "%.6e", t + 1e-12}')" --tstop "$TSTOP" \
        | sed -n 's/^first_edge_s = //p')
  [ -n "$fbk" ] || { echo "loop: no fb edge $k after the release in $WAVE" >&2; exit 8; }
  [ "$k" = 1 ] && fb1=$fbk
done
fb4=$fbk
# the start's phase error: the rows' scenario is a start 1 ns from lock (fb leading at the fourth
# fb edge after the release, where the loop's own divisions begin); a run that starts elsewhere
# measures another scenario and stops the bench
pe4=$(awk -v f="$fb4" -v r="$(loop_ref_edge $((LOOP_REL_EDGE + 4)))" 'BEGIN{printf "%.4f", (f - r)*1e9}')
awk -v p="$pe4" -v w="$PE_WANT_NS" -v t="$PE_TOL_NS" 'BEGIN { d = p - w; if (d < 0) d = -d; exit !(d <= t) }' \
  || { echo "loop: the start's phase error at the fourth fb edge is $pe4 ns, not $PE_WANT_NS +- $PE_TOL_NS ns: the reference step $REFSTEP_NS ns in $PRESETS is to be set again (benches/loop_presets.txt)" >&2; exit 8; }
fpre=$("$MEAS" freq "$WAVE" --col 'v(clkout)' --level "$HALF" --from "$(loop_ref_edge 7)" --to "$TREL" --tstop "$TSTOP" \
       | sed -n 's/^freq_hz = //p')
[ -n "$fpre" ] || { echo "loop: no clkout frequency before the release" >&2; exit 8; }
if lk=$("$MEAS" first "$WAVE" --col 'v(lockflag)' --level "$HALF" --from "$TREL" --tstop "$TSTOP" 2> /dev/null); then
  lock_ns=$(echo "$lk" | sed -n 's/^first_edge_s = //p')
else
  lock_ns=""
fi
# the model against this run from the same preset start: its first SETTLE after TPFD0 (to the
# step's tick), and the step's response over STEP_SETTLE from the tick
# (benches/lib/preset_agreement.sh, run from the project's root)
( cd "$ROOT" && preset_agreement "$AGREE_PARAMS" "$WAVE" "$SIGNOFF_DIR/agree" "$TREL" "$TPFD0" "$fb1" "$TSTOP" ) \
  > "$SIGNOFF_DIR/agree.txt"
# the step is taken only in the sequencer's RUN (the lock flag high from before its first write
# to the run's end): otherwise the crossing holds the start word and the tick is not the step's
[ -n "$lock_ns" ] && awk -v l="$lock_ns" -v w="$(loop_ref_edge $((LOOP_STEP_TICK - 3)))" 'BEGIN { exit !(l < w - 4e-9) }' \
  || { echo "loop: the lock flag did not rise before the step's first write (reference edge $((LOOP_STEP_TICK - 3))): the logic holds the start word until lock, so the step's tick would not be edge $LOOP_STEP_TICK" >&2; exit 8; }
lk_low=$("$MEAS" first "$WAVE" --col 'v(lockflag)' --level "$HALF" --edge fall --from "$lock_ns" --tstop "$TSTOP" 2> /dev/null \
         | sed -n 's/^first_edge_s = //p') || true
[ -z "$lk_low" ] || { echo "loop: the lock flag fell at $lk_low s (a loss of lock: the sequencer left RUN)" >&2; exit 8; }
( cd "$ROOT" && step_agreement "$AGREE_PARAMS" "$WAVE" "$SIGNOFF_DIR/agree_step" "$TREL" "$TPFD0" "$fb1" "$TSTOP" \
    "$TSTEPREF" "$M" "$F" "$LOOP_STEP_F" "$STEP_SPAN" ) > "$SIGNOFF_DIR/agree_step.txt"
agree=$(sed -n 's/^step_agreement_max_pct = //p' "$SIGNOFF_DIR/agree_step.txt")
[ -n "$agree" ] || { echo "loop: no step_agreement_max_pct in agree_step.txt" >&2; exit 8; }
points=$(sed -n 's/^Transient timepoints = *//p' "$SIGNOFF_DIR/loop.log" | tail -n 1)
iters=$(sed -n 's/^Transient iterations = *//p' "$SIGNOFF_DIR/loop.log" | tail -n 1)
[ -n "$points" ] && [ -n "$iters" ] || { echo "loop: no time-point count in loop.log" >&2; exit 8; }
vco_hz=$(sed -n 's/^vco_hz = //p' lock.txt)

err_abs=$(sed -n 's/^freq_error_abs_ppm = //p' lock.txt)
err=$(sed -n 's/^freq_error_ppm = //p' lock.txt)
[ -n "$err_abs" ] && [ -n "$err" ] || { echo "loop: no frequency error in lock.txt" >&2; exit 8; }
echo "freq_error_ppm = $err_abs"
echo "freq_error_signed_ppm = $err"
echo "freq_error_prev_ppm = $prev"
awk -v f="$fb1" -v r="$TPFD0" 'BEGIN{printf "phase_error_start_ns = %.4f\n", (f - r)*1e9}'
echo "phase_error_fb4_ns = $pe4"
echo "ref_step_ns = $REFSTEP_NS"
awk -v f="$fpre" -v nf="$NF0" 'BEGIN{printf "preset_error_ppm = %.1f\n", (f/(nf*250e6) - 1)*1e6}'
awk -v r="$rel" 'BEGIN{printf "release_ns = %.4f\n", r*1e9}'
awk -v r="$prel" 'BEGIN{printf "pfd_release_ns = %.4f\n", r*1e9}'
echo "en_min_v = $(log_value "$SIGNOFF_DIR/loop.log" en_min)"
echo "vchold_max_v = $(log_value "$SIGNOFF_DIR/loop.log" vchold_max)"
echo "fst_max_v = $(log_value "$SIGNOFF_DIR/loop.log" fst_max)"
if [ -n "$lock_ns" ]; then
  echo "lock_flag = 1"
  awk -v t="$lock_ns" 'BEGIN{printf "lock_flag_ns = %.2f\n", t*1e9}'
else
  echo "lock_flag = 0"
fi
echo "vctrl_end_v = $(log_value "$SIGNOFF_DIR/loop.log" vctrl_end)"
grep -E '^preset_agreement_[a-z_]+ = ' "$SIGNOFF_DIR/agree.txt"
echo "agreement_pct = $agree"
grep -E '^step_agreement_[a-z_]+ = ' "$SIGNOFF_DIR/agree_step.txt"
awk -v t="$TSTOP" -v w="$wall" -v p="$points" -v it="$iters" -v f="$vco_hz" 'BEGIN{
  printf "sim_ns_per_min = %.2f\n", t*1e9/(w/60.0);
  printf "steps_per_vco_cycle = %.1f\n", p/(t*f);
  printf "iterations_per_step = %.2f\n", it/p;
  printf "wall_min = %.2f\n", w/60.0 }'
