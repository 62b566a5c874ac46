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
# run_minutes_sNN; over the seeds: seeds, seeds_not_started, ring_start_max_ns, vreg_mean_v,
# vreg_sd_mv, vref_mean_v, vref_sd_mv, core_minutes (the seeds' wall minutes summed), cpu_minutes
# (their processor time), bench_minutes.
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
  local vreg vref ten t1 f0 st
  vreg=$(log_value mismatch_start.log vreg_v)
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
    echo "run_minutes = $(awk -v s="$(( $(date +%s) - t0 ))" 'BEGIN { printf "%.2f", s / 60 }')"; mismatch_cpu_minutes; } > result.txt
}

mismatch_run_seeds mismatch_start "$JOBS" $SEEDS
failed=$MISMATCH_FAILED

fig() { sed -n "s/^$2 = //p" "$1" | tail -n 1; }
rows=""
for k in $SEEDS; do
  r="$SIGNOFF_DIR/$(printf 's%02d' "$k")/result.txt"
  [ -s "$r" ] || continue
  rows+="$(printf 's%02d' "$k") $(fig "$r" ring_start_ns) $(fig "$r" vreg_v) $(fig "$r" vref_v) $(fig "$r" f_ring_hz) $(fig "$r" run_minutes) $(fig "$r" cpu_minutes)"$'\n'
done
printf '%s' "$rows" > "$SIGNOFF_DIR/seeds.txt"
awk '
  NF != 7 { print "mismatch_start: a seed'\''s result is incomplete: " $0 > "/dev/stderr"; bad = 1; next }
  { n++; printf "ring_start_ns_%s = %.4g\nvreg_v_%s = %.4f\nvref_v_%s = %.4f\nf_ring_ghz_%s = %.5g\nrun_minutes_%s = %.2f\n", $1, $2, $1, $3, $1, $4, $1, $5 / 1e9, $1, $6
    if ($2 < 0) dead++; else if ($2 > smax) smax = $2
    sv += $3; qv += $3 * $3; sr += $4; qr += $4 * $4; cm += $6; cpu += $7 }
  END { printf "seeds = %d\nseeds_not_started = %d\nring_start_max_ns = %.4g\n", n, dead, smax
        if (n > 1) { mv = sv / n; mr = sr / n
          printf "vreg_mean_v = %.4f\nvreg_sd_mv = %.2f\n", mv, 1e3 * sqrt((qv - n * mv * mv) / (n - 1))
          printf "vref_mean_v = %.4f\nvref_sd_mv = %.2f\n", mr, 1e3 * sqrt((qr - n * mr * mr) / (n - 1)) }
        printf "core_minutes = %.1f\ncpu_minutes = %.1f\n", cm, cpu
        if (bad || dead) exit 1 }' "$SIGNOFF_DIR/seeds.txt" || fails=1
echo "bench_minutes = $(awk -v s="$(( $(date +%s) - T_START ))" 'BEGIN { printf "%.1f", s / 60 }')"
[ -z "$failed" ] || { echo "mismatch_start: seeds that gave no figure:$failed" >&2; exit 9; }
[ -z "${fails:-}" ] || { echo "mismatch_start: a seed's ring did not start, or a result is incomplete (seeds.txt)" >&2; exit 9; }
