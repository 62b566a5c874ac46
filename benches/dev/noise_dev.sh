#!/bin/bash
# Development script: the bench model's noise stage and the random jitter estimate at one corner
# without the bench's other stages. A parameter file's band table (such as CI's
# benches/model_params/ss_hot.txt) stands in for the ring stage (it only picks the band and
# vctrl of 3.5 GHz; the ISF deck measures the ring's own frequency there); the bench's op and
# noise stages run on transistors (MODEL_STAGES="op noise" bash benches/model.sh), then the model
# on that parameter file with the noise keys of this run, and pasco_measure pnjitter.
#   bash benches/dev/noise_dev.sh HEADER PARAMS [RUN]
# HEADER: a signoff run folder's corner header, e.g. build/signoff/model_ss/spec/model/ss_hot/
#   header.spice from `signoff sim signoff/pasco.toml model --corner ss_hot --out
#   build/signoff/model_ss` (stopped once it has written the header; cells.spice beside it);
# RUN: the run folder (build/exp/noise_dev unless given). The bench's stages end with a non-zero
# exit when the kvreg and divider stages' figures are missing; this script goes on if the noise
# stage's own figures were written. Prints the noise stage's figures, then rj_ps and the shares.
# Two ngspice runs at a time (the ISF's two transients), one thread each.
set -euo pipefail
ROOT=$(pwd)
HEADER=$(readlink -f "$1"); PARAMS=$(readlink -f "$2")
RUN=${3:-$ROOT/build/exp/noise_dev}
HDIR=$(dirname "$HEADER")
INIT=$(dirname "$(dirname "$(dirname "$(dirname "$HEADER")")")")/spice
[ -s "$INIT/.spiceinit" ] || { echo "no .spiceinit in $INIT" >&2; exit 3; }
[ -s "$HDIR/cells.spice" ] || { echo "no cells.spice beside $HEADER" >&2; exit 3; }
MEAS=$ROOT/build/cmake/measure/pasco_measure; MODEL=$ROOT/build/cmake/model/pasco_model
[ -x "$MEAS" ] && [ -x "$MODEL" ] || { echo "no pasco_measure or pasco_model (make build)" >&2; exit 3; }
hv() { sed -n "s/^\.param $1 *= *\([-+0-9.eE]*\).*/\1/p" "$HEADER" | head -n 1; }
corner=$(sed -n '1s/^\* *//p' "$HEADER"); temp=$(sed -n 's/^\.temp *\([-+0-9.eE]*\).*/\1/p' "$HEADER")
vdd=$(hv vdd); rs=$(hv rscale); cs=$(hv cscale)
[ -n "$corner" ] && [ -n "$temp" ] && [ -n "$vdd" ] && [ -n "$rs" ] && [ -n "$cs" ] || { echo "no corner values in $HEADER" >&2; exit 3; }
mkdir -p "$RUN/ring"
rm -rf "$RUN/noise" "$RUN/op"
awk '/^vco_f_b[0-9]+_[0-9p]+_ghz/ { split($1, a, "_"); b = substr(a[3], 2); v = a[4]; sub(/p/, ".", v); printf "%d %s %.9e\n", b, v, $3 * 1e9 }' "$PARAMS" \
  | sort -n -k1 -k2 > "$RUN/ring/ring_freq.txt"
sed -n 's/^vco_table_vreg_v = *\([-+0-9.eE]*\).*/\1/p' "$PARAMS" > "$RUN/ring/ring_vreg.txt"
[ "$(wc -l < "$RUN/ring/ring_freq.txt")" = 144 ] || { echo "$PARAMS has no whole band table (16 bands, 9 points)" >&2; exit 3; }
rc=0
SIGNOFF_DIR=$RUN SIGNOFF_HEADER=$HEADER SIGNOFF_NETLIST=$HDIR/cells.spice SIGNOFF_VDD=$vdd SIGNOFF_CORNER=$corner \
  SIGNOFF_TEMP=$temp SIGNOFF_RSCALE=$rs SIGNOFF_CSCALE=$cs SPICE_USERINIT_DIR=$INIT MODEL_STAGES="op noise" \
  bash benches/model.sh > "$RUN/stages.out" 2> "$RUN/stages.err" || rc=$?
F=$RUN/noise/figures.txt
[ -s "$F" ] || { echo "the noise stage wrote no figures (exit $rc; $RUN/stages.err):" >&2; tail -n 5 "$RUN/stages.err" >&2; exit 1; }
grep -h "stage noise took" "$RUN/stages.err" || true
cat "$F"
g() { v=$(sed -n "s/^$1 = *//p" "$F"); [ -n "$v" ] || { echo "no $1 in $F" >&2; exit 1; }; echo "$v"; }
awk -v cp="$(g cp_noise_pa_rthz)" -v cpf="$(g cp_noise_flicker_corner_mhz)" -v sw="$(g ring_s_white_pa2_per_hz)" \
    -v ff="$(g ring_f_flicker_mhz)" -v gr="$(g ring_gamma_eff_rms)" -v gd="$(g ring_gamma_eff_dc)" -v q="$(g ring_q_max_fc)" \
    -v fv="$(g ring_footer_nv_rthz)" -v fvc="$(g ring_footer_flicker_corner_mhz)" '
  /^ref_jitter_fs_rms / { print "ref_jitter_fs_rms = 0"; next }
  /^cp_noise_flicker_corner_mhz / { next }
  /^cp_noise_pa_rthz / { print "cp_noise_pa_rthz = " cp; print "cp_noise_flicker_corner_mhz = " cpf; next }
  /^vco_noise_nodes / { print "vco_noise_nodes = 8"; next }
  /^vco_noise_in_pa2_per_hz / { print "vco_noise_in_pa2_per_hz = " sw; next }
  /^vco_noise_flicker_corner_mhz / { print "vco_noise_flicker_corner_mhz = " ff; next }
  /^vco_isf_eff_rms / { print "vco_isf_eff_rms = " gr; next }
  /^vco_isf_eff_dc / { print "vco_isf_eff_dc = " gd; next }
  /^vco_footer_/ { next }
  /^vco_qmax_fc / { print "vco_qmax_fc = " q; print "vco_footer_noise_nv_rthz = " fv; print "vco_footer_flicker_corner_mhz = " fvc; next }
  { print }' "$PARAMS" > "$RUN/model_params.txt"
"$MODEL" "$RUN/model_params.txt" "$ROOT/benches/model_bandwidth.txt" bw_m=14 bw_ring_scales= \
  noise_spectrum="$RUN/pn_spectrum.txt" > "$RUN/bandwidth.txt" 2> "$RUN/bandwidth.err" \
  || { echo "pasco_model failed ($RUN/bandwidth.err)" >&2; exit 1; }
f0=$(sed -n 's/^noise_f0_hz = //p' "$RUN/bandwidth.txt")
grep -E '^(noise_|bw_m14_(eq_mhz|kpd_ua|kvco_ghz_per_v|pump_on_ps)|jitter_m14_)' "$RUN/bandwidth.txt"
for c in total vco footer cp r1; do
  v=$("$MEAS" pnjitter "$RUN/pn_spectrum.txt" --col "l_$c" --from 1e4 --to 125e6 --f0 "$f0" | sed -n 's/^jitter_ps = //p')
  if [ "$c" = total ]; then echo "rj_ps = $v"; else echo "rj_${c}_ps = $v"; fi
done
echo "rj_ref_ps = 0"
