#!/bin/bash
# Development script: loop gain, unity-gain frequency and phase margin of pasco_ldo at each
# corner and temperature end, at 1.2 kohm (the ring's mean load at tt, 0.46 mA), 300 ohm
# (1.8 mA) and 5 kohm (0.11 mA). Runs ngspice directly, one run at a time, in the folder it is
# given: its first argument, or $TMPDIR/ldo_loopgain when called without one (it stops if
# neither is given). It writes the folder's .spiceinit, the broken-loop copy of pasco_ldo, the
# deck and its log there, and keeps nothing in the project. Run from the project's root:
#   bash benches/dev/ldo_loopgain.sh RUN_DIR
set -euo pipefail
ROOT=$(pwd)
if [ $# -ge 1 ]; then
  RUN=$1
elif [ -n "${TMPDIR:-}" ]; then
  RUN=$TMPDIR/ldo_loopgain
else
  echo "usage: bash benches/dev/ldo_loopgain.sh RUN_DIR (or set TMPDIR)" >&2; exit 2
fi
mkdir -p "$RUN"
printf 'set num_threads=1\nosdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n' > "$RUN/.spiceinit"
sed -e 's/^Nm1 d1 vreg /Nm1 d1 fbi /' -e 's/^\.ends pasco_ldo/Vbrk fbi vreg dc 0 ac 1\n.ends pasco_ldo/' \
    "$ROOT/spice/pasco_ldo.sp" > "$RUN/ldo_broken.sp"
grep -q '^Nm1 d1 fbi ' "$RUN/ldo_broken.sp" || { echo "could not break the loop at Nm1" >&2; exit 1; }
M=/opt/pdk/asap7/models/ngspice
while read -r name proc vdd rs cs temp; do
  for rl in 1200 300 5000; do
    sed -e "s#@MODELS@#$M/7nm_$proc.pm#" -e "s#@TEMP@#$temp#" -e "s#@VDD@#$vdd#" -e "s#@RS@#$rs#" \
        -e "s#@CS@#$cs#" -e "s#@BIAS@#$ROOT/spice/pasco_bias.sp#" -e "s#@LDO@#$RUN/ldo_broken.sp#" \
        -e "s#@RLOAD@#$rl#" "$ROOT/benches/dev/ldo_loopgain.sp" > "$RUN/lg.sp"
    ( cd "$RUN" && SPICE_USERINIT_DIR="$RUN" ngspice -b lg.sp > lg.log 2>&1 ) || { echo "ngspice failed: $RUN/lg.log" >&2; exit 1; }
    v() { sed -n "s/^ *$1 *= *\([-+0-9.eE]*\).*/\1/p" "$RUN/lg.log" | tail -n 1; }
    printf '%-8s %5s C  Rload %-7s vreg %.4f  T(dc) %5.1f dB  UGB %8.3g Hz  PM %5.1f deg  T(25MHz) %5.1f dB\n' \
      "$name" "$temp" "$rl" "$(v vreg_op)" "$(v t_dc_db)" "$(v ugb_hz)" "$(v pm_deg)" "$(v t25_db)"
  done
done <<'LIST'
tt TT 0.70 1.0 1.0 25
tt TT 0.70 1.0 1.0 -40
tt TT 0.70 1.0 1.0 125
ss_hot SS 0.665 1.2 1.2 125
ss_hot SS 0.665 1.2 1.2 -40
ff_cold FF 0.735 0.8 0.8 -40
ff_cold FF 0.735 0.8 0.8 125
LIST
