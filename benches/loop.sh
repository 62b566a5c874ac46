#!/bin/bash
# Bench `loop`: Pasco's whole closed loop on transistors, with the MASH acting.
#
# Every analog block of spice/pasco_pll.sp is the transistor netlist that signoff gives in
# $SIGNOFF_NETLIST; the logic (rtl/pasco_logic.sv: MASH 1-1-1 and divider control) runs
# under ngspice's d_cosim, clocked by fb, and drives the counter's n and the mux's sel
# through kit buffer cells. The deck itself is written by benches/lib/loop_deck.sh, which
# says what sits at the bench's boundary.
#
# The run: fractional mode at N_F = 12 + 419430/2^19 = 12.79999924 (F's integer eighths 6,
# its fraction 26214/65536, so not a multiple of 1/8), 3.2 GHz. It starts from the corner's
# preset band, trim and control voltage (benches/loop_presets.txt). The divider and logic
# leave reset at TRST; a first, short run without the reference finds the time of the first
# fb edge, and the reference's first edge is then placed 1 ns before it, so that the loop
# starts with a 1 ns phase error. The main run then goes on for SETTLE (400 ns) and 100 more
# reference cycles. The loop's slowest closed-loop pole, near the filter's zero, leaves a tail
# of about 250 ns: a hand calculation of the linear loop (spice/pasco_lpf.sp's filter at its
# designed 4 MHz) puts the mean frequency error of the last 100 cycles at 146 ppm after 400 ns
# for the 1 ns step alone, 96 ppm after 500 ns and 209 ppm after 300 ns; a 0.3 % error in the
# preset's frequency adds about 100 ppm at 400 ns, so the preset must be close. 400 ns is a
# compromise with the run's cost (docs/notes/loop-timestep-cost.md).
#
# Prints (pasco_measure, from the waveform the main run writes):
#   freq_error_ppm   mean VCO frequency over the last 100 reference cycles against
#                    N_F x f_ref, in ppm (rows lock_typical, lock_corners)
#   freq_error_prev_ppm  the same over the 50 cycles before them (from refavg): a settled
#                    loop has both small
#   phase_error_start_ns the first reference edge's lead over the first fb edge
#   vctrl_end_v      the control voltage at the end
#   sim_ns_per_min, steps_per_vco_cycle, wall_min   the cost of the run
set -euo pipefail
ROOT=$(pwd)
. "$ROOT/benches/lib/spice.sh"
. "$ROOT/benches/lib/loop_deck.sh"
need_signoff_env
: "${SIGNOFF_DIR:?}" "${SIGNOFF_CORNER:?}" "${SIGNOFF_VDD:?}"
MEAS=$ROOT/build/cmake/measure/pasco_measure
COSIM_LIB=$ROOT/build/cosim/pasco_logic.so
need_file "$MEAS" "the measurement tool (make build)"
need_file "$COSIM_LIB" "the logic's d_cosim library (make build)"
need_file "$ROOT/build/kit/asap7sc7p5t_28_L_osdi.sp" "the kit-cell copy (make build)"
need_file "$ROOT/spice/pasco_pll.sp" "the top-level netlist"
need_file "$ROOT/benches/loop_presets.txt" "the loop's presets"

# The corner's preset: band, trim, control voltage.
read -r BAND TRIM VCTRL0 < <(awk -v c="$SIGNOFF_CORNER" '$1 == c {print $2, $3, $4}' "$ROOT/benches/loop_presets.txt")
[ -n "${VCTRL0:-}" ] || { echo "loop: no preset for corner $SIGNOFF_CORNER in benches/loop_presets.txt" >&2; exit 3; }

HEADER=$SIGNOFF_HEADER
NETLISTS=$SIGNOFF_NETLIST
M=12; F=419430
NF=$(awk -v m=$M -v f=$F 'BEGIN{printf "%.12f", m + f/524288}')
HALF=$(awk -v v="$SIGNOFF_VDD" 'BEGIN{print v/2}')
TRST=${LOOP_TRST:-50e-9}      # after the power-up: bias, LDO and ring are running by about 30 ns at tt
TSTEP=${LOOP_TSTEP:-3e-12}     # the kit's models stop ngspice at larger steps (docs/notes/loop-timestep-cost.md)
SETTLE=${LOOP_SETTLE:-400e-9}    # from the first reference edge to the start of the last 100 cycles
cd "$SIGNOFF_DIR"

# 1. Without the reference: when does fb first rise after reset?
TREF0=1; TSTOP=$(awk -v t="$TRST" 'BEGIN{printf "%.6e", t + 20e-9}'); WAVE=$SIGNOFF_DIR/pre.txt
write_loop_deck "$SIGNOFF_DIR/loop_pre.sp"
spice_run "$SIGNOFF_DIR/loop_pre.sp" "$SIGNOFF_DIR/loop_pre.log" "$TSTOP"
tfb=$("$MEAS" freq "$WAVE" --col 'v(fb)' --level "$HALF" --from "$TRST" --tstop "$TSTOP" | sed -n 's/^first_edge_s = //p')
[ -n "$tfb" ] || { echo "loop: no fb edge after reset in the first run" >&2; exit 8; }

# 2. The main run: the reference's first edge 1 ns before that fb edge.
TREF0=$(awk -v t="$tfb" 'BEGIN{printf "%.6e", t - 1e-9}')
TSTOP=$(awk -v t="$TREF0" -v s="$SETTLE" 'BEGIN{printf "%.6e", t + s + 100*4e-9 + 2e-9}')
WAVE=$SIGNOFF_DIR/loop.txt
write_loop_deck "$SIGNOFF_DIR/loop.sp"
t0=$(date +%s)
spice_run "$SIGNOFF_DIR/loop.sp" "$SIGNOFF_DIR/loop.log" "$TSTOP"
wall=$(( $(date +%s) - t0 ))

"$MEAS" lock "$WAVE" --vco 'v(clkout)' --ref 'v(ref)' --level "$HALF" --ref-level "$HALF" \
  --cycles 100 --ratio "$NF" --tstop "$TSTOP" > lock.txt
"$MEAS" refavg "$WAVE" --vco 'v(clkout)' --ref 'v(ref)' --level "$HALF" --ref-level "$HALF" > refavg.txt
# the mean VCO frequency over the 50 reference periods before the last 100
prev=$(tail -n 150 refavg.txt | head -n 50 | awk -v nf="$NF" 'NF == 2 {s += $2; n++} END {if (n == 50) printf "%.3f", (s/n/(nf*250e6) - 1)*1e6}')
[ -n "$prev" ] || { echo "loop: fewer than 150 reference periods in $WAVE" >&2; exit 8; }
first_ref=$("$MEAS" freq "$WAVE" --col 'v(ref)' --level "$HALF" --tstop "$TSTOP" | sed -n 's/^first_edge_s = //p')
first_fb=$("$MEAS" freq "$WAVE" --col 'v(fb)' --level "$HALF" --from "$TRST" | sed -n 's/^first_edge_s = //p')
points=$(sed -n 's/^Transient timepoints = *//p' "$SIGNOFF_DIR/loop.log" | tail -n 1)
vco_hz=$(sed -n 's/^vco_hz = //p' lock.txt)

echo "freq_error_ppm = $(sed -n 's/^freq_error_ppm = //p' lock.txt)"
echo "freq_error_prev_ppm = $prev"
awk -v r="$first_ref" -v f="$first_fb" 'BEGIN{printf "phase_error_start_ns = %.4f\n", (f - r)*1e9}'
echo "vctrl_end_v = $(log_value "$SIGNOFF_DIR/loop.log" vctrl_end)"
awk -v t="$TSTOP" -v w="$wall" -v p="$points" -v f="$vco_hz" 'BEGIN{
  printf "sim_ns_per_min = %.2f\n", t*1e9/(w/60.0);
  printf "steps_per_vco_cycle = %.1f\n", p/(t*f);
  printf "wall_min = %.2f\n", w/60.0 }'
