#!/bin/bash
# Bench `mismatch_range` (`make mismatch-range`; no row reads it, so CI does not run it): the
# ring's range ends on each of the mismatch seeds (benches/lib/mismatch.sh: the 20 fixed seeds
# 1 to 20 that the spacing bench judges, every FinFET's delvtrand drawn as benches/spacing.sh
# draws it, on every block of the deck):
#   top   band 0 at the top of the pump's window (WIN_HI), the slow end of range_high:
#           signoff sim signoff/pasco.toml mismatch_range --corner ss_hot    (125 C)
#         goal: at least 3.6 GHz on every seed
#   bot   band 15 at the bottom of the pump's window (WIN_LO), the fast end of range_low:
#           signoff sim signoff/pasco.toml mismatch_range --corner ff_cold   (-40 C)
#         goal: at most 2.40 GHz on every seed
# (at any other corner both cases run; MRANGE_CASES="top", "bot" or "top bot" chooses).
# The deck (benches/mismatch_range.sp) is the ring bench's (benches/ring_sweep.sp): pasco_bias,
# pasco_ldo and pasco_vco fed from {vdd}, every phase loaded by what it drives in pasco_pmux
# (benches/lib/pmux_front.sp, drawn as pasco_pmux's devices where it has them), p0 also by
# pasco_outbuf into 50 fF, as in the loop; vctrl a DC level through 1 kohm, the band bits
# through 1 kohm; every FinFET of bias, LDO, ring, mux front and output buffer with the seed's
# delvtrand (the kit's BUFx2 at the bench's edge draws nothing). The window is the nominal
# pump's at this corner and temperature, as the ring bench measures it (benches/lib/
# pump_window.sh: the pump's static DC sweeps in this run; the pump is not in the deck and draws
# no mismatch here).
# Each seed and case is one operating point and one transient of MRANGE_TSTOP (75 ns) at the loop
# deck's 5 ps step (the ring bench's), as the ring sweep starts (benches/lib/ring_sweep.sh): the
# operating point with a guess of vreg, vref and the ring's nodes (where it fails: no guess, then
# the guess at either side of the seeds' spread of vreg; each try its own run), then the
# transient from it with the ring's pair q0/q4 set apart. The first MRANGE_TMEAS0 (60 ns) lets vreg and the ring settle from the
# operating point (docs/notes/range-mismatch-settle.md: the window from 60 to 75 ns); the frequency is that of p0's rising
# edges through vreg/2 from there to the end (pasco_measure freq), and settle_ppm the change of
# the frequency from the window's first half to its second (the settling left in the window).
# A seed whose run fails (ngspice stops, a time step too small), whose operating point is found
# by none of the four tries, or whose ring does not swing (fewer than 3 edges in the window) is printed as
# failed (f_<case>_ghz_sNN = -1 and failed_<case>_sNN = 1, 2 or 3 for those three), counted in
# seeds_failed_<case>, counted as not meeting the goal, and never dropped.
# Figures (GHz, V), one `name = number` line each:
#   window_lo_v, window_hi_v   the pump's window at this point (nominal)
#   for each case and seed sNN: f_<case>_ghz_sNN, vreg_<case>_v_sNN (the mean of vreg over the
#     measured window), settle_<case>_ppm_sNN, failed_<case>_sNN (0 when it ran),
#     run_minutes_<case>_sNN
#   f_top_min_ghz, seeds_top_met (seeds at 3.6 GHz or more), f_top_mean_ghz, f_top_sd_ghz,
#   f_top_worst_seed; f_bot_max_ghz, seeds_bot_met (at 2.40 GHz or less), f_bot_mean_ghz,
#   f_bot_sd_ghz, f_bot_worst_seed; vreg_<case>_mean_v, vreg_<case>_sd_mv; settle_<case>_ppm_max;
#   seeds_failed_<case>; core_minutes (the runs' wall minutes summed), cpu_minutes (their
#   processor time: benches/lib/mismatch.sh, mismatch_cpu_minutes), bench_minutes.
# The bench exits 9, after every figure, when a seed fails or misses its case's goal.
# Results (transistors, mismatch; `MRANGE_JOBS=2 make mismatch-range`):
#   ss_hot (top, 0.492 V): 20 of the 20 at 3.6 GHz or more; f_top_min_ghz 5.2711 (seed 3), mean
#     5.8975, sd 0.2242; vreg sd 18.25 mV; cpu_minutes 32.2.
#   ff_cold (bot, 0.084 V): 20 of the 20 at 2.40 GHz or less; f_bot_max_ghz 2.0073 (seed 18),
#     mean 1.9271, sd 0.0482; vreg sd 19.04 mV; cpu_minutes 38.6.
#   The earlier ring's and bias's figures, where both ends missed on the seeds whose vreg the
#   bias's mismatch moved furthest: docs/notes/range-mismatch-seeds.md. With no mismatch
#   (`--at vt_sigma=0`) it gave the ring bench's figures on the earlier ring (the same note);
#   docs/notes/range-mismatch-settle.md says why the run is 75 ns.
# Knobs: MRANGE_SEEDS (a list of seed numbers, default 1..20), MRANGE_JOBS (runs at once, one
# ngspice thread each; default the machine's cores, at most 8), MRANGE_CASES, MRANGE_TSTEP
# (default 5 ps), MRANGE_TSTOP, MRANGE_TMEAS0, MRANGE_KEEP=1 keeps each waveform.
set -euo pipefail
. benches/lib/spice.sh
. benches/lib/pump_window.sh
. benches/lib/mismatch.sh
export SPICE_NICE=${SPICE_NICE:-10}
T_START=$(date +%s)
need_signoff_env
need_kit_cells
ROOT=$(pwd)
MEAS="$ROOT/build/cmake/measure/pasco_measure"
[ -x "$MEAS" ] || { echo "mismatch_range: $MEAS is missing (make build)" >&2; exit 3; }
VDD=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
SEEDS=${MRANGE_SEEDS:-$MISMATCH_SEEDS}
ncores=$(getconf _NPROCESSORS_ONLN 2> /dev/null || echo 2)
JOBS=${MRANGE_JOBS:-$(( ncores < 8 ? ncores : 8 ))}
TSTEP=${MRANGE_TSTEP:-$LOOP_DECK_TSTEP}   # benches/lib/spice.sh: the ring bench's step
TSTOP=${MRANGE_TSTOP:-75e-9}
TMEAS0=${MRANGE_TMEAS0:-60e-9}
case "${SIGNOFF_CORNER:-tt}" in
  ss_hot)  CASES_DEF="top" ;;
  ff_cold) CASES_DEF="bot" ;;
  *)       CASES_DEF="top bot" ;;
esac
CASES=${MRANGE_CASES:-$CASES_DEF}
for c in $CASES; do
  [ "$c" = top ] || [ "$c" = bot ] || { echo "mismatch_range: case '$c' is neither top nor bot" >&2; exit 3; }
done
GOAL_TOP=3.6; GOAL_BOT=2.40
CELLS="pasco_bias pasco_ldo pasco_vco pasco_outbuf"
FRONT="$ROOT/benches/lib/pmux_front.sp"
need_file "$FRONT" "the mux front"

# ---- the pump's window at this corner and temperature (nominal)
mkdir -p "$SIGNOFF_DIR/window"
pump_window_run "$SIGNOFF_DIR/window"
echo "window_lo_v = $WIN_LO"
echo "window_hi_v = $WIN_HI"

declare -A MISMATCH_SRC
mismatch_sources mismatch_range $CELLS

# case_run CASE: one case of the current seed in ./CASE; writes CASE/result.txt whatever happens
case_run() {
  local cs=$1 band vctrl t0 b0 b1 b2 b3 st=0 vreg="" f=-1 ppm=0 try guess k
  if [ "$cs" = top ]; then band=0; vctrl=$WIN_HI; else band=15; vctrl=$WIN_LO; fi
  b0=$(( band & 1 )); b1=$(( (band >> 1) & 1 )); b2=$(( (band >> 2) & 1 )); b3=$(( (band >> 3) & 1 ))
  mkdir -p "$cs"; cd "$cs"
  t0=$(date +%s)
  fill mismatch_range.sp mr_tran.sp HEADER="$SIGNOFF_HEADER" NETLIST="$PWD/../cells.sp" KIT="$KIT" \
       VCTRL="$vctrl" B0="$b0" B1="$b1" B2="$b2" B3="$b3" TSTEP="$TSTEP" TSTOP="$TSTOP" TMEAS0="$TMEAS0" \
       IC=".include \"$PWD/mr_ic.inc\""
  # 1. the operating point: the ring sweep's guess (vreg and vref at 0.55 V, the ring's nodes at
  # 0.29 V), then no guess, then the guess moved to either side of the seeds' spread of vreg
  # (0.62 and 0.48 V, the ring's nodes at 0.53 of it); each try its own run, the first that
  # finds a point taken. At ff_cold, -40 C seed 4 found none with the first two (Newton's iterates
  # to NaN, every stepping failed) and its point at once from 0.62 V (vreg 0.6105 V).
  for try in 1 2 3 4; do
    case $try in
      1) guess="0.55" ;; 2) guess="" ;; 3) guess="0.62" ;; 4) guess="0.48" ;;
    esac
    if [ -n "$guess" ]; then
      local gq; gq=$(awk -v v="$guess" 'BEGIN { printf "%.3f", (v == 0.55) ? 0.29 : 0.53 * v }')
      guess=".nodeset v(vreg)=$guess v(vref)=$guess$(for k in 0 1 2 3 4 5 6 7; do printf ' v(xvco.q%d)=%s' "$k" "$gq"; done)"
    else guess="* no guess"; fi
    sed -e '/^\.control$/,$d' -e "s#^\.include \"$PWD/mr_ic\.inc\"\$#$guess#" mr_tran.sp > mr_op.sp
    printf '%s\n' '.control' 'op' 'wrnodev mr_op.ic' 'let vreg_op = v(vreg)' 'echo "vreg_op = $&vreg_op"' \
      'echo "pasco_op_done = 1"' '.endc' '.end' >> mr_op.sp
    rm -f mr_op.ic
    if ( spice_run mr_op.sp mr_op.log && op_run_ok mr_op.log "mismatch_range" && need_file mr_op.ic "the operating point" ) 2> op_try$try.err; then
      [ "$try" = 1 ] || echo "mismatch_range: seed $SEED, $cs: the operating point on try $try (op_try*.err)" >&2
      break
    fi
    [ "$try" != 4 ] || st=2
  done
  if [ "$st" = 0 ]; then
    # 2. the initial conditions: every node of that point but the sources' own, q0 at vreg, q4 at 0
    local vop
    vop=$(sed -n 's/^\.ic v(vreg) = *\([-+0-9.eE]*\).*/\1/p' mr_op.ic)
    grep -E '^\.ic v\(' mr_op.ic | grep -v -E '^\.ic v\((fssrc|vcsrc|bsrc[0-3])\) = ' \
      | sed -e "s/^\.ic v(xvco\.q0) = .*/.ic v(xvco.q0) = $vop/" -e 's/^\.ic v(xvco\.q4) = .*/.ic v(xvco.q4) = 0/' > mr_ic.inc
    if ! { [ -n "$vop" ] && grep -q "^\.ic v(xvco\.q0) = $vop\$" mr_ic.inc && grep -q '^\.ic v(xvco\.q4) = 0$' mr_ic.inc; }; then
      echo "mismatch_range: seed $SEED, $cs: vreg or the ring's nodes are missing from mr_op.ic" >&2; st=2
    fi
  fi
  # 3. the transient
  if [ "$st" = 0 ]; then
    if ( spice_run mr_tran.sp mr_tran.log "$TSTOP" && need_file mismatch_range.dat "the waveform" ) 2> tran.err \
       && vreg=$(log_value mr_tran.log vreg_v 2>> tran.err); then
      local lvl tm out n fa fb
      lvl=$(awk -v v="$vreg" 'BEGIN { printf "%.4f", v / 2 }')
      tm=$(awk -v a="$TMEAS0" -v b="$TSTOP" 'BEGIN { printf "%.6e", (a + b) / 2 }')
      if out=$("$MEAS" freq mismatch_range.dat --col 'v(p0)' --level "$lvl" --hyst 0.05 --from "$TMEAS0" --to "$TSTOP" 2> freq.err); then
        f=$(echo "$out" | sed -n 's/^freq_hz = *//p'); n=$(echo "$out" | sed -n 's/^edges = *//p')
      else n=0; fi
      if [ -n "$f" ] && [ "${n:-0}" -ge 3 ]; then
        fa=$("$MEAS" freq mismatch_range.dat --col 'v(p0)' --level "$lvl" --hyst 0.05 --from "$TMEAS0" --to "$tm" | sed -n 's/^freq_hz = *//p') || fa=""
        fb=$("$MEAS" freq mismatch_range.dat --col 'v(p0)' --level "$lvl" --hyst 0.05 --from "$tm" --to "$TSTOP" | sed -n 's/^freq_hz = *//p') || fb=""
        if [ -n "$fa" ] && [ -n "$fb" ]; then ppm=$(awk -v a="$fa" -v b="$fb" 'BEGIN { printf "%.1f", (b / a - 1) * 1e6 }')
        else echo "mismatch_range: seed $SEED, $cs: a half-window holds too few edges for settle_ppm" >&2; st=3; f=-1; fi
      else
        echo "mismatch_range: seed $SEED, $cs: the ring does not swing (${n:-0} edges of p0 through $lvl V in the window)" >&2; st=3; f=-1
      fi
    else
      echo "mismatch_range: seed $SEED, $cs: the transient failed:" >&2; { grep -v '^ *$' tran.err | tail -n 3 >&2 || true; }; st=1
      vreg=$(log_value mr_tran.log vreg_v 2> /dev/null) || vreg=""
    fi
  else
    echo "mismatch_range: seed $SEED, $cs: no operating point on any of four tries:" >&2; grep -v '^ *$' op_try4.err | tail -n 3 >&2 || true
  fi
  [ "${MRANGE_KEEP:-}" = 1 ] || rm -f mismatch_range.dat
  [ -n "$vreg" ] || vreg=$(log_value mr_op.log vreg_op 2> /dev/null) || vreg=-1
  { echo "failed = $st"; echo "f_hz = $f"; echo "vreg_v = $vreg"; echo "settle_ppm = $ppm"
    echo "run_minutes = $(awk -v s="$(( $(date +%s) - t0 ))" 'BEGIN { printf "%.2f", s / 60 }')"; } > result.txt
  cd ..
}

# run_seed K: the seed's cells, then each case in its own folder; the processor time at the end
run_seed() {
  local k=$1 sd c
  SEED=$k
  sd="$SIGNOFF_DIR/$(printf 's%02d' "$k")"
  rm -rf "$sd"; mkdir -p "$sd"; cd "$sd"
  { echo "* seed $k: the blocks with every FinFET's delvtrand (benches/lib/mismatch.sh)"
    for c in $CELLS; do mismatch_cell "$k" "$c" "${MISMATCH_SRC[$c]}" "$c.sp"; echo ".include \"$sd/$c.sp\""; done
    mismatch_cell "$k" pmux_front "$FRONT" pmux_front.sp pasco_pmux; echo ".include \"$sd/pmux_front.sp\""; } > cells.sp
  for c in $CASES; do case_run "$c"; done
  mismatch_cpu_minutes > cpu.txt
}

mismatch_run_seeds mismatch_range "$JOBS" $SEEDS
failed=$MISMATCH_FAILED

# ---- the figures: one row a seed and case ("sNN case failed f_hz vreg ppm minutes"); a seed
# with no result (its script stopped) is a failed run
fig() { sed -n "s/^$2 = //p" "$1" | tail -n 1; }
rows=""; cpu=0
for k in $SEEDS; do
  n=$(printf 's%02d' "$k"); sd="$SIGNOFF_DIR/$n"
  for c in $CASES; do
    r="$sd/$c/result.txt"
    if [ -s "$r" ]; then rows+="$n $c $(fig "$r" failed) $(fig "$r" f_hz) $(fig "$r" vreg_v) $(fig "$r" settle_ppm) $(fig "$r" run_minutes)"$'\n'
    else rows+="$n $c 1 -1 -1 0 0"$'\n'; fi
  done
  [ -s "$sd/cpu.txt" ] && cpu=$(awk -v a="$cpu" -v b="$(fig "$sd/cpu.txt" cpu_minutes)" 'BEGIN { print a + b }')
done
printf '%s' "$rows" > "$SIGNOFF_DIR/seeds.txt"
unmet=0
for c in $CASES; do
  awk -v cs="$c" -v gt="$GOAL_TOP" -v gb="$GOAL_BOT" '
    $2 != cs { next }
    NF != 7 { print "mismatch_range: an incomplete result: " $0 > "/dev/stderr"; bad = 1; next }
    { ns++; st = $3 + 0; f = (st == 0) ? $4 / 1e9 : -1
      printf "f_%s_ghz_%s = %.5g\nvreg_%s_v_%s = %.4f\nsettle_%s_ppm_%s = %.4g\nfailed_%s_%s = %d\nrun_minutes_%s_%s = %.2f\n", \
        cs, $1, f, cs, $1, $5, cs, $1, $6, cs, $1, st, cs, $1, $7
      cm += $7
      if (st != 0) { nf++; next }
      n++; sf += f; qf += f * f; sv += $5; qv += $5 * $5
      a = ($6 < 0) ? -$6 : $6; if (a > pmax) pmax = a
      if (cs == "top") { if (f >= gt) met++; if (n == 1 || f < w) { w = f; ws = $1 } }
      else             { if (f <= gb) met++; if (n == 1 || f > w) { w = f; ws = $1 } } }
    END {
      if (n > 0) {
        printf "f_%s_%s_ghz = %.5g\nf_%s_worst_seed = %d\n", cs, (cs == "top") ? "min" : "max", w, cs, substr(ws, 2) + 0
        m = sf / n; printf "f_%s_mean_ghz = %.5g\n", cs, m
        if (n > 1) { v = (qf - n * m * m) / (n - 1); if (v < 0) v = 0; printf "f_%s_sd_ghz = %.4g\n", cs, sqrt(v) }
        mv = sv / n; printf "vreg_%s_mean_v = %.4f\n", cs, mv
        if (n > 1) { v = (qv - n * mv * mv) / (n - 1); if (v < 0) v = 0; printf "vreg_%s_sd_mv = %.2f\n", cs, 1e3 * sqrt(v) }
        printf "settle_%s_ppm_max = %.4g\n", cs, pmax
      }
      printf "seeds_%s = %d\nseeds_%s_met = %d\nseeds_failed_%s = %d\nrun_minutes_%s = %.1f\n", cs, ns, cs, met + 0, cs, nf + 0, cs, cm
      if (bad || n == 0) exit 2
      if (nf > 0 || met < ns) exit 1 }' "$SIGNOFF_DIR/seeds.txt" || unmet=1
done
echo "core_minutes = $(awk '{ s += $7 } END { printf "%.1f", s + 0 }' "$SIGNOFF_DIR/seeds.txt")"
echo "cpu_minutes = $(awk -v c="$cpu" 'BEGIN { printf "%.1f", c }')"
echo "bench_minutes = $(awk -v s="$(( $(date +%s) - T_START ))" 'BEGIN { printf "%.1f", s / 60 }')"
[ -z "$failed" ] || { echo "mismatch_range: seeds whose script stopped (printed as failed):$failed" >&2; exit 9; }
[ "$unmet" = 0 ] || { echo "mismatch_range: a seed failed or missed its goal (seeds.txt)" >&2; exit 9; }
