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

preset_agreement() (
  set -euo pipefail
  local params=$1 wave=$2 dir=$3 TREL=$4 TPFD0=$5 fb1=$6 tstop=$7
  ROOT=$(pwd)
  . "$ROOT/benches/lib/spice.sh"
  . "$ROOT/benches/lib/loop_deck.sh"
  loop_tools
  : "${SIGNOFF_CORNER:?}" "${SIGNOFF_VDD:?}"
  need_file "$params" "the model's parameter file"
  need_file "$wave" "the loop deck's waveform"
  local presets=${LOOP_PRESETS:-$ROOT/benches/loop_presets.txt}
  need_file "$presets" "the loop's presets"
  local model=$ROOT/build/cmake/model/pasco_model scen=$ROOT/tests/cases/model/preset_frac.txt
  [ -x "$model" ] || { echo "preset_agreement: $model is missing (make build)" >&2; exit 3; }
  need_file "$scen" "the model's preset scenario"
  local span=${AGREE_SPAN:-150e-9} nf half wto pe tpfd dly
  awk -v s="$span" 'BEGIN { exit !(s + 0 >= 40e-9 && s + 0 <= 600e-9) }' \
    || { echo "preset_agreement: AGREE_SPAN $span is not 40 to 600 ns" >&2; exit 3; }
  nf=$(awk 'BEGIN{printf "%.12f", 12 + 419430/524288}')   # the loop bench's N_F (M = 12, F = 419430)
  half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN{print v/2}')
  params=$(cd "$(dirname "$params")" && pwd)/$(basename "$params")
  mkdir -p "$dir"
  dir=$(cd "$dir" && pwd)

  # 0. The PFD's own reference edge (its ref input, v(ref) in the waveform).
  tpfd=$("$MEAS" first "$wave" --col 'v(ref)' --level "$half" --edge rise \
           --from "$(awk -v t="$TPFD0" 'BEGIN{printf "%.6e", t - 1e-9}')" --to "$(awk -v t="$TPFD0" 'BEGIN{printf "%.6e", t + 1e-9}')" \
           --tstop "$tstop" | sed -n 's/^first_edge_s = //p')
  [ -n "$tpfd" ] || { echo "preset_agreement: no rising edge of v(ref) within 1 ns of $TPFD0 s in $wave" >&2; exit 8; }
  dly=$(awk -v a="$tpfd" -v t="$TPFD0" 'BEGIN{printf "%.2f", (a - t)*1e12}')
  awk -v d="$dly" 'BEGIN { exit !(d + 0 >= 0 && d + 0 <= 100) }' \
    || { echo "preset_agreement: the PFD's reference edge at $tpfd s is $dly ps from its source's edge $TPFD0 s (0 to 100 ps wanted)" >&2; exit 8; }

  # 1. The transistor series.
  wto=$(awk -v t="$TPFD0" -v s="$span" 'BEGIN{printf "%.6e", t + s}')
  awk -v a="$tstop" -v b="$wto" 'BEGIN { exit !(a + 0 >= b - 1e-12) }' \
    || { echo "preset_agreement: the run ends at $tstop s, before the window's end $wto s" >&2; exit 8; }
  "$MEAS" refavg "$wave" --vco 'v(clkout)' --ref 'v(ref)' --level "$half" --ref-level "$half" \
    --from "$TPFD0" --to "$wto" --tstop "$tstop" > "$dir/transistor_series.txt"
  pe=$(awk -v f="$fb1" -v r="$tpfd" 'BEGIN{printf "%.4f", (f - r)*1e9}')

  # 2. The model from the same preset and start phase error.
  local rc=0 tend
  tend=$(awk -v s="$span" 'BEGIN { t = s*1e6 + 0.1; printf "%.3f", (t > 0.5) ? t : 0.5 }')  # past its release and span
  "$model" "$params" "$scen" preset_file="$presets" corner="$SIGNOFF_CORNER" \
    phase_error_ns="$pe" t_end_us="$tend" series="$dir/model_series.txt" > "$dir/model.txt" 2> "$dir/model.err" || rc=$?
  # status 1 is a figure of the model's own not found (its lock flag in 0.5 us): the series is whole
  [ "$rc" -le 1 ] || { echo "preset_agreement: pasco_model exited with $rc ($dir/model.err):" >&2; tail -n 5 "$dir/model.err" >&2; exit 9; }
  need_file "$dir/model_series.txt" "the model's series"
  # the model's release: the first cycle end (us) at which its div_rstb is high (its column
  # named by the series' header line, "# t_us f_vco_hz ... div_rstb ...")
  local mrel shift
  mrel=$(awk 'NR == 1 && /^#/ { for (i = 2; i <= NF; i++) if ($i == "div_rstb") c = i - 1; next }
              c && !/^#/ && NF >= c && $c == 1 { print $1; exit }' "$dir/model_series.txt")
  [ -n "$mrel" ] || { echo "preset_agreement: the model's series never releases the divider ($dir/model_series.txt)" >&2; exit 9; }
  # (TPFD0_PFD less one reference period: the release's edge at the PFD's input as the model's
  # own reference has it, which has no phase step)
  shift=$(awk -v tp="$tpfd" -v m="$mrel" 'BEGIN{printf "%.9e", tp - 4e-9 - m*1e-6 - 0.5*4e-9}')

  # 3. The comparison.
  "$MEAS" compare "$dir/transistor_series.txt" --with "$dir/model_series.txt" --b-time-scale 1e-6 \
    --shift "$shift" --from "$TPFD0" --to "$wto" --target "$(awk -v n="$nf" 'BEGIN{printf "%.6f", n*250e6}')" \
    --min-points "$(awk -v s="$span" 'BEGIN { printf "%d", s/4e-9 - 1 }')" > "$dir/compare.txt"
  local k v
  for k in rms_diff_pct:rms_pct max_diff_pct:max_pct a_peak_error_ppm:tr_peak_ppm \
           b_peak_error_ppm:model_peak_ppm mean_diff_ppm:mean_diff_ppm points:cycles; do
    v=$(sed -n "s/^${k%%:*} = //p" "$dir/compare.txt")
    [ -n "$v" ] || { echo "preset_agreement: no ${k%%:*} in $dir/compare.txt" >&2; exit 10; }
    echo "preset_agreement_${k##*:} = $v"
  done
  echo "preset_agreement_phase_error_start_ns = $pe"
  echo "preset_agreement_ref_delay_ps = $dly"
)
