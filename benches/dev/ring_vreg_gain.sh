#!/bin/bash
# Development script: the ring's gain to its supply vreg (Hz/V), with the fixed footer's gate
# held (vfix at the bias's vref, as in pasco_pll) and, for comparison, tied to vreg (the earlier
# cut), from two 10 mV apart supply levels around 0.55 V (benches/dev/ring_vreg_gain.sp).
# Runs ngspice directly with the header of a signoff run folder (its .spiceinit beside it):
#   bash benches/dev/ring_vreg_gain.sh HEADER BAND VCTRL [RUN]   (VREF: the footer's held gate, V)
# e.g. HEADER=build/signoff/ldo_tt/spec/ldo/tt/header.spice (from
#   signoff sim signoff/pasco.toml ldo --corner tt --out build/signoff/ldo_tt).
# Prints one line a case: f at vreg 0.545 and 0.555 V and the gain.
set -euo pipefail
ROOT=$(pwd)
HEADER=$(readlink -f "$1"); BAND=$2; VCTRL=$3
RUN=${4:-$ROOT/build/exp/ring_vreg_gain}
mkdir -p "$RUN"
INIT=$(dirname "$(dirname "$(dirname "$(dirname "$HEADER")")")")/spice
[ -s "$INIT/.spiceinit" ] || { echo "no .spiceinit in $INIT" >&2; exit 3; }
KIT=$ROOT/build/kit/asap7sc7p5t_28_L_schematic.sp
[ -s "$KIT" ] || { echo "no kit cells (make build)" >&2; exit 3; }
VREF=${VREF:-0.5496}   # the bias's vref at tt (spice/pasco_bias.sp); set VREF for another corner
for mode in held tied; do
  if [ $mode = held ]; then vl="Vfix vfix 0 $VREF"; else vl="Rfix vreg vfix 1"; fi
  sed -e "s#@HEADER@#$HEADER#" -e "s#@VCO@#$ROOT/spice/pasco_vco.sp#" -e "s#@KIT@#$KIT#" \
      -e "s#@VFIXLINE@#$vl#" -e "s#@VFIX@#$VREF#g" -e "s#@VCTRL@#$VCTRL#g" -e "s#@V1@#0.545#g" -e "s#@V2@#0.555#g" \
      -e "s#@B0@#$(( BAND & 1 ))#" -e "s#@B1@#$(( (BAND >> 1) & 1 ))#" -e "s#@B2@#$(( (BAND >> 2) & 1 ))#" \
      -e "s#@B3@#$(( (BAND >> 3) & 1 ))#" "$ROOT/benches/dev/ring_vreg_gain.sp" > "$RUN/rg_$mode.sp"
  ( cd "$RUN" && SPICE_USERINIT_DIR="$INIT" ngspice -b "rg_$mode.sp" > "rg_$mode.log" 2>&1 ) || { echo "ngspice failed: $RUN/rg_$mode.log" >&2; exit 1; }
  v() { sed -n "s/^ *$1 *= *\([-+0-9.eE]*\).*/\1/p" "$RUN/rg_$mode.log" | tail -n 1; }
  f1=$(v f1_hz); f2=$(v f2_hz)
  [ -n "$f1" ] && [ -n "$f2" ] || { echo "no frequency in $RUN/rg_$mode.log" >&2; exit 1; }
  awk -v m=$mode -v a="$f1" -v b="$f2" -v bd=$BAND -v vc=$VCTRL 'BEGIN{printf "band %d vctrl %s footer %s: f(0.545) %.4f GHz f(0.555) %.4f GHz gain %.3f GHz/V\n", bd, vc, m, a/1e9, b/1e9, (b-a)/0.01/1e9}'
done
