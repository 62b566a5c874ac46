#!/bin/bash
# Development script (not a bench of the sign-off): the ring's start, benches/dev/ring_start.sp,
# outside signoff through a corner header that a `signoff sim` run wrote (as
# benches/dev/ring_points.sh). Its figures are design inputs, not bench results.
#   bash benches/dev/ring_start.sh RUNDIR OUT BAND VCTRL TSTOP [VCO_SP]
# A power-up (vdd from 0, en following, no initial condition on the ring), unless RING_IC holds
# initial conditions (".ic v(xvco.q0)=0.55 ..."): then vdd is at {vdd} from t = 0 and the
# transient starts from the operating point that ngspice finds with those nodes held (no uic).
# RING_NOSTART=1 uses spice/pasco_vco.sp without its start-up (a control); VCO_SP a candidate
# netlist of pasco_vco in place of spice/pasco_vco.sp.
# RING_ALTER holds control lines run before the transient (alter of instance parameters, e.g.
# "alter @n.xvco.nmn0[delvtrand] = 0.03", lines separated by a literal \n). RING_SAVE adds
# vectors to the waveform file (e.g. "v(xvco.pk)"); RING_TSTEP sets the step (2 ps; 1.5 ps at
# ff_cold); RING_TFST the end of the bias's fast start (100 ns, as the ring bench's power-up had
# before its sweep started from the operating point). RING_SHIFT=X adds to RING_ALTER a pattern
# of thresholds towards one of the ring's latched states: delvtrand +X V on the main and latch
# NMOS of the even nodes (Nmn0, Nln0, Nmn2, ...) and -X V on those of the odd nodes (a negative X
# gives the other state).
# It prints, from ring_start.dat: vreg's rise (t at 50 % and 95 % of its last value), the first
# full swing of p0 (a rise through 90 % of vreg's last value after p0 was below 10 % of it:
# pasco_measure first), p0's frequency over the last 2 ns, and the last values of q0..q7.
set -euo pipefail
run=$1 out=$2 band=$3 vc=$4 tstop=$5 vco=${6:-}
cd "$(dirname "$0")/../.."
root=$(pwd)
. benches/lib/spice.sh
need_kit_cells
. benches/dev/ring_dev_run.sh
ring_dev_folder "$run" "$out" "$vco"; out=$OUT
vdd=$(sed -n 's/^\.param vdd=\([0-9.]*\).*/\1/p' "$out/header.spice")
corner=$(sed -n '1s/^\* \([a-z_]*\).*/\1/p' "$out/header.spice")
tdef=2e-12; [ "$corner" != ff_cold ] || tdef=1.5e-12
tstep=${RING_TSTEP:-$tdef}
if [ -n "${RING_IC:-}" ]; then vsrc="DC {vdd}"; ic="$RING_IC"; uic=""; else vsrc="PWL(0 0 1n {vdd})"; ic="* power-up: no initial condition"; uic=uic; fi
alter=${RING_ALTER:-}
if [ -n "${RING_SHIFT:-}" ]; then
  for k in 0 1 2 3 4 5 6 7; do
    x=$(awk -v x="$RING_SHIFT" -v k="$k" 'BEGIN { print (k % 2 ? -x : x) }')
    alter+="alter @n.xvco.nmn$k[delvtrand] = $x\\nalter @n.xvco.nln$k[delvtrand] = $x\\n"
  done
fi
bit() { awk -v b="$band" -v k="$1" -v v="$vdd" 'BEGIN { printf "DC %g", int(b / 2^k) % 2 * v }'; }
extra=""
grep -q "pasco_outbuf" "$out/cells.spice" || extra=".include \"$root/spice/pasco_outbuf.sp\""
sed -e "s#@HEADER@#$out/header.spice#" -e "s#@NETLIST@#$out/cells.spice#" -e "s#@KIT@#$KIT#" \
    -e "s#@EXTRA@#${extra:-*}#" -e "s#@FRONT@#.include \"$root/benches/lib/pmux_front.sp\"#" \
    -e "s#@VDDSRC@#$vsrc#" -e "s#@TFST@#${RING_TFST:-100e-9}#g" -e "s#@VCTRL@#DC $vc#" \
    -e "s#@B0@#$(bit 0)#" -e "s#@B1@#$(bit 1)#" -e "s#@B2@#$(bit 2)#" -e "s#@B3@#$(bit 3)#" \
    -e "s#@IC@#$ic#" -e "s#@PRETRAN@#${alter:-* no alter}#" -e "s#@UIC@#$uic#" -e "s#@SAVE@#${RING_SAVE:-}#g" -e "s#@TSTEP@#$tstep#g" -e "s#@TSTOP@#$tstop#g" \
    benches/dev/ring_start.sp > "$out/ring_start.sp"
t0=$(date +%s)
( cd "$out" && spice_run ring_start.sp ring_start.log "$tstop" )
meas="$root/build/cmake/measure/pasco_measure"
awk 'NR == 1 { for (i = 1; i <= NF; i++) c[$i] = i; next }
     { t[NR] = $1; v[NR] = $(c["v(vreg)"]); n = NR; for (k = 0; k < 8; k++) q[k] = $(c["v(xvco.q" k ")"]) }
     END { vf = v[n]; a = -1; b = -1
           for (i = 2; i <= n; i++) { if (a < 0 && v[i] >= 0.5 * vf) a = t[i]; if (b < 0 && v[i] >= 0.95 * vf) b = t[i] }
           printf "vreg_last_v = %.4f\nvreg_50pct_ns = %.3f\nvreg_95pct_ns = %.3f\n", vf, a * 1e9, b * 1e9
           for (k = 0; k < 8; k++) printf "q%d_last_v = %.4f\n", k, q[k] }' "$out/ring_start.dat"
vf=$(awk 'NR > 1 { v = $3 } END { print v }' "$out/ring_start.dat")
"$meas" first "$out/ring_start.dat" --col 'v(p0)' --level "$(awk -v v="$vf" 'BEGIN{print 0.9*v}')" \
  --hyst "$(awk -v v="$vf" 'BEGIN{print 0.8*v}')" --from 0 --to "$tstop" --tstop "$tstop" || echo "first_edge_s = none"
"$meas" freq "$out/ring_start.dat" --col 'v(p0)' --level "$(awk -v v="$vf" 'BEGIN{print 0.5*v}')" --hyst 0.05 \
  --from "$(awk -v t="$tstop" 'BEGIN{print t-2e-9}')" --to "$tstop" --tstop "$tstop" || echo "freq_hz = none"
echo "wall_s = $(( $(date +%s) - t0 ))"
