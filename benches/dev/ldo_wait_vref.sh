#!/bin/bash
# Development script (not in CI): where the bias's vref and the LDO's vreg stand at the end of
# the sequencer's LDO wait (rtl/pasco_seq.sv: ldo_en and fst rise together at the ref domain's
# release, fst falls FST_CYCLES = 36 reference cycles later, the band search waits LDO_WAIT =
# 1250 cycles, 5 us, from ldo_en) against their final values, at tt, ss_hot and ff_cold.
# Design under test: pasco_bias (vref = 0.86 vdd from its resistor divider behind Rf 170 kohm
# and Cf 25 pF, the fast-start gate across Rf while fst is high) and pasco_ldo, the bias
# loaded by the pump with its hold on and the loop filter, the ring's fixed footer gate on
# vref, the ring's current drawn by the ldo bench's stand-in resistor (deck
# benches/dev/ldo_wait_vref.sp says what is in it and how it starts).
# Runs ngspice directly, one corner at a time, in the folder it is given (its first argument,
# or $TMPDIR/ldo_wait_vref without one), where it writes each corner's header (the corner's
# models, temperature, vdd, rscale, cscale, cwire as in signoff/pasco.limits.toml), the
# .spiceinit, the deck, its log and its waveform; it keeps nothing in the project. From the
# project's root:
#   bash benches/dev/ldo_wait_vref.sh RUN_DIR [CORNER...]      (default: tt ss_hot ff_cold)
# Knobs: LWV_TMAX (the largest step, default 1e-9 s), LWV_TSTOP (default 40e-6 s), LWV_START
# (op, default: the state with vdd up and en low as the start; powerup: vdd ramped from 0 with
# every node at 0 V; the deck says which is which), LWV_TEN (en's release, default 20e-9 s; with
# powerup, a late release, e.g. 30e-6 with LWV_TSTOP=70e-6, reaches the op start's state by a
# transient where ngspice finds no operating point with en low).
# Prints per corner, one `name = number` line each (mV, cycles of the 4 ns reference):
#   <c>_vref_wait_err_mv, <c>_vreg_wait_err_mv   vref and vreg at the wait's end less their final
#       values (the operating point with en high and fst low)
#   <c>_vref_fst_err_mv    vref at fst's fall less its final value
#   <c>_vreg_in_1mv_cycles, <c>_vreg_in_0p1mv_cycles, <c>_vref_in_0p1mv_cycles   from en's rise
#       (v(en) through vdd/2) to the last time the node crosses an edge of the band about its
#       final value, in 4 ns reference cycles
#   <c>_vref_last_err_mv, <c>_vreg_last_err_mv   the run's last point less the final values
#   <c>_vctrl_wait_err_mv  the pump's held vctrl at the wait's end less its final value
# Results (transistors; the ring as the ldo bench's resistor): docs/notes/seq-ldo-wait-vref.md.
set -euo pipefail
ROOT=$(pwd)
if [ $# -ge 1 ]; then RUN=$1; shift
elif [ -n "${TMPDIR:-}" ]; then RUN=$TMPDIR/ldo_wait_vref
else echo "usage: bash benches/dev/ldo_wait_vref.sh RUN_DIR [CORNER...] (or set TMPDIR)" >&2; exit 2; fi
CORNERS=${*:-tt ss_hot ff_cold}
TMAX=${LWV_TMAX:-1e-9}
TSTOP=${LWV_TSTOP:-40e-6}
START=${LWV_START:-op}
case $START in
  op)      VDDWAVE=""; UIC="" ;;
  powerup) VDDWAVE="PWL(0 0 1e-9 {vdd})"; UIC="uic" ;;
  *) echo "ldo_wait_vref: LWV_START is '$START', not op or powerup" >&2; exit 2 ;;
esac
KIT="$ROOT/build/kit/asap7sc7p5t_28_L_schematic.sp"
[ -s "$KIT" ] || bash benches/lib/kit_cells.sh "$KIT" >&2
[ -s "$KIT" ] || { echo "ldo_wait_vref: the kit's cells are missing: $KIT" >&2; exit 3; }
M=/opt/pdk/asap7/models/ngspice
TEN=${LWV_TEN:-20e-9}; TFSTW=144e-9; TWAIT=5e-6
mkdir -p "$RUN"
for c in $CORNERS; do
  # corner: models, temperature, vdd, rscale, cscale; the ring's mean current as the ldo
  # bench's resistor (vreg_v / iring_ma at band 8, vctrl 0.325 V: spice/pasco_ldo.sp's table)
  case $c in
    tt)      proc=TT; temp=25;  vdd=0.70;  rs=1.0; cs=1.0; rload=$(awk 'BEGIN { printf "%.1f", 0.5991 / 0.936e-3 }') ;;
    ss_hot)  proc=SS; temp=125; vdd=0.665; rs=1.2; cs=1.2; rload=$(awk 'BEGIN { printf "%.1f", 0.5750 / 0.657e-3 }') ;;
    ff_cold) proc=FF; temp=-40; vdd=0.735; rs=0.8; cs=0.8; rload=$(awk 'BEGIN { printf "%.1f", 0.6259 / 1.403e-3 }') ;;
    *) echo "ldo_wait_vref: unknown corner $c" >&2; exit 2 ;;
  esac
  d="$RUN/${c}_${START}_$TEN"; mkdir -p "$d"
  printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nosdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n' > "$d/.spiceinit"
  printf '* %s\n.include %s/7nm_%s.pm\n.option seed=1 cshunt=1e-16\n.temp %s\n.param vdd=%s\n.param rscale=%s\n.param cscale=%s\n.param cwire=1.5e-16\n.param vt_sigma=0.01\n' \
    "$c" "$M" "$proc" "$temp" "$vdd" "$rs" "$cs" > "$d/header.spice"
  vhalf=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v / 2 }')
  sed -e "s#@HEADER@#$d/header.spice#g" -e "s#@ROOT@#$ROOT#g" -e "s#@KIT@#$KIT#g" -e "s#@RLOAD@#$rload#g" \
      -e "s#@TEN@#$TEN#g" -e "s#@TFSTW@#$TFSTW#g" -e "s#@TWAIT@#$TWAIT#g" -e "s#@TSTOP@#$TSTOP#g" \
      -e "s#@TSTEP@#1e-12#g" -e "s#@TMAX@#$TMAX#g" -e "s#@VDD@#$vdd#g" -e "s#@VHALF@#$vhalf#g" \
      -e "s#@VDDWAVE@#$VDDWAVE#g" -e "s#@UIC@#$UIC#g" -e "s#@START@#$START#g" \
      "$ROOT/benches/dev/ldo_wait_vref.sp" > "$d/ldo_wait.sp"
  ! grep -q '@[A-Z0-9]*@' "$d/ldo_wait.sp" || { echo "ldo_wait_vref: unfilled field in $d/ldo_wait.sp" >&2; exit 3; }
  t0=$(date +%s)
  ( cd "$d" && SPICE_USERINIT_DIR="$d" ngspice -b ldo_wait.sp > ldo_wait.log 2>&1 ) || { echo "ldo_wait_vref: ngspice failed ($d/ldo_wait.log)" >&2; exit 4; }
  ! grep -i -E 'timestep too small|aborted|^ *error' "$d/ldo_wait.log" | grep -q -v -E '^Error: measure +t_(reg|ref)_[0-9]+[pn] +when\(WHEN\) : out of interval$' || { echo "ldo_wait_vref: the run failed ($d/ldo_wait.log)" >&2; exit 4; }
  v() { sed -n "s/^ *$1 *= *\([-+0-9.eE]*\).*/\1/p" "$d/ldo_wait.log" | tail -n 1; }
  tend=$(v pasco_tend)
  awk -v a="$tend" -v b="$TSTOP" 'BEGIN { exit !(a >= b * (1 - 1e-6)) }' || { echo "ldo_wait_vref: $c stopped at $tend s" >&2; exit 6; }
  [ "$(awk -v e="$(v en_final_op_v)" -v f="$(v fst_final_op_v)" -v h="$vhalf" 'BEGIN { print (e > h && f < h) }')" = 1 ] \
    || { echo "ldo_wait_vref: $c's final operating point does not have en high and fst low" >&2; exit 6; }
  [ "$(awk -v e="$(v en_start_v)" -v h="$vhalf" 'BEGIN { print (e < h) }')" = 1 ] \
    || { echo "ldo_wait_vref: $c's start does not have en low" >&2; exit 6; }
  # the op start must come from an operating point that ngspice found
  [ "$START" != op ] || ! grep -q -i 'transient op failed\|could not be simulated' "$d/ldo_wait.log" \
    || { echo "ldo_wait_vref: $c: no operating point with en low ($d/ldo_wait.log)" >&2; exit 6; }
  for k in vref_final_v vreg_final_v vref_wait_v vreg_wait_v vref_fst_v vref_last_v vreg_last_v vctrl_wait_v vctrl_final_v t_en; do
    [ -n "$(v $k)" ] || { echo "ldo_wait_vref: no $k in $d/ldo_wait.log" >&2; exit 7; }
  done
  # the band's entry for good: the later of its two edges' last crossings (an edge that is never
  # crossed, a measure "out of interval", does not count), in reference cycles from en's rise
  band() {
    local a b
    a=$(v "$1"); b=$(v "$2")
    [ -n "$a$b" ] || { echo "ldo_wait_vref: $c: neither $1 nor $2 measured" >&2; exit 7; }
    awk -v a="${a:-0}" -v b="${b:-0}" -v ten="$(v t_en)" 'BEGIN { t = (a > b) ? a : b; printf "%.1f", (t - ten) / 4e-9 }'
  }
  echo "${c}_start = $START"
  echo "${c}_rload_ohm = $rload"
  echo "${c}_vref_final_v = $(v vref_final_v)"
  echo "${c}_vreg_final_v = $(v vreg_final_v)"
  echo "${c}_vref_start_v = $(v vref_start_v)"
  awk -v c="$c" -v rw="$(v vref_wait_v)" -v gw="$(v vreg_wait_v)" -v rf="$(v vref_final_v)" -v gf="$(v vreg_final_v)" \
      -v rs="$(v vref_fst_v)" -v rl="$(v vref_last_v)" -v gl="$(v vreg_last_v)" -v cw="$(v vctrl_wait_v)" -v cf="$(v vctrl_final_v)" 'BEGIN {
    printf "%s_vref_fst_err_mv = %.4f\n%s_vref_wait_err_mv = %.4f\n%s_vreg_wait_err_mv = %.4f\n", c, (rs - rf) * 1e3, c, (rw - rf) * 1e3, c, (gw - gf) * 1e3
    printf "%s_vref_last_err_mv = %.4f\n%s_vreg_last_err_mv = %.4f\n%s_vctrl_wait_err_mv = %.4f\n", c, (rl - rf) * 1e3, c, (gl - gf) * 1e3, c, (cw - cf) * 1e3 }'
  echo "${c}_vreg_in_1mv_cycles = $(band t_reg_1p t_reg_1n)"
  echo "${c}_vreg_in_0p1mv_cycles = $(band t_reg_01p t_reg_01n)"
  echo "${c}_vref_in_0p1mv_cycles = $(band t_ref_01p t_ref_01n)"
  echo "${c}_run_minutes = $(awk -v s="$(( $(date +%s) - t0 ))" 'BEGIN { printf "%.2f", s / 60 }')"
done
