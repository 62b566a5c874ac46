#!/bin/bash
# Bench `loop`: Pasco's whole closed loop on transistors, with the MASH acting.
#
# Every analog block of spice/pasco_pll.sp is the transistor netlist that signoff gives in
# $SIGNOFF_NETLIST; the logic (rtl/pasco_logic.sv, the wrapper of rtl/pasco_core.sv, in its
# preset start: the sequencer bypassed, the loop closed from the release) runs under ngspice's
# d_cosim, clocked by ref and fb, and drives the counter's n and the mux's sel through kit
# buffer cells; band, trim, en, the pump's hold and the bias's fast start are the deck's static
# levels (the preset's band and trim, hold and fast start low). The decks are written by benches/lib/loop_deck.sh, which says
# what sits at the bench's boundary and how the loop starts.
#
# The run: fractional mode at N_F = 12 + 419430/2^19 = 12.79999924 (F's integer eighths 6,
# its fraction 26214/65536, so not a multiple of 1/8), 3.2 GHz, from the corner's preset band,
# trim and control voltage (benches/loop_presets.txt). Three ngspice runs:
#   1. the operating point of the analog part with the filter held at the preset (seconds);
#   2. a short run from it without the reference: rstb releases the divider, the logic and
#      the PFD at TRST (30 ns), and the run finds the first fb edge after that, and the ring's
#      free-running frequency at the preset (preset_error_ppm);
#   3. the main run, identical to run 2 up to the reference's first edge, which is placed
#      1 ns before that fb edge, so that the loop starts with a 1 ns phase error (the reference
#      leads); it goes on for SETTLE (150 ns) and 100 more reference cycles. The logic's fb
#      domain leaves its reset two fb edges after rstb rises (a synchronous release), so the
#      divisions up to the fourth fb edge are by M (12, not 12.8): they take back about 0.8 ns
#      of the 1 ns lead before the loop's own response does (the phase error is printed).
# The settle: the loop's linear model (spice/pasco_lpf.sp's filter and equation, the pump at the
# presets' trims, R and C at the corner's scale; a calculation, not a simulation) puts the mean frequency
# error of the 100 cycles after a 150 ns settle for the 1 ns step alone at 24 to 42 ppm at tt,
# within 6 ppm at ss_hot and 71 to 116 ppm at ff_cold, and the last time that a 100-cycle mean
# is off by more than 200 ppm at 114, 95 and 136 ns; the preset's own error is printed so that
# one that has drifted shows.
#
# Prints (pasco_measure, from the waveforms the runs write):
#   freq_error_ppm   the size of the error of the mean VCO frequency over the last 100
#                    reference cycles against N_F x f_ref, in ppm (rows lock_typical,
#                    lock_corners, whose limit is a maximum: an error either way counts)
#   freq_error_signed_ppm  the same error with its sign (negative: the VCO runs slow)
#   freq_error_prev_ppm  the signed error over the 25 reference cycles before them
#                    (pasco_measure lock --end-at): the end of the settling, to set beside
#                    the measured window
#   phase_error_start_ns the first fb edge's lag behind the first reference edge (main run)
#   preset_error_ppm the ring's free-running frequency at the preset (run 2, from the release
#                    to the first fb edge), against N_F x f_ref
#   vctrl_end_v      the control voltage at the end
#   sim_ns_per_min, steps_per_vco_cycle, iterations_per_step, wall_min   the main run's cost
set -euo pipefail
ROOT=$(pwd)
. "$ROOT/benches/lib/spice.sh"
. "$ROOT/benches/lib/loop_deck.sh"
loop_bench_env
need_file "$ROOT/spice/pasco_pll.sp" "the top-level netlist"
PRESETS=${LOOP_PRESETS:-$ROOT/benches/loop_presets.txt}   # another file only in development runs
need_file "$PRESETS" "the loop's presets"

# The corner's preset: band, trim, control voltage.
read -r BAND TRIM VCTRL0 < <(awk -v c="$SIGNOFF_CORNER" '$1 == c {print $2, $3, $4}' "$PRESETS")
[ -n "${VCTRL0:-}" ] || { echo "loop: no preset for corner $SIGNOFF_CORNER in $PRESETS" >&2; exit 3; }

HEADER=$SIGNOFF_HEADER
NETLISTS=$SIGNOFF_NETLIST
M=12; F=419430
NF=$(awk -v m=$M -v f=$F 'BEGIN{printf "%.12f", m + f/524288}')
HALF=$(awk -v v="$SIGNOFF_VDD" 'BEGIN{print v/2}')
TRST=${LOOP_TRST:-30e-9}       # vreg settles from the static ring's load to the running ring's first
                               # (2.2 mV, about 10 ns of time constant: docs/notes/loop-start-op.md)
TSTEP=${LOOP_TSTEP:-5e-12}     # the largest step (docs/notes/loop-timestep-cost.md)
SETTLE=${LOOP_SETTLE:-150e-9}  # from the first reference edge to the start of the last 100 cycles
cd "$SIGNOFF_DIR"

# 1, 2. The operating point of the analog part, and the short run without the reference: the
# first fb edge after rstb rises (TFB) and the free-running frequency (FPRE); 3 starts with the
# reference's first edge 1 ns before that fb edge (benches/lib/loop_deck.sh, loop_start).
loop_start "$SIGNOFF_DIR"

# 3. The main run.
write_loop_deck "$SIGNOFF_DIR/loop.sp"
t0=$(date +%s)
spice_run "$SIGNOFF_DIR/loop.sp" "$SIGNOFF_DIR/loop.log" "$TSTOP"
wall=$(( $(date +%s) - t0 ))

"$MEAS" lock "$WAVE" --vco 'v(clkout)' --ref 'v(ref)' --level "$HALF" --ref-level "$HALF" \
  --cycles 100 --ratio "$NF" --tstop "$TSTOP" > lock.txt
# the 25 reference periods that end where the last 100 begin: the end of the settling
wfrom=$(sed -n 's/^window_from_s = //p' lock.txt)
[ -n "$wfrom" ] || { echo "loop: no window start in lock.txt" >&2; exit 8; }
"$MEAS" lock "$WAVE" --vco 'v(clkout)' --ref 'v(ref)' --level "$HALF" --ref-level "$HALF" \
  --cycles 25 --ratio "$NF" --tstop "$TSTOP" --end-at "$wfrom" > lock_prev.txt
prev=$(sed -n 's/^freq_error_ppm = //p' lock_prev.txt)
[ -n "$prev" ] || { echo "loop: no frequency error in lock_prev.txt" >&2; exit 8; }
first_ref=$("$MEAS" freq "$WAVE" --col 'v(ref)' --level "$HALF" --tstop "$TSTOP" | sed -n 's/^first_edge_s = //p')
first_fb=$("$MEAS" freq "$WAVE" --col 'v(fb)' --level "$HALF" --from "$TRST" --tstop "$TSTOP" | sed -n 's/^first_edge_s = //p')
[ -n "$first_ref" ] && [ -n "$first_fb" ] || { echo "loop: no first ref or fb edge in $WAVE" >&2; exit 8; }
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
awk -v r="$first_ref" -v f="$first_fb" 'BEGIN{printf "phase_error_start_ns = %.4f\n", (f - r)*1e9}'
awk -v f="$FPRE" -v nf="$NF" 'BEGIN{printf "preset_error_ppm = %.1f\n", (f/(nf*250e6) - 1)*1e6}'
echo "vctrl_end_v = $(log_value "$SIGNOFF_DIR/loop.log" vctrl_end)"
awk -v t="$TSTOP" -v w="$wall" -v p="$points" -v it="$iters" -v f="$vco_hz" 'BEGIN{
  printf "sim_ns_per_min = %.2f\n", t*1e9/(w/60.0);
  printf "steps_per_vco_cycle = %.1f\n", p/(t*f);
  printf "iterations_per_step = %.2f\n", it/p;
  printf "wall_min = %.2f\n", w/60.0 }'
