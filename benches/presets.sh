#!/bin/bash
# Bench `presets`: the control voltage at which the ring runs at 3.2 GHz in the closed loop's
# own deck, for the loop bench's presets (benches/loop_presets.txt). No row reads it.
#   signoff sim signoff/pasco.toml presets --corner tt
# The deck is the loop bench's (benches/lib/loop_deck.sh: every block of pasco_pll on
# transistors, the logic under d_cosim, the same kit buffers, start and step), started from the
# operating point of its analog part with the filter held at a control voltage, and run with the
# loop never released (the deck's software writes OVR's band and trim, the ratio word and CTRL,
# but not CMD's restart: LOOP_RELEASE=0, so div_rstb stays low, the divider and PFD in reset and
# the pump off), so the ring runs free at that voltage with exactly the loads and supply it has in
# the loop. Three runs, one a control voltage (PRESETS_VCTRL, default 0.28 0.32 0.36 V), side by
# side; each measures clkout's frequency from 40 to 48 ns. The band is the preset from the
# reference's fourth edge (13 ns; band 0, the logic's reset value, at the operating point, and
# OVR's reset value 6 from the third edge, 9 ns), so the window starts 27 ns after the band's
# last step (docs/notes/loop-start-op.md: vreg settles with a time constant of about 10 ns); the
# loop bench's own window for the preset's error (edges 7 to 11, 25 to 41 ns) starts 12 ns after
# it, before its release.
# Band and trim: the corner's line of benches/loop_presets.txt (PRESETS_BAND overrides the band).
# Prints:
#   f_<v>_ghz          clkout's frequency at each control voltage (v as 0p28 ...)
#   kvco_ghz_per_v     the slope between the first and the last voltage
#   vctrl_preset_v     where the parabola through the three points gives N_F x 250 MHz (3.2 GHz);
#                      the script stops if that lies outside the three voltages
set -euo pipefail
ROOT=$(pwd)
. "$ROOT/benches/lib/spice.sh"
. "$ROOT/benches/lib/loop_deck.sh"
loop_bench_env
need_file "$ROOT/benches/loop_presets.txt" "the loop's presets"
read -r BAND TRIM VCTRL_NOW < <(awk -v c="$SIGNOFF_CORNER" '$1 == c {print $2, $3, $4}' "$ROOT/benches/loop_presets.txt")
[ -n "${VCTRL_NOW:-}" ] || { echo "presets: no line for corner $SIGNOFF_CORNER in benches/loop_presets.txt" >&2; exit 3; }
BAND=${PRESETS_BAND:-$BAND}
VLIST=${PRESETS_VCTRL:-0.28 0.32 0.36}
[ "$(echo "$VLIST" | wc -w)" = 3 ] || { echo "presets: PRESETS_VCTRL needs three voltages" >&2; exit 3; }
HEADER=$SIGNOFF_HEADER
NETLISTS=$SIGNOFF_NETLIST
M=12; F=419430
NF=$(awk -v m=$M -v f=$F 'BEGIN{printf "%.12f", m + f/524288}')
HALF=$(awk -v v="$SIGNOFF_VDD" 'BEGIN{print v/2}')
TSTEP=${LOOP_TSTEP:-$LOOP_DECK_TSTEP}   # the loop bench's step (benches/lib/spice.sh): the ring's frequency moves by 0.06 % from 4 to 5 ps
TSTOP=48e-9; LOOP_RELEASE=0
cd "$SIGNOFF_DIR"

run_one() {  # run_one VCTRL: a folder of its own, the operating point, then 48 ns
  local v=$1 d="$SIGNOFF_DIR/v$1"
  mkdir -p "$d"
  cd "$d"   # the operating point's run writes its node file here (benches/lib/loop_deck.sh)
  VCTRL0=$v ICRAW=$d/loop_op.ic write_loop_op_deck "$d/loop_op.sp"
  spice_run "$d/loop_op.sp" "$d/loop_op.log"
  loop_op_ok "$d/loop_op.log"
  loop_ic_from_op "$d/loop_op.ic" "$d/loop_ic.inc"
  VCTRL0=$v IC=$d/loop_ic.inc WAVE=$d/free.txt write_loop_deck "$d/loop_free.sp"
  spice_run "$d/loop_free.sp" "$d/loop_free.log" "$TSTOP"
}
pids=()
for v in $VLIST; do ( run_one "$v" ) & pids+=($!); done
rc=0; for p in "${pids[@]}"; do wait "$p" || rc=$?; done
[ "$rc" = 0 ] || { echo "presets: a run failed (exit $rc)" >&2; exit "$rc"; }

pts=""
for v in $VLIST; do
  f=$("$MEAS" freq "$SIGNOFF_DIR/v$v/free.txt" --col 'v(clkout)' --level "$HALF" --from 40e-9 --to 48e-9 --tstop "$TSTOP" \
      | sed -n 's/^freq_hz = //p')
  [ -n "$f" ] || { echo "presets: no clkout frequency at $v V" >&2; exit 8; }
  name=$(echo "$v" | sed 's/\./p/')
  awk -v f="$f" -v n="$name" 'BEGIN{printf "f_%s_ghz = %.6g\n", n, f/1e9}'
  pts="$pts $v $f"
done
awk -v p="$pts" -v nf="$NF" 'BEGIN{
  split(p, a, " "); x1 = a[1]; y1 = a[2]; x2 = a[3]; y2 = a[4]; x3 = a[5]; y3 = a[6]
  printf "kvco_ghz_per_v = %.4g\n", (y3 - y1) / (x3 - x1) / 1e9
  t = nf * 250e6
  # Lagrange parabola; solve y(x) = t by bisection between x1 and x3
  lo = x1; hi = x3
  flo = y1 - t; fhi = y3 - t
  if (flo * fhi > 0) { print "presets: 3.2 GHz lies outside the three control voltages" > "/dev/stderr"; exit 9 }
  for (i = 0; i < 60; i++) {
    m = (lo + hi) / 2
    y = y1*(m-x2)*(m-x3)/((x1-x2)*(x1-x3)) + y2*(m-x1)*(m-x3)/((x2-x1)*(x2-x3)) + y3*(m-x1)*(m-x2)/((x3-x1)*(x3-x2))
    if ((y - t) * flo > 0) { lo = m; flo = y - t } else hi = m
  }
  printf "vctrl_preset_v = %.4f\n", (lo + hi) / 2 }'
