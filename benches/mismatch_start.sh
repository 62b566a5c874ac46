#!/bin/bash
# Bench `mismatch_start` (`make mismatch-start`; no row reads it, so CI does not run it): a
# power-up of bias, LDO, pump hold, loop filter and ring with the thresholds of each of the
# mismatch seeds (benches/lib/mismatch.sh: the 20 fixed seeds that the spacing bench judges),
# as the sequencer's cold start drives them (benches/mismatch_start.sp says how): whether each
# seed's ring starts, how long after en, and the vreg and vref it settles to.
#   signoff sim signoff/pasco.toml mismatch_start --corner ss_hot     (and ff_cold)
# Each seed is one ngspice run of 250 ns (MSTART_TEND) at a largest step of 4 ps, 2 ps at
# ff_cold (the ldo bench's start deck's steps: docs/notes/ldo-en-edge-newton.md), MSTART_JOBS at
# once (default the machine's cores, at most 8), each in its own folder, one ngspice thread each.
# The ring's start is the ldo bench's ring_start_ns, by the same definition and code: from en's
# rise through vdd/2 to the first full swing of p0 (a rise through 90 % of vreg_v after p0 was
# below 10 % of it; pasco_measure first and periods) from which p0 keeps swinging, two of the
# ring's periods at the end as the longest gap allowed; vreg_v, vref_v and the ring's frequency
# are the means over the last 15 ns. A seed whose ring has not started by then is printed with
# ring_start_ns_sNN = -1 and counted in seeds_not_started, and fails the bench (exit 9, after
# every figure); a seed whose run fails (an operating point of ngspice's, a time step) is named
# on stderr and fails it too.
# Figures: for each seed sNN ring_start_ns_sNN, vreg_v_sNN, vref_v_sNN, f_ring_ghz_sNN,
# run_minutes_sNN, ibias_ua_sNN (the current of a 4-fin nmos_lvt on vbn with its drain at 0.3 V,
# the deck's own device, not drawn: the bias's current as a mirror copies it); over the seeds:
# seeds, seeds_not_started, ring_start_max_ns, vreg_mean_v, vreg_sd_mv, vref_mean_v, vref_sd_mv,
# ibias_mean_ua, ibias_sd_ua, ibias_sd_pct, core_minutes (the seeds' wall minutes summed),
# cpu_minutes (their processor time), bench_minutes.
# Two quick modes in place of the power-ups (below): MSTART_OP=1, the seeds' operating points of
# the bias and the LDO (vref, vreg and the bias's current a seed, their mean and sd), and
# MSTART_SWEEP=1, the bias's loop broken at vbn (its operating points a seed:
# docs/notes/bias-start-unique.md).
set -euo pipefail
. benches/lib/spice.sh
. benches/lib/mismatch.sh
export SPICE_NICE=${SPICE_NICE:-10}
T_START=$(date +%s)
need_signoff_env
need_kit_cells
ROOT=$(pwd)
MEAS="$ROOT/build/cmake/measure/pasco_measure"
[ -x "$MEAS" ] || { echo "mismatch_start: $MEAS is missing (make build)" >&2; exit 3; }
VDD=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
SEEDS=${MSTART_SEEDS:-$MISMATCH_SEEDS}
ncores=$(getconf _NPROCESSORS_ONLN 2> /dev/null || echo 2)
JOBS=${MSTART_JOBS:-$(( ncores < 8 ? ncores : 8 ))}
TSTEP=4e-12; [ "${SIGNOFF_CORNER:-}" != ff_cold ] || TSTEP=2e-12
TSTEP=${MSTART_TSTEP:-$TSTEP}
TEND=${MSTART_TEND:-250e-9}
TEN=4e-9
TM0=$(awk -v t="$TEND" 'BEGIN { printf "%.6g", t - 15e-9 }')
HALF=$(awk -v v="$VDD" 'BEGIN { printf "%.4f", v / 2 }')
CELLS="pasco_bias pasco_ldo pasco_cp pasco_vco pasco_outbuf"
declare -A MISMATCH_SRC
mismatch_sources mismatch_start $CELLS pasco_lpf
FRONT="$ROOT/benches/lib/pmux_front.sp"

# MSTART_SWEEP=1: in place of the power-ups, the bias's loop broken at vbn for each seed (the
# bias alone with the seed's draws, en high, fst low): vbn forced by one swept source through a
# 0 V sense source a seed, 0 to vdd in 0.5 mV steps (one ngspice run for all the seeds). Given
# vbn, every other node of the bias has one solution (docs/notes/bias-start-unique.md), so the
# zeros of the current that the bias returns into vbn are all its operating points with fst
# low. Figures a seed: eq_n_sNN (the zeros: 1 for a bias whose only state is the start-up's
# operating point; the zero-current state is not one while the start-up pushes), eq_vbn_v_sNN
# (vbn there), push0_ua_sNN (the current into vbn at vbn = 0: the start-up's push through the
# core), push_min_ua_sNN (the least push below eq_vbn_v less 20 mV: the margin against a third
# state), y_eq_v_sNN (the start-up's node y at the zero: its switch Nnk off); over the seeds
# eq_n_max, eq_n_min, push_min_ua, y_eq_max_v. The bench fails unless every seed has one zero.
# Run at each temperature end with signoff's --at temp=-40 and --at temp=125.
# MSTART_OP=1: in place of the power-ups, the operating point of the bias and the LDO for each
# seed (their seed's draws, en high, fst low), vreg loaded by a resistor of MSTART_RLOAD ohm
# (default 1.1 kohm, about 0.5 mA: a stand-in for the ring's mean current) and vbn by a 4-fin
# nmos_lvt with its drain at 0.3 V (the bench's own, not drawn): one ngspice run for all the
# seeds. Figures a seed: op_vref_v_sNN, op_vreg_v_sNN, op_ibias_ua_sNN (the 4-fin copy's
# current); over the seeds their mean and sd (op_vref_mean_v, op_vref_sd_mv, op_vreg_mean_v,
# op_vreg_sd_mv, op_ibias_mean_ua, op_ibias_sd_pct).
if [ "${MSTART_OP:-0}" = 1 ]; then
  sd="$SIGNOFF_DIR/op"; rm -rf "$sd"; mkdir -p "$sd"; cd "$sd"
  RLOAD=${MSTART_RLOAD:-1.1e3}
  { echo "* the bias and the LDO at their operating point, each seed's draws"
    echo ".include \"$SIGNOFF_HEADER\""
    for k in $SEEDS; do
      for c in pasco_bias pasco_ldo; do
        mismatch_cell "$k" "$c" "${MISMATCH_SRC[$c]}" "$c$k.sp"
        sed -i -e "s/^\.subckt $c /.subckt ${c}_s$k /" -e "s/^\.ends $c\$/.ends ${c}_s$k/" "$c$k.sp"
        echo ".include \"$sd/$c$k.sp\""
      done
    done
    echo "Vdd vdd 0 {vdd}"; echo "Ven en 0 {vdd}"; echo "Vfs fst 0 0"; echo "Vmd dn 0 0.3"
    for k in $SEEDS; do
      echo "Xb$k vdd 0 en vbn$k vbp$k vref$k fst pasco_bias_s$k"
      echo "Xl$k vdd 0 en vref$k vbn$k vreg$k pasco_ldo_s$k"
      echo "Rl$k vreg$k 0 $RLOAD"
      echo "Vm$k dn dm$k 0"
      echo "Nm$k dm$k vbn$k 0 0 nmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}"
    done
    echo ".control"; echo "op"
    for k in $SEEDS; do echo "echo \"seed $k \$&v(vref$k) \$&v(vreg$k) \$&i(Vm$k)\""; done
    echo ".endc"; echo ".end"; } > op.sp
  spice_run op.sp op.log
  grep '^seed ' op.log > op.txt || true
  awk -v n0="$(echo $SEEDS | wc -w)" '
    NF != 5 { bad = 1; next }
    { k = sprintf("s%02d", $2); printf "op_vref_v_%s = %.5f\nop_vreg_v_%s = %.5f\nop_ibias_ua_%s = %.4g\n", k, $3, k, $4, k, $5 * 1e6
      n++; a += $3; aa += $3 * $3; b += $4; bb += $4 * $4; c += $5 * 1e6; cc += ($5 * 1e6) ^ 2 }
    END { if (bad || n != n0 || n < 2) { print "mismatch_start: the operating points are incomplete (op/op.log)" > "/dev/stderr"; exit 1 }
          ma = a / n; mb = b / n; mc = c / n
          printf "seeds = %d\nop_vref_mean_v = %.5f\nop_vref_sd_mv = %.3f\nop_vreg_mean_v = %.5f\nop_vreg_sd_mv = %.3f\n", n, ma, 1e3 * sqrt((aa - n * ma * ma) / (n - 1)), mb, 1e3 * sqrt((bb - n * mb * mb) / (n - 1))
          printf "op_ibias_mean_ua = %.4g\nop_ibias_sd_ua = %.3g\nop_ibias_sd_pct = %.3g\n", mc, sqrt((cc - n * mc * mc) / (n - 1)), 100 * sqrt((cc - n * mc * mc) / (n - 1)) / mc }' op.txt || exit 9
  exit 0
fi

if [ "${MSTART_SWEEP:-0}" = 1 ]; then
  sd="$SIGNOFF_DIR/sweep"; rm -rf "$sd"; mkdir -p "$sd"; cd "$sd"
  { echo "* the bias's loop broken at vbn, each seed's draws"
    echo ".include \"$SIGNOFF_HEADER\""
    for k in $SEEDS; do
      mismatch_cell "$k" pasco_bias "${MISMATCH_SRC[pasco_bias]}" "b$k.sp"
      sed -i -e "s/^\.subckt pasco_bias /.subckt pasco_bias_s$k /" -e "s/^\.ends pasco_bias/.ends pasco_bias_s$k/" "b$k.sp"
      echo ".include \"$sd/b$k.sp\""
    done
    echo "Vdd vdd 0 {vdd}"; echo "Ven en 0 {vdd}"; echo "Vfs fst 0 0"; echo "Vx vx 0 0"
    for k in $SEEDS; do echo "Vs$k vbn$k vx 0"; echo "Xb$k vdd 0 en vbn$k vbp$k vref$k fst pasco_bias_s$k"; done
    echo ".control"
    echo "dc Vx 0 $VDD 0.5m"
    echo "let pasco_tlast = 1"; echo "echo \"pasco_tend = 1\""
    echo "set wr_singlescale"; echo "set wr_vecnames"
    printf 'wrdata sweep.dat'; for k in $SEEDS; do printf ' i(Vs%s) v(xb%s.y)' "$k" "$k"; done; echo
    echo ".endc"; echo ".end"; } > sweep.sp
  spice_run sweep.sp sweep.log
  need_file sweep.dat "the broken loop's sweep"
  # columns: v(vx), then for each seed i(Vs) and v(y) (wrdata with one scale: vx, i1, y1, i2, y2...)
  awk -v seeds="$SEEDS" '
    BEGIN { ns = split(seeds, S, " ") }
    NR == 1 { next }
    { v = $1; m++; V[m] = v; for (j = 1; j <= ns; j++) { I[j, m] = $(2 * j); Y[j, m] = $(2 * j + 1) } }
    END {
      emax = 0; emin = 99; pmin = 1e9; ymax = 0
      for (j = 1; j <= ns; j++) {
        n = 0; ve = -1; ye = 0
        for (i = 2; i <= m; i++) if ((I[j, i - 1] > 0) != (I[j, i] > 0)) { n++; ve = V[i]; ye = Y[j, i] }
        p = 1e9; for (i = 1; i <= m; i++) if (V[i] < ve - 0.02 && I[j, i] < p) p = I[j, i]
        k = sprintf("s%02d", S[j])
        printf "eq_n_%s = %d\neq_vbn_v_%s = %.4f\npush0_ua_%s = %.4g\npush_min_ua_%s = %.4g\ny_eq_v_%s = %.4g\n", k, n, k, ve, k, I[j, 1] * 1e6, k, p * 1e6, k, ye
        if (n > emax) emax = n; if (n < emin) emin = n; if (p < pmin) pmin = p; if (ye > ymax) ymax = ye
      }
      printf "seeds = %d\neq_n_max = %d\neq_n_min = %d\npush_min_ua = %.4g\ny_eq_max_v = %.4g\n", ns, emax, emin, pmin * 1e6, ymax
      exit !(emax == 1 && emin == 1) }' sweep.dat || { echo "mismatch_start: a seed's bias has no operating point or more than one (sweep/sweep.dat)" >&2; exit 9; }
  exit 0
fi


run_seed() {
  local k=$1 sd t0 c
  sd="$SIGNOFF_DIR/$(printf 's%02d' "$k")"
  rm -rf "$sd"; mkdir -p "$sd"; cd "$sd"
  t0=$(date +%s)
  { echo "* seed $k: the blocks with every FinFET's delvtrand (benches/lib/mismatch.sh)"
    for c in $CELLS; do mismatch_cell "$k" "$c" "${MISMATCH_SRC[$c]}" "$c.sp"; echo ".include \"$sd/$c.sp\""; done
    mismatch_cell "$k" pmux_front "$FRONT" pmux_front.sp pasco_pmux; echo ".include \"$sd/pmux_front.sp\""
    echo ".include \"${MISMATCH_SRC[pasco_lpf]}\""; } > cells.sp
  fill mismatch_start.sp mismatch_start.sp HEADER="$SIGNOFF_HEADER" NETLIST="$sd/cells.sp" KIT="$KIT" \
       TEN="$TEN" TSTEP="$TSTEP" TEND="$TEND" TM0="$TM0" VHALF="$HALF"
  spice_run mismatch_start.sp mismatch_start.log "$TEND"
  need_file mismatch_start.dat "seed $k's waveform"
  local vreg vref ten t1 f0 st ib
  vreg=$(log_value mismatch_start.log vreg_v)
  ib=$(log_value mismatch_start.log ibias_a)
  vref=$(log_value mismatch_start.log vref_v)
  ten=$(log_value mismatch_start.log t_en)
  lvl() { awk -v v="$vreg" -v k="$1" 'BEGIN { printf "%.5f", k * v }'; }
  st=-1; f0=0
  t1=$("$MEAS" first mismatch_start.dat --col 'v(p0)' --level "$(lvl 0.9)" --hyst "$(lvl 0.8)" --from 0 --to "$TEND" \
       | sed -n 's/^first_edge_s = *//p') || true
  if [ -n "$t1" ] && "$MEAS" periods mismatch_start.dat --col 'v(p0)' --level "$(lvl 0.9)" --hyst "$(lvl 0.8)" \
       --from 0 --to "$TEND" > start_periods.txt 2> /dev/null; then
    f0=$("$MEAS" freq mismatch_start.dat --col 'v(p0)' --level "$(lvl 0.5)" --hyst "$(lvl 0.4)" --from "$TM0" --to "$TEND" \
         | sed -n 's/^freq_hz = //p') || f0=0
    if [ -n "$f0" ] && awk -v f="$f0" 'BEGIN { exit !(f > 0) }'; then
      st=$(awk -v t1="$t1" -v te="$TEND" -v ts="$TM0" -v f0="$f0" -v ten="$ten" '
        { e += $1; if ($1 > 2 / f0) s = e }
        END { last = t1 + e; st = t1 + s
              if (te - last > 2 / f0 || st > ts) { print -1; exit }
              printf "%.3f\n", (st - ten) * 1e9 }' start_periods.txt)
    else f0=0; fi
  fi
  [ "${MSTART_KEEP:-}" = 1 ] || rm -f mismatch_start.dat
  { echo "ring_start_ns = $st"; echo "vreg_v = $vreg"; echo "vref_v = $vref"; echo "f_ring_hz = $f0"
    echo "ibias_ua = $(awk -v i="$ib" 'BEGIN { printf "%.5g", -i * 1e6 }')"
    echo "run_minutes = $(awk -v s="$(( $(date +%s) - t0 ))" 'BEGIN { printf "%.2f", s / 60 }')"; mismatch_cpu_minutes; } > result.txt
}

mismatch_run_seeds mismatch_start "$JOBS" $SEEDS
failed=$MISMATCH_FAILED

fig() { sed -n "s/^$2 = //p" "$1" | tail -n 1; }
rows=""
for k in $SEEDS; do
  r="$SIGNOFF_DIR/$(printf 's%02d' "$k")/result.txt"
  [ -s "$r" ] || continue
  rows+="$(printf 's%02d' "$k") $(fig "$r" ring_start_ns) $(fig "$r" vreg_v) $(fig "$r" vref_v) $(fig "$r" f_ring_hz) $(fig "$r" run_minutes) $(fig "$r" cpu_minutes) $(fig "$r" ibias_ua)"$'\n'
done
printf '%s' "$rows" > "$SIGNOFF_DIR/seeds.txt"
awk '
  NF != 8 { print "mismatch_start: a seed'\''s result is incomplete: " $0 > "/dev/stderr"; bad = 1; next }
  { n++; printf "ring_start_ns_%s = %.4g\nvreg_v_%s = %.4f\nvref_v_%s = %.4f\nf_ring_ghz_%s = %.5g\nrun_minutes_%s = %.2f\nibias_ua_%s = %.4g\n", $1, $2, $1, $3, $1, $4, $1, $5 / 1e9, $1, $6, $1, $8
    if ($2 < 0) dead++; else if ($2 > smax) smax = $2
    sv += $3; qv += $3 * $3; sr += $4; qr += $4 * $4; si += $8; qi += $8 * $8; cm += $6; cpu += $7 }
  END { printf "seeds = %d\nseeds_not_started = %d\nring_start_max_ns = %.4g\n", n, dead, smax
        if (n > 1) { mv = sv / n; mr = sr / n
          printf "vreg_mean_v = %.4f\nvreg_sd_mv = %.2f\n", mv, 1e3 * sqrt((qv - n * mv * mv) / (n - 1))
          printf "vref_mean_v = %.4f\nvref_sd_mv = %.2f\n", mr, 1e3 * sqrt((qr - n * mr * mr) / (n - 1))
          mi = si / n; printf "ibias_mean_ua = %.4g\nibias_sd_ua = %.3g\nibias_sd_pct = %.3g\n", mi, sqrt((qi - n * mi * mi) / (n - 1)), 100 * sqrt((qi - n * mi * mi) / (n - 1)) / mi }
        printf "core_minutes = %.1f\ncpu_minutes = %.1f\n", cm, cpu
        if (bad || dead) exit 1 }' "$SIGNOFF_DIR/seeds.txt" || fails=1
echo "bench_minutes = $(awk -v s="$(( $(date +%s) - T_START ))" 'BEGIN { printf "%.1f", s / 60 }')"
[ -z "$failed" ] || { echo "mismatch_start: seeds that gave no figure:$failed" >&2; exit 9; }
[ -z "${fails:-}" ] || { echo "mismatch_start: a seed's ring did not start, or a result is incomplete (seeds.txt)" >&2; exit 9; }
