#!/bin/bash
# Bench `divider`: pasco_pmux -> pasco_counter -> pasco_retime on transistors behind the real
# ring (pasco_bias, pasco_ldo, pasco_vco), pasco_outbuf on p0 into 50 fF, the logic under d_cosim.
# Run through signoff:
#   signoff sim signoff/pasco.toml divider --corner tt      (also ss_hot, ff_cold)
# Decks: benches/divider_op.sp (the supply chain's operating point, written as initial
# conditions) and benches/divider_case.sp (one transient a case, started from them with uic).
# signoff lists the bench's cells as the four divider blocks; the ring's cells (pasco_bias,
# pasco_ldo, pasco_vco) are taken from the cell netlist when it holds them and else included
# from spice/ (the script says so on stderr).
# The ring runs at a fixed band and vctrl, by corner where the earlier ring ran at about 3.5 GHz
# (the specification's frequency for the phase-spacing row): tt band 5 at 0.325 V, ss_hot band 1
# at 0.39 V, ff_cold band 10 at 0.37 V (the vco bench's points on that ring of 16 bands, unit 31
# fins, below; not set again for the current ring); DIVIDER_BAND and DIVIDER_VCTRL override
# them. Four cases, each an ngspice run of its own (one d_cosim a process), at most DIVIDER_JOBS
# at once (default: all). In a, b and c the fraction is an exact number of eighths, so that the
# MASH's output is 0 and K = 8*M + Fi is constant (F = Fi * 65536; a and b in fractional mode,
# where with x = 0 the MASH, seeded at 1, first gives a nonzero output at its 362nd edge, far
# past these runs; c in integer mode); in d the MASH acts:
#   a  M = 12, Fi = 3  (K =  99, 12.375 VCO periods a division, 3 steps a division)
#   b  M = 10, Fi = 7  (K =  87, 10.875, 7 steps in 10 periods: the most steps a division
#      inside the specification's N_F of 9.95 to 14, which the logic holds N_F to)
#   c  M = 14, F = 0  (K = 112), in integer mode (CTRL's mode 0: the MASH cleared and held)
#   d  M = 12, F = 3 * 65536 + x, x = DIVIDER_XFINE (23130): K_t = 99 + y_t, y_t the MASH's
#      output (-3..+4), so each division steps 0 to 7 eighths
# The logic runs as in a chip, through its d_cosim wrapper (rtl/pasco_logic.sv) and the loop
# deck's boundary (benches/lib/loop_deck.sh writes the logic's lines of both decks): the
# reference (250 MHz, through 100 ohm into a kit buffer) clocks its ref domain, software writes
# its registers on reference edges 3 to 7 (OVR with the bench's band and trim 4, OVR's reset
# value: no pump here; F_LO; WORD_HI, which commits {M, F}; CTRL with the case's mode, preset
# and trim override; CMD's restart), the op_start strap holds the operating point's levels,
# and the sequencer releases the counter through div_rstb and its kit buffer on the
# reference's edge 11 (41 ns; TREL). The bench checks that rstb rose within 0.5 ns after that
# edge. The fb domain leaves its reset two fb edges after the release, so the divisions up to
# the fourth fb edge are by M (sel 0); the window below starts after them.
# Each run: to the release, then DIVIDER_NDIV (21) divisions' worth of time at a bound of
# DIVIDER_TBOUND (0.32 ns) a VCO period (the ring runs at about 0.286 ns; 19 fb periods after
# the release are needed, and a slower ring fails on that count). Measured on the last
# DIVIDER_NMEAS (16) fb periods: their mean against the mean VCO period on p0 (through vreg/2)
# over the same span. The pointer's position repeats every 8 divisions, so over a multiple of
# 8 the ring's phase-spacing errors cancel from the mean (a single division is longer or
# shorter by the spacing errors of the eighths it steps over).
# Figures, one `name = number` line each:
#   ratio_err_ppm_a, _b, _c   (mean fb period / mean Tvco) / (K/8) - 1, in ppm
#   ratio_err_ppm_d  the window's summed fb periods against its summed K_t / 8 VCO periods
#   mash_mismatches_d  fb periods of run d (all after the first five) whose length in whole
#                 eighths differs from the reference MASH's K_t (build/logic/mash_sequence,
#                 from tests/logic/mash_reference.*) at the best alignment; 0 when the divider
#                 follows the logic; mash_k_span_d the range of K_t over the run
#   spacing_sys_rms_ps  the systematic spacing error of the eight phases at ck: the rms of the
#                 eight steps of ck's phase, as the mux walks the phases in case a's window,
#                 against Tvco/8 (pasco_measure spacing); _a and _b the same in cases a and b,
#                 spacing_step_max_ps_a/_b the largest step error, spacing_step_err_ps_a_J /
#                 _b_J the step from phase J to J+1 (phase 0 the window's first ck edge's),
#                 spacing_resid_rms_ps_a/_b the rms residual of the fit (the ring's drift)
#   ck_min_high_ps, ck_min_low_ps   the shortest high and low pulses of ck (at vdd/2) from the
#                 reset's release to the end, over the runs (a glitch shows as a short pulse)
#   release_ns_a.._d  the time at which the counter's rstb rose (the logic's div_rstb)
#   run_minutes_a.._d  the wall minutes of each case's ngspice run
#   clkout_rise_ps  the slowest 20-80 % rise of clkout (50 fF) in the measured windows
#   tvco_ps_a.._d  the mean VCO period in each window; vreg_v the mean vreg of run a
#   fb_spread_ps_a, _b, _c  the largest minus the smallest fb period in the window (the ring's
#                 phase-spacing errors, summed over the eighths that a division steps over)
# The script stops with a non-zero exit when ngspice fails (benches/lib/spice.sh's spice_run: also
# on d_cosim vectors that do not match the logic's ports), a measure fails, an analysis ends
# short, rstb does not rise on the reference's edge 11, or a window holds too few edges; a
# spacing that cannot be measured (a gap of ck's that is not 8 or 9 eighths), or in case d a
# division whose length differs from the reference MASH's (mash_mismatches_d above 0), fails
# the bench (exit 9) after it has printed every other figure.
# DIVIDER_CASES runs a subset of the cases and prints that subset's figures (spacing_sys_rms_ps
# and vreg_v come with case a; ck_min_* and clkout_rise_ps are over the cases run).
# Results (transistors, the logic under d_cosim): `signoff sim signoff/pasco.toml divider
# --corner C`, C = tt, ss_hot, ff_cold, is not run on the current ring (vreg = 0.86 vdd, latch
# and skew inverters); its runs on the earlier ring with the current phase mux, counter, retime
# flop and output buffer, and the runs on earlier cuts of the phase mux and how they failed:
# docs/notes/divider-bench-runs.md.
set -euo pipefail
. benches/lib/spice.sh
need_signoff_env
ROOT=$(pwd)
# the logic's boundary (reference, reset, strap, register writes, bridges): the loop deck's
. benches/lib/loop_deck.sh
need_kit_cells
MEAS="$ROOT/build/cmake/measure/pasco_measure"
[ -x "$MEAS" ] || { echo "divider: $MEAS is missing (make build)" >&2; exit 3; }
COSIM_LIB="$ROOT/build/cosim/pasco_logic.so"
MASHSEQ="$ROOT/build/logic/mash_sequence"
[ -x "$MASHSEQ" ] || { echo "divider: $MASHSEQ is missing (make build)" >&2; exit 3; }
XFINE=${DIVIDER_XFINE:-23130}
need_file "$COSIM_LIB" "the logic's d_cosim library (make build)"
VDD=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
# Band and vctrl where the earlier ring ran at about 3.5 GHz at each corner (the specification's
# frequency for the spacing row), from the vco bench's points (`signoff sim signoff/pasco.toml
# vco --corner tt`, and at ss_hot and ff_cold with RING_BANDS="1 2 3" and "10 11 12", on the
# earlier ring, 16 bands of unit 31 fins, before commit 82e41b5; not set again for the current
# ring): tt band 5 3.514 GHz at 0.325 V (this bench's windows read Tvco 284.92 ps, 3.510 GHz);
# ss_hot band 1 3.3753 / 3.5108 GHz at 0.325 / 0.40 V, 0.39 V between them (3.5 GHz at 0.394 V
# by a straight line); ff_cold band 10 3.3712 / 3.5814 GHz at 0.325 / 0.40 V, 0.37 V between
# them (3.5 GHz at 0.371 V). The bench prints the ring's period that it measured (tvco_ps_*).
# Another corner takes tt's.
# The largest step: 3 ps, and 2 ps at ff_cold, where 3 ps stopped both runs of cases a and b
# with "Timestep too small" at an edge of fb (20.8 and 27.5 ns; docs/notes/divider-ff-cold-step.md).
case "${SIGNOFF_CORNER:-tt}" in
  ss_hot)  BAND0=1; VCTRL0=0.39; TSTEP0=3e-12 ;;
  ff_cold) BAND0=10; VCTRL0=0.37; TSTEP0=2e-12 ;;
  *)       BAND0=5; VCTRL0=0.325; TSTEP0=3e-12 ;;
esac
BAND=${DIVIDER_BAND:-$BAND0}
VCTRL=${DIVIDER_VCTRL:-$VCTRL0}
CASES=${DIVIDER_CASES:-a b c d}
# Every case at once by default, one ngspice run a case (114 to 135 simulated ns each: the
# release at 41 ns, then 21 divisions at the bound), within the bench's time-out in
# signoff/pasco.toml (the cost of a case: docs/notes/divider-bench-runs.md); DIVIDER_JOBS bounds
# the runs at once, and with DIVIDER_CASES a subset of the cases runs.
JOBS=${DIVIDER_JOBS:-$(wc -w <<< "$CASES")}
TSTEP=${DIVIDER_TSTEP:-$TSTEP0}
NMEAS=${DIVIDER_NMEAS:-16}
NDIV=${DIVIDER_NDIV:-21}
TBOUND=${DIVIDER_TBOUND:-0.32e-9}
# the counter's release: the logic's div_rstb on the reference's edge LOOP_REL_EDGE
TRST=$(loop_ref_edge "$LOOP_REL_EDGE")

# The ring's cells: from signoff's cell netlist when the bench lists them, else from spice/.
RINGCELLS=""
for c in pasco_bias pasco_ldo pasco_vco; do
  if ! grep -q "/$c\.sp" "$SIGNOFF_NETLIST"; then
    need_file "$ROOT/spice/$c.sp" "the cell $c"
    RINGCELLS+=".include \"$ROOT/spice/$c.sp\"\\n"
    echo "divider: $c is not in the bench's cell netlist; included from spice/$c.sp" >&2
  fi
done
cd "$SIGNOFF_DIR"

bandbits=(B0=$(( BAND & 1 )) B1=$(( (BAND >> 1) & 1 )) B2=$(( (BAND >> 2) & 1 )) B3=$(( (BAND >> 3) & 1 )))
common=(HEADER="$SIGNOFF_HEADER" NETLIST="$SIGNOFF_NETLIST" RINGCELLS="$RINGCELLS" KIT="$KIT"
        VCTRL="$VCTRL" "${bandbits[@]}")

# ---- deck 1: the operating point, then the ring's start (q0 high, q4 low). This bench starts from
# an operating point, where the ring's own start-up (spice/pasco_vco.sp) is off, so it sets one
# pair apart; the power-up start is the ring bench's (docs/notes/vco-ring-dead-state.md).
fill divider_op.sp divider_op.sp "${common[@]}"
# The stepping that finds this point meets singular matrices on its way at the inner nodes of
# the ring's MOS capacitors and reports them as warnings, which spice_run does not count as
# faults; on top of its checks, the stepping must have completed and the echo been reached.
spice_run divider_op.sp divider_op.log
! grep -i 'failed' divider_op.log | grep -v -i 'unrecognized parameter' | grep -q . \
  || { echo "divider: a step toward the operating point failed (divider_op.log)" >&2; exit 5; }
grep -q 'stepping completed' divider_op.log && grep -q '^pasco_op_done = 1' divider_op.log \
  || { echo "divider: no operating point (divider_op.log)" >&2; exit 6; }
need_file divider_op.ic "the operating point's node file"
q0=$(awk -v v="$VDD" 'BEGIN { printf "%.4g", 0.8 * v }')
sed -e '/^\*/d' -e "s/^\.ic v(xvco\.q0) = .*/.ic v(xvco.q0) = $q0/" \
    -e 's/^\.ic v(xvco\.q4) = .*/.ic v(xvco.q4) = 0/' divider_op.ic > divider_ic.inc
grep -q "xvco\.q0) = $q0" divider_ic.inc || { echo "divider: no ring node q0 in divider_op.ic" >&2; exit 6; }

# ---- deck 2: one run a case, in parallel
# the logic and its boundary for one case (M, F, LOOP_MODE, BAND and TRIM set): the loop deck's
# reference, reset, strap, register writes and d_cosim instance (the PFD's up and dn held low at
# node lowl), and the outputs that this deck's blocks take (n, sel, div_rstb), each through a
# dac_bridge into its kit buffer over the route estimate, as in the loop deck
logic_lines() {
  local b a p k bits="" nodes=""
  logic_ref_lines "$(logic_ref_pulse)"
  logic_in_lines lowl lowl
  echo ".model pasco_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=2e-11 t_fall=2e-11)"
  while read -r b a p k; do
    case "$p" in n[0-3]|sel[0-2]|rstb) ;; *) continue ;; esac
    echo "$b $a vdd 0 $p BUFx2_ASAP7_75t_L"
    echo "Cr_$p $p 0 {croute}"
    bits+=" do$k"; nodes+=" $a"
  done < <(logic_outs)
  [ "$(wc -w <<< "$nodes")" = 8 ] || { echo "divider: the logic's n, sel and div_rstb were not all found" >&2; exit 3; }
  echo "Adac [$bits ] [$nodes ] pasco_dac"
}
# M, Fi, the fine fraction x (F = Fi * 65536 + x) and CTRL's mode; case d's MASH output varies
declare -A MC=( [a]="12 3 0 1" [b]="10 7 0 1" [c]="14 0 0 0" [d]="12 3 $XFINE 1" )
TRIM=4   # OVR's trim, its reset value: no pump in this deck
pids=()
for cs in $CASES; do
  [ -n "${MC[$cs]:-}" ] || { echo "divider: no case '$cs'" >&2; exit 3; }
  read -r m fi x mode <<< "${MC[$cs]}"
  f=$(( fi * 65536 + x ))
  k=$(( 8 * m + fi ))
  [ "$x" = 0 ] || k=$(( k + 4 ))  # the time bound takes the longest division, y = +4
  tstop=$(awk -v t="$TRST" -v k="$k" -v nd="$NDIV" -v b="$TBOUND" 'BEGIN { printf "%.6e", t + nd * k / 8 * b }')
  lines=$(M=$m F=$f LOOP_MODE=$mode logic_lines)
  fill divider_case.sp "divider_$cs.sp" "${common[@]}" IC="$SIGNOFF_DIR/divider_ic.inc" \
       LOGIC="$lines" TSTEP="$TSTEP" TSTOP="$tstop" CASE="$cs"
  echo "$cs $m $fi $k $tstop $x" >> divider_cases.txt
  # at most JOBS runs at once
  while [ "$(jobs -rp | wc -l)" -ge "$JOBS" ]; do wait -n || { echo "divider: a case's run failed" >&2; wait; exit 4; }; done
  ( t0=$(date +%s); spice_run "divider_$cs.sp" "divider_$cs.log" "$tstop"
    echo $(( $(date +%s) - t0 )) > "divider_$cs.wall" ) &
done
rc=0
while [ "$(jobs -rp | wc -l)" -gt 0 ]; do wait -n || rc=$?; done
wait || rc=$?
[ "$rc" = 0 ] || { echo "divider: a case's run failed (exit $rc)" >&2; exit "$rc"; }

# ---- figures
half=$(awk -v v="$VDD" 'BEGIN { printf "%.5g", v / 2 }')
minhi=""; minlo=""; rise=""; failed=""
while read -r cs m fi k tstop x; do
  dat="divider_$cs.dat"
  need_file "$dat" "the waveform of case $cs"
  # the counter's release: rstb (the logic's div_rstb through its kit buffer) within 0.5 ns
  # after the reference's edge LOOP_REL_EDGE, and low before it
  rel=$("$MEAS" first "$dat" --col 'v(rstb)' --level "$half" --from 0 --tstop "$tstop" | sed -n 's/^first_edge_s = //p')
  [ -n "$rel" ] || { echo "divider: case $cs: rstb never rose (the logic did not release the counter)" >&2; exit 8; }
  awk -v r="$rel" -v t="$TRST" 'BEGIN { exit !(r > t && r < t + 0.5e-9) }' \
    || { echo "divider: case $cs: rstb rose at $rel s, not within 0.5 ns after the reference's edge $LOOP_REL_EDGE ($TRST s)" >&2; exit 8; }
  awk -v r="$rel" -v cs="$cs" 'BEGIN { printf "release_ns_%s = %.4f\n", cs, r * 1e9 }'
  wall=$(cat "divider_$cs.wall" 2> /dev/null || true)
  [ -n "$wall" ] || { echo "divider: no wall time for case $cs" >&2; exit 8; }
  awk -v w="$wall" -v cs="$cs" 'BEGIN { printf "run_minutes_%s = %.1f\n", cs, w / 60 }'
  vreg=$(awk 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(vreg)") c = i; next }
              { s += $c; n++ } END { if (n) printf "%.5g", s / n }' "$dat")
  [ -n "$vreg" ] || { echo "divider: no vreg in $dat" >&2; exit 7; }
  lvl=$(awk -v v="$vreg" 'BEGIN { printf "%.5g", v / 2 }')
  # fb's rising edges after the reset
  "$MEAS" periods "$dat" --col 'v(fb)' --level "$half" --hyst 0.05 --from "$TRST" --tstop "$tstop" > "fb_periods_$cs.txt" \
    || { echo "divider: no fb periods in case $cs" >&2; exit 8; }
  first=$("$MEAS" freq "$dat" --col 'v(fb)' --level "$half" --hyst 0.05 --from "$TRST" --tstop "$tstop" | sed -n 's/^first_edge_s = //p')
  n=$(grep -c . "fb_periods_$cs.txt" || true)
  [ "$n" -ge $(( NMEAS + 3 )) ] || { echo "divider: case $cs has $n fb periods, fewer than $(( NMEAS + 3 ))" >&2; exit 8; }
  read -r ta tb < <(awk -v t0="$first" -v nm="$NMEAS" '{ t[NR] = (NR == 1 ? t0 : t[NR-1]) + $1; p[NR] = $1 }
      END { tb = t[NR]; ta = t[NR - nm]; printf "%.9e %.9e\n", ta, tb }' "fb_periods_$cs.txt")
  tfb=$(awk -v n="$n" -v nm="$NMEAS" 'NR > n - nm { s += $1; c++ } END { printf "%.9e", s / c }' "fb_periods_$cs.txt")
  out=$("$MEAS" freq "$dat" --col 'v(p0)' --level "$lvl" --hyst 0.05 --from "$ta" --to "$tb" --tstop "$tstop") \
    || { echo "divider: no VCO frequency in case $cs" >&2; exit 8; }
  fv=$(echo "$out" | sed -n 's/^freq_hz = *//p')
  [ -n "$fv" ] || { echo "divider: no VCO frequency in case $cs" >&2; exit 8; }
  if [ "$x" = 0 ]; then
    awk -v tfb="$tfb" -v fv="$fv" -v k="$k" -v cs="$cs" -v n="$n" -v nm="$NMEAS" -v f="fb_periods_$cs.txt" 'BEGIN {
        tv = 1 / fv
        printf "ratio_err_ppm_%s = %.4g\n", cs, ((tfb / tv) / (k / 8) - 1) * 1e6
        printf "tvco_ps_%s = %.5g\n", cs, tv * 1e12
        i = 0; lo = 1; hi = 0
        while ((getline p < f) > 0) { i++; if (i > n - nm) { if (p < lo) lo = p; if (p > hi) hi = p } }
        printf "fb_spread_ps_%s = %.4g\n", cs, (hi - lo) * 1e12 }'
  else
    # The MASH acts: each division lasts K_t / 8 VCO periods, K_t = 8 M + Fi + y_t. Every fb
    # period of the run but the first five after the reset (the ring still settles then: at
    # ss_hot the third read 98.42 eighths of the window's period against 99) is rounded to whole eighths
    # of the window's VCO period and aligned with the reference MASH's sequence for x
    # (build/logic/mash_sequence, tests/logic/mash_reference.*) at the offset that matches
    # most of them; mash_mismatches_d counts the periods that differ from it there (0 when the
    # divider follows the logic), mash_k_span_d gives the range of K_t over the run, and
    # ratio_err_ppm_d is the window's summed fb periods against its summed K_t / 8 VCO periods.
    "$MASHSEQ" "$x" 200 > "mash_ref_$cs.txt" || { echo "divider: no reference MASH sequence" >&2; exit 8; }
    awk -v fv="$fv" -v m="$m" -v fi="$fi" -v cs="$cs" -v n="$n" -v nm="$NMEAS" -v ref="mash_ref_$cs.txt" '
      { p[NR] = $1 }
      END {
        tv = 1 / fv
        nr = 0; while ((getline y < ref) > 0) kr[nr++] = 8 * m + fi + y
        found = 0; best = 0; bm = n + 1
        for (o = -8; o <= 60; o++) {
          mis = 0; ok = 1
          for (i = 6; i <= n; i++) { j = i - 1 + o; if (j < 0 || j >= nr) { ok = 0; break }
                                     if (int(p[i] / tv * 8 + 0.5) != kr[j]) mis++ }
          if (ok && mis < bm) { bm = mis; best = o; found = 1 }
        }
        if (!found) { print "divider: case " cs ": no alignment with the reference sequence" > "/dev/stderr"; exit 1 }
        lo = 999; hi = 0; sp = 0; sk = 0
        for (i = 6; i <= n; i++) { kk = kr[i - 1 + best]; if (kk < lo) lo = kk; if (kk > hi) hi = kk }
        for (i = n - nm + 1; i <= n; i++) { sp += p[i]; sk += kr[i - 1 + best] }
        printf "mash_mismatches_%s = %d\n", cs, bm
        printf "mash_k_span_%s = %d\n", cs, hi - lo
        printf "ratio_err_ppm_%s = %.4g\n", cs, ((sp / tv) / (sk / 8) - 1) * 1e6
        printf "tvco_ps_%s = %.5g\n", cs, tv * 1e12
      }' "fb_periods_$cs.txt" > "mash_$cs.txt" || exit 8
    cat "mash_$cs.txt"
    # a division that differs from the logic's MASH fails the bench at its end
    mm=$(sed -n "s/^mash_mismatches_$cs = //p" "mash_$cs.txt")
    [ "$mm" = 0 ] || failed+=" mash_$cs($mm mismatches)"
  fi
  [ "$cs" = a ] && echo "vreg_v = $vreg"
  # the systematic spacing of the eight phases at ck, where the case walks all of them
  # (3 eighths a division in case a, 7 in case b: over the window's 16 divisions every phase
  # carries ck for 2 divisions or more)
  if [ "$x" = 0 ] && { [ "$fi" = 3 ] || [ "$fi" = 7 ]; }; then
    # a spacing that cannot be measured (a gap of ck's that is not 8 or 9 eighths) fails the
    # bench at its end, after the other figures
    if ! sp=$("$MEAS" spacing "$dat" --col 'v(ck)' --level "$half" --hyst 0.05 --ref 'v(p0)' --ref-level "$lvl" \
         --ref-hyst 0.05 --from "$ta" --to "$tb" --min-per-phase 8 --tstop "$tstop"); then
      echo "divider: no phase spacing in case $cs" >&2; failed+=" spacing_$cs"; sp=""
    fi
    echo "$sp" | sed -n -e "s/^spacing_sys_rms_ps = /spacing_sys_rms_ps_$cs = /p" \
      -e "s/^spacing_step_max_ps = /spacing_step_max_ps_$cs = /p" -e "s/^resid_rms_ps = /spacing_resid_rms_ps_$cs = /p"
    echo "$sp" | sed -n "s/^step_err_ps_\([0-7]\) = /spacing_step_err_ps_${cs}_\1 = /p"
    if [ "$cs" = a ]; then echo "$sp" | sed -n 's/^spacing_sys_rms_ps = /spacing_sys_rms_ps = /p'; fi
  fi
  # ck pulses and clkout's rise
  read -r hi lo rs < <(awk -v h="$half" -v vdd="$VDD" -v t0="$TRST" -v ta="$ta" -v tb="$tb" '
      NR == 1 { for (i = 1; i <= NF; i++) { if ($i == "v(ck)") c = i; if ($i == "v(clkout)") o = i }; next }
      { t = $1; v = $c; w = $o
        if (NR > 2 && t > t0) {
          if (pv <= h && v > h) { tx = pt + (h - pv) * (t - pt) / (v - pv); if (tf != "") { d = tx - tf; if (lo == "" || d < lo) lo = d }; tr = tx }
          if (pv > h && v <= h) { tx = pt + (h - pv) * (t - pt) / (v - pv); if (tr != "") { d = tx - tr; if (hi == "" || d < hi) hi = d }; tf = tx }
        }
        if (NR > 2 && t > ta && t < tb) {
          a = 0.2 * vdd; b = 0.8 * vdd
          if (pw <= a && w > a) t20 = pt + (a - pw) * (t - pt) / (w - pw)
          if (pw <= b && w > b && t20 != "") { r = pt + (b - pw) * (t - pt) / (w - pw) - t20; if (r > rmax) rmax = r; t20 = "" }
        }
        pt = t; pv = v; pw = w }
      END { printf "%.6g %.6g %.6g\n", hi * 1e12, lo * 1e12, rmax * 1e12 }' "$dat")
  minhi=$(awk -v a="$hi" -v b="$minhi" 'BEGIN { print (b == "" || a < b) ? a : b }')
  minlo=$(awk -v a="$lo" -v b="$minlo" 'BEGIN { print (b == "" || a < b) ? a : b }')
  rise=$(awk -v a="$rs" -v b="$rise" 'BEGIN { print (b == "" || a > b) ? a : b }')
done < divider_cases.txt
echo "ck_min_high_ps = $minhi"
echo "ck_min_low_ps = $minlo"
echo "clkout_rise_ps = $rise"
[ -z "$failed" ] || { echo "divider: figures that could not be measured, or divisions off the MASH's:$failed" >&2; exit 9; }
