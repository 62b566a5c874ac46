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
# In cases a to d the ring runs at a fixed band and vctrl, by corner where today's ring runs at
# 3.5 GHz (the specification's frequency for the phase-spacing row): tt band 7 at 0.313 V,
# ss_hot band 4 at 0.2975 V, ff_cold band 9 at 0.3165 V, the points that the bench model's op
# stage chose (below); DIVIDER_BAND and DIVIDER_VCTRL override them. Case e runs the ring at the
# top of what the divider counts in the sequencer's calibration (below). Five cases, each an
# ngspice run of its own (one d_cosim a process), at most DIVIDER_JOBS at once (default: all).
# In a, b and c the fraction is an exact number of eighths, so that the MASH's output is 0 and
# K = 8*M + Fi is constant (F = Fi * 65536; a and b in fractional mode, where with x = 0 the
# MASH, seeded at 1, first gives a nonzero output at its 362nd edge, far past these runs; c in
# integer mode); in d and e the MASH acts:
#   a  M = 12, Fi = 3  (K =  99, 12.375 VCO periods a division, 3 steps a division)
#   b  M = 10, Fi = 7  (K =  87, 10.875, 7 steps in 10 periods: the most steps a division
#      inside the specification's N_F of 9.95 to 14, which the logic holds N_F to)
#   c  M = 14, F = 0  (K = 112), in integer mode (CTRL's mode 0: the MASH cleared and held)
#   d  M = 12, F = 3 * 65536 + x, x = DIVIDER_XFINE (23130): K_t = 99 + y_t, y_t the MASH's
#      output (-3..+4), so each division steps 0 to 7 eighths
#   e  M = 13, F = 7 * 65536 + x (N_F 13.919, K_t = 111 + y_t = 108 to 115: steps of 4 to 11
#      eighths), the ring at the corner's fastest count (EBAND at EVCTRL), started in band 0:
#      the top of what the divider must count while the sequencer calibrates. The search's
#      trials run at the hold level Vh (the model bench's cp_vchold_v: tt 0.335, ss_hot 0.3094,
#      ff_cold 0.3572 V) on codes 8, then 4 or 12, ...; the fastest is the lowest code tried,
#      and its frequency at Vh is read from the model bench's ring table (`signoff sim
#      signoff/pasco.toml model --corner C`, straight lines between its points). At tt code 8
#      gives 3.367 GHz at Vh, slow for N_F above 13.47, so code 4 is tried: 4.550 GHz (band 4
#      at 0.335 V). At ff_cold code 8 gives 3.983 GHz, fast for every N_F up to 14, so the
#      first trial is the fastest (band 8 at 0.3572 V). At ss_hot code 4 gives 3.550 GHz at Vh,
#      but the gain's count N1 runs faster: at band c + 1 (5 for N_F = 14) with vctrl floating
#      at V1 = Vh + Icp(12) Rh, 0.3973 V (the pump's hold with up on at trim 15, 0.4105 V, scaled
#      by Icp(12) / Icp(15) = 20 / 23: an estimate from the model bench's figures), band 5 runs
#      at 3.664 GHz, so case e takes band 5 at 0.3973 V (at tt and ff_cold N1 runs at 3.647 and
#      3.709 GHz, below the trials'). M = 13 and Fi = 7 is a ratio at which these trials run at
#      each corner (at tt N_F must be above 13.47). DIVIDER_E_BAND, DIVIDER_E_VCTRL and
#      DIVIDER_E_TBOUND (below) override.
#      Power-up: through the LDO's wait (and the LDO's restart) the band is 0, and the ring runs
#      at band 0 at Vh (6.96 GHz at tt, 5.11 at ss_hot, 9.57 at ff_cold in the same tables) with
#      the divider in reset, so nothing counts it. But the sequencer's first trial sets the band
#      and releases the divider on one reference edge (pasco_seq, state SET: band_q takes the
#      trial code and rstb_q rises together), so the counter leaves its reset while the ring
#      still runs at band 0's speed and slows as the band's switches act. Case e therefore runs
#      the ring at band 0 from t = 0 (started from EBAND's operating point at EVCTRL: band 0's
#      own did not converge with source stepping at tt, below) and steps its band sources to EBAND's levels (20 ps
#      edges, through 1 kohm) at 10 ps after the release edge, as rstb rises: the counter is
#      released into band 0's speed. (At ss_hot the state before the release is band 0 at
#      V1, faster than the chip's band 0 at Vh.) Its figures fvco_pre_ghz_e and fvco_post_ghz_e
#      give the ring's frequency over the 5 ns before and the 2 ns after the release. The
#      divisions must be right from the end of the trial's settle (16 reference cycles, 64 ns):
#      the comparison with the logic's MASH starts at the sixth fb period (about 18 ns after the
#      release at tt), and ck_min_* cover every pulse from the release on. The count of code 0
#      itself (a search that ends on code 0) runs only when code 1 counted slow at Vh, below
#      N_F f_ref (3.5 GHz at the most): never on these rings (code 1 runs at 6.15, 4.60 and 8.18
#      GHz at Vh at tt, ss_hot and ff_cold), and on a die slow enough for it code 0 runs below
#      3.5 GHz times code 0's ratio to code 1 at Vh (1.131, 1.109 and 1.171 in the same tables),
#      4.10 GHz or less.
#      Left out: the other temperature ends (the range rows' second temperature). In the ring
#      bench's tables there (`signoff sim signoff/pasco.toml ring --corner C --at temp=T`), read
#      at each corner's own Vh (the pump's hold level is not measured at
#      the other ends), code 8 runs below 3.5 GHz at tt, 125 C (3.21), ss, -40 C (3.20) and ff,
#      125 C (3.48), so code 4 is tried there: 4.33, 4.12 and 4.89 GHz; at tt, -40 C code 8 runs
#      at 3.70 GHz, the first and fastest trial. ff, 125 C's 4.89 GHz lies above tt's 4.55: case
#      e ran there once with its band and vctrl set (Results, below); the other ends are not run.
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
# DIVIDER_TBOUND (0.32 ns) a VCO period (the ring runs at 0.2857 ns at 3.5 GHz, 12 % inside the
# bound; 19 fb periods after the release are needed, and a slower ring fails on that count);
# case e at its own bound DIVIDER_E_TBOUND (tt 0.25, ss_hot 0.30, ff_cold 0.28 ns, against
# periods of 0.220, 0.273 and 0.251 ns). Measured on the last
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
#                 follows the logic; mash_k_span_d the range of K_t over the run; _e the same
#                 for case e (with ratio_err_ppm_e and tvco_ps_e)
#   fvco_pre_ghz_e, fvco_post_ghz_e  case e's ring on p0 over the 5 ns before the counter's
#                 release (band 0) and the 2 ns after it
#   spacing_sys_rms_ps  the systematic spacing error of the eight phases at ck: the rms of the
#                 eight steps of ck's phase, as the mux walks the phases in case a's window,
#                 against Tvco/8 (pasco_measure spacing); _a and _b the same in cases a and b,
#                 spacing_step_max_ps_a/_b the largest step error, spacing_step_err_ps_a_J /
#                 _b_J the step from phase J to J+1 (phase 0 the window's first ck edge's),
#                 spacing_resid_rms_ps_a/_b the rms residual of the fit (the ring's drift)
#   ck_min_high_ps, ck_min_low_ps   the shortest high and low pulses of ck (at vdd/2) from the
#                 reset's release to the end, over the runs (a glitch shows as a short pulse);
#                 with case e they hold its first pulses, at the release in band 0 (at tt 50.87
#                 ps low against the 51.56 ps low, 91.96 high, of ck in band 0 before it)
#   release_ns_a.._e  the time at which the counter's rstb rose (the logic's div_rstb)
#   run_minutes_a.._e  the wall minutes of each case's ngspice run
#   clkout_rise_ps  the slowest 20-80 % rise of clkout (50 fF) in the measured windows
#   tvco_ps_a.._e  the mean VCO period in each window; vreg_v the mean vreg of run a
#   fb_spread_ps_a, _b, _c  the largest minus the smallest fb period in the window (the ring's
#                 phase-spacing errors, summed over the eighths that a division steps over)
# The script stops with a non-zero exit when ngspice fails (benches/lib/spice.sh's spice_run: also
# on d_cosim vectors that do not match the logic's ports), a measure fails, an analysis ends
# short, rstb does not rise on the reference's edge 11, or a window holds too few edges; a
# spacing that cannot be measured (a gap of ck's that is not 8 or 9 eighths), or in case d or e a
# division whose length differs from the reference MASH's (mash_mismatches_d/_e above 0), fails
# the bench (exit 9) after it has printed every other figure.
# DIVIDER_CASES runs a subset of the cases and prints that subset's figures (spacing_sys_rms_ps
# and vreg_v come with case a; ck_min_* and clkout_rise_ps are over the cases run).
# Results (transistors, the logic under d_cosim; today's ring, bias and LDO; no mismatch drawn),
# each case a run of its own, one or two at a time beside eight to twelve other simulations:
#   DIVIDER_JOBS=1 DIVIDER_CASES=X signoff sim signoff/pasco.toml divider --corner C
#   (X = a, b, c, d, e; cases a and b at tt in one run with DIVIDER_JOBS=2 DIVIDER_CASES="a b")
#   tt (band 7 at 0.313 V, tvco_ps 285.86, 3.498 GHz; vreg_v 0.59862):
#     spacing_sys_rms_ps_a / _b = 0.0637 / 0.0659 (largest step 0.1003 / 0.1356);
#     ratio_err_ppm_a / _b / _c / _d = -0.8561 / 2.44 / 1.026 / 0.4614; fb_spread_ps_a / _b /
#     _c = 0.6407 / 0.4595 / 0.3153; mash_mismatches_d = 0 (mash_k_span_d 2); ck_min_high_ps /
#     ck_min_low_ps 148.29 / 136.67 (a, b), 148.3 / 136.68 (d), 148.3 / 137.18 (c): no glitch;
#     clkout_rise_ps 17.966
#   tt case e (band 4 at 0.335 V, the hold level; the counter released in band 0): fvco_pre_ghz_e
#     6.9672 (band 0), fvco_post_ghz_e 4.6413 (the 2 ns after the release), tvco_ps_e 219.76
#     (4.550 GHz); mash_mismatches_e = 0 (mash_k_span_e 2; the first fb periods 104 eighths,
#     M = 13 with sel 0, then K_t 110 to 112), ratio_err_ppm_e 3.551; ck_min_high_ps /
#     ck_min_low_ps 100.17 / 50.87 (the pulses at the release, in band 0; from 1 ns after it
#     121.69 / 97.15, the same waveform); clkout_rise_ps 17.961
#   ss_hot (band 4 at 0.2975 V, tvco_ps 285.74, 3.500 GHz; vreg_v 0.57507): spacing_sys_rms_ps_a
#     / _b 0.0785 / 0.09 (largest step 0.1269 / 0.168); ratio_err_ppm_a / _b / _c / _d =
#     1.23 / -1.825 / 0.2451 / -0.9046; fb_spread_ps_a / _b / _c 0.6227 / 0.5747 /
#     0.1303; mash_mismatches_d = 0
#     (mash_k_span_d 2); ck_min_high_ps / ck_min_low_ps 156.7 / 127.99 (a), 156.69 / 128.06 (b),
#     156.69 / 128.63 (c), 156.7 / 128.0 (d): no glitch; clkout_rise_ps 27.218 to 27.232
#   ss_hot case e (band 5 at 0.3973 V, V1): fvco_pre_ghz_e 5.577 (band 0 at V1), fvco_post_ghz_e
#     3.7646, tvco_ps_e 272.73 (3.667 GHz); mash_mismatches_e = 0 (mash_k_span_e 2; the same
#     K_t as at tt), ratio_err_ppm_e 3.22; ck_min_high_ps / ck_min_low_ps 133.08 / 54.73 at the
#     release in band 0 (55.31 low, 124.0 high before it; from 1 ns after it 156.19 / 115.50);
#     clkout_rise_ps 27.222
#   ff_cold (band 9 at 0.3165 V, tvco_ps 285.88, 3.498 GHz; vreg_v 0.62538; its operating point
#     by the default stepping, after source stepping failed): spacing_sys_rms_ps_a 0.0577
#     (largest step 0.0845); ratio_err_ppm_a 1.595; fb_spread_ps_a 0.4735; ck_min_high_ps /
#     ck_min_low_ps 140.5 / 144.56: no glitch; clkout_rise_ps 12.245
#   ff_cold case e (band 8 at 0.3572 V, the hold level): fvco_pre_ghz_e 9.6038 (band 0),
#     fvco_post_ghz_e 4.156, tvco_ps_e 251.15 (3.982 GHz); mash_mismatches_e = 0 (the same K_t),
#     ratio_err_ppm_e 3.189; ck_min_high_ps / ck_min_low_ps 78.15 / 34.46 at the release in band
#     0 (35.5 low, 68.6 high before it; from 1 ns after it 127.13 / 123.07); clkout_rise_ps 12.244
#   ff, 125 C case e (`DIVIDER_JOBS=1 DIVIDER_CASES=e DIVIDER_E_BAND=4 DIVIDER_E_VCTRL=0.3572
#     DIVIDER_E_TBOUND=0.24e-9 signoff sim signoff/pasco.toml divider --corner ff_cold --at
#     temp=125`: code 4 at ff_cold's Vh, the top over the temperature ends above):
#     fvco_pre_ghz_e 8.2996 (band 0), fvco_post_ghz_e 4.9473, tvco_ps_e 203.59 (4.912 GHz);
#     mash_mismatches_e = 0 (the same K_t), ratio_err_ppm_e -0.8073; ck_min_high_ps /
#     ck_min_low_ps 80.31 / 52.94 at the release (40.3 low, 80.1 high in band 0 before it; from
#     1 ns after it 110.58 / 92.06); clkout_rise_ps 15.225
#   release_ns 41.044 to 41.055 in every case (44 to 55 ps after the reference's edge 11).
#   run_minutes (one core a case): docs/notes/divider-bench-runs.md.
#   Not run on today's ring: ff_cold cases b, c and d (the MASH case d among them); the other temperature ends but ff, 125 C (case e only); mismatch.
# The earlier ring's runs with today's phase mux, counter, retime flop and output buffer, and
# the runs on earlier cuts of the phase mux and how they failed: docs/notes/divider-bench-runs.md.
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
# Band and vctrl where today's ring runs at 3.5 GHz at each corner (the specification's frequency
# for the spacing row): the bench model's op stage, which takes of the bands that reach 3.5 GHz
# inside 0.15 to 0.50 V the one whose crossing lies nearest 0.325 V (`signoff sim
# signoff/pasco.toml model --corner C`: band_3p5ghz and vctrl_3p5ghz_v), tt band 7 at 0.3130 V, ss_hot band 4 at 0.2975 V, ff_cold band 9 at 0.3165
# V; its divider stage ran the ring there at 3.4977, 3.4986 and 3.4979 GHz (div_phase_err_ghz).
# The bench prints the ring's period that it measured (tvco_ps_*). Case e's points: above.
# Another corner takes tt's.
# The largest step: 3 ps, and 2 ps at ff_cold, where 3 ps stopped both runs of cases a and b
# with "Timestep too small" at an edge of fb (20.8 and 27.5 ns; docs/notes/divider-ff-cold-step.md).
case "${SIGNOFF_CORNER:-tt}" in
  ss_hot)  BAND0=4; VCTRL0=0.2975; TSTEP0=3e-12; EBAND0=5; EVCTRL0=0.3973; ETBOUND0=0.30e-9 ;;
  ff_cold) BAND0=9; VCTRL0=0.3165; TSTEP0=2e-12; EBAND0=8; EVCTRL0=0.3572; ETBOUND0=0.28e-9 ;;
  *)       BAND0=7; VCTRL0=0.3130; TSTEP0=3e-12; EBAND0=4; EVCTRL0=0.3350; ETBOUND0=0.25e-9 ;;
esac
BAND=${DIVIDER_BAND:-$BAND0}
VCTRL=${DIVIDER_VCTRL:-$VCTRL0}
EBAND=${DIVIDER_E_BAND:-$EBAND0}
EVCTRL=${DIVIDER_E_VCTRL:-$EVCTRL0}
ETBOUND=${DIVIDER_E_TBOUND:-$ETBOUND0}
CASES=${DIVIDER_CASES:-a b c d e}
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
common=(HEADER="$SIGNOFF_HEADER" NETLIST="$SIGNOFF_NETLIST" RINGCELLS="$RINGCELLS" KIT="$KIT")
# the band's sources in deck 2: the case's band as DC levels (a to d); in case e band 0 (the
# power-up's) up to the counter's release, then EBAND's levels, each bit stepping in 20 ps at
# TRST + 10 ps (the logic's band and div_rstb leave their flops on the same reference edge)
vbands() {
  local b=$1 pre=${2:-} i l
  for i in 0 1 2 3; do
    l=$(( (b >> i) & 1 ))
    if [ -z "$pre" ]; then echo "VB$i={$l*vdd}"
    else awk -v i="$i" -v l="$l" -v p="$(( (pre >> i) & 1 ))" -v t="$TRST" -v v="$VDD" \
           'BEGIN { printf "VB%d=PWL(0 %g %.6e %g %.6e %g)\n", i, p * v, t + 10e-12, p * v, t + 30e-12, l * v }'
    fi
  done
}

# ---- deck 1: the operating point, then the ring's start (q0 high, q4 low). This bench starts from
# an operating point, where the ring's own start-up (spice/pasco_vco.sp) is off, so it sets one
# pair apart; the power-up start is the ring bench's (docs/notes/vco-ring-dead-state.md).
fill divider_op.sp divider_op.sp "${common[@]}" VCTRL="$VCTRL" "${bandbits[@]}" OPIC=divider_op.ic
# The stepping that finds this point meets singular matrices on its way at the inner nodes of
# the ring's MOS capacitors and reports them as warnings, which spice_run does not count as
# faults; on top of its checks, the stepping must have completed and the echo been reached.
# op_run DECK LOG: the deck's operating point, source stepping alone (gminsteps=0 noopiter, as
# in the ring and LDO benches); where that fails, once more with ngspice's default stepping
# (dynamic gmin stepping first), said on stderr. At ff_cold, band 9 at 0.3165 V (today's 3.5 GHz
# point), the source stepping met a singular matrix at a band capacitor's inner node and
# stopped ("Timestep too small"), with the model bench's guess of the nodes as well
# (benches/model_op.sp); the default stepping converged at once (docs/notes/divider-bench-runs.md).
op_ok() {
  [ "$1" = 0 ] && ! grep -i 'failed' "$2" | grep -v -i 'unrecognized parameter' | grep -q . \
    && grep -q 'stepping completed' "$2" && grep -q '^pasco_op_done = 1' "$2"
}
op_run() {
  local deck=$1 log=$2 rc=0
  # (the first attempt's messages go to a file: its log's tail would print as figures)
  ( spice_run "$deck" "$log" ) 2> "${log%.log}_source.err" || rc=$?
  op_ok "$rc" "$log" && return 0
  echo "divider: $deck: the source stepping found no operating point (${log%.log}_source.log); again with the default stepping" >&2
  mv "$log" "${log%.log}_source.log"
  sed -i 's/^\.options method=trap klu gminsteps=0 noopiter$/.options method=trap klu/' "$deck"
  grep -q '^\.options method=trap klu$' "$deck" || { echo "divider: $deck: no options line to change" >&2; exit 5; }
  rc=0; ( spice_run "$deck" "$log" ) || rc=$?
  op_ok "$rc" "$log" || { echo "divider: no operating point ($deck, $log)" >&2; exit 6; }
}
op_run divider_op.sp divider_op.log
need_file divider_op.ic "the operating point's node file"
q0=$(awk -v v="$VDD" 'BEGIN { printf "%.4g", 0.8 * v }')
sed -e '/^\*/d' -e "s/^\.ic v(xvco\.q0) = .*/.ic v(xvco.q0) = $q0/" \
    -e 's/^\.ic v(xvco\.q4) = .*/.ic v(xvco.q4) = 0/' divider_op.ic > divider_ic.inc
grep -q "xvco\.q0) = $q0" divider_ic.inc || { echo "divider: no ring node q0 in divider_op.ic" >&2; exit 6; }
# case e's own operating point: EBAND at EVCTRL, the ring started from it in the same way; its
# band sources then take band 0 from t = 0 to the release. (Band 0's own operating point does
# not converge: its source stepping met a singular matrix at a band capacitor's inner node and
# failed, "timestep too small", at tt; docs/notes/divider-bench-runs.md.)
if grep -qw e <<< "$CASES"; then
  fill divider_op.sp divider_op_e.sp "${common[@]}" VCTRL="$EVCTRL" B0=$(( EBAND & 1 )) B1=$(( (EBAND >> 1) & 1 )) \
       B2=$(( (EBAND >> 2) & 1 )) B3=$(( (EBAND >> 3) & 1 )) OPIC=divider_op_e.ic
  op_run divider_op_e.sp divider_op_e.log
  need_file divider_op_e.ic "case e's operating point's node file"
  sed -e '/^\*/d' -e "s/^\.ic v(xvco\.q0) = .*/.ic v(xvco.q0) = $q0/" \
      -e 's/^\.ic v(xvco\.q4) = .*/.ic v(xvco.q4) = 0/' divider_op_e.ic > divider_ic_e.inc
  grep -q "xvco\.q0) = $q0" divider_ic_e.inc || { echo "divider: no ring node q0 in divider_op_e.ic" >&2; exit 6; }
fi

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
declare -A MC=( [a]="12 3 0 1" [b]="10 7 0 1" [c]="14 0 0 0" [d]="12 3 $XFINE 1" [e]="13 7 $XFINE 1" )
TRIM=4   # OVR's trim, its reset value: no pump in this deck
pids=()
for cs in $CASES; do
  [ -n "${MC[$cs]:-}" ] || { echo "divider: no case '$cs'" >&2; exit 3; }
  read -r m fi x mode <<< "${MC[$cs]}"
  f=$(( fi * 65536 + x ))
  k=$(( 8 * m + fi ))
  [ "$x" = 0 ] || k=$(( k + 4 ))  # the time bound takes the longest division, y = +4
  if [ "$cs" = e ]; then cb=$EBAND; cv=$EVCTRL; tb=$ETBOUND; ic=divider_ic_e.inc; vb=$(vbands "$EBAND" 0)
  else cb=$BAND; cv=$VCTRL; tb=$TBOUND; ic=divider_ic.inc; vb=$(vbands "$BAND"); fi
  tstop=$(awk -v t="$TRST" -v k="$k" -v nd="$NDIV" -v b="$tb" 'BEGIN { printf "%.6e", t + nd * k / 8 * b }')
  lines=$(M=$m F=$f LOOP_MODE=$mode BAND=$cb logic_lines)
  mapfile -t vbs <<< "$vb"
  fill divider_case.sp "divider_$cs.sp" "${common[@]}" VCTRL="$cv" "${vbs[@]}" IC="$SIGNOFF_DIR/$ic" \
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
  if [ "$cs" = e ]; then
    # the ring's frequency on p0 over the 5 ns before the counter's release (band 0) and over
    # the 2 ns after it (the band's switches taking the search's code)
    for w in pre post; do
      if [ "$w" = pre ]; then wa=$(awk -v t="$TRST" 'BEGIN { printf "%.6e", t - 5e-9 }'); wb=$TRST
      else wa=$TRST; wb=$(awk -v t="$TRST" 'BEGIN { printf "%.6e", t + 2e-9 }'); fi
      fw=$("$MEAS" freq "$dat" --col 'v(p0)' --level "$lvl" --hyst 0.05 --from "$wa" --to "$wb" --tstop "$tstop" | sed -n 's/^freq_hz = *//p')
      [ -n "$fw" ] || { echo "divider: no VCO frequency $w release in case e" >&2; exit 8; }
      awk -v f="$fw" -v w="$w" 'BEGIN { printf "fvco_%s_ghz_e = %.5g\n", w, f / 1e9 }'
    done
  fi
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
