#!/bin/bash
# Development run of benches/pump.sh on block files outside the tree, without signoff:
#   bash benches/dev/pump_dev.sh RUNDIR HEADER PFD.sp CP.sp
# RUNDIR is made and holds the run; HEADER is a corner header that signoff wrote (its
# header.spice in a run folder); PFD.sp and CP.sp stand in for spice/pasco_pfd.sp and
# spice/pasco_cp.sp, and spice/pasco_bias.sp and spice/pasco_lpf.sp come from the tree.
set -euo pipefail
run=$1; header=$2; pfd=$3; cp=$4
root=$(pwd)
mkdir -p "$run"
run=$(readlink -f "$run")
cp "$(readlink -f "$header")" "$run/header.spice"
vdd=$(sed -n 's/^\.param vdd=\([0-9.]*\).*/\1/p' "$run/header.spice")
{ echo "* development cells of bench pump"
  for f in "$root/spice/pasco_bias.sp" "$(readlink -f "$pfd")" "$(readlink -f "$cp")" "$root/spice/pasco_lpf.sp"; do
    echo ".include \"$f\""
  done; } > "$run/cells.spice"
printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nosdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n' > "$run/.spiceinit"
SIGNOFF_HEADER="$run/header.spice" SIGNOFF_NETLIST="$run/cells.spice" SIGNOFF_DIR="$run" SIGNOFF_VDD="$vdd" \
  bash benches/pump.sh
