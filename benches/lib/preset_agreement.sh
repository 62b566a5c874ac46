# The model against the transistor loop from the loop bench's preset start. Source it (with
# benches/lib/spice.sh), then call, from the project's root, in a signoff bench whose cells are
# every block of spice/pasco_pll.sp (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER, SIGNOFF_VDD
# set):
#   preset_agreement PARAMS WAVE DIR TREL TPFD0 FB1 TSTOP
# PARAMS is the model's parameter file at the corner; WAVE the waveform of a run of the loop
# deck (benches/lib/loop_deck.sh: clkout and ref), which ended at TSTOP, at or after TPFD0 +
# AGREE_SPAN; TREL the release (the reference's edge on which div_rstb rises), TPFD0 the next
# reference edge at its source (loop_ref_edge: the start of the source's rise), the first that
# the released PFD sees, and FB1 the first fb edge after the release; DIR a folder of its own
# (made if missing; its files are overwritten). The PFD sees that edge at its own input, the
# node ref after the kit's BUFx4 (benches/lib/loop_deck.sh, logic_ref_lines), a few tens of ps
# later: the script measures it there (TPFD0_PFD below) and takes the start and the model's
# alignment from it. It runs in a
# subshell: it sets none of the caller's variables, and a fault ends it (and so a caller under
# set -e) with a non-zero status and a message on stderr.
# The bench loop (benches/loop.sh) calls it at every corner on its own run, with PARAMS the
# bench model's parameter file at the corner from a run of that bench (benches/model_params/
# <corner>.txt, copied by tools/import_model_params.sh; its header names the run and its
# commit): benches share no results, and the
# bench model's own transistor run of this start, which repeated the bench loop's first 195 ns,
# is gone.
#
# 0. The PFD's own reference edge: TPFD0_PFD, the first rising crossing of vdd/2 by ref (the
#    PFD's ref input, saved in the loop deck's waveform as v(ref)) within 1 ns of TPFD0; it must
#    lie 0 to 100 ps after TPFD0 (the buffer's delay, 21 to 26 ps in the review's runs).
# 1. The transistor series: pasco_measure refavg writes clkout's frequency averaged over each
#    reference cycle (between ref's own edges, the PFD's input) that lies within
#    [TPFD0, TPFD0 + AGREE_SPAN] (150 ns) to DIR/transistor_series.txt ("t f", t the cycle's
#    midpoint).
# 2. The model (build/cmake/model/pasco_model) on PARAMS and its preset start
#    (tests/cases/model/preset_frac.txt) with the transistor run's presets file and corner
#    (preset_file, corner: the same band, trim and vctrl) and its start phase error (fb's first
#    edge after the release less TPFD0_PFD: the error at the PFD's inputs, where the model's
#    phase_error_ns is taken; benches/loop.sh's phase_error_start_ns is from the source's edge,
#    TPFD0) on the command line, for 0.5 us (or AGREE_SPAN + 0.1 us if longer), its time series in
#    DIR/model_series.txt (one line a reference cycle, at the cycle's end).
# 3. The comparison (pasco_measure compare, measure/series_compare.h): the model's cycles moved
#    so that its release (the first reference edge of its series with div_rstb high) falls on
#    the release edge at the PFD's input, and half a reference period back (its times are the
#    cycles' ends, the transistor series' their midpoints, both on ref's edges at the PFD; the
#    release edge is taken as TPFD0_PFD less 4 ns, so that a phase step of the bench's
#    reference at the release, benches/lib/loop_deck.sh's LOOP_REF_STEP, moves both alike), matched cycle by cycle to the transistor series over the window
#    (every reference cycle in it but one at most must be there: AGREE_SPAN / 4 ns - 1).
# Prints, one `name = number` a line:
#   preset_agreement_rms_pct   the rms of (model - transistors) over the window's cycles, as a
#                              share of the transistor loop's peak error there (the largest
#                              |f - N_F f_ref|), in %
#   preset_agreement_max_pct   the largest |model - transistors|, the same share
#   preset_agreement_tr_peak_ppm, preset_agreement_model_peak_ppm   each one's error of largest
#                              size against N_F f_ref in the window, signed, in ppm
#   preset_agreement_mean_diff_ppm  the mean of (model - transistors), ppm of N_F f_ref
#   preset_agreement_cycles    the reference cycles compared
#   preset_agreement_phase_error_start_ns  the transistor run's start phase error at the PFD's
#                              inputs (FB1 - TPFD0_PFD), given to the model
#   preset_agreement_ref_delay_ps  TPFD0_PFD - TPFD0: the reference's delay from its source's
#                              edge to the PFD's input
# Cost: seconds (the model's run and the comparison).
# Measured (transistors against the model): CI's bench loop prints these figures at every corner,
# and the README gives them with the run that made them; the earlier runs' figures and what moved
# them are in docs/notes/model-ring-preset-gap.md.

# The two comparisons' shared steps, each called inside its caller's subshell and setting its
# variables there (NAME, the caller's name, heads the messages):
#   _agree_inputs NAME PARAMS WAVE SPAN DIR   the tools and files (ROOT, MEAS, presets, model,
#              scen: the loop's presets, build/cmake/model/pasco_model and its preset scenario
#              tests/cases/model/preset_frac.txt), SPAN within 40 to 600 ns, half = vdd/2, and
#              params and dir made absolute (DIR made if missing)
#   _agree_pfd_edge NAME WAVE TSTOP T          prints the rising crossing of vdd/2 by v(ref) (the
#              PFD's and the logic's ref input) within 1 ns of the source's edge T, which must
#              lie 0 to 100 ps after T
#   _agree_release NAME SERIES                 prints the model's release: the first cycle end
#              (us) of its series at which div_rstb is high (the column named by the series'
#              header line, "# t_us f_vco_hz ... div_rstb ...")
#   _agree_series NAME WAVE TSTOP FROM SPAN    sets wto = FROM + SPAN (the run must reach it)
#              and writes the transistor loop's reference-cycle-averaged frequency over
#              [FROM, wto] to dir/transistor_series.txt (pasco_measure refavg: clkout between
#              ref's edges, both at vdd/2)
#   _agree_print NAME PREFIX COMPARE KEY:OUT ...  prints "PREFIX_OUT = value" for each KEY of the
#              comparison's output COMPARE, and stops if one is missing
_agree_inputs() {
  local name=$1
  ROOT=$(pwd)
  . "$ROOT/benches/lib/spice.sh"
  . "$ROOT/benches/lib/loop_deck.sh"
  loop_tools
  : "${SIGNOFF_CORNER:?}" "${SIGNOFF_VDD:?}"
  need_file "$2" "the model's parameter file"
  need_file "$3" "the loop deck's waveform"
  presets=${LOOP_PRESETS:-$ROOT/benches/loop_presets.txt}
  need_file "$presets" "the loop's presets"
  model=$ROOT/build/cmake/model/pasco_model
  scen=$ROOT/tests/cases/model/preset_frac.txt
  [ -x "$model" ] || { echo "$name: $model is missing (make build)" >&2; exit 3; }
  need_file "$scen" "the model's preset scenario"
  awk -v s="$4" 'BEGIN { exit !(s + 0 >= 40e-9 && s + 0 <= 600e-9) }' \
    || { echo "$name: the window $4 s is not 40 to 600 ns" >&2; exit 3; }
  half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN{print v/2}')
  params=$(cd "$(dirname "$2")" && pwd)/$(basename "$2")
  mkdir -p "$5"
  dir=$(cd "$5" && pwd)
}

_agree_pfd_edge() {
  local name=$1 wave=$2 tstop=$3 t=$4 e
  e=$("$MEAS" first "$wave" --col 'v(ref)' --level "$half" --edge rise \
        --from "$(awk -v t="$t" 'BEGIN{printf "%.6e", t - 1e-9}')" --to "$(awk -v t="$t" 'BEGIN{printf "%.6e", t + 1e-9}')" \
        --tstop "$tstop" | sed -n 's/^first_edge_s = //p')
  [ -n "$e" ] || { echo "$name: no rising edge of v(ref) within 1 ns of $t s in $wave" >&2; exit 8; }
  awk -v a="$e" -v t="$t" 'BEGIN { d = (a - t)*1e12; exit !(d >= 0 && d <= 100) }' \
    || { echo "$name: the PFD's reference edge at $e s is $(awk -v a="$e" -v t="$t" 'BEGIN{printf "%.2f", (a - t)*1e12}') ps from its source's edge $t s (0 to 100 ps wanted)" >&2; exit 8; }
  echo "$e"
}

_agree_release() {
  local r
  r=$(awk 'NR == 1 && /^#/ { for (i = 2; i <= NF; i++) if ($i == "div_rstb") c = i - 1; next }
           c && !/^#/ && NF >= c && $c == 1 { print $1; exit }' "$2")
  [ -n "$r" ] || { echo "$1: the model's series never releases the divider ($2)" >&2; exit 9; }
  echo "$r"
}

_agree_series() {
  local name=$1 wave=$2 tstop=$3 from=$4 span=$5
  wto=$(awk -v t="$from" -v s="$span" 'BEGIN{printf "%.6e", t + s}')
  awk -v a="$tstop" -v b="$wto" 'BEGIN { exit !(a + 0 >= b - 1e-12) }' \
    || { echo "$name: the run ends at $tstop s, before the window's end $wto s" >&2; exit 8; }
  "$MEAS" refavg "$wave" --vco 'v(clkout)' --ref 'v(ref)' --level "$half" --ref-level "$half" \
    --from "$from" --to "$wto" --tstop "$tstop" > "$dir/transistor_series.txt"
}

_agree_print() {
  local name=$1 prefix=$2 cmp=$3 kv v
  shift 3
  for kv in "$@"; do
    v=$(sed -n "s/^${kv%%:*} = //p" "$cmp")
    [ -n "$v" ] || { echo "$name: no ${kv%%:*} in $cmp" >&2; exit 10; }
    echo "${prefix}_${kv##*:} = $v"
  done
}

preset_agreement() (
  set -euo pipefail
  local params=$1 wave=$2 dir=$3 TREL=$4 TPFD0=$5 fb1=$6 tstop=$7
  local span=${AGREE_SPAN:-150e-9} presets model scen half nf wto pe tpfd dly
  _agree_inputs preset_agreement "$params" "$wave" "$span" "$dir"
  nf=$(awk 'BEGIN{printf "%.12f", 12 + 419430/524288}')   # the loop bench's N_F (M = 12, F = 419430)

  # 0. The PFD's own reference edge (its ref input, v(ref) in the waveform).
  tpfd=$(_agree_pfd_edge preset_agreement "$wave" "$tstop" "$TPFD0")
  dly=$(awk -v a="$tpfd" -v t="$TPFD0" 'BEGIN{printf "%.2f", (a - t)*1e12}')

  # 1. The transistor series.
  _agree_series preset_agreement "$wave" "$tstop" "$TPFD0" "$span"
  pe=$(awk -v f="$fb1" -v r="$tpfd" 'BEGIN{printf "%.4f", (f - r)*1e9}')

  # 2. The model from the same preset and start phase error.
  local rc=0 tend
  tend=$(awk -v s="$span" 'BEGIN { t = s*1e6 + 0.1; printf "%.3f", (t > 0.5) ? t : 0.5 }')  # past its release and span
  "$model" "$params" "$scen" preset_file="$presets" corner="$SIGNOFF_CORNER" \
    phase_error_ns="$pe" t_end_us="$tend" series="$dir/model_series.txt" > "$dir/model.txt" 2> "$dir/model.err" || rc=$?
  # status 1 is a figure of the model's own not found (its lock flag in 0.5 us): the series is whole
  [ "$rc" -le 1 ] || { echo "preset_agreement: pasco_model exited with $rc ($dir/model.err):" >&2; tail -n 5 "$dir/model.err" >&2; exit 9; }
  need_file "$dir/model_series.txt" "the model's series"
  local mrel shift
  mrel=$(_agree_release preset_agreement "$dir/model_series.txt")
  # (TPFD0_PFD less one reference period: the release's edge at the PFD's input as the model's
  # own reference has it, which has no phase step)
  shift=$(awk -v tp="$tpfd" -v m="$mrel" 'BEGIN{printf "%.9e", tp - 4e-9 - m*1e-6 - 0.5*4e-9}')

  # 3. The comparison.
  "$MEAS" compare "$dir/transistor_series.txt" --with "$dir/model_series.txt" --b-time-scale 1e-6 \
    --shift "$shift" --from "$TPFD0" --to "$wto" --target "$(awk -v n="$nf" 'BEGIN{printf "%.6f", n*250e6}')" \
    --min-points "$(awk -v s="$span" 'BEGIN { printf "%d", s/4e-9 - 1 }')" > "$dir/compare.txt"
  _agree_print preset_agreement preset_agreement "$dir/compare.txt" rms_diff_pct:rms_pct max_diff_pct:max_pct \
    a_peak_error_ppm:tr_peak_ppm b_peak_error_ppm:model_peak_ppm mean_diff_ppm:mean_diff_ppm points:cycles
  echo "preset_agreement_phase_error_start_ns = $pe"
  echo "preset_agreement_ref_delay_ps = $dly"
)

# The model against the transistor loop on the loop bench's fractional-word step (row
# model_agreement). Call, as preset_agreement above (the same variables set):
#   step_agreement PARAMS WAVE DIR TREL TPFD0 FB1 TSTOP TICKREF M F0 F1 SPAN
# with TICKREF the source's time of the reference edge on which the logic's crossing takes the
# stepped word (benches/lib/loop_deck.sh: loop_ref_edge LOOP_STEP_TICK), M, F0 the word before
# the step and F1 after it, SPAN the window (s) from that edge at the PFD's input over which the
# two are compared (the step's settle: the run's last 100 cycles begin at its end). The rest as
# for preset_agreement.
# 0. The PFD's own reference edges (v(ref), the node that the PFD and the logic's ref input
#    read): TPFD0_PFD as above, and the tick's edge TTK, each the rising crossing of vdd/2
#    within 1 ns of its source's edge and 0 to 100 ps after it.
# 1. Where the transistor loop's fb domain meets the new word: its crossing samples the word on
#    fb's rising edges (the logic's fb input, an adc_bridge at vdd/2 on the node fb, as its ref
#    input on ref), so the first fb edge after TTK is the first to see it: K, its count from the
#    release (TREL; fb's first edge after it is 1). An fb edge within 3 ps of TTK (either side)
#    leaves the order to the waveform's interpolation: the function stops (status 8).
# 2. The transistor series over [TICKREF, TICKREF + SPAN].
# 3. The model on PARAMS from the same preset start (tests/cases/model/preset_frac.txt, the
#    transistor run's start phase error as above), the word stepped to (M, F1) after its fb
#    edge K - 1 (step_fb_edge = K), so that its fb domain first samples the new word on the same
#    division as the transistor loop's, whatever the few ps by which their fb edges differ (the
#    model's preset start has no tick: its word comes from the pins into the same crossing).
# 4. The comparison as in preset_agreement (the model's release on the release edge at the
#    PFD's input), with the target N_F1 x f_ref and the step (N_F1 - N_F0) x f_ref
#    (pasco_measure compare --step).
# Prints:
#   step_agreement_max_pct    the largest |model - transistors| over the window, as a share of
#                             the step's size, in % (row model_agreement: the bench's
#                             agreement_pct)
#   step_agreement_rms_pct    the rms of the same, the same share
#   step_agreement_step_ppm   the step, (N_F1 / N_F0 - 1) in ppm
#   step_agreement_tr_peak_ppm, _model_peak_ppm   each one's largest error against N_F1 f_ref in
#                             the window, signed, in ppm
#   step_agreement_mean_diff_ppm, _cycles, _max_at_ns (the largest difference's time after TTK)
#   step_agreement_fb_edge    K
#   step_agreement_tick_fb_ps the fb edge nearest TTK less TTK (ps; negative: fb first)
# Cost: seconds.
step_agreement() (
  set -euo pipefail
  local params=$1 wave=$2 dir=$3 TREL=$4 TPFD0=$5 fb1=$6 tstop=$7 tickref=$8 m=$9 f0=${10} f1=${11} span=${12}
  local presets model scen half nf0 nf1 tpfd ttk pe wto
  _agree_inputs step_agreement "$params" "$wave" "$span" "$dir"
  [ "$f1" != "$f0" ] || { echo "step_agreement: no step (F0 = F1 = $f0)" >&2; exit 3; }
  nf0=$(awk -v m="$m" -v f="$f0" 'BEGIN{printf "%.12f", m + f/524288}')
  nf1=$(awk -v m="$m" -v f="$f1" 'BEGIN{printf "%.12f", m + f/524288}')

  # 0. The PFD's own reference edges.
  tpfd=$(_agree_pfd_edge step_agreement "$wave" "$tstop" "$TPFD0")
  ttk=$(_agree_pfd_edge step_agreement "$wave" "$tstop" "$tickref")

  # 1. The fb edge that first sees the new word, and the one before it.
  local nbefore fbb fba near k
  nbefore=$("$MEAS" first "$wave" --col 'v(fb)' --level "$half" --edge rise --from "$TREL" --to "$ttk" \
              --tstop "$tstop" | sed -n 's/^edges = //p')
  [[ "${nbefore:-}" =~ ^[0-9]+$ ]] && [ "$nbefore" -ge 1 ] \
    || { echo "step_agreement: no fb edge between the release $TREL s and the tick's edge $ttk s" >&2; exit 8; }
  # (fb's period is 4 ns give or take the MASH's eighths, up to about 4.2 ns: the last edge
  # before TTK from the edges of the 9 ns before it, the first after it within 5 ns)
  fbb=$("$MEAS" freq "$wave" --col 'v(fb)' --level "$half" --edge rise \
          --from "$(awk -v t="$ttk" 'BEGIN{printf "%.6e", t - 9e-9}')" --to "$ttk" --tstop "$tstop" \
        | sed -n 's/^last_edge_s = //p')
  [ -n "$fbb" ] || { echo "step_agreement: no fb edge in the 9 ns before the tick's edge $ttk s" >&2; exit 8; }
  fba=$("$MEAS" first "$wave" --col 'v(fb)' --level "$half" --edge rise --from "$ttk" \
          --to "$(awk -v t="$ttk" 'BEGIN{printf "%.6e", t + 5e-9}')" --tstop "$tstop" \
        | sed -n 's/^first_edge_s = //p')
  [ -n "$fba" ] || { echo "step_agreement: no fb edge within 5 ns after the tick's edge $ttk s" >&2; exit 8; }
  near=$(awk -v a="$fbb" -v b="$fba" -v t="$ttk" 'BEGIN {
           db = (b - t)*1e12; da = (a - t)*1e12; printf "%.2f", (-da < db) ? da : db }')
  awk -v d="$near" 'BEGIN { if (d < 0) d = -d; exit !(d >= 3) }' \
    || { echo "step_agreement: an fb edge $near ps from the tick's reference edge at the PFD: which division first samples the new word is not decided by the waveform" >&2; exit 8; }
  k=$((nbefore + 1))

  # 2. The transistor series.
  # (from the tick's edge at its source, TICKREF, a few tens of ps before TTK, as the preset
  # start's window runs from TPFD0: the series' first cycle is the one that TTK begins)
  _agree_series step_agreement "$wave" "$tstop" "$tickref" "$span"
  pe=$(awk -v f="$fb1" -v r="$tpfd" 'BEGIN{printf "%.4f", (f - r)*1e9}')

  # 3. The model with the step on fb edge K.
  local rc=0 tend mrel shift
  # past the window (and 0.5 us at the least: the model's own mean over its last 100 cycles)
  tend=$(awk -v a="$ttk" -v p="$tpfd" -v s="$span" 'BEGIN { t = (a - p + s)*1e6 + 0.1; printf "%.4f", (t > 0.5) ? t : 0.5 }')
  "$model" "$params" "$scen" preset_file="$presets" corner="$SIGNOFF_CORNER" \
    phase_error_ns="$pe" t_end_us="$tend" step_fb_edge="$k" step_m="$m" step_f="$f1" \
    series="$dir/model_series.txt" > "$dir/model.txt" 2> "$dir/model.err" || rc=$?
  # status 1 is a figure of the model's own not found (its lock flag): the series is whole
  [ "$rc" -le 1 ] || { echo "step_agreement: pasco_model exited with $rc ($dir/model.err):" >&2; tail -n 5 "$dir/model.err" >&2; exit 9; }
  need_file "$dir/model_series.txt" "the model's series"
  mrel=$(_agree_release step_agreement "$dir/model_series.txt")
  shift=$(awk -v tp="$tpfd" -v m="$mrel" 'BEGIN{printf "%.9e", tp - 4e-9 - m*1e-6 - 0.5*4e-9}')

  # 4. The comparison.
  "$MEAS" compare "$dir/transistor_series.txt" --with "$dir/model_series.txt" --b-time-scale 1e-6 \
    --shift "$shift" --from "$tickref" --to "$wto" --target "$(awk -v n="$nf1" 'BEGIN{printf "%.6f", n*250e6}')" \
    --step "$(awk -v a="$nf0" -v b="$nf1" 'BEGIN{printf "%.6f", (b - a)*250e6}')" \
    --min-points "$(awk -v s="$span" 'BEGIN { printf "%d", s/4e-9 - 1 }')" > "$dir/compare.txt"
  local v
  _agree_print step_agreement step_agreement "$dir/compare.txt" step_max_diff_pct:max_pct step_rms_diff_pct:rms_pct \
    a_peak_error_ppm:tr_peak_ppm b_peak_error_ppm:model_peak_ppm mean_diff_ppm:mean_diff_ppm points:cycles
  v=$(sed -n 's/^max_diff_at_s = //p' "$dir/compare.txt")
  awk -v t="$v" -v a="$ttk" 'BEGIN{printf "step_agreement_max_at_ns = %.2f\n", (t - a)*1e9}'
  awk -v a="$nf0" -v b="$nf1" 'BEGIN{printf "step_agreement_step_ppm = %.2f\n", (b/a - 1)*1e6}'
  echo "step_agreement_fb_edge = $k"
  echo "step_agreement_tick_fb_ps = $near"
)
