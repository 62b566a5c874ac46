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
#      p0 also by pasco_outbuf into 50 fF, as in the loop), a power-up with no initial
#      condition on any node: vdd ramped from 0 in 1 ns, en following it through 1 kohm.
#      The sweep (benches/lib/ring_sweep.sh) holds vctrl at the window's lower end and steps the
#      band code 0..15, then holds it at the upper end and steps the code back 15..0: 32
#      segments, the first 60 ns longer for the start.
# Cost: 8 to 11 minutes of one core a point (bench_minutes, four points side by side on an
# eight-core machine with other runs on it); the deck has 191 FinFETs (489 with the whole
# pasco_pmux and its load in place of the front).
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
#   start_ns      the ring's start: from en's rise (v(en) through vdd/2) to the first full swing
#                 of p0 from which p0 keeps swinging. A full swing is a rise of p0 through 90 %
#                 of vreg_v after p0 was below 10 % of it (pasco_measure first and periods, with
#                 level 0.9 vreg_v and hysteresis 0.8 vreg_v); the start is the first full swing
#                 after the last interval between full swings longer than two periods of the
#                 first segment (band 0 at window_lo_v), and the bench fails unless there is one,
#                 p0 still swings fully within two periods of the first segment's end, and the
#                 start comes before that segment's measured window
#   bench_minutes the bench's wall time (both decks)
# The script stops with a non-zero exit when ngspice fails, a measure fails, the analysis ends
# short, a trim has no window, a window holds too few edges, or the ring does not start.
set -euo pipefail
. benches/lib/spice.sh
. benches/lib/ring_sweep.sh
. benches/lib/pump_window.sh
T_START=$(date +%s)
MEAS="$(pwd)/build/cmake/measure/pasco_measure"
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
# ---- the ring's start: the deck is a power-up with no initial condition on any node (vdd from 0,
# en following), so the ring starts by its own start-up or not at all
dat="$SIGNOFF_DIR/ring_sweep.dat"
read -r _ _ _ _ ts0 te0 < "$SIGNOFF_DIR/ring_segments.txt"
f0=$(awk 'NR == 1 { print $3 }' "$SIGNOFF_DIR/ring_freq.txt")
lvl() { awk -v v="$VREG_V" -v k="$1" 'BEGIN { printf "%.5f", k * v }'; }
ten=$("$MEAS" first "$dat" --col 'v(en)' --level "$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')" \
      --from 0 --to "$te0" | sed -n 's/^first_edge_s = *//p')
[ -n "$ten" ] || { echo "ring: en never rose" >&2; exit 8; }
t1=$("$MEAS" first "$dat" --col 'v(p0)' --level "$(lvl 0.9)" --hyst "$(lvl 0.8)" --from 0 --to "$te0" \
     | sed -n 's/^first_edge_s = *//p') || true
[ -n "$t1" ] || { echo "ring: the ring did not start (no full swing of p0 in the first segment)" >&2; exit 8; }
"$MEAS" periods "$dat" --col 'v(p0)' --level "$(lvl 0.9)" --hyst "$(lvl 0.8)" --from 0 --to "$te0" \
  > "$SIGNOFF_DIR/ring_start_periods.txt" \
  || { echo "ring: the ring did not start (fewer than two full swings of p0 in the first segment)" >&2; exit 8; }
start=$(awk -v t1="$t1" -v te="$te0" -v ts="$ts0" -v f0="$f0" -v ten="$ten" '
  { e += $1; if ($1 > 2 / f0) s = e; n++ }
  END {
    last = t1 + e
    if (te - last > 2 / f0) { print "ring: the ring stopped swinging " (te - last) * 1e9 " ns before the end of the first segment" > "/dev/stderr"; exit 1 }
    st = t1 + s
    if (st > ts) { print "ring: the ring started at " st * 1e9 " ns, after the first measured window began" > "/dev/stderr"; exit 1 }
    printf "%.3f\n", (st - ten) * 1e9
  }' "$SIGNOFF_DIR/ring_start_periods.txt") || exit 8
echo "start_ns = $start"
echo "bench_minutes = $(awk -v s="$(( $(date +%s) - T_START ))" 'BEGIN { printf "%.1f", s / 60 }')"
