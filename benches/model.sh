#!/bin/bash
# Bench `model`: the loop model at one corner, from block decks run here at the same corner.
#   signoff sim signoff/pasco.toml model --corner tt      (also ss_hot, ff_cold)
# Benches share no results and write no cache: each run simulates every block it uses, writes
# the model's parameter file (model_params.txt in the run folder) and runs
# build/cmake/model/pasco_model on it. It runs only what the parameter file takes. Stages,
# each in its own folder of the run; pump, ldo and ring run side by side as background jobs
# (one ngspice thread each), op waits for ring, kvreg and divider run side by side after op,
# noise runs beside them after op, params waits for every one of them, and the bench fails if any
# stage fails:
#   pump/     benches/pump.sh's decks (pasco_bias, pasco_pfd, pasco_cp, pasco_lpf; PUMP_TRIM = 6,
#             PUMP_FOR_MODEL = 1, PUMP_MAXSTEP = 1p): up and down current at 0.325 V for every trim, trim 6 at 0.15
#             and 0.50 V, each trim's window, leakage, the hold's level (pump idle; and with up
#             on at trim 15, with the hold's source resistance from the two), the PFD's shortest
#             up and dn pulses, the charge a cycle against phase error at 0.325 V (13 errors,
#             -200 to 200 ps) and at zero error at 0.15 and 0.50 V. Left out (no parameter
#             comes from them): the hold's release deck and the band search's decks
#   ldo/      benches/ldo.sh's decks (pasco_bias loaded by pasco_cp, pasco_ldo, the real ring as
#             its load; LDO_FOR_MODEL = 1): vreg, its start from en (the sequencer's 128 ns fast
#             start), the ring's start from the power-up (ring_start_ns: the stage fails if the
#             ring does not start), the supply rejection at 3 points a decade from 10 kHz to
#             1 GHz. Left out
#             (no parameter comes from them): the start deck's 100 MHz ripple after 150 ns and
#             the noise deck (no parameter takes vreg's noise: the noise stage's Noise, below)
#   ring/     every band at vctrl 0.15 to 0.50 V by 0.05 V and at 0.325 V (the model's nine-point
#             table), at the loop deck's largest step of 5 ps (below), in one
#             transient (benches/lib/ring_sweep.sh, the ring bench's deck): pasco_bias,
#             pasco_ldo and pasco_vco from {vdd}, p0 into pasco_outbuf and 50 fF, and every phase
#             loaded by what it drives in the phase mux (benches/lib/pmux_front.sp: its
#             level-restoring inverter, whose own fan-out is one 8-fin inverter, and on p1..p7 the
#             mux's dummy of the outbuf's first stage) in place of the whole mux (how close that
#             load came to the whole mux: docs/notes/bench-header-history.md). The pump's
#             window at each trim is printed by the pump stage; the table's
#             points are the model's fixed keys (model/ring_vco.h), and the window's ends are the
#             model's cp_window keys, not a table point.
#   op/       the supply chain's operating point at the band and vctrl where the ring runs at
#             3.5 GHz (from ring/: the band whose crossing lies nearest 0.325 V)
#   kvreg/    from that point: vreg moved by -10 and +10 mV through the LDO's own reference input
#             (a source Vkick between the bias's vref and the LDO's, 0 V at the operating point),
#             ring loaded as in ring/, 10 ns a level, p0's frequency and vreg's mean over the
#             last 4 ns: the ring's gain to vreg
#   divider/  from that point: pasco_pmux -> pasco_counter (n = 9) -> pasco_retime behind the
#             ring, pasco_outbuf on p0, sel stepped 0..7 by levels through kit buffers (no
#             logic): the mean delay from phase k's edge to ck, each phase's error at ck against
#             k/8 of the ring's period (mean removed), ck to tc, ck to fb
#   noise/    from that point, beside kvreg and divider: the ring's impulse sensitivity function
#             (benches/model_isf.sp: the ring loaded as in kvreg/, first run without kicks to
#             24 periods past 10 ns for the ring's own period in this deck, then 32 charge kicks
#             of 0.3 fC into its node q0, five of those periods apart and a 32nd of one later in
#             the cycle each time, against the same deck with the opposite kicks, the two side
#             by side (isf_table_period_ps, isf_pre_period_ps: the band table's period and the
#             unkicked run's);
#             pasco_measure isf reads each kick's phase shift from p0's edges), the node's noise
#             at 32 bias points of the cycle (benches/model_noise.sp: .noise of q0's current
#             with the ring's nodes held at their values of one cycle before the first kick, at
#             the kicks' phases, and its capacitance; and vsn's footers' noise referred to vctrl;
#             pasco_measure ringnoise), the pump's output noise with up and dn on
#             (benches/model_cpnoise.sp; pasco_measure noisefit): the parameter file's noise keys
# Noise: random jitter is an estimate from simulated sensitivities and device noise (ngspice has no
# periodic noise analysis and its devices are silent in transient). The ring's: the ISF
# Gamma(x) = 2 pi dphi q_max / q_kick (dphi in cycles, positive when the edges come earlier;
# q_max the node's mean capacitance over the cycle times its swing) of node q0 stands for the
# eight nodes (the ring's symmetry: the same devices and loads on every node, p0's extra load
# behind its buffer; the nodes' noise uncorrelated); with q0's white noise S_w(x) and flicker
# K(x)/f at the kicks' phases, L(f) = 8 Gamma_eff_rms^2 S_w / (2 q_max^2 (2 pi f)^2) (1 + f_1
# (Gamma_eff_dc / Gamma_eff_rms)^2 / f) (A. Hajimiri and T. H. Lee, "A General Theory of Phase
# Noise in Electrical Oscillators", IEEE JSSC 1998, Sections III to V; measure/phase_noise.h has
# the cycle's averages). vsn's footers (held steady by Cvsn, their bias the same all cycle): their
# noise current into vsn as the noise voltage on vctrl that moves their current as much
# (benches/model_noise.sp), white plus flicker. The kit's BSIM-CMG has its flicker model on (the card's noise section
# is empty: NOIA, NOIB, NOIC at the model's defaults), so .noise gives both. The pump's white
# density (one side on: the both-on figure over sqrt(2)) and its flicker corner, fitted up to
# 125 MHz. R1: 4 k T R1 at the corner's temperature and R scale (the model). The reference's
# own jitter is an input of the specification's system, not the IP's, and the specification
# states none: ref_jitter_fs_rms = 0, rj_ref_ps = 0 (the reason on stderr). The model's analytic
# noise stage (model/loop_noise.h) shapes each source by the linearised loop at M = 14 (3.5 GHz,
# integer mode, spread off) and writes the spectrum (noise/pn_spectrum.txt); pasco_measure
# pnjitter integrates it from 10 kHz to 125 MHz: rj_ps = sqrt(2 integral L df) / (2 pi f0). Not
# in it: the noise of the supply chain (bias, LDO: the README's separate estimate), the ring's nodes'
# correlations, the PFD's own noise, and the PFD's sampling (a continuous-time model). No
# ref_spur_dbc or ppr_db (they need C++ spectrum code with known-answer tests in measure/, which
# does not exist yet).
# Figures, one `name = number` line each (figures of the rows first):
#   bw_mhz, peaking_db   six lines each, M = 9 to 14 in order: the model's linearised run
#                 (bw_m<M>_run_mhz, peaking_m<M>_run_db) after a cold start through the
#                 sequencer's band search and trim (benches/model_bandwidth.txt; M = 9 runs at
#                 N_F = 9.95, the bottom of the ratio's span, its linearised run over 40 us windows
#                 where the MASH's dither averages out); beside them bw_m<M>_band, _trim,
#                 _delta (the gain measurement's N1 - N0, the CAL register), _hold_share_pct (the
#                 band's frequency at the hold level over the target's, less 1, in %), _vctrl_v,
#                 _icp_ua, _kvco_ghz_per_v, and the small-signal equations' bw_m<M>_eq_mhz,
#                 peaking_m<M>_eq_db, pm_m<M>_eq_deg
#   bw_ring_pm3_min_mhz, bw_ring_pm3_max_mhz   the same runs with every band table's
#                 frequencies times 0.97 and times 1.03 (a ring 3 % off its tables: the
#                 calibration's robustness), the least and the largest of the twelve; beside
#                 them bw_ring_<0p97|1p03>_m<M>_band, _trim, _delta, _run_mhz
#   vlock_from_hold_mv   the largest |vctrl at lock - Vh| over the bandwidth runs (each M's vctrl
#                 mean over the last 100 cycles of its lock wait) and over both ends of the spread
#                 at N_F = 10 and 14 (the largest and smallest 100-cycle mean of vctrl over the last
#                 triangle of an 80 us spread run from a cold start, in the same model run), Vh the
#                 hold level cp_vchold_v (vlock_hold_v); which run gave it: vlock_from_hold_m (M),
#                 vlock_from_hold_spread_end (0 a bandwidth run, 1 the spread's top, -1 its
#                 bottom), with vlock_from_hold_signed_mv and vlock_from_hold_vctrl_v
#   spread_depth_pct   two lines, 2.48 GHz (N_F = 9.95: m = 9, f = 498074, its spread reaching
#                 down to 2.475 GHz) then 3.5 GHz (N_F = 14): spread mode from a cold start, 80 us,
#                 over the last triangle (spread_<g>_mean_error_ppm beside it)
#   cold_lock_us  two lines, the same two ratios in fractional mode: reset to the logic's lock
#                 through the LDO's start, the band search and the trim (benches/model_cold.txt,
#                 25 us); cold_<g>_band, _trim, _vctrl_v, _freq_error_ppm, _cal_fail beside it
#   cold_<g>_settle_time_us  beside each cold_lock_us: the last time the 100-cycle mean is off
#                 N_F f_ref by more than 200 ppm; cold_<g>_held_search_drift_mv (vctrl over the
#                 band search with the PFD in reset), cold_<g>_hold_up_level_v (the model's held
#                 level with up on at trim 15) beside cold_<g>_hold_up_bench_v (the pump stage's)
#   (the model against the transistor loop from the loop bench's preset start is the bench
#   loop's, on this bench's parameter files copied from CI: benches/lib/preset_agreement.sh)
#   model_us_per_s  the model's speed, the slowest of its four transient runs
#   rj_ps         random jitter, 10 kHz to 125 MHz at 3.5 GHz, spread off (row random_jitter): an
#                 estimate from simulated sensitivities and device noise through the linearised
#                 loop (above); beside it each source's share rj_vco_ps (the ring's nodes),
#                 rj_footer_ps (vsn's footers), rj_cp_ps, rj_r1_ps, rj_ref_ps (0: no reference
#                 noise stated), the loop's noise_f0_hz, noise_kpd_ua,
#                 noise_kvco_ghz_per_v, noise_pump_duty, the ring's free-running phase noise
#                 ring_pn_1mhz_dbc_hz and ring_pn_10mhz_dbc_hz (the noise stage's, and the model's
#                 noise_vco_pn_*: the same from the parameter file), ring_gamma_rms,
#                 ring_gamma_dc, ring_gamma_eff_rms, ring_gamma_eff_dc, ring_q_max_fc,
#                 ring_s_white_pa2_per_hz, ring_f_flicker_mhz, ring_f_corner_mhz (the 1/f^3
#                 corner), ring_fit_rms_max, isf_kicks, isf_period_ps, isf_dphi_max_cycles,
#                 isf_spread_max_fs (the largest spread of a kick's settled offsets),
#                 isf_phase_gap_max (the widest gap between the kicks' phases: the stage fails
#                 above 0.1 of the cycle), isf_kick_share_pct (q_kick / q_max: the stage fails
#                 above 3 %),
#                 cp_noise_pa_rthz, cp_noise_flicker_corner_mhz, ring_footer_nv_rthz,
#                 ring_footer_flicker_corner_mhz, ring_footer_fit_rms
#   band_3p5ghz, vctrl_3p5ghz_v, kvreg_*, div_*   the op, kvreg and divider stages' figures
#   bench_minutes   the bench's wall time
#   stage_<name>_min   each stage's wall minutes (the background stages' from their start)
#   core_minutes   the sum of the stages' own minutes: every stage runs one ngspice thread at a
#                 time, so this is the bench's cost in core-minutes (tools/run_cost.sh)
# Cost: the bench takes the ring stage, op and the divider stage one after another, the pump and
# ldo stages beside them, the noise stage (two transient decks side by side, then two .noise decks)
# beside kvreg and divider; it prints its own minutes (bench_minutes, stage_*_min, core_minutes),
# and the README's Cost of a run gives CI's.
# Development: MODEL_STAGES (a list of pump ldo ring op kvreg divider noise params model) runs only
# those stages in an existing folder; signoff empties the folder, so through signoff every
# stage runs.
# The script stops with a non-zero exit when a deck fails, a figure is missing (the parameter
# file must be whole) or the model fails (status 4 among them: a run whose vctrl left the ring's
# table or the pump's window, which gives no figure: model/README.md, What the model knows); a
# scenario without its figure exits 1 after printing the others.
set -euo pipefail
. benches/lib/spice.sh
. benches/lib/ring_sweep.sh
# every deck of this bench at niceness 10: in CI it runs beside the three loop runs, the
# sign-off's longest path, which keep a core each where the runs outnumber the cores
export SPICE_NICE=${SPICE_NICE:-10}
need_signoff_env
need_kit_cells
ROOT=$(pwd)
D=$SIGNOFF_DIR
VDD=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
MEAS="$ROOT/build/cmake/measure/pasco_measure"
MODEL="$ROOT/build/cmake/model/pasco_model"
[ -x "$MEAS" ] || { echo "model: $MEAS is missing (make build)" >&2; exit 3; }
[ -x "$MODEL" ] || { echo "model: $MODEL is missing (make build)" >&2; exit 3; }
STAGES=${MODEL_STAGES:-pump ldo ring op kvreg divider noise params model}
T_START=$(date +%s)
declare -A JPID JT0 SSEC
# stage_done NAME: a stage run in the foreground has ended (its time from T_STAGE)
stage_done() { SSEC[$1]=$(( $(date +%s) - T_STAGE )); echo "model: stage $1 took ${SSEC[$1]} s" >&2; T_STAGE=$(date +%s); }
# job_started NAME PID: a stage started in the background (its stderr in NAME/stage.err; its
# subshell writes its end time to NAME/stage.end, its EXIT trap: the stage's own time, whenever
# the bench waits for it)
job_started() { JPID[$1]=$2; JT0[$1]=$(date +%s); }
# job_wait NAME: wait for a background stage, pass its stderr on, and stop if it failed (once
# every other running stage has ended: no orphaned run)
job_wait() {
  local n=$1 rc=0 o
  [ -n "${JPID[$n]:-}" ] || return 0
  wait "${JPID[$n]}" || rc=$?
  unset "JPID[$n]"
  [ ! -s "$D/$n/stage.err" ] || cat "$D/$n/stage.err" >&2
  local t1; t1=$(cat "$D/$n/stage.end" 2> /dev/null || date +%s)
  SSEC[$n]=$(( t1 - JT0[$n] ))
  echo "model: stage $n took ${SSEC[$n]} s" >&2
  if [ "$rc" != 0 ]; then
    echo "model: stage $n failed (exit $rc); waiting for the stages still running" >&2
    for o in "${!JPID[@]}"; do wait "${JPID[$o]}" || true; done
    exit "$rc"
  fi
  T_STAGE=$(date +%s)
}
has() { [[ " $STAGES " == *" $1 "* ]]; }
T_STAGE=$T_START
# a stop in the foreground (a deck, a figure or the model failing) waits for the background
# stages still running, so that no ngspice run outlives the bench
trap 'rc=$?; if [ "$rc" != 0 ]; then for o in "${!JPID[@]}"; do wait "${JPID[$o]}" 2> /dev/null || true; done; fi' EXIT

# fig FILE NAME: the number of the line "NAME = number" in FILE (one only), or stop
fig() {
  local v n
  need_file "$1" "a stage's figures"
  n=$(grep -c -E "^$2 = " "$1" || true)
  [ "$n" = 1 ] || { echo "model: $n lines of $2 in $1 (one wanted)" >&2; exit 7; }
  v=$(sed -n "s/^$2 = *//p" "$1")
  [[ "$v" =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] || { echo "model: $2 in $1 is not a number: $v" >&2; exit 7; }
  echo "$v"
}
num() { awk "BEGIN { printf \"%.6g\", $1 }"; }
# ring_period: the ring's period (s) at the 3.5 GHz band B35 and vctrl V35, from the band table
# (linear between its points); no crossing stops the stage
ring_period() {
  local t
  t=$(awk -v b="$B35" -v x="$V35" '$1 == b { V[++n] = $2; F[n] = $3 }
       END { for (k = 1; k < n; k++) if ((V[k] - x) * (V[k + 1] - x) <= 0) { f = F[k] + (F[k + 1] - F[k]) * (x - V[k]) / (V[k + 1] - V[k]); printf "%.6e", 1 / f; exit } }' "$D/ring/ring_freq.txt")
  [ -n "$t" ] || { echo "model: no ring period at band $B35, $V35 V" >&2; exit 9; }
  echo "$t"
}
# table_keys FILE SRC DST X Y: a stage's table (SRC_n points, SRC_X_i and SRC_Y_i, i from 0) as
# the parameter file's DST_n, DST_X_i and DST_Y_i; five points at least, each a number
table_keys() {
  local f=$1 src=$2 dst=$3 x=$4 y=$5 n i
  n=$(fig "$f" "${src}_n")
  [[ "$n" =~ ^[0-9]+$ ]] && [ "$n" -ge 5 ] || { echo "model: ${src}_n = $n in $f" >&2; exit 7; }
  echo "${dst}_n = $n"
  for ((i = 0; i < n; i++)); do
    echo "${dst}_${x}_$i = $(fig "$f" "${src}_${x}_$i")"
    echo "${dst}_${y}_$i = $(fig "$f" "${src}_${y}_$i")"
  done
}
# edges DAT COL LEVEL FROM TO: the rising edges' times (s) in [FROM, TO], one a line
edges() {
  local first
  first=$("$MEAS" first "$1" --col "$2" --level "$3" --hyst 0.05 --from "$4" --to "$5" | sed -n 's/^first_edge_s = //p')
  [ -n "$first" ] || { echo "model: no edge of $2 in $1 from $4 to $5" >&2; exit 8; }
  { echo "$first"; "$MEAS" periods "$1" --col "$2" --level "$3" --hyst 0.05 --from "$4" --to "$5"; } \
    | awk 'NR == 1 { t = $1; print t; next } { t += $1; printf "%.12e\n", t }'
}

mkdir -p "$D/pump" "$D/ldo" "$D/ring" "$D/op" "$D/kvreg" "$D/divider" "$D/noise"
rm -f "$D"/*/stage.end

# Stages 1 to 3 are independent and run side by side, each a background job (one ngspice
# thread at a time, the noise stage two) in its own folder; 4 waits for 3; 5, 6 and 7 run side by
# side after 4; 8 waits for all of them.
# ---- 1. pump and PFD: the pump bench's decks at trim 6, only those that parameters come from
if has pump; then
  # the phase decks at a 1 ps step: at 2 ps the bench's own error in a cycle's charge is of the
  # size of 5 to 20 ps of error's, and the model takes the detector's gain near zero from the
  # table (docs/notes/cp-bench-step-gain.md)
  ( trap 'date +%s > "$D/pump/stage.end"' EXIT
    SIGNOFF_DIR="$D/pump" PUMP_TRIM=6 PUMP_FOR_MODEL=1 PUMP_MAXSTEP=1p bash benches/pump.sh ) > "$D/pump/figures.txt" 2> "$D/pump/stage.err" &
  job_started pump $!
fi
# ---- 2. LDO: the ldo bench's decks, only those that parameters come from
if has ldo; then
  ( trap 'date +%s > "$D/ldo/stage.end"' EXIT
    SIGNOFF_DIR="$D/ldo" LDO_FOR_MODEL=1 bash benches/ldo.sh ) > "$D/ldo/figures.txt" 2> "$D/ldo/stage.err" &
  job_started ldo $!
fi
# ---- 3. every band at nine control voltages, the phases loaded by what they drive in the mux
# The model's table is to match the transistor loop, so it is measured at the loop deck's largest
# step (5 ps, benches/loop.sh): the same ring runs 0.12 to 0.13 % slower at 5 ps than at 2 ps, and
# the loop's ring is the one at 5 ps (docs/notes/vco-model-table-step.md). The ring bench keeps its
# finer step for the range rows. Nine points, 0.05 V apart and 0.325 V, so that the table read by
# PCHIP follows the ring between 0.25 and 0.325 V, where the loop's presets lie (why five points
# were too few: docs/notes/bench-header-history.md).
RING_VLIST="0.15 0.2 0.25 0.3 0.325 0.35 0.4 0.45 0.5"
RSTEP=$LOOP_DECK_TSTEP   # benches/lib/spice.sh
if has ring; then
  ( trap 'date +%s > "$D/ring/stage.end"' EXIT
    SIGNOFF_DIR="$D/ring" RING_BANDS="" RING_TSTEP=$RSTEP ring_sweep_run "$RING_VLIST" ) > "$D/ring/stage.out" 2> "$D/ring/stage.err" &
  job_started ring $!
fi
job_wait ring
need_file "$D/ring/ring_freq.txt" "the band table"
# the band and vctrl at which the ring runs at 3.5 GHz: of the bands that reach it inside
# 0.15 to 0.50 V, the one whose crossing lies nearest 0.325 V (straight lines between points)
read -r B35 V35 < <(awk -v vl="$RING_VLIST" '
  { f[$1 "," $2 + 0] = $3 / 1e9 }
  END {
    n = split(vl, V, " "); t = 3.5; best = -1
    for (b = 0; b < 16; b++)
      for (k = 1; k < n; k++) {
        if (!((b "," V[k]) in f) || !((b "," V[k + 1]) in f)) { print "model: band " b " incomplete" > "/dev/stderr"; exit 9 }
        fa = f[b "," V[k]]; fb = f[b "," V[k + 1]]
        if ((fa - t) * (fb - t) <= 0 && fa != fb) {
          x = V[k] + (V[k + 1] - V[k]) * (t - fa) / (fb - fa); d = x - 0.325; if (d < 0) d = -d
          if (best < 0 || d < bd) { best = b; bd = d; bx = x }
        }
      }
    if (best < 0) { print "model: no band reaches 3.5 GHz inside 0.15 to 0.50 V" > "/dev/stderr"; exit 9 }
    printf "%d %.4f\n", best, bx
  }' "$D/ring/ring_freq.txt")
[ -n "${B35:-}" ] || { echo "model: no band for 3.5 GHz" >&2; exit 9; }
BITS=(B0=$(( B35 & 1 )) B1=$(( (B35 >> 1) & 1 )) B2=$(( (B35 >> 2) & 1 )) B3=$(( (B35 >> 3) & 1 )))
common=(HEADER="$SIGNOFF_HEADER" NETLIST="$SIGNOFF_NETLIST" KIT="$KIT" VCTRL="$V35" "${BITS[@]}")

# ---- 4. the supply chain's operating point at that band, the ring started from it
if has op; then
  ( cd "$D/op"
    fill model_op.sp model_op.sp "${common[@]}"
    spice_run model_op.sp model_op.log
    ! grep -i 'failed' model_op.log | grep -v -i 'unrecognized parameter' | grep -q . \
      || { echo "model: a step toward the operating point failed (op/model_op.log)" >&2; exit 5; }
    grep -q '^pasco_op_done = 1' model_op.log || { echo "model: no operating point (op/model_op.log)" >&2; exit 6; }
    need_file model_op.ic "the operating point's node file"
    # the ring's pair q0/q4 set apart: the kvreg and divider decks start from this operating
    # point, where the ring's own start-up has ended (spice/pasco_vco.sp), so they must
    q0=$(awk -v v="$VDD" 'BEGIN { printf "%.4g", 0.8 * v }')
    sed -e '/^\*/d' -e "s/^\.ic v(xvco\.q0) = .*/.ic v(xvco.q0) = $q0/" \
        -e 's/^\.ic v(xvco\.q4) = .*/.ic v(xvco.q4) = 0/' model_op.ic > model_ic.inc
    grep -q "xvco\.q0) = $q0" model_ic.inc || { echo "model: no ring node q0 in model_op.ic" >&2; exit 6; } )
  stage_done op
fi
IC="$D/op/model_ic.inc"

# ---- 5. the ring's gain to vreg: vreg moved by +-KICK through the LDO's own reference
KICK=0.01; KSEG=10e-9; KMEAS=4e-9
# largest steps: the ring deck's (2 ps, 1.5 ps at ff_cold: benches/lib/ring_sweep.sh) for the
# kvreg deck; the divider bench's 3 ps for the divider deck, 2 ps at ff_cold
KSTEP=2e-12; DSTEP=3e-12
[ "${SIGNOFF_CORNER:-}" != ff_cold ] || { KSTEP=1.5e-12; DSTEP=2e-12; }
if has kvreg; then
  ( trap 'date +%s > "$D/kvreg/stage.end"' EXIT
    cd "$D/kvreg"
    need_file "$IC" "the operating point's initial conditions"
    tstop=$(num "3 * $KSEG")
    pwl=$(awk -v s="$KSEG" -v k="$KICK" 'BEGIN { printf "0 0 %.6e 0 %.6e %g %.6e %g %.6e %g %.6e %g", s, s + 20e-12, -k, 2 * s, -k, 2 * s + 20e-12, k, 3 * s, k }')
    fill model_kvreg.sp model_kvreg.sp "${common[@]}" FRONT="$ROOT/benches/lib/pmux_front.sp" IC="$IC" KICK="$KICK" TSEG="$KSEG" TMEAS="$KMEAS" \
         KICKPWL="$pwl" TSTEP="$KSTEP" TSTOP="$tstop"
    spice_run model_kvreg.sp model_kvreg.log "$tstop"
    need_file model_kvreg.dat "the kvreg deck's waveform"
    : > kvreg.txt
    for j in 0 1 2; do
      a=$(num "($j + 1) * $KSEG - $KMEAS"); b=$(num "($j + 1) * $KSEG")
      vr=$(awk -v a="$a" -v b="$b" 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(vreg)") c = i; next }
            $1 >= a && $1 <= b { if (n) { s += (pv + $c) / 2 * ($1 - pt); w += $1 - pt }; pt = $1; pv = $c; n++ }
            END { if (w > 0) printf "%.8g", s / w }' model_kvreg.dat)
      [ -n "$vr" ] || { echo "model: no vreg in the kvreg deck's segment $j" >&2; exit 8; }
      out=$("$MEAS" freq model_kvreg.dat --col 'v(p0)' --level "$(num "$vr / 2")" --hyst 0.05 --from "$a" --to "$b")
      f=$(echo "$out" | sed -n 's/^freq_hz = *//p'); n=$(echo "$out" | sed -n 's/^edges = *//p')
      [ -n "$f" ] && [ "${n:-0}" -ge 5 ] || { echo "model: kvreg segment $j: $n edges" >&2; exit 8; }
      echo "$j $vr $f" >> kvreg.txt
    done
    awk '{ v[$1] = $2; f[$1] = $3 }
      END { dv = v[2] - v[1]
            if (dv < 0.004) { print "model: the kick moved vreg by " dv " V only" > "/dev/stderr"; exit 9 }
            k = (f[2] - f[1]) / dv / 1e9
            printf "kvreg_ghz_per_v = %.5g\nkvreg_dvreg_mv = %.4g\nkvreg_f0_ghz = %.5g\nkvreg_vreg0_v = %.5g\n", k, 1e3 * dv, f[0] / 1e9, v[0]
            printf "kvreg_lin_pct = %.3g\n", 100 * ((f[0] - f[1]) / (v[0] - v[1]) / 1e9 - k) / k }' kvreg.txt > figures.txt ) \
    > "$D/kvreg/stage.out" 2> "$D/kvreg/stage.err" &
  job_started kvreg $!
fi

# ---- 6. the divider: delays and the phase spacing at ck, at the 3.5 GHz band
if has divider; then
  ( trap 'date +%s > "$D/divider/stage.end"' EXIT
    cd "$D/divider"
    need_file "$IC" "the operating point's initial conditions"
    # the ring's period there, from the band table (the bench measures it below)
    tv=$(ring_period)
    trst=3e-9
    tseg=$(num "2 * 9.125 * $tv")
    t1=$(num "$trst + 10 * $tv")      # the first segment's start: one division after the release
    tstop=$(num "$t1 + 8 * $tseg")
    spwl() { awk -v bit="$1" -v t1="$t1" -v s="$tseg" -v v="$VDD" 'BEGIN {
      printf "0 0"; last = 0
      for (j = 0; j < 8; j++) { l = int(j / 2 ^ bit) % 2 * v; t = t1 + j * s
        if (l != last) { printf " %.6e %g %.6e %g", t, last, t + 20e-12, l; last = l } }
      printf " %.6e %g", t1 + 8 * s, last }'; }
    fill model_divider.sp model_divider.sp "${common[@]}" IC="$IC" TRST="$trst" TRST2="$(num "$trst + 20e-12")" \
         TSEG="$tseg" S0="$(spwl 0)" S1="$(spwl 1)" S2="$(spwl 2)" TSTEP="$DSTEP" TSTOP="$tstop"
    spice_run model_divider.sp model_divider.log "$tstop"
    dat=model_divider.dat
    need_file "$dat" "the divider deck's waveform"
    vreg=$(log_value model_divider.log vreg_v)
    half=$(num "$VDD / 2")
    edges "$dat" 'v(p0)' "$(num "$vreg / 2")" "$trst" "$tstop" > p0.txt
    edges "$dat" 'v(ck)' "$half" "$trst" "$tstop" > ck.txt
    edges "$dat" 'v(tc)' "$half" "$t1" "$tstop" > tc.txt
    edges "$dat" 'v(fb)' "$half" "$t1" "$tstop" > fb.txt
    awk -v t1="$t1" -v s="$tseg" '
      FNR == 1 { f++ }
      f == 1 { p[++np] = $1 } f == 2 { c[++nc] = $1 } f == 3 { tc[++nt] = $1 } f == 4 { fb[++nf] = $1 }
      function prev(A, n, t,   i) { for (i = n; i >= 1; i--) if (A[i] < t) return A[i]; return "" }
      END {
        # the ring period: p0 over the whole segmented span
        k = 0; for (i = 1; i <= np; i++) if (p[i] >= t1) { if (!k) a = p[i]; b = p[i]; k++ }
        if (k < 20) { print "model: too few p0 edges" > "/dev/stderr"; exit 9 }
        T = (b - a) / (k - 1)
        sum = 0
        for (j = 0; j < 8; j++) {
          lo = t1 + (j + 0.6) * s; hi = t1 + (j + 1) * s; m = 0; xs = 0; xmin = 1; xmax = -1
          for (i = 1; i <= nc; i++) if (c[i] >= lo && c[i] <= hi) {
            q = prev(p, np, c[i]); if (q == "") continue
            x = c[i] - q - j * T / 8
            while (x >= T / 2) x -= T; while (x < -T / 2) x += T
            xs += x; m++; if (x < xmin) xmin = x; if (x > xmax) xmax = x
          }
          if (m < 3) { print "model: segment " j " (sel " j ") has " m " ck edges" > "/dev/stderr"; exit 9 }
          if (xmax - xmin > T / 16) { print "model: ck edges of segment " j " spread by " (xmax - xmin) * 1e12 " ps: the pointer was not settled" > "/dev/stderr"; exit 9 }
          X[j] = xs / m; sum += X[j]
        }
        md = sum / 8; r = 0
        printf "div_mux_delay_ps = %.4g\n", md * 1e12
        for (j = 0; j < 8; j++) { printf "div_phase_err_p%d_ps = %.4g\n", j, (X[j] - md) * 1e12; r += (X[j] - md) ^ 2 }
        printf "div_spacing_rms_ps = %.4g\n", sqrt(r / 8) * 1e12
        printf "div_phase_err_ghz = %.5g\n", 1 / T / 1e9
        # ck to tc and ck to fb: each rising edge against the last ck rise before it
        for (i = 1; i <= nt; i++) { q = prev(c, nc, tc[i]); if (q != "") { st += tc[i] - q; ns++ } }
        for (i = 1; i <= nf; i++) { q = prev(c, nc, fb[i]); if (q != "") { sf += fb[i] - q; nn++ } }
        if (ns < 5 || nn < 5) { print "model: too few tc or fb edges (" ns ", " nn ")" > "/dev/stderr"; exit 9 }
        printf "div_counter_delay_ps = %.4g\ndiv_retime_delay_ps = %.4g\n", st / ns * 1e12, sf / nn * 1e12
        printf "div_tc_edges = %d\ndiv_fb_edges = %d\n", ns, nn
      }' p0.txt ck.txt tc.txt fb.txt > figures.txt
    echo "div_vreg_v = $vreg" >> figures.txt ) > "$D/divider/stage.out" 2> "$D/divider/stage.err" &
  job_started divider $!
fi
# ---- 7. noise: the ring's ISF, the ring's node noise and the pump's, at the 3.5 GHz band
# (the design and the equations: benches/model_isf.sp, model_noise.sp, model_cpnoise.sp and
# measure/phase_noise.h). NK kicks of QKICK each (a triangle KHW wide each side of its centre),
# KSP ring periods apart, each a 1/NK of the period later in the cycle than the one before; the
# phase shift is read from p0's edges from KSETTLE periods after the kick on; the node noise at
# the NK phases of the kicks (the centres of NK equal parts of one cycle before the first kick,
# p0's rising edge at phase 0). Largest step ISTEP: about 190 a cycle at 3.5 GHz.
NK=32; KSP=5; KSETTLE=2; QKICK=0.3e-15; KHW=3e-12; KT0=10e-9; ISTEP=1.5e-12; KPRE=24
[ "${SIGNOFF_CORNER:-}" != ff_cold ] || ISTEP=1e-12
if has noise; then
  ( trap 'date +%s > "$D/noise/stage.end"' EXIT
    cd "$D/noise"
    need_file "$IC" "the operating point's initial conditions"
    # The ring's period in this deck: the band table's (linear between its 50 mV points) is off
    # by a few 1e-4 where the curve bends, which over the kicks' 161 periods moves the last
    # kicks' phases by a tenth of a cycle (docs/notes/model-noise-kick-phases.md), so an
    # unkicked run of the same deck to KPRE periods past KT0 measures it first
    # (p0 at vreg/2 over the KPRE periods), and the kicks are placed on that period.
    tv=$(ring_period)
    tpre=$(num "$KT0 + ($KPRE + 1) * $tv")
    dk=(HEADER="$SIGNOFF_HEADER" NETLIST="$SIGNOFF_NETLIST" KIT="$KIT" VCTRL="$V35" "${BITS[@]}" FRONT="$ROOT/benches/lib/pmux_front.sp"
        IC="$IC" KWIDTH="$(num "2 * $KHW")" QKICK="$QKICK" TSTEP="$ISTEP")
    fill model_isf.sp isf_pre.sp "${dk[@]}" TSTOP="$tpre" KPWL="0 0 $tpre 0" OUT=isf_pre.dat
    spice_run isf_pre.sp isf_pre.log "$tpre" || { echo "model: the ISF deck's unkicked run failed (noise/isf_pre.log)" >&2; exit 5; }
    need_file isf_pre.dat "the unkicked run's waveform"
    vpre=$(awk -v a="$(num "$KT0 - 4 * $tv")" -v b="$KT0" 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(vreg)") c = i; next }
           $1 >= a && $1 <= b { s += $c; n++ } END { if (n) printf "%.6g", s / n }' isf_pre.dat)
    [ -n "$vpre" ] || { echo "model: no vreg in the ISF deck's unkicked run" >&2; exit 8; }
    tend=$(log_value isf_pre.log pasco_tend)
    fpre=$("$MEAS" freq isf_pre.dat --col 'v(p0)' --level "$(num "$vpre / 2")" --hyst 0.05 --from "$KT0" --to "$tend" --tstop "$tend" \
           | sed -n 's/^freq_hz = //p')
    [ -n "$fpre" ] || { echo "model: no p0 frequency in the ISF deck's unkicked run" >&2; exit 8; }
    echo "isf_table_period_ps = $(num "$tv * 1e12")" > period.txt
    tv=$(num "1 / $fpre")
    echo "isf_pre_period_ps = $(num "$tv * 1e12")" >> period.txt
    awk -v t0="$KT0" -v n="$NK" -v sp="$KSP" -v T="$tv" 'BEGIN { for (k = 0; k < n; k++) printf "%.9e\n", t0 + k * sp * T + (k + 0.5) / n * T }' > kicks.txt
    tstop=$(awk -v t0="$KT0" -v n="$NK" -v sp="$KSP" -v T="$tv" 'BEGIN { printf "%.6e", t0 + (n * sp + 1) * T }')
    # the kicks' current: +QKICK each in one run, -QKICK in the other (the same breakpoints)
    kpwl() { awk -v h="$KHW" -v q="$1" -v te="$tstop" 'BEGIN { printf "0 0" } { printf " %.9e 0 %.9e %.6e %.9e 0", $1 - h, $1, q / h, $1 + h } END { printf " %.9e 0", te }' kicks.txt; }
    dk+=(TSTOP="$tstop")
    fill model_isf.sp isf_pos.sp "${dk[@]}" KPWL="$(kpwl "$QKICK")" OUT=isf_pos.dat
    fill model_isf.sp isf_neg.sp "${dk[@]}" KPWL="$(kpwl "-$QKICK")" OUT=isf_neg.dat
    # the two transients side by side, one ngspice thread each
    ( spice_run isf_pos.sp isf_pos.log "$tstop" ) & pk=$!
    rc=0; ( spice_run isf_neg.sp isf_neg.log "$tstop" ) || rc=$?
    wait "$pk" || rc=$?
    [ "$rc" = 0 ] || { echo "model: an ISF deck failed (noise/isf_*.log)" >&2; exit 5; }
    need_file isf_pos.dat "the +q run's waveform"; need_file isf_neg.dat "the -q run's waveform"
    # vreg's mean before the kicks: p0's level
    vreg=$(awk -v a="$(num "$KT0 - 4 * $tv")" -v b="$KT0" 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(vreg)") c = i; next }
           $1 >= a && $1 <= b { s += $c; n++ } END { if (n) printf "%.6g", s / n }' isf_neg.dat)
    [ -n "$vreg" ] || { echo "model: no vreg in the ISF runs" >&2; exit 8; }
    lvl=$(num "$vreg / 2")
    "$MEAS" isf isf_pos.dat --ref isf_neg.dat --ref-kick -1 --col 'v(p0)' --level "$lvl" --hyst 0.05 --kicks kicks.txt \
      --half-width "$KHW" --settle "$KSETTLE" --table isf_table.txt --tstop "$tstop" > isf.txt
    # the bias points: p0's last two rising edges before the first kick bound one cycle (the two
    # runs are the same until then: the -q run's); NK points at the kicks' phases in it
    edges isf_neg.dat 'v(p0)' "$lvl" "$(num "$KT0 - 4 * $tv")" "$KT0" > ref_cycle.txt
    read -r ta tb < <(tail -n 2 ref_cycle.txt | awk '{ t[NR] = $1 } END { print t[1], t[2] }')
    [ -n "${ta:-}" ] && [ -n "${tb:-}" ] || { echo "model: no reference cycle before the kicks" >&2; exit 8; }
    awk -v ta="$ta" -v tb="$tb" -v n="$NK" '
      NR == 1 { for (i = 1; i <= NF; i++) col[$i] = i; nc = NF; next }
      { for (i = 1; i <= nc; i++) x[NR, i] = $i; rows = NR }
      END {
        split("v(xvco.q0) v(xvco.q1) v(xvco.q2) v(xvco.q3) v(xvco.q4) v(xvco.q5) v(xvco.q6) v(xvco.q7) v(xvco.vsn) v(vreg) v(vctrl) v(vref)", want, " ")
        for (w = 1; w <= 12; w++) if (!(want[w] in col)) { print "model: no column " want[w] " in isf_neg.dat" > "/dev/stderr"; exit 8 }
        r = 2; qmin = 1e9; qmax = -1e9
        for (k = 2; k <= rows; k++) if (x[k, 1] >= ta && x[k, 1] <= tb) { v = x[k, col["v(xvco.q0)"]]; if (v < qmin) qmin = v; if (v > qmax) qmax = v }
        printf "swing %.6g\n", qmax - qmin
        for (j = 0; j < n; j++) {
          ph = (j + 0.5) / n; t = ta + ph * (tb - ta)
          while (r < rows && x[r + 1, 1] < t) r++
          a = x[r, 1]; b = x[r + 1, 1]; u = (b > a) ? (t - a) / (b - a) : 0
          printf "%.6f", ph
          for (w = 1; w <= 12; w++) { c = col[want[w]]; printf " %.6g", x[r, c] + u * (x[r + 1, c] - x[r, c]) }
          printf "\n"
        } }' isf_neg.dat > bias.txt
    swing=$(sed -n 's/^swing //p' bias.txt)
    pts=$(awk '$1 != "swing" { j = NR - 2
        printf "alter vq0 dc = %s\nalter vq1 dc = %s\nalter vq2 dc = %s\nalter vq3 dc = %s\nalter vq4 dc = %s\nalter vq5 dc = %s\nalter vq6 dc = %s\nalter vq7 dc = %s\n", $2, $3, $4, $5, $6, $7, $8, $9
        printf "alter vsn dc = %s\nalter vreg dc = %s\nalter vctl dc = %s\nalter vfix dc = %s\n", $10, $11, $12, $13
        printf "noise v(hq0) Vq0 dec 2 1e3 1e9\nsetplot noise%d\nwrdata nz_%d.txt onoise_spectrum\n", 2 * j + 1, j
        printf "ac lin 1 1e9 1e9\nlet cq = -imag(i(vq0)) / (2 * pi * 1e9)\necho \"cnode_%d = $&cq\"\n", j
        n++; for (c = 10; c <= 13; c++) m[c] += $c }
      END { # the point of the footers: the means over the cycle, every ring node at vsn
        for (c = 10; c <= 13; c++) m[c] /= n
        for (k = 0; k < 8; k++) printf "alter vq%d dc = %.6g\n", k, m[10]
        printf "alter vsn dc = %.6g\nalter vreg dc = %.6g\nalter vctl dc = %.6g\nalter vfix dc = %.6g\n", m[10], m[11], m[12], m[13]
        printf "noise v(hsn) Vctl dec 2 1e3 1e9\nsetplot noise%d\nwrdata nz_foot.txt inoise_spectrum\n", 2 * n + 1 }' bias.txt)
    fill model_noise.sp model_noise.sp HEADER="$SIGNOFF_HEADER" NETLIST="$SIGNOFF_NETLIST" "${BITS[@]}" POINTS="$pts"
    spice_run model_noise.sp model_noise.log
    grep -q '^pasco_noise_done = 1' model_noise.log || { echo "model: the ring noise deck did not finish (noise/model_noise.log)" >&2; exit 6; }
    : > noise_table.txt
    awk '$1 != "swing" { print NR - 2, $1 }' bias.txt | while read -r j ph; do
      c=$(log_value model_noise.log "cnode_$j")
      need_file "nz_$j.txt" "the noise spectrum of point $j"
      awk -v ph="$ph" -v c="$c" 'NR > 1 { printf "%s %s %s %.8e\n", ph, c, $1, $2 * $2 }' "nz_$j.txt" >> noise_table.txt
    done
    "$MEAS" ringnoise isf_table.txt --noise noise_table.txt --qkick "$QKICK" --nodes 8 --swing "$swing" > ring_noise.txt
    # the footers' noise referred to vctrl (V^2/Hz), white plus flicker
    need_file nz_foot.txt "the footers' noise spectrum"
    awk 'NR > 1 { printf "%s %.8e\n", $1, $2 * $2 }' nz_foot.txt > foot_noise_table.txt
    "$MEAS" noisefit foot_noise_table.txt > foot_fit.txt
    # the pump: up and dn on at trim 6, the output held at vctrl
    fill model_cpnoise.sp model_cpnoise.sp HEADER="$SIGNOFF_HEADER" NETLIST="$SIGNOFF_NETLIST" KIT="$KIT" VCTRL="$V35" \
         T0=0 T1=1 T2=1 T3=0
    spice_run model_cpnoise.sp model_cpnoise.log
    grep -q '^pasco_noise_done = 1' model_cpnoise.log || { echo "model: the pump noise deck did not finish (noise/model_cpnoise.log)" >&2; exit 6; }
    need_file nz_cp.txt "the pump's noise spectrum"
    # the fit up to 125 MHz (the band's top): above some 30 MHz the pump's output noise rolls off
    awk 'NR > 1 && $1 <= 1.25e8 { printf "%s %.8e\n", $1, $2 * $2 }' nz_cp.txt > cp_noise_table.txt
    "$MEAS" noisefit cp_noise_table.txt > cp_fit.txt
    {
      cat isf.txt period.txt
      sed 's/^/ring_/' ring_noise.txt
      echo "isf_vreg_v = $vreg"
      echo "isf_swing_v = $swing"
      awk -v q="$QKICK" '/^q_max_fc = / { printf "isf_kick_share_pct = %.4g\n", 100 * q * 1e15 / $3 }' ring_noise.txt
      awk '/^s_white_pa2_per_hz = / { printf "cp_noise_both_pa_rthz = %.5g\ncp_noise_pa_rthz = %.5g\n", sqrt($3), sqrt($3 / 2) }
           /^f_flicker_mhz = / { printf "cp_noise_flicker_corner_mhz = %.5g\n", $3 }' cp_fit.txt
      # the fit's white in (1e-12 V)^2/Hz: its root in nV/rtHz is that over 1e3
      awk '/^s_white_pa2_per_hz = / { printf "ring_footer_nv_rthz = %.5g\n", sqrt($3) / 1e3 }
           /^f_flicker_mhz = / { printf "ring_footer_flicker_corner_mhz = %.5g\n", $3 }
           /^fit_rms = / { printf "ring_footer_fit_rms = %.4g\n", $3 }' foot_fit.txt
    } > figures.txt
    gap=$(fig figures.txt isf_phase_gap_max)
    awk -v g="$gap" 'BEGIN { exit !(g <= 0.1) }' \
      || { echo "model: the kicks' phases leave a gap of $gap of the cycle (0.1 at most)" >&2; exit 9; }
    share=$(fig figures.txt isf_kick_share_pct)
    awk -v s="$share" 'BEGIN { exit !(s > 0 && s <= 3) }' \
      || { echo "model: the kick's charge is $share % of the node's swing charge (0 to 3 % wanted)" >&2; exit 9; } ) \
    > "$D/noise/stage.out" 2> "$D/noise/stage.err" &
  job_started noise $!
fi
for j in kvreg divider noise pump ldo; do job_wait "$j"; done
echo "band_3p5ghz = $B35"
echo "vctrl_3p5ghz_v = $V35"
cat "$D/kvreg/figures.txt" "$D/divider/figures.txt"
echo "ring_table_vreg_v = $(cat "$D/ring/ring_vreg.txt")"

# ---- 8. the parameter file: every key from this run's decks
P="$D/model_params.txt"
if has params; then
  PF="$D/pump/figures.txt"; LF="$D/ldo/figures.txt"; KF="$D/kvreg/figures.txt"; DF="$D/divider/figures.txt"; NF="$D/noise/figures.txt"
  # the filter's values at this corner: pasco_lpf's .param line, times rscale and cscale
  lpf=$(sed -n 's/^\.include "\(.*\/pasco_lpf\.sp\)"$/\1/p' "$SIGNOFF_NETLIST" | head -n 1)
  need_file "$lpf" "pasco_lpf's netlist (from the cell netlist)"
  read -r R1 C1 C2 < <(awk -v rs="${SIGNOFF_RSCALE:?}" -v cs="${SIGNOFF_CSCALE:?}" '
    function val(x,   m, u) { u = tolower(x); m = 1
      if (u ~ /meg$/) { m = 1e6; sub(/meg$/, "", u) } else if (u ~ /k$/) { m = 1e3; sub(/k$/, "", u) }
      else if (u ~ /p$/) { m = 1e-12; sub(/p$/, "", u) } else if (u ~ /f$/) { m = 1e-15; sub(/f$/, "", u) }
      else if (u ~ /n$/) { m = 1e-9; sub(/n$/, "", u) }
      if (u !~ /^[0-9.]+(e[-+]?[0-9]+)?$/) return "bad"; return u * m }
    tolower($1) == ".param" { for (i = 2; i <= NF; i++) { split($i, kv, "="); v[kv[1]] = val(kv[2]) } }
    END { if (!("r1" in v) || !("c1" in v) || !("c2" in v) || v["r1"] == "bad" || v["c1"] == "bad" || v["c2"] == "bad") exit 1
          printf "%.6g %.6g %.6g\n", v["r1"] * rs / 1e3, v["c1"] * cs * 1e12, v["c2"] * cs * 1e12 }' "$lpf") \
    || { echo "model: no r1, c1, c2 in $lpf" >&2; exit 7; }
  [ -n "${R1:-}" ] || { echo "model: no filter values from $lpf" >&2; exit 7; }
  # the pump's window: the part that trims 0, 6 and 15 share (the sequencer's trim may be any)
  wlo=$(awk -v a="$(fig "$PF" window_lo_t0_v)" -v b="$(fig "$PF" window_lo_v)" -v c="$(fig "$PF" window_lo_t15_v)" \
        'BEGIN { m = a; if (b > m) m = b; if (c > m) m = c; print m }')
  whi=$(awk -v a="$(fig "$PF" window_hi_t0_v)" -v b="$(fig "$PF" window_hi_v)" -v c="$(fig "$PF" window_hi_t15_v)" \
        'BEGIN { m = a; if (b < m) m = b; if (c < m) m = c; print m }')
  {
    echo "# Generated by benches/model.sh (bench model) at corner ${SIGNOFF_CORNER:-?}, ${SIGNOFF_TEMP:-?} C, vdd $VDD V,"
    echo "# rscale ${SIGNOFF_RSCALE} and cscale ${SIGNOFF_CSCALE}: every figure from this run's decks (the"
    echo "# folders beside this file) but ref_freq_mhz and ref_jitter_fs_rms (the specification's)."
    echo "ref_freq_mhz = 250                # the specification's reference"
    echo "vdd_v = $VDD"
    echo "temp_c = ${SIGNOFF_TEMP:?SIGNOFF_TEMP is not set}              # the corner's temperature (R1's thermal noise in the model)"
    echo "lpf_r1_kohm = $R1                 # pasco_lpf at this corner's rscale and cscale"
    echo "lpf_c1_pf = $C1"
    echo "lpf_c2_pf = $C2"
    echo "# PFD and pump: benches/pump.sh's decks at trim 6 (pump/)"
    echo "pfd_up_min_ps = $(fig "$PF" pfd_up_pulse_ps)"
    echo "pfd_dn_min_ps = $(fig "$PF" pfd_dn_pulse_ps)"
    for t in 0 6 15; do
      echo "cp_up_trim${t}_ua = $(fig "$PF" icp_op_up_t${t}_ua)"
      echo "cp_dn_trim${t}_ua = $(fig "$PF" icp_op_dn_t${t}_ua)"
    done
    echo "cp_up_trim6_v0p15_ua = $(fig "$PF" icp_up_ua_0p15)"
    echo "cp_dn_trim6_v0p15_ua = $(fig "$PF" icp_dn_ua_0p15)"
    echo "cp_up_trim6_v0p5_ua = $(fig "$PF" icp_up_ua_0p50)"
    echo "cp_dn_trim6_v0p5_ua = $(fig "$PF" icp_dn_ua_0p50)"
    echo "cp_window_lo_v = $wlo             # shared by trims 0, 6 and 15"
    echo "cp_window_hi_v = $whi"
    echo "cp_leak_na = $(fig "$PF" leak_na)"
    echo "cp_q0_v0p15_fc = $(fig "$PF" q_zero_pe_0p15_fc)"
    echo "cp_q0_v0p325_fc = $(fig "$PF" q_zero_pe_fc)"
    echo "cp_q0_v0p5_fc = $(fig "$PF" q_zero_pe_0p50_fc)"
    echo "cp_vchold_v = $(fig "$PF" hold_v_idle)             # the hold on, pump idle"
    echo "cp_hold_r_kohm = $(fig "$PF" hold_r_kohm)          # the hold's source resistance: its level's move with up on at trim 15 over that current"
    echo "cp_vchold_up_t15_v = $(fig "$PF" hold_op_up_t15_v)      # the hold on, up on at trim 15 (operating point)"
    echo "# the pump's net charge a reference cycle against phase error (ps, positive: ref leads),"
    echo "# trim 6, 0.325 V: pump/phase.sp"
    table_keys "$PF" qtab cp_qtab ps fc
    echo "# LDO: benches/ldo.sh's decks (ldo/)"
    echo "ldo_vreg_v = $(fig "$LF" vreg_v)"
    echo "ldo_start_ns = $(fig "$LF" start_ns)"
    echo "# the supply rejection vreg/vdd (bias included), 3 points a decade from 10 kHz to 1 GHz: ldo/ldo_ac.sp"
    table_keys "$LF" psrr ldo_psrr hz db
    echo "# Ring: benches/ring_sweep.sp (ring/), kvreg deck (kvreg/)"
    echo "vco_table_vreg_v = $(cat "$D/ring/ring_vreg.txt")"
    echo "vco_kvreg_ghz_per_v = $(fig "$KF" kvreg_ghz_per_v)"
    awk -v vl="$RING_VLIST" '{ f[$1 "," $2 + 0] = $3 / 1e9 }
      END { n = split(vl, V, " ")
            for (k = 1; k <= n; k++) { N[k] = V[k] + 0; sub(/^0\./, "0p", N[k]) }
            for (b = 0; b < 16; b++) for (k = 1; k <= n; k++) {
              if (!((b "," V[k]) in f)) { print "model: band " b " at " V[k] " V is missing" > "/dev/stderr"; exit 9 }
              printf "vco_f_b%d_%s_ghz = %.6g\n", b, N[k], f[b "," V[k]] } }' "$D/ring/ring_freq.txt"
    echo "# Divider: benches/model_divider.sp (divider/), at band $B35, vctrl $V35 V"
    for k in mux_delay counter_delay retime_delay; do echo "div_${k}_ps = $(fig "$DF" div_${k}_ps)"; done
    echo "div_phase_err_ghz = $(fig "$DF" div_phase_err_ghz)"
    for k in 0 1 2 3 4 5 6 7; do echo "div_phase_err_p${k}_ps = $(fig "$DF" div_phase_err_p${k}_ps)"; done
    echo "# Noise: the noise stage's decks (noise/), at band $B35, vctrl $V35 V: the ring's ISF from"
    echo "# $NK charge kicks, its node noise from .noise at $NK bias points of the cycle, the pump's output"
    echo "# noise with up and dn on (benches/model_isf.sp, model_noise.sp, model_cpnoise.sp): estimates"
    echo "# from simulated sensitivities and device noise"
    echo "ref_jitter_fs_rms = 0          # the specification states no reference noise (an input of the system, not the IP's)"
    echo "cp_noise_pa_rthz = $(fig "$NF" cp_noise_pa_rthz)          # one side on: both sides' density over sqrt(2)"
    echo "cp_noise_flicker_corner_mhz = $(fig "$NF" cp_noise_flicker_corner_mhz)"
    echo "vco_noise_nodes = 8               # the ring's eight equal nodes, q0's standing for each"
    echo "vco_noise_in_pa2_per_hz = $(fig "$NF" ring_s_white_pa2_per_hz)          # q0's white current noise, the cycle's mean"
    echo "vco_noise_flicker_corner_mhz = $(fig "$NF" ring_f_flicker_mhz)          # its flicker over its white, the cycle's means"
    echo "vco_isf_eff_rms = $(fig "$NF" ring_gamma_eff_rms)"
    echo "vco_isf_eff_dc = $(fig "$NF" ring_gamma_eff_dc)"
    echo "vco_qmax_fc = $(fig "$NF" ring_q_max_fc)"
    echo "vco_footer_noise_nv_rthz = $(fig "$NF" ring_footer_nv_rthz)          # vsn's footers' noise as a noise voltage on vctrl, white"
    echo "vco_footer_flicker_corner_mhz = $(fig "$NF" ring_footer_flicker_corner_mhz)"
  } > "$P.tmp"
  mv "$P.tmp" "$P"
  echo "cp_window_lo_v = $wlo"; echo "cp_window_hi_v = $whi"
  stage_done params
fi
need_file "$P" "the model's parameter file"

# ---- 9. the model's scenarios
if has model; then
  fail=0
  mrun() { # OUT SCENARIO KEY=VALUE...: one model run; its status is kept, not fatal here
    local out=$1; shift
    local rc=0
    "$MODEL" "$P" "$@" > "$D/$out.txt" 2> "$D/$out.err" || rc=$?
    [ "$rc" = 0 ] || { echo "model: pasco_model $* exited with $rc ($D/$out.err):" >&2; tail -n 5 "$D/$out.err" >&2; fail=1; }
    [ "$rc" -le 1 ] || { echo "model: pasco_model failed: no figures from it" >&2; exit 10; }
  }
  mval() { sed -n "s/^$2 = *//p" "$D/$1.txt" | head -n 1; }
  isnum() { [[ "$1" =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]]; }
  # bw_spread_m: the same analysis also runs spread mode at the two ratios of the spread runs
  # below (N_F = 10 and 14, 80 us each) for the lock points at both ends of the spread
  rm -f "$D/noise/pn_spectrum.txt"
  mrun bandwidth "$ROOT/benches/model_bandwidth.txt" bw_spread_m="10 14" noise_spectrum="$D/noise/pn_spectrum.txt"
  # random jitter (row random_jitter): an estimate from simulated sensitivities and device noise,
  # the analytic noise stage's spectrum at M = 14 (3.5 GHz, spread off; model/loop_noise.h)
  # integrated from 10 kHz to 125 MHz (pasco_measure pnjitter), each source's share beside it
  if [ -s "$D/noise/pn_spectrum.txt" ]; then
    f0=$(mval bandwidth noise_f0_hz)
    for c in total vco footer cp r1; do
      o=$("$MEAS" pnjitter "$D/noise/pn_spectrum.txt" --col "l_$c" --from 1e4 --to 125e6 --f0 "$f0") \
        || { echo "model: no jitter from the noise spectrum's l_$c" >&2; fail=1; continue; }
      v=$(echo "$o" | sed -n 's/^jitter_ps = //p')
      if [ "$c" = total ]; then echo "rj_ps = $v"; else echo "rj_${c}_ps = $v"; fi
    done
    # the reference's own jitter: the specification states none (an input of the system, not the
    # IP's), so ref_jitter_fs_rms is 0 and so is its share
    rf=$(sed -n 's/^ref_jitter_fs_rms = *\([-+0-9.eE]*\).*/\1/p' "$P")
    if [ "$rf" = 0 ]; then
      echo "rj_ref_ps = 0"
      echo "model: rj_ref_ps = 0: the specification states no reference noise (ref_jitter_fs_rms = 0)" >&2
    else
      o=$("$MEAS" pnjitter "$D/noise/pn_spectrum.txt" --col l_ref --from 1e4 --to 125e6 --f0 "$f0") || fail=1
      echo "rj_ref_ps = $(echo "$o" | sed -n 's/^jitter_ps = //p')"
    fi
    for k in noise_f0_hz noise_kpd_ua noise_kvco_ghz_per_v noise_pump_duty noise_vco_pn_1mhz_dbc_hz noise_vco_pn_10mhz_dbc_hz; do
      v=$(mval bandwidth "$k"); isnum "$v" && echo "$k = $v"
    done
    for k in ring_gamma_rms ring_gamma_dc ring_gamma_eff_rms ring_gamma_eff_dc ring_q_max_fc ring_pn_1mhz_dbc_hz ring_pn_10mhz_dbc_hz \
             ring_f_flicker_mhz ring_f_corner_mhz ring_s_white_pa2_per_hz ring_fit_rms_max isf_kicks isf_period_ps isf_dphi_max_cycles \
             isf_spread_max_fs isf_phase_gap_max isf_kick_share_pct cp_noise_pa_rthz cp_noise_flicker_corner_mhz \
             ring_footer_nv_rthz ring_footer_flicker_corner_mhz ring_footer_fit_rms; do
      v=$(sed -n "s/^$k = *//p" "$D/noise/figures.txt" | head -n 1); isnum "$v" && echo "$k = $v"
    done
  else
    echo "model: no noise spectrum from the bandwidth analysis (no rj_ps)" >&2; fail=1
  fi
  for m in 9 10 11 12 13 14; do
    bw=$(mval bandwidth "bw_m${m}_run_mhz"); pk=$(mval bandwidth "peaking_m${m}_run_db")
    band=$(mval bandwidth "bw_m${m}_band"); trim=$(mval bandwidth "bw_m${m}_trim")
    if isnum "$bw" && isnum "$pk"; then
      echo "bw_mhz = $bw"; echo "peaking_db = $pk"
    else
      echo "model: no bandwidth or peaking at M = $m ($bw, $pk)" >&2; fail=1
    fi
    for k in band trim delta hold_share_pct vctrl_v icp_ua kvco_ghz_per_v eq_mhz; do
      v=$(mval bandwidth "bw_m${m}_$k"); isnum "$v" && echo "bw_m${m}_$k = $v"
    done
    for x in 0p97 1p03; do
      for k in band trim delta run_mhz; do
        v=$(mval bandwidth "bw_ring_${x}_m${m}_$k"); isnum "$v" && echo "bw_ring_${x}_m${m}_$k = $v"
      done
    done
    for k in peaking_m${m}_eq_db pm_m${m}_eq_deg; do v=$(mval bandwidth "$k"); isnum "$v" && echo "$k = $v"; done
  done
  # the same runs with every band table scaled by 0.97 and by 1.03 (benches/model_bandwidth.txt)
  for k in min max; do
    v=$(mval bandwidth "bw_ring_scaled_${k}_mhz")
    if isnum "$v"; then echo "bw_ring_pm3_${k}_mhz = $v"; else echo "model: no bw_ring_scaled_${k}_mhz ($v)" >&2; fail=1; fi
  done
  # the lock point farthest from the hold level over those runs, and which run gave it
  v=$(mval bandwidth vlock_from_hold_mv)
  if isnum "$v"; then
    echo "vlock_from_hold_mv = $v"
    for k in signed_mv vctrl_v m spread_end; do v=$(mval bandwidth "vlock_from_hold_$k"); isnum "$v" && echo "vlock_from_hold_$k = $v"; done
    v=$(mval bandwidth vlock_hold_v); isnum "$v" && echo "vlock_hold_v = $v"
  else
    echo "model: no vlock_from_hold_mv ($v)" >&2; fail=1
  fi
  speed=""
  # cold start at the ratio's bottom (N_F = 9.95, 2.4875 GHz) and top (14, 3.5 GHz); spread at
  # the lowest ratio that the register block takes in spread mode (its triangle's bottom
  # N_F (1 - d/2^16) at or above 9.95: N_F = 10, 2.5 GHz spread down to 2.4875 GHz) and at 14
  for c in "cold:2p48:9:498074" "cold:3p5:14:0" "spread:2p48:10:0" "spread:3p5:14:0"; do
    IFS=: read -r kind tag m f <<< "$c"
    if [ "$kind" = cold ]; then
      mrun "cold_$tag" "$ROOT/benches/model_cold.txt" mode=fractional m="$m" f="$f" t_end_us=25
      v=$(mval "cold_$tag" lock_time_us)
      if isnum "$v"; then echo "cold_lock_us = $v"; else echo "model: no lock at $tag GHz from cold ($v)" >&2; fail=1; fi
      for k in settle_time_us final_band final_trim final_vctrl_v freq_error_ppm cal_fail held_search_drift_mv hold_up_level_v hold_up_bench_v; do
        v=$(mval "cold_$tag" "$k"); isnum "$v" && echo "cold_${tag}_${k#final_} = $v"
      done
    else
      mrun "spread_$tag" "$ROOT/benches/model_cold.txt" mode=spread m="$m" f="$f" t_end_us=80
      v=$(mval "spread_$tag" spread_depth_pct)
      if isnum "$v"; then echo "spread_depth_pct = $v"; else echo "model: no spread depth at $tag GHz ($v)" >&2; fail=1; fi
      for k in spread_mean_error_ppm spread_fmax_hz spread_fmin_hz; do
        v=$(mval "spread_$tag" "$k"); isnum "$v" && echo "spread_${tag}_${k#spread_} = $v"
      done
    fi
    s=$(mval "${kind}_$tag" speed_us_per_s); isnum "$s" && speed+="$s "
  done
  [ -n "$speed" ] && echo "model_us_per_s = $(echo "$speed" | awk '{ m = $1; for (i = 2; i <= NF; i++) if ($i < m) m = $i; print m }')"
  stage_done model
fi
for j in pump ldo ring op kvreg divider noise params model; do
  [ -z "${SSEC[$j]:-}" ] || echo "stage_${j}_min = $(awk -v s="${SSEC[$j]}" 'BEGIN { printf "%.1f", s / 60 }')"
done
# core-minutes: every stage runs one ngspice thread at a time, so the bench's core time is the
# sum of its stages' own times (tools/run_cost.sh reads it)
csum=0; for j in "${!SSEC[@]}"; do csum=$(( csum + SSEC[$j] )); done
echo "core_minutes = $(awk -v s="$csum" 'BEGIN { printf "%.1f", s / 60 }')"
echo "bench_minutes = $(awk -v s="$(( $(date +%s) - T_START ))" 'BEGIN { printf "%.1f", s / 60 }')"
[ "${fail:-0}" = 0 ] || { echo "model: a scenario gave no figure (above)" >&2; exit 1; }
