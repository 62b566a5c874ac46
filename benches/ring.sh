#!/bin/bash
# Bench `ring`: the ring behind the LDO, as transistors, over every band and the pump's control
# window at the run's corner and temperature.
# Run through signoff (rows range_low, range_high, band_overlap, at temp = -40 and 125):
#   signoff sim signoff/pasco.toml ring --corner tt   [--at temp=-40]
# Three decks in one run:
#   1. the pump's control window (benches/lib/pump_window.sh): the pump bench's static deck
#      (benches/pump_static.sp: pasco_bias and pasco_cp, DC sweeps of the output for trims 0, 6
#      and 15), at this corner and temperature; the window is the span, around 0.325 V, over
#      which every one of those trims holds its up and down currents within 10 % of their
#      values at 0.325 V and within 5 % of each other (the pump bench's test), shared by the
#      three trims;
#   2. benches/ring_sweep.sp, one transient (pasco_bias, pasco_ldo and pasco_vco fed from
#      {vdd}, every phase loaded by what it drives in pasco_pmux (benches/lib/pmux_front.sp),
#      p0 also by pasco_outbuf into 50 fF, as in the loop), from the circuit's operating point
#      (en high, the bias's fast start off) with the ring's pair q0/q4 set apart, after an
#      operating-point run of the same circuit (benches/lib/ring_sweep.sh).
#      The sweep holds vctrl at the window's lower end and steps the band code 0..15, then holds
#      it at the upper end and steps the code back 15..0: 32 segments, the first 60 ns
#      longer for vreg and the ring to settle from the operating point.
#   3. the product's power-up at this point (benches/lib/ring_sweep.sh, ring_start_run): the same
#      circuit (benches/ring_sweep.sp filled as a power-up) at the sequencer's start band, band 0
#      (the band register's reset value, rtl/pasco_seq.sv), with vctrl at the hold level, the
#      window's middle (hold_level_v: the level that the pump's hold divider is designed to
#      hold, and vc_hold is high from reset), vdd
#      ramped from 0 V in 1 ns, en following through 1 kohm, fst high for 128 ns after en as
#      the sequencer holds it, and no initial condition on any node (uic). It runs beside the
#      sweep (deck 2), one more ngspice run, so that the bench's wall time stays the sweep's.
#      The ring must start (the ldo bench's definition, below) within 60 ns of en's rise and
#      keep swinging to the run's end at 80 ns; the bench fails otherwise. Its figures at the six
#      points (start_hold_ns, `signoff sim signoff/pasco.toml ring --corner C --at temp=T`) are
#      in spice/pasco_vco.sp's header (the earlier ring's: docs/notes/ring-header-history.md).
# The ldo bench's start deck (benches/ldo_start.sp: band 8 at 0.325 V, with the pump on the bias,
# whose load slows vreg's start) times the ring's start too (ring_start_ns, benches/ldo.sh), and
# `make mismatch-start` on the mismatch seeds with the pump's hold and the loop filter from 0 V.
# Cost: the sweep runs 147 simulated ns at the 5 ps step on a deck of 193 FinFETs (the deck's N
# lines with every subcircuit instance expanded: pasco_bias 17, pasco_ldo 11, pasco_vco 107,
# pasco_outbuf 8, the phases' load benches/lib/pmux_front.sp 46 and the kit's BUFx2 on fst 4;
# 485 with the whole pasco_pmux, 338, in place of the front); its minutes a point are CI's, in the
# README's Cost of a run (the earlier decks' and steps' costs: docs/notes/ring-bench-step.md).
# The power-up (deck 3) runs 80 simulated ns at the same step beside it, about 40 % of the
# sweep's work (its costs: the README's Cost of a run; docs/notes/range-ring-start-hold.md).
# Figures (GHz, V and %), one `name = number` line each:
#   window_lo_v, window_hi_v   the pump's control window (deck 1) over which the ring is swept;
#                 window_t<T>_lo_v, window_t<T>_hi_v   each trim's own (T = 0, 6, 15)
#   f_low_ghz     band 15 at vctrl = window_lo_v: the lowest frequency (the specification's
#                 limit is at most 2.48 GHz)
#   f_high_ghz    band 0 at vctrl = window_hi_v: the highest frequency (at least 3.5 GHz)
#   overlap_pct   15 lines, one for each pair of adjacent bands b (faster) and b+1 (slower),
#                 b = 0..14 in order: the span that both bands reach, as a share of the
#                 frequency at its middle:
#                   overlap(b) = 100 * (f_hi(b+1) - f_lo(b)) / ((f_hi(b+1) + f_lo(b)) / 2)
#                 with f_lo(b) band b at the window's lower end and f_hi(b+1) band b+1 at its
#                 upper end; negative for a gap (at least 5 %)
#   f_b<b>_lo_ghz, f_b<b>_hi_ghz   every band at the window's two ends
#   vreg_v        the mean of vreg over the run's measured part
#   hold_level_v  the power-up's vctrl (deck 3): the middle of the window
#   start_hold_ns the power-up's start (deck 3): from en's rise through vdd/2 to the first full
#                 swing of p0 from which it keeps swinging (the ldo bench's ring_start_ns: a full
#                 swing is a rise of p0 through 90 % of vreg after p0 was below 10 % of it; the
#                 start is the first full swing after the last interval between full swings
#                 longer than two of the ring's periods at the run's end); at most 60 ns
#   start_hold_f_ghz, start_hold_vreg_v   p0's frequency and vreg's mean over the power-up's
#                 last 10 ns (band 0 at the hold level); start_hold_vreg_up_ns   en's rise to the
#                 last moment that vreg is outside 2 % of start_hold_vreg_v
#   sweep_minutes, start_minutes   the wall time of deck 2 (its operating point and sweep) and
#                 of deck 3, side by side
#   bench_minutes the bench's wall time (both decks)
# The script stops with a non-zero exit when ngspice fails, a measure fails, the analysis ends
# short, the operating point is not found, a trim has no window, a window holds too few
# edges, or the power-up's ring does not start within its bound.
set -euo pipefail
. benches/lib/spice.sh
. benches/lib/ring_sweep.sh
# every deck of this bench at niceness 10: in CI it runs beside the three loop runs, the
# sign-off's longest path, which keep a core each where the runs outnumber the cores
export SPICE_NICE=${SPICE_NICE:-10}
. benches/lib/pump_window.sh
T_START=$(date +%s)
need_signoff_env
need_kit_cells
mkdir -p "$SIGNOFF_DIR/window"
pump_window_run "$SIGNOFF_DIR/window"
echo "window_lo_v = $WIN_LO"
echo "window_hi_v = $WIN_HI"
for t in 0 6 15; do
  w=$(eval echo "\$WIN_T$t")
  echo "window_t${t}_lo_v = ${w% *}"
  echo "window_t${t}_hi_v = ${w#* }"
done
# the sweep at the loop deck's largest step, 5 ps (the ring deck's own default is 2 ps, 1.5 ps at
# ff_cold): a fifth of the cost, and the range figures lower by a fraction of a percent than at
# the finer step, well inside the range rows' margins (development runs on an earlier ring:
# docs/notes/ring-bench-step.md, docs/notes/ring-header-history.md)
RING_TSTEP=${RING_TSTEP:-$LOOP_DECK_TSTEP}   # benches/lib/spice.sh
# deck 3, the power-up at band 0 and the hold level, in the background beside the sweep; its
# processes are ended with the bench if the bench stops first
VHOLD=$(awk -v a="$WIN_LO" -v b="$WIN_HI" 'BEGIN { printf "%.4f", (a + b) / 2 }')
end_tree() { local c; for c in $(pgrep -P "$1" 2> /dev/null); do end_tree "$c"; done; kill "$1" 2> /dev/null || true; }
T_S3=$(date +%s)
( ring_start_run "$VHOLD"; echo "$(( $(date +%s) - T_S3 ))" > "$SIGNOFF_DIR/start/wall_s.txt" ) \
  > "$SIGNOFF_DIR/start.out" 2> "$SIGNOFF_DIR/start.err" &
START_PID=$!
trap '[ -z "${START_PID:-}" ] || end_tree "$START_PID"' EXIT
T_S2=$(date +%s)
ring_sweep_run "$WIN_LO $WIN_HI"
T_S2=$(( $(date +%s) - T_S2 ))
awk -v vlo="$WIN_LO" -v vhi="$WIN_HI" '
  $2 + 0 == vlo + 0 { lo[$1] = $3 / 1e9 }
  $2 + 0 == vhi + 0 { hi[$1] = $3 / 1e9 }
  END {
    for (b = 0; b < 16; b++) if (!(b in lo) || !(b in hi)) { print "ring: band " b " incomplete" > "/dev/stderr"; exit 9 }
    printf "f_low_ghz = %.5g\n", lo[15]
    printf "f_high_ghz = %.5g\n", hi[0]
    for (b = 0; b < 15; b++)
      printf "overlap_pct = %.4g\n", 100 * (hi[b+1] - lo[b]) / ((hi[b+1] + lo[b]) / 2)
    for (b = 0; b < 16; b++) {
      printf "f_b%d_lo_ghz = %.5g\n", b, lo[b]
      printf "f_b%d_hi_ghz = %.5g\n", b, hi[b]
    }
  }' "$SIGNOFF_DIR/ring_freq.txt"
echo "vreg_v = $VREG_V"
rc=0; wait "$START_PID" || rc=$?
START_PID=""
cat "$SIGNOFF_DIR/start.err" >&2
[ "$rc" = 0 ] || { echo "ring: the power-up at band 0 and vctrl $VHOLD V failed (exit $rc; $SIGNOFF_DIR/start.err)" >&2; exit 8; }
read -r s_ns s_f s_vreg s_up < "$SIGNOFF_DIR/start/start_result.txt"
echo "hold_level_v = $VHOLD"
echo "start_hold_ns = $s_ns"
echo "start_hold_f_ghz = $(awk -v f="$s_f" 'BEGIN { printf "%.5g", f / 1e9 }')"
echo "start_hold_vreg_v = $(awk -v v="$s_vreg" 'BEGIN { printf "%.4f", v }')"
echo "start_hold_vreg_up_ns = $s_up"
echo "sweep_minutes = $(awk -v s="$T_S2" 'BEGIN { printf "%.1f", s / 60 }')"
echo "start_minutes = $(awk -v s="$(cat "$SIGNOFF_DIR/start/wall_s.txt")" 'BEGIN { printf "%.1f", s / 60 }')"
echo "bench_minutes = $(awk -v s="$(( $(date +%s) - T_START ))" 'BEGIN { printf "%.1f", s / 60 }')"
