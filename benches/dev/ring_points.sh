#!/bin/bash
# Development script (not a bench of the sign-off): the ring sweep of the benches ring and vco
# (benches/lib/ring_sweep.sh) at a few bands and control voltages, outside signoff, through a
# corner header that a `signoff sim` run wrote. For design iterations only; its figures are
# design inputs, not bench results.
#   bash benches/dev/ring_points.sh RUNDIR OUT "BANDS" "VCTRLS" [VCO_SP]
# RUNDIR  a folder of a signoff sim run of bench ring or vco (build/signoff/<out>/spec/<bench>/
#         <corner>[_temp_T]), whose header.spice and cells.spice it uses
# OUT     the folder to work in (emptied first)
# BANDS   band codes, ascending ("0 15"); VCTRLS control voltages ("0.138 0.496")
# RING_NOSTART=1 uses spice/pasco_vco.sp without its start-up (a control).
# VCO_SP  a candidate netlist of pasco_vco in place of spice/pasco_vco.sp (optional)
# It runs ngspice with that signoff run's start-up file (build/signoff/<out>/spice/.spiceinit).
# RING_TSTEP and RING_TFIRST pass through to ring_sweep_run. It prints ring_freq.txt
# (band, vctrl, frequency in Hz) and vreg's mean.
set -euo pipefail
run=$1 out=$2 bands=$3 vlist=$4 vco=${5:-}
cd "$(dirname "$0")/../.."
. benches/lib/spice.sh
. benches/lib/ring_sweep.sh
. benches/dev/ring_dev_run.sh
ring_dev_folder "$run" "$out" "$vco"; out=$OUT
export SIGNOFF_HEADER="$out/header.spice" SIGNOFF_NETLIST="$out/cells.spice" SIGNOFF_DIR="$out"
SIGNOFF_VDD=$(sed -n 's/^\.param vdd=\([0-9.]*\).*/\1/p' "$out/header.spice")
SIGNOFF_CORNER=$(sed -n '1s/^\* \([a-z_]*\).*/\1/p' "$out/header.spice")
export SIGNOFF_VDD SIGNOFF_CORNER
export RING_BANDS="$bands"
t0=$(date +%s)
ring_sweep_run "$vlist"
cat "$out/ring_freq.txt"
echo "vreg_v = $VREG_V"
echo "wall_s = $(( $(date +%s) - t0 ))"
