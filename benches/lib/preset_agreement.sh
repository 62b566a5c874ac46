# The model against the transistor loop from the loop bench's preset start. Source it (with
# benches/lib/spice.sh), then, from the project's root, in a signoff bench whose cells are every
# block of spice/pasco_pll.sp (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER, SIGNOFF_VDD set):
#   preset_agreement PARAMS DIR
# PARAMS is the model's parameter file at the corner, DIR a folder of its own (made if missing;
# its files are overwritten). The halves also run apart:
#   preset_agreement_loop DIR            step 1 below, a transistor run of its own; its figures
#                                        in DIR/loop_figures.txt
#   preset_agreement_wave WAVE DIR TREL TPFD0 FB1 TSTOP WALL   step 1's measurement alone, on
#                                        the waveform of a loop deck that has run (the bench
#                                        loop's own run: benches/loop.sh calls this)
#   preset_agreement_compare PARAMS DIR  steps 2 and 3, on DIR/loop_figures.txt
# preset_agreement PARAMS DIR is the first and the last in turn. Each runs in a subshell: it sets
# none of the caller's variables, and a fault ends it (and so a caller under set -e) with a
# non-zero status and a message on stderr.
# The bench loop (benches/loop.sh) runs it at every corner on its own run's first 150 ns after
# TPFD0, which is this deck's whole run (the same deck, start and schedule), with PARAMS the
# bench model's parameter file at the corner from CI (benches/model_params/<corner>.txt, copied
# by tools/import_model_params.sh; its header names the run): benches share no results, so the
# bench model's own run of this transistor loop, which repeated the bench loop's first 195 ns,
# is gone.
#
# 1. The transistor loop: the deck of benches/loop.sh, written by benches/lib/loop_deck.sh's
#    loop_start and write_loop_deck with the same presets (benches/loop_presets.txt, or
#    LOOP_PRESETS), the same ratio (M = 12, F = 419430, N_F = 12.79999924), the same largest
#    step (LOOP_TSTEP, 5 ps) and the same start (the operating point, the logic's writes, its
#    release of the divider and PFD on the reference's edge 11, TREL), stopped AGREE_SPAN
#    (150 ns) after TPFD0, the first reference edge that the released PFD sees: about 195 ns in
#    all. Its waveform is DIR/loop.txt; pasco_measure refavg writes clkout's frequency averaged
#    over each reference cycle that lies within [TPFD0, TPFD0 + AGREE_SPAN] to
#    DIR/transistor_series.txt ("t f", t the cycle's midpoint).
# 2. The model (build/cmake/model/pasco_model) on PARAMS and its preset start
#    (tests/cases/model/preset_frac.txt) with the transistor run's presets file and corner
#    (preset_file, corner: the same band, trim and vctrl) and its start phase error (fb's first
#    edge after the release less TPFD0, as benches/loop.sh prints phase_error_start_ns) on the
#    command line, for 0.5 us (or AGREE_SPAN + 0.1 us if longer), its time series in
#    DIR/model_series.txt (one line a reference cycle, at the cycle's end).
# 3. The comparison (pasco_measure compare, measure/series_compare.h): the model's cycles moved
#    so that its release (the first reference edge of its series with div_rstb high) falls on
#    TREL, and half a reference period back (its times are the cycles' ends, the transistor
#    series' their midpoints), matched cycle by cycle to the transistor series over the window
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
#   preset_agreement_phase_error_start_ns  the transistor run's start phase error, given to the model
#   preset_agreement_spice_wall_min  the transistor run's wall minutes (its main run; the bench
#                              loop leaves it out: its own wall_min is the same run's)
# Cost: the model's run and the comparison take seconds; the transistor run, where it is a run
# of its own (preset_agreement_loop), is a third of the loop bench's (195 of 597 ns): 26.9 wall
# minutes at tt (7.3 simulated ns a minute, 4.08 iterations a step) beside four to six other runs.
# Measured (transistors against the model): with preset_agreement_wave and _compare on the
# waveforms of CI's bench loop at commit ede54b1 and the parameter files of the same CI's bench
# model (a development call of the two functions, no new simulation): tt rms 8.98 %, largest
# 17.41 % (37 cycles; the transistor loop's peak error -15386 ppm, the model's -12780 ppm), the
# same as that CI's bench model printed from its own transistor run of this deck; ss_hot rms
# 14.22 %, largest 31.27 % (peaks -5477 and +6381 ppm); ff_cold rms 30.93 %, largest 61.35 %
# (peaks +5755 and +8425 ppm). The same call on the waveforms of CI's bench loop at commit
# e625266 (the same loop deck and figures) with that CI's parameter files (the ring's table from
# its operating point, benches/model_params/ since): tt rms 7.63 %, largest 14.73 %; ss_hot
# 13.46 / 29.44 %; ff_cold 30.32 / 60.31 %. At tt most of the difference is the model's ring table at the
# preset (docs/notes/model-ring-preset-gap.md); at ss_hot and ff_cold the two runs' first peaks
# differ in sign or size, which is not explained yet (the model's preset start at those corners
# was not compared before).

preset_agreement() {
  preset_agreement_loop "$2" && preset_agreement_compare "$1" "$2"
}

# the settings that both halves share (in the half's own subshell)
preset_agreement_env() {
  ROOT=$(pwd)
  . "$ROOT/benches/lib/spice.sh"
  . "$ROOT/benches/lib/loop_deck.sh"
  loop_bench_env
  need_file "$ROOT/spice/pasco_pll.sp" "the top-level netlist"
  presets=${LOOP_PRESETS:-$ROOT/benches/loop_presets.txt}
  need_file "$presets" "the loop's presets"
  read -r BAND TRIM VCTRL0 < <(awk -v c="$SIGNOFF_CORNER" '$1 == c {print $2, $3, $4}' "$presets") || true
  [ -n "${VCTRL0:-}" ] || { echo "preset_agreement: no preset for corner $SIGNOFF_CORNER in $presets" >&2; exit 3; }
  HEADER=$SIGNOFF_HEADER
  NETLISTS=$SIGNOFF_NETLIST
  M=12; F=419430
  span=${AGREE_SPAN:-150e-9}
  nf=$(awk -v m=$M -v f=$F 'BEGIN{printf "%.12f", m + f/524288}')
  half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN{print v/2}')
  TSTEP=${LOOP_TSTEP:-5e-12}
  awk -v s="$span" 'BEGIN { exit !(s + 0 >= 40e-9 && s + 0 <= 600e-9) }' \
    || { echo "preset_agreement: AGREE_SPAN $span is not 40 to 600 ns" >&2; exit 3; }
  SETTLE=150e-9   # loop_start's own TSTOP (the loop bench's) is set aside below
}

preset_agreement_loop() (
  set -euo pipefail
  local dir=$1
  preset_agreement_env
  mkdir -p "$dir"
  dir=$(cd "$dir" && pwd)
  rm -f "$dir/loop_figures.txt"

  # 1. The transistor loop, stopped span after TPFD0.
  cd "$dir"
  loop_start "$dir"
  TSTOP=$(awk -v t="$TPFD0" -v s="$span" 'BEGIN{printf "%.6e", t + s}')
  write_loop_deck "$dir/loop.sp"
  local t0 wall
  t0=$(date +%s)
  spice_run "$dir/loop.sp" "$dir/loop.log" "$TSTOP"
  wall=$(( $(date +%s) - t0 ))
  # the start phase error, as benches/loop.sh measures it: rstb's rise within 0.5 ns after TREL,
  # then fb's first edge after it, less TPFD0
  local rel fb1
  rel=$("$MEAS" first "$WAVE" --col 'v(rstb)' --level "$half" --from 0 --tstop "$TSTOP" | sed -n 's/^first_edge_s = //p')
  [ -n "$rel" ] || { echo "preset_agreement: rstb never rose (the logic did not release the loop)" >&2; exit 8; }
  awk -v r="$rel" -v t="$TREL" 'BEGIN { exit !(r > t && r < t + 0.5e-9) }' \
    || { echo "preset_agreement: rstb rose at $rel s, not within 0.5 ns after TREL ($TREL s)" >&2; exit 8; }
  fb1=$("$MEAS" first "$WAVE" --col 'v(fb)' --level "$half" --from "$(awk -v t="$rel" 'BEGIN{printf "%.6e", t + 1e-12}')" \
        --tstop "$TSTOP" | sed -n 's/^first_edge_s = //p')
  [ -n "$fb1" ] || { echo "preset_agreement: no fb edge after the release in $WAVE" >&2; exit 8; }
  preset_agreement_wave "$WAVE" "$dir" "$TREL" "$TPFD0" "$fb1" "$TSTOP" "$wall"
)

# preset_agreement_wave WAVE DIR TREL TPFD0 FB1 TSTOP WALL: the transistor half from a loop
# deck's waveform WAVE (clkout and ref; its run ended at TSTOP, at or after TPFD0 + span): the
# series of clkout's frequency averaged over each reference cycle within [TPFD0, TPFD0 + span]
# (pasco_measure refavg) in DIR/transistor_series.txt, and DIR/loop_figures.txt with the release
# TREL, TPFD0, the start phase error FB1 - TPFD0 (FB1 the first fb edge after the release) and
# WALL, the run's wall seconds. benches/loop.sh calls it on its own run's waveform, whose first
# span after TPFD0 is the same deck's start.
preset_agreement_wave() (
  set -euo pipefail
  local wave=$1 dir=$2 trel=$3 tpfd0=$4 fb1=$5 tstop=$6 wall=$7
  preset_agreement_env
  need_file "$wave" "the loop deck's waveform"
  mkdir -p "$dir"
  dir=$(cd "$dir" && pwd)
  rm -f "$dir/loop_figures.txt"
  local wto pe
  wto=$(awk -v t="$tpfd0" -v s="$span" 'BEGIN{printf "%.6e", t + s}')
  awk -v a="$tstop" -v b="$wto" 'BEGIN { exit !(a + 0 >= b - 1e-12) }' \
    || { echo "preset_agreement: the run ends at $tstop s, before the window's end $wto s" >&2; exit 8; }
  "$MEAS" refavg "$wave" --vco 'v(clkout)' --ref 'v(ref)' --level "$half" --ref-level "$half" \
    --from "$tpfd0" --to "$wto" --tstop "$tstop" > "$dir/transistor_series.txt"
  pe=$(awk -v f="$fb1" -v r="$tpfd0" 'BEGIN{printf "%.4f", (f - r)*1e9}')
  printf 'trel = %s\ntpfd0 = %s\nwto = %s\npe = %s\nwall = %s\n' "$trel" "$tpfd0" "$wto" "$pe" "$wall" \
    > "$dir/loop_figures.txt"
)

preset_agreement_compare() (
  set -euo pipefail
  local params=$1 dir=$2
  preset_agreement_env
  need_file "$params" "the model's parameter file"
  local model=$ROOT/build/cmake/model/pasco_model scen=$ROOT/tests/cases/model/preset_frac.txt
  [ -x "$model" ] || { echo "preset_agreement: $model is missing (make build)" >&2; exit 3; }
  need_file "$scen" "the model's preset scenario"
  params=$(cd "$(dirname "$params")" && pwd)/$(basename "$params")
  dir=$(cd "$dir" && pwd)
  need_file "$dir/loop_figures.txt" "the transistor run's figures (preset_agreement_loop)"
  need_file "$dir/transistor_series.txt" "the transistor run's series (preset_agreement_loop)"
  local TREL TPFD0 wto pe wall k
  for k in trel tpfd0 wto pe wall; do
    v=$(sed -n "s/^$k = //p" "$dir/loop_figures.txt")
    [ -n "$v" ] || { echo "preset_agreement: no $k in $dir/loop_figures.txt" >&2; exit 10; }
    case $k in trel) TREL=$v;; tpfd0) TPFD0=$v;; wto) wto=$v;; pe) pe=$v;; wall) wall=$v;; esac
  done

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
  shift=$(awk -v tr="$TREL" -v m="$mrel" 'BEGIN{printf "%.9e", tr - m*1e-6 - 0.5*4e-9}')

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
  awk -v w="$wall" 'BEGIN{printf "preset_agreement_spice_wall_min = %.2f\n", w/60.0}'
)
