#!/bin/bash
# Bench `spacing` (row phase_spacing): the eight phases at the phase mux's output at 3.5 GHz,
# untrimmed, every FinFET's threshold drawn from N(0, vt_sigma) by seed, 20 fixed seeds; and the
# mux's hand-over timing on the same runs.
# Run through signoff (the row is judged at ss_hot):
#   signoff sim signoff/pasco.toml spacing --corner ss_hot
# Blocks (transistors, the seed's thresholds on every FinFET): pasco_bias, pasco_ldo, pasco_vco,
# pasco_pmux, pasco_counter, pasco_retime, pasco_outbuf, wired as in spice/pasco_pll.sp, each
# loaded by its next stage (the counter and the retiming flop on ck, the output buffer into
# 50 fF on p0, a kit inverter on fb); decks benches/spacing_op.sp and benches/spacing_seed.sp.
#
# The draw (benches/lib/mismatch.sh): seed k (the 20 fixed seeds 1 to 20; `make spacing-200`
# runs 1 to 200) gives every FinFET instance of those blocks its own delvtrand, vt_sigma times a
# standard normal draw seeded by the cell's and the instance's names and k, a literal on its
# instance line in the seed's copy of the block's file. The kit's cells at the bench's edge
# (BUFx2, INVx2) draw nothing.
#
# The tuning (benches/spacing_seed.sp says how): each seed from its own operating point, a band
# by the sequencer's search at the hold level (the window's middle) and vctrl inside the pump's
# window, by the deck's own control block in one transient; the window is the nominal pump's at
# the corner (benches/lib/pump_window.sh, the pump's DC sweeps in this run; the pump is not in
# this deck and draws no mismatch here). A seed whose band 0 at the window's top stays below
# 3.5 GHz is measured there, printed, counted in seeds_short, and fails the bench (exit 9, after
# every figure is printed); it is never dropped.
#
# Figures, one `name = number` line each (ps unless named):
#   spacing_rms_ps        the worst seed's rms of the eight step errors at ck against Tvco/8:
#                         each phase's place at ck against the ring's own phase (p0's edges),
#                         from the edges that the mux makes while it holds the phase, from the
#                         first change of sel to the end (pasco_measure spacing --by-ref --held;
#                         the walk: eight single steps, then a burst of seven)
#   step_edge_shift_max_ps   the first ck edge after a step against its phase's held edges: the
#                         largest over the seeds (signed; a hand-over effect of the mux, outside
#                         the row's static spacing), and step_edge_shift_mean_lo_ps / _hi_ps the
#                         range of the seeds' means
#                         (a seed short of 3.5 GHz counts, measured at its best frequency)
#   spacing_mean_ps, spacing_sd_ps, spacing_min_ps   over the seeds; spacing_worst_seed;
#   spacing_rms_reached_ps the worst of the seeds that reached 3.5 GHz, seeds_reached their count
#   handover_margin_ps    the least, over every step of every seed, of the time from the enable
#                         flop's stage-1 node settling (the clearing flop's rising, the setting
#                         flop's falling) to the edge that samples it (pasco_measure handover)
#   handover_margin_clear_ps, handover_margin_set_ps   the same for each kind of flop
#   handover_overlap_ps   the longest time that two enables were on together (0 when never)
#   handover_bursts_min   the fewest steps on consecutive ck periods that a seed's run held
#   seeds, seeds_short    seeds run, and those whose band 0 at the window's top is below 3.5 GHz
#   seeds_dead            of those, the seeds with no spacing to measure (a vreg far low):
#                         no_spacing_sNN = 1 where the ring does not swing at the start band and
#                         the hold level (f_top_ghz_sNN = 0), 2 where it runs but its phases do
#                         not clock the divider; with vreg_op_v_sNN; they count as short
#   f_top_ghz_min         the lowest band-0 frequency at the window's top over the seeds
#   and for each seed sNN: f_top_ghz_sNN, band_sNN, vctrl_v_sNN, f_ghz_sNN (the ring's frequency
#   in the measured window), spacing_rms_ps_sNN, handover_margin_ps_sNN, handover_overlap_ps_sNN,
#   vreg_v_sNN, run_minutes_sNN
#   bench_minutes; core_minutes, the seeds' wall minutes summed (the wait for a core included,
#   where runs outnumber the cores, as tools/run_cost.sh counts every bench); cpu_minutes, their
#   processor time (benches/lib/mismatch.sh, mismatch_cpu_minutes)
# Results (transistors, mismatch; ss_hot; this bench on seeds 1 to 17 and, past its time-out at
#   two jobs, SPACING_SEEDS="18 19 20"; the ring of spice/pasco_vco.sp with the bias and LDO of
#   the 0.86 vdd supply): no seed short of 3.5 GHz (band 0 at the window's top 5.17 GHz or more);
#   15 seeds measured, 1.45 to 6.42 ps rms (mean 3.86, sd 1.28), hand-over margin 53.6 ps at the
#   least, no overlap; seeds 2, 13, 15, 18 and 19 stop in the measure (the first edge after a
#   step too far from its phase's held edges: docs/notes/spacing-step-edge-ring-nodes.md). The
#   earlier ring's figures: docs/notes/bench-header-history.md. The 200 seeds are in the README;
#   docs/notes/spacing-bench-measure.md and docs/notes/spacing-bench-far-seeds.md say how the
#   measure and the far seeds' handling came to be.
# Knobs: SPACING_NSEEDS=N runs seeds 1 to N (`make spacing-200`); SPACING_SEEDS (a list of seed
# numbers, default 1..20, for development runs), SPACING_JOBS (the
# seeds' runs at once, one ngspice thread each; default the machine's cores, at most 8),
# SPACING_TSTEP (the largest step, default 5 ps, the loop deck's), SPACING_KEEP=1 keeps each
# seed's waveform (spacing_seed.dat, about 10 MB) after it is measured.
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
[ -x "$MEAS" ] || { echo "spacing: $MEAS is missing (make build)" >&2; exit 3; }
VDD=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
SEEDS=${SPACING_SEEDS:-$MISMATCH_SEEDS}
if [ -n "${SPACING_NSEEDS:-}" ]; then
  [[ "$SPACING_NSEEDS" =~ ^[1-9][0-9]*$ ]] || { echo "spacing: SPACING_NSEEDS is '$SPACING_NSEEDS', not a count" >&2; exit 3; }
  SEEDS=$(seq 1 "$SPACING_NSEEDS" | tr '\n' ' ')
fi
ncores=$(getconf _NPROCESSORS_ONLN 2> /dev/null || echo 2)
JOBS=${SPACING_JOBS:-$(( ncores < 8 ? ncores : 8 ))}
TSTEP=${SPACING_TSTEP:-$LOOP_DECK_TSTEP}
FT=3.5e9
# the start band: where the ring's nominal 3.5 GHz lies at the hold level (the band tables at the
# hold level in spice/pasco_vco.sp's header: tt band 7, ss_hot band 4, ff_cold band 10); the
# search moves from there
case "${SIGNOFF_CORNER:-tt}" in
  ss_hot)  BSTART=4 ;;
  ff_cold) BSTART=10 ;;
  *)       BSTART=7 ;;
esac
CELLS="pasco_bias pasco_ldo pasco_vco pasco_pmux pasco_counter pasco_retime pasco_outbuf"

# ---- the pump's window at this corner (nominal)
mkdir -p "$SIGNOFF_DIR/window"
pump_window_run "$SIGNOFF_DIR/window"
VLOW=$WIN_LO; VTOP=$WIN_HI
VMID=$(awk -v a="$WIN_LO" -v b="$WIN_HI" 'BEGIN { printf "%.4f", (a + b) / 2 }')
echo "window_lo_v = $VLOW"
echo "window_hi_v = $VTOP"
echo "hold_level_v = $VMID"

# ---- the block files, from signoff's cell netlist
declare -A MISMATCH_SRC
mismatch_sources spacing $CELLS

HALF=$(awk -v v="$VDD" 'BEGIN { printf "%.4f", v / 2 }')
Q0=$(awk -v v="$VDD" 'BEGIN { printf "%.4g", 0.8 * v }')
# the start band's code bits b0..b3 (0 or 1)
BIT=( $(( BSTART & 1 )) $(( (BSTART >> 1) & 1 )) $(( (BSTART >> 2) & 1 )) $(( (BSTART >> 3) & 1 )) )

# run_seed K: one seed in its own folder; writes result.txt there (or fails)
run_seed() {
  local k=$1 sd t0 c
  sd="$SIGNOFF_DIR/$(printf 's%02d' "$k")"
  rm -rf "$sd"; mkdir -p "$sd"; cd "$sd"
  t0=$(date +%s)
  { echo "* seed $k: the bench's blocks with every FinFET's delvtrand (benches/spacing.sh)"
    for c in $CELLS; do mismatch_cell "$k" "$c" "${MISMATCH_SRC[$c]}" "$c.sp"; echo ".include \"$sd/$c.sp\""; done; } > cells.sp
  fill spacing_op.sp spacing_op.sp HEADER="$SIGNOFF_HEADER" NETLIST="$sd/cells.sp" KIT="$KIT" VCTRL="$VMID" \
       B0="${BIT[0]}" B1="${BIT[1]}" B2="${BIT[2]}" B3="${BIT[3]}"
  # the operating point: as the deck stands; where it fails (a far seed: Newton's iterates to NaN,
  # then a time step too small in the transient op), with ngspice's gmin and source stepping on;
  # then with no guess either. Each try is its own run; the one that found a point is named.
  local try
  for try in 1 2 3; do
    case $try in
      2) sed -i 's/^\.options method=trap klu gminsteps=0 noopiter$/.options method=trap klu/' spacing_op.sp ;;
      3) sed -i -e '/^\.nodeset /d' -e '/^+ v(xvco\.q4)=/d' spacing_op.sp ;;
    esac
    rm -f spacing_op.ic
    if ( spice_run spacing_op.sp spacing_op.log && op_run_ok spacing_op.log "spacing: seed $k" ) 2> op_try$try.err; then
      [ "$try" = 1 ] || echo "spacing: seed $k: the operating point on try $try (op_try*.err)" >&2
      break
    fi
    [ "$try" != 3 ] || { echo "spacing: seed $k: no operating point on any of three tries" >&2; cat op_try*.err >&2; exit 6; }
  done
  need_file spacing_op.ic "the operating point's node file"
  # the ring's pair q0/q4 set apart (q0 at 0.8 vdd, q4 at 0): this deck starts from the
  # operating point, where the ring's own start-up has ended (spice/pasco_vco.sp), so it sets a
  # pair apart itself; the ring's start from a power-up with these seeds is `make mismatch-start`
  sed -e '/^\*/d' -e "s/^\.ic v(xvco\.q0) = .*/.ic v(xvco.q0) = $Q0/" \
      -e 's/^\.ic v(xvco\.q4) = .*/.ic v(xvco.q4) = 0/' spacing_op.ic > spacing_ic.inc
  grep -q "xvco\.q0) = $Q0" spacing_ic.inc || { echo "spacing: no ring node q0 in seed $k's operating point" >&2; exit 6; }
  local vreg plvl
  vreg=$(log_value spacing_op.log vreg_op)
  plvl=$(awk -v v="$vreg" 'BEGIN { printf "%.4f", v / 2 }')
  fill spacing_seed.sp spacing_seed.sp HEADER="$SIGNOFF_HEADER" NETLIST="$sd/cells.sp" KIT="$KIT" IC="$sd/spacing_ic.inc" \
       TRST=3e-9 TRST2=3.02e-9 TSETTLE=10e-9 BSTART="$BSTART" VMID="$VMID" VTOP="$VTOP" VLOW="$VLOW" FT="$FT" FTOL=2e-3 NITER=4 \
       PLVL="$plvl" HALF="$HALF" VDD="$VDD" \
       B0="{${BIT[0]}*vdd}" B1="{${BIT[1]}*vdd}" B2="{${BIT[2]}*vdd}" B3="{${BIT[3]}*vdd}" \
       TSTEP="$TSTEP" TSTOP=200e-9
  SPICE_PAUSES=1 spice_run spacing_seed.sp spacing_seed.log
  local dead
  dead=$(log_value spacing_seed.log tune_dead)
  if [ "$dead" != 0 ]; then
    # 1: the ring does not swing at the start band (no frequency); 2: it runs but its phases do
    # not clock the divider (no ck, so no spacing); either way the seed is short
    { echo "dead = $dead"; echo "vreg_op_v = $vreg"; echo "f_top_hz = $(log_value spacing_seed.log tune_ftop_hz)"
      echo "run_minutes = $(awk -v s="$(( $(date +%s) - t0 ))" 'BEGIN { printf "%.2f", s / 60 }')"; mismatch_cpu_minutes; } > result.txt
    if [ "$dead" = 1 ]; then
      echo "spacing: seed $k: the ring does not swing at band $BSTART and the hold level (vreg $vreg V at the operating point)" >&2
    else
      echo "spacing: seed $k: the ring runs but tc never rises: the phases do not clock the divider (vreg $vreg V at the operating point)" >&2
    fi
    rm -f spacing_seed.dat
    return 0
  fi
  local tm tend ftune
  tm=$(log_value spacing_seed.log tmeas0_s)
  ftune=$(log_value spacing_seed.log tune_f_hz)
  tend=$(log_value spacing_seed.log pasco_tend)
  need_file spacing_seed.dat "seed $k's waveform"
  { echo "band = $(log_value spacing_seed.log tune_band)"
    echo "vctrl_v = $(log_value spacing_seed.log tune_vctrl_v)"
    echo "f_tune_hz = $(log_value spacing_seed.log tune_f_hz)"
    echo "f_top_hz = $(log_value spacing_seed.log tune_ftop_hz)"
    echo "f_hold_hz = $(log_value spacing_seed.log tune_fhold_hz)"
    echo "short = $(log_value spacing_seed.log tune_short)"
    echo "vreg_v = $(log_value spacing_seed.log vreg_v)"
    "$MEAS" freq spacing_seed.dat --col 'v(p0)' --level "$plvl" --hyst 0.05 --from "$tm" --to "$tend" | sed -n 's/^freq_hz = /f_hz = /p'
    # ck's edges up to two ring periods before the end, so that p0's edges bracket every one
    "$MEAS" spacing spacing_seed.dat --col 'v(ck)' --level "$HALF" --hyst 0.05 --ref 'v(p0)' --ref-level "$plvl" \
            --from "$tm" --to "$(awk -v t="$tend" -v f="$ftune" 'BEGIN { printf "%.6e", t - 2 / f }')" --by-ref --held \
      | sed -e 's/^/spacing_/' -e 's/^spacing_spacing_/spacing_/'
    "$MEAS" handover spacing_seed.dat --level "$HALF" --from "$tm" --to "$tend"
    echo "run_minutes = $(awk -v s="$(( $(date +%s) - t0 ))" 'BEGIN { printf "%.2f", s / 60 }')"; mismatch_cpu_minutes
  } > result.tmp
  [ "${SPACING_KEEP:-}" = 1 ] || rm -f spacing_seed.dat
  mv result.tmp result.txt
}

# ---- the seeds, JOBS at once
mismatch_run_seeds spacing "$JOBS" $SEEDS
failed=$MISMATCH_FAILED

# ---- the figures
fig() { sed -n "s/^$2 = //p" "$1" | tail -n 1; }
rows=""; dead=""
for k in $SEEDS; do
  r="$SIGNOFF_DIR/$(printf 's%02d' "$k")/result.txt"
  [ -s "$r" ] || continue
  n=$(printf 's%02d' "$k")
  d=$(fig "$r" dead)
  if [ -n "$d" ] && [ "$d" != 0 ]; then dead+="$n $(fig "$r" vreg_op_v) $(fig "$r" run_minutes) $d $(fig "$r" f_top_hz) $(fig "$r" cpu_minutes)"$'\n'; continue; fi
  rows+="$n $(fig "$r" f_top_hz) $(fig "$r" band) $(fig "$r" vctrl_v) $(fig "$r" f_hz) $(fig "$r" spacing_sys_rms_ps)"
  rows+=" $(fig "$r" handover_margin_ps) $(fig "$r" handover_margin_clear_ps) $(fig "$r" handover_margin_set_ps)"
  rows+=" $(fig "$r" handover_overlap_ps) $(fig "$r" handover_bursts) $(fig "$r" short) $(fig "$r" vreg_v) $(fig "$r" run_minutes)"
  rows+=" $(fig "$r" spacing_step_edge_shift_max_ps) $(fig "$r" spacing_step_edge_shift_mean_ps) $(fig "$r" cpu_minutes)"$'\n'
done
printf '%s' "$rows" > "$SIGNOFF_DIR/seeds.txt"
printf '%s' "$dead" > "$SIGNOFF_DIR/seeds_dead.txt"
awk 'NF != 6 { print "spacing: a result without spacing is incomplete: " $0 > "/dev/stderr"; exit 1 }
  { printf "f_top_ghz_%s = %.5g\nno_spacing_%s = %d\nvreg_op_v_%s = %.4f\nrun_minutes_%s = %.2f\n", $1, $5 / 1e9, $1, $4, $1, $2, $1, $3 }' \
  "$SIGNOFF_DIR/seeds_dead.txt" || fails=1
ndead=$(grep -c . "$SIGNOFF_DIR/seeds_dead.txt" || true)
fdead=$(awk 'NR == 1 || $5 < m { m = $5 } END { printf "%.6g", m + 0 }' "$SIGNOFF_DIR/seeds_dead.txt")
deadmin=$(awk '{ s += $3 } END { printf "%.2f", s + 0 }' "$SIGNOFF_DIR/seeds_dead.txt")
deadcpu=$(awk '{ s += $6 } END { printf "%.2f", s + 0 }' "$SIGNOFF_DIR/seeds_dead.txt")
awk -v nseeds="$(wc -w <<< "$SEEDS")" -v ndead="$ndead" -v deadmin="$deadmin" -v fdead="$fdead" -v deadcpu="$deadcpu" '
  NF != 17 { print "spacing: a seed'\''s result is incomplete: " $0 > "/dev/stderr"; bad = 1; next }
  { n++; s = $6 + 0; sum += s; sq += s * s
    if (n == 1 || s > worst) { worst = s; ws = $1 } if (n == 1 || s < least) least = s
    if ($12 == 0) { nr++; if (nr == 1 || s > wr) wr = s }
    if (n == 1 || $7 < hm) hm = $7; if (n == 1 || $8 < hc) hc = $8; if (n == 1 || $9 < hs) hs = $9
    if (n == 1 || $10 > ho) ho = $10; if (n == 1 || $11 < hb) hb = $11
    if (n == 1 || $2 < ftm) ftm = $2; short += $12; cm += $14; cpu += $17
    printf "f_top_ghz_%s = %.5g\nband_%s = %d\nvctrl_v_%s = %.4f\nf_ghz_%s = %.5g\n", $1, $2 / 1e9, $1, $3, $1, $4, $1, $5 / 1e9
    printf "spacing_rms_ps_%s = %.4g\nhandover_margin_ps_%s = %.4g\nhandover_overlap_ps_%s = %.4g\n", $1, s, $1, $7, $1, $10
    printf "vreg_v_%s = %.4f\nrun_minutes_%s = %.2f\nstep_edge_shift_max_ps_%s = %.4g\n", $1, $13, $1, $14, $1, $15
    a = ($15 < 0) ? -$15 : $15; if (n == 1 || a > esa) { esa = a; es = $15 }; if (n == 1 || $16 < emn) emn = $16; if (n == 1 || $16 > emx) emx = $16 }
  END {
    printf "seeds = %d\nseeds_dead = %d\n", n + ndead, ndead
    if (n == 0) exit 1
    m = sum / n; v = (n > 1) ? (sq - n * m * m) / (n - 1) : 0; if (v < 0) v = 0
    printf "spacing_rms_ps = %.4g\nspacing_mean_ps = %.4g\nspacing_sd_ps = %.4g\nspacing_min_ps = %.4g\n", worst, m, sqrt(v), least
    printf "spacing_worst_seed = %d\n", substr(ws, 2) + 0
    if (nr > 0) printf "spacing_rms_reached_ps = %.4g\n", wr
    printf "seeds_reached = %d\n", nr
    printf "handover_margin_ps = %.4g\nhandover_margin_clear_ps = %.4g\nhandover_margin_set_ps = %.4g\n", hm, hc, hs
    printf "handover_overlap_ps = %.4g\nhandover_bursts_min = %d\n", ho, hb
    printf "step_edge_shift_max_ps = %.4g\nstep_edge_shift_mean_lo_ps = %.4g\nstep_edge_shift_mean_hi_ps = %.4g\n", es, emn, emx
    if (ndead > 0 && fdead < ftm) ftm = fdead
    printf "seeds_short = %d\nf_top_ghz_min = %.5g\ncore_minutes = %.1f\ncpu_minutes = %.1f\n", short + ndead, ftm / 1e9, cm + deadmin, cpu + deadcpu
    if (bad || n + ndead < nseeds) exit 1 }' "$SIGNOFF_DIR/seeds.txt" || fails=1
echo "bench_minutes = $(awk -v s="$(( $(date +%s) - T_START ))" 'BEGIN { printf "%.1f", s / 60 }')"
[ -z "$failed" ] || { echo "spacing: seeds that gave no figure:$failed" >&2; exit 9; }
[ -z "${fails:-}" ] || exit 9
short=$(awk -v d="$ndead" '{ s += $12 } END { print s + d }' "$SIGNOFF_DIR/seeds.txt")
[ "$short" = 0 ] || { echo "spacing: $short seed(s) short of 3.5 GHz at band 0 and the window's top (f_top_ghz_sNN)" >&2; exit 9; }
