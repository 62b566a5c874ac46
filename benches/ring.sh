#!/bin/bash
# Bench `ring`: the ring behind the LDO, as transistors, over every band and the pump's control
# window at the run's corner and temperature.
# Run through signoff (rows range_low, range_high, band_overlap, at temp = -40 and 125):
#   signoff sim signoff/pasco.toml ring --corner tt   [--at temp=-40]
# Two decks in one run:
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
# The ring's start from a power-up with no initial condition is not timed here: the ldo bench's
# start deck (benches/ldo_start.sp: bias, LDO and the ring powered up from 0 V, with the pump on
# the bias) times it and fails if the ring does not start (ring_start_ns, benches/ldo.sh), in the
# bench ldo and in the model bench's ldo stage.
# Cost: the sweep runs 147 simulated ns at the 5 ps step on a deck of 191 FinFETs (489 with the
# whole pasco_pmux and its load in place of the front); its minutes a point are CI's, in the
# README's Cost of a run (the earlier decks' and steps' costs: docs/notes/ring-bench-step.md).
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
#   bench_minutes the bench's wall time (both decks)
# The script stops with a non-zero exit when ngspice fails, a measure fails, the analysis ends
# short, the operating point is not found, a trim has no window, or a window holds too few
# edges.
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
# ff_cold): a fifth of the cost, and the range figures 0.07 % lower at the window's low end and
# 0.2 to 0.5 % lower at its high end than at the finer step, against margins of 8 % (development
# runs at three of the six points: docs/notes/ring-bench-step.md)
RING_TSTEP=${RING_TSTEP:-$LOOP_DECK_TSTEP}   # benches/lib/spice.sh
ring_sweep_run "$WIN_LO $WIN_HI"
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
echo "bench_minutes = $(awk -v s="$(( $(date +%s) - T_START ))" 'BEGIN { printf "%.1f", s / 60 }')"
