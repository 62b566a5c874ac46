#!/bin/bash
# Bench `ldo`: pasco_bias and pasco_ldo with the real ring (pasco_vco) as the load, at one
# corner. Run through signoff:
#   signoff sim signoff/pasco.toml ldo --corner tt
# Decks:
#   benches/ldo_start.sp  transient, 240 ns at a 3 ps step (2 ps at ff_cold): a power-up (vdd ramped from 0 in
#                         1 ns, every node from 0 V, en following vdd through 1 kohm), the
#                         bias's fast-start input fst high until LDO_TFST (default 128 ns: the
#                         time that the sequencer holds it after en), the bias loaded by the
#                         pump (pasco_cp) as in the loop, ring at band 8 and vctrl 0.325 V;
#                         then 10 mV pp at 100 MHz on vdd from 150 ns with the ring running
#   benches/ldo_ac.sp     operating point, AC and DC sweep with the ring replaced by the
#                         resistor that draws its measured mean current: supply rejection,
#                         loop gain, load regulation
#   benches/ldo_noise.sp  .noise about the same operating point (bias and LDO, the ring as that
#                         resistor, noiseless, and its footer's gate on vref; ngspice's default
#                         solver: KLU breaks .noise): vref's and vreg's device noise
# Figures, one `name = number` line each:
#   vreg_v       vreg with the ring running (mean over 135-150 ns)
#   vref_v       the bias's vref (same window)
#   ibias_ua     current of a 4-fin nmos_lvt mirror of vbn (drain at 0.3 V)
#   start_ns     en through vdd/2 to the last moment (before 150 ns) vreg is outside 2 % of vreg_v
#   ring_start_ns   the ring's start from the power-up (deck 1, no initial condition on any node:
#                the ring starts by its own start-up or not at all): from en's rise (v(en) through
#                vdd/2) to the first full swing of p0 from which p0 keeps swinging. A full swing is
#                a rise of p0 through 90 % of vreg_v after p0 was below 10 % of it (pasco_measure
#                first and periods, level 0.9 vreg_v, hysteresis 0.8 vreg_v, over 0 to 150 ns); the
#                start is the first full swing after the last interval between full swings longer
#                than two of the ring's periods at 135-150 ns (fring_ghz), and the bench fails
#                unless there is one, p0 still swings fully within two such periods of 150 ns, and
#                the start comes before 135 ns (the window where vreg_v, iring_ma and fring_ghz are
#                measured). The ring bench's start_ns had the same definition and tests while its
#                sweep was a power-up, with its first segment's period and measured window in
#                place of the ring's period here and 135 ns (docs/notes/vco-sweep-op-start.md)
#   fst_step_mv  vref's step when fst falls (mean over 1-3 ns after against 2-0.1 ns before)
#   vref_start_err_mv   vref after the start (135-150 ns) less vref at the operating point
#                (deck 2): the error that the filter then holds and lets go with its
#                time constant (4.25 us at tt)
#   rf_drop_mv   vref less r (the filter's input) at the operating point: the leakage of the
#                gates on vref (the OTA's input, the ring's footer) and of the off switch
#                across the filter's resistor
#   psrr_1mhz_db, psrr_10mhz_db, psrr_25mhz_db, psrr_100mhz_db   vreg/vdd (AC, bias included;
#                negative is rejection)
#   psrr_n, psrr_hz_<i>, psrr_db_<i>   the same rejection as a table, 3 points a decade from
#                10 kHz to 1 GHz (16 points, i from 0, ascending in Hz): the model's table
#                (benches/model.sh writes it as ldo_psrr_*)
#   psrr_100mhz_ring_db   the same at 100 MHz from the transient with the ring running
#   load_reg_mv_per_ma    vreg's drop from 0.1 to 2 mA of DC load, per mA
#   vref_noise_nv_10khz, _100khz, _500khz, _1mhz, _10mhz, and vreg_noise_nv_... the same: the
#                spectral density of vref and vreg (nV/rtHz, .noise, deck 3)
#   vref_noise_uv_int, vreg_noise_uv_int   its integral over 10 kHz to 125 MHz (uV rms)
#   vref_noise_uv_lp4m, vreg_noise_uv_lp4m   the same integral through a first-order 4 MHz
#                low-pass (uV rms): sqrt(fb^2 * integral of S(f) / (f^2 + fb^2) df), fb = 4 MHz.
#                A ring whose frequency moves by K Hz/V with the node, inside a loop of 4 MHz
#                bandwidth taken as a first-order high-pass on the ring's phase, has from the
#                node an integrated jitter (10 kHz to 125 MHz) of K * (this) / (fb * 2 pi f0) at
#                the carrier f0: a calculation from simulated device noise, not a random-jitter
#                figure. vreg's noise holds most of vref's (the LDO follows vref), so the ring's
#                share from the bias and the LDO is at most (Kvreg * vreg_lp + Kfix * vref_lp) /
#                (fb * 2 pi f0), with Kvreg the ring's gain to vreg with its footer held and Kfix
#                the footer's own gain (the two added as amplitudes: an upper bound).
#   and also iring_ma, fring_ghz, vbn_v, vbp_v, vreg_pp_mv (ring ripple on vreg), start_peak_v
#   (highest vreg during start-up), psrr_worst_db (10 kHz-1 GHz), loop_dc_db, ugb_mhz, pm_deg.
# LDO_FOR_MODEL=1 (the model bench's ldo stage) runs deck 1 to 150 ns without the 100 MHz
# ripple (no psrr_100mhz_ring_db), deck 2, and not deck 3 (no noise figures): only what the
# model's parameters come from. Each deck's wall time goes to stderr.
# pasco_cp comes from the cell netlist when it is there; this bench's cell list in
# signoff/pasco.toml does not hold it, so it is taken from spice/pasco_cp.sp, with a note on
# stderr (a fault that signoff plants in pasco_cp then does not reach this bench).
# The script stops with a non-zero exit when ngspice fails, a measure fails, the analysis ends
# short (benches/lib/spice.sh), or the ring does not start (ring_start_ns).
set -euo pipefail
. benches/lib/spice.sh
need_signoff_env
ROOT=$(pwd)
need_kit_cells
need_file "$ROOT/spice/pasco_ldo.sp" "the LDO's netlist"
cd "$SIGNOFF_DIR"
TFST=${LDO_TFST:-128e-9}
# the start-up deck's largest step: 3 ps; at ff_cold the power-up with the pump on the bias
# stopped at 4 ps ("Timestep too small" 25 ns in, as vreg rose; docs/notes/ldo-en-edge-newton.md),
# and with vreg at 0.86 vdd the tt run stopped at 4 ps too, 87.5 ns in with the ring running
# (docs/notes/ldo-vreg-086-timestep.md)
TSTEP=${LDO_TSTEP:-3e-12}
[ "$SIGNOFF_CORNER" != ff_cold ] || TSTEP=${LDO_TSTEP:-2e-12}
# pasco_cp loads the bias as in the loop: from the cell netlist if it is there, else from spice/
EXTRA="* every cell from the cell netlist"
if ! grep -q -i -E '^\.include .*/pasco_cp\.sp"?$' "$SIGNOFF_NETLIST"; then
  need_file "$ROOT/spice/pasco_cp.sp" "the pump's netlist"
  echo "ldo: pasco_cp is not in this bench's cell netlist; taken from spice/pasco_cp.sp" >&2
  EXTRA=".include \"$ROOT/spice/pasco_cp.sp\""
fi

num() { awk -v x="$1" 'BEGIN{printf "%.6g", x}'; }

# LDO_FOR_MODEL=1 (benches/model.sh's ldo stage): only what the model's parameters come from:
# deck 1 to 150 ns (vreg and the start; no 100 MHz ripple, whose figure is no parameter),
# deck 2, and no deck 3 (the noise: the model's noise keys are not measured yet)
FOR_MODEL=${LDO_FOR_MODEL:-0}
TEND=240n; TEND_S=2.4e-7; [ "$FOR_MODEL" = 0 ] || { TEND=150n; TEND_S=1.5e-7; }
# timed NAME CMD...: run CMD, and say on stderr how long it took (each deck's wall time)
timed() { local name=$1 t0; shift; t0=$(date +%s); "$@"; echo "ldo: deck $name took $(( $(date +%s) - t0 )) s" >&2; }
half=$(awk -v v="${SIGNOFF_VDD:?SIGNOFF_VDD is not set}" 'BEGIN { print v / 2 }')   # vdd/2 as a number
# ---- deck 1: start-up and 100 MHz ripple with the ring running
sed -e "s#@HEADER@#$SIGNOFF_HEADER#" -e "s#@NETLIST@#$SIGNOFF_NETLIST#" -e "s#@KIT@#$KIT#" \
    -e "s#@TFST@#$TFST#g" -e "s#@TSTEP@#$TSTEP#g" -e "s#@EXTRA@#$EXTRA#" -e "s#@TEND@#$TEND#g" \
    -e "s#@VHALF@#$half#g" \
    "$ROOT/benches/ldo_start.sp" > ldo_start.sp
[ "$FOR_MODEL" = 0 ] || sed -i -e '/^meas tran [sc][rd]_i integ /d' ldo_start.sp
timed start spice_run ldo_start.sp ldo_start.log "$TEND_S"
need_file ldo_start.dat "the start-up waveform"
vreg=$(log_value ldo_start.log vreg_v)
vref=$(log_value ldo_start.log vref_v)
vbn=$(log_value ldo_start.log vbn_v)
vbp=$(log_value ldo_start.log vbp_v)
ib=$(log_value ldo_start.log ibias_a)
ir=$(log_value ldo_start.log iring_a)
vpp=$(log_value ldo_start.log vreg_pp_v)
# en's rise through vdd/2 from the waveform: the deck's own t_en (a measure inside .control)
# takes {vdd/2} as half of the node vdd's vector, not of the parameter, and so fell within the
# first picoseconds of the supply's ramp, which made start_ns about 0.5 ns long
# (docs/notes/ldo-start-en-threshold.md)
MEAS=$ROOT/build/cmake/measure/pasco_measure
need_file "$MEAS" "the measurement tool (make build)"
ten=$("$MEAS" first ldo_start.dat --col 'v(en)' --level "$half" --from 0 --to 150e-9 \
      | sed -n 's/^first_edge_s = *//p') || true
[ -n "$ten" ] || { echo "ldo: en never rose through vdd/2" >&2; exit 8; }
vpk=$(log_value ldo_start.log vreg_peak_v)
ta=$(log_value ldo_start.log tp0a); tb=$(log_value ldo_start.log tp0b)
[ "$FOR_MODEL" != 0 ] || { sr=$(log_value ldo_start.log sr_i); cr=$(log_value ldo_start.log cr_i); }
[ "$FOR_MODEL" != 0 ] || { sd=$(log_value ldo_start.log sd_i); cd=$(log_value ldo_start.log cd_i); }
vfa=$(log_value ldo_start.log vref_pre_v); vfb=$(log_value ldo_start.log vref_post_v)
tfs=$(log_value ldo_start.log t_fst)
awk -v t="$tfs" -v T="$TFST" 'BEGIN{exit !(t > T - 1e-9 && t < T + 1e-9)}' || { echo "ldo: fst fell at $tfs s, not at $TFST s" >&2; exit 8; }
awk -v i="$ir" 'BEGIN{exit !(i > 1e-5)}' || { echo "ldo: the ring draws $ir A: it is not running" >&2; exit 8; }
# start-up: the last moment before 100 ns at which vreg is outside 2 % of its final value
tout=$(awk -v ten="$ten" -v v0="$vreg" 'NR>1 && $1>=ten && $1<150e-9 { d=$2-v0; if (d<0) d=-d; if (d>0.02*v0) t=$1 }
        END { if (t=="") t=ten; print t }' ldo_start.dat)
awk -v t="$tout" 'BEGIN{exit !(t < 134e-9)}' || { echo "ldo: vreg has not settled by 135 ns (last outside 2 % at $tout s)" >&2; exit 8; }
# the ring's start from the power-up: the first full swing of p0 from which it keeps swinging
# (the header gives the definition), against two of its periods at 135-150 ns
lvl() { awk -v v="$vreg" -v k="$1" 'BEGIN { printf "%.5f", k * v }'; }
t1=$("$MEAS" first ldo_start.dat --col 'v(p0)' --level "$(lvl 0.9)" --hyst "$(lvl 0.8)" --from 0 --to 150e-9 \
     | sed -n 's/^first_edge_s = *//p') || true
[ -n "$t1" ] || { echo "ldo: the ring did not start (no full swing of p0 before 150 ns)" >&2; exit 8; }
"$MEAS" periods ldo_start.dat --col 'v(p0)' --level "$(lvl 0.9)" --hyst "$(lvl 0.8)" --from 0 --to 150e-9 \
  > ring_start_periods.txt \
  || { echo "ldo: the ring did not start (fewer than two full swings of p0 before 150 ns)" >&2; exit 8; }
f0=$(awk -v a="$ta" -v b="$tb" 'BEGIN{printf "%.9g", 20/(b-a)}')   # the ring's frequency at 135-150 ns
ring_start=$(awk -v t1="$t1" -v te=150e-9 -v ts=135e-9 -v f0="$f0" -v ten="$ten" '
  { e += $1; if ($1 > 2 / f0) s = e; n++ }
  END {
    last = t1 + e
    if (te - last > 2 / f0) { print "ldo: the ring stopped swinging " (te - last) * 1e9 " ns before 150 ns" > "/dev/stderr"; exit 1 }
    st = t1 + s
    if (st > ts) { print "ldo: the ring started at " st * 1e9 " ns, after 135 ns" > "/dev/stderr"; exit 1 }
    printf "%.3f\n", (st - ten) * 1e9
  }' ring_start_periods.txt) || exit 8

# ---- deck 2: AC and DC about the operating point, the ring as its mean resistance
rload=$(awk -v v="$vreg" -v i="$ir" 'BEGIN{printf "%.6g", v/i}')
# (the copy's junction rule by its absolute path: the copy lives in the run folder)
sed -e 's/^\(Nm1 d1\) vreg /\1 fbi /' -e 's/^\.subckt pasco_ldo /.subckt pasco_ldo_brk /' \
    -e "s#^\.include pasco_junctions\.inc\$#.include $ROOT/spice/pasco_junctions.inc#" \
    -e 's/^\.ends pasco_ldo/Vbrk fbi vreg DC 0 AC 1\n.ends pasco_ldo_brk/' \
    "$ROOT/spice/pasco_ldo.sp" > pasco_ldo_brk.sp
grep -q '^Nm1 d1 fbi ' pasco_ldo_brk.sp && grep -q "^\.include $ROOT/spice/pasco_junctions\.inc\$" pasco_ldo_brk.sp || { echo "ldo: could not break the loop at Nm1 in spice/pasco_ldo.sp" >&2; exit 3; }
sed -e "s#@HEADER@#$SIGNOFF_HEADER#" -e "s#@NETLIST@#$SIGNOFF_NETLIST#" -e "s#@BROKEN@#$PWD/pasco_ldo_brk.sp#" \
    -e "s#@RLOAD@#$rload#g" "$ROOT/benches/ldo_ac.sp" > ldo_ac.sp
timed ac spice_run ldo_ac.sp ldo_ac.log
need_file psrr_tab.txt "the supply rejection's table"
# 16 points (3 a decade, 10 kHz to 1 GHz), ascending, each a frequency and a number in dB
awk 'NF != 2 || $1 !~ /^[-+0-9.eE]+$/ || $2 !~ /^[-+0-9.eE]+$/ { bad = 1 } { if (n && $1 <= f) bad = 1; f = $1; n++ }
     END { exit !(n == 16 && !bad) }' psrr_tab.txt || { echo "ldo: psrr_tab.txt is not 16 ascending points" >&2; exit 7; }
vlo=$(log_value ldo_ac.log vreg_lo); vhi=$(log_value ldo_ac.log vreg_hi)
vrop=$(log_value ldo_ac.log vref_op_v)
rfd=$(log_value ldo_ac.log rf_drop_v)

# ---- deck 3: .noise about the same operating point (ngspice's default solver: KLU breaks .noise)
if [ "$FOR_MODEL" = 0 ]; then
sed -e "s#@HEADER@#$SIGNOFF_HEADER#" -e "s#@NETLIST@#$SIGNOFF_NETLIST#" \
    -e "s#@RLOAD@#$rload#g" "$ROOT/benches/ldo_noise.sp" > ldo_noise.sp
! grep -q -i -E '^[^*]*\bklu\b' ldo_noise.sp || { echo "ldo: the noise deck asks for KLU, which breaks .noise" >&2; exit 3; }
timed noise spice_run ldo_noise.sp ldo_noise.log
n_noise=$(grep -c '^vre[fg]_\(int_v\|lp4m_v\|sd_[0-9a-z]*\) = ' ldo_noise.log || true)
[ "$n_noise" = 14 ] || { echo "ldo: the noise deck printed $n_noise of its 14 figures (ldo_noise.log)" >&2; exit 7; }
n_solver=$(grep -c 'Using SPARSE' ldo_noise.log || true)
[ "$n_solver" -ge 15 ] && ! grep -q -i 'KLU' ldo_noise.log || { echo "ldo: the noise analyses did not all run on ngspice's default solver (ldo_noise.log)" >&2; exit 7; }
nop=$(log_value ldo_noise.log noise_vref_op_v)
awk -v a="$nop" -v b="$vrop" 'BEGIN{d=a-b; if (d<0) d=-d; exit !(d < 1e-4)}' || { echo "ldo: the noise deck's operating point (vref $nop V) is not deck 2's ($vrop V)" >&2; exit 8; }
fi

echo "vreg_v = $(num "$vreg")"
echo "vref_v = $(num "$vref")"
echo "ibias_ua = $(awk -v i="$ib" 'BEGIN{printf "%.4g", -i*1e6}')"
echo "start_ns = $(awk -v a="$tout" -v b="$ten" 'BEGIN{printf "%.4g", (a-b)*1e9}')"
echo "ring_start_ns = $ring_start"
echo "fst_step_mv = $(awk -v a="$vfa" -v b="$vfb" 'BEGIN{printf "%.4g", (b-a)*1e3}')"
echo "vref_start_err_mv = $(awk -v a="$vref" -v b="$vrop" 'BEGIN{printf "%.4g", (a-b)*1e3}')"
echo "rf_drop_mv = $(awk -v a="$rfd" 'BEGIN{printf "%.4g", a*1e3}')"
for f in 1mhz 10mhz 25mhz 100mhz; do
  echo "psrr_${f}_db = $(awk -v x="$(log_value ldo_ac.log psrr_${f}_db)" 'BEGIN{printf "%.4g", x}')"
done
awk '{ printf "psrr_hz_%d = %.6g\npsrr_db_%d = %.4f\n", NR - 1, $1, NR - 1, $2 } END { printf "psrr_n = %d\n", NR }' psrr_tab.txt
[ "$FOR_MODEL" != 0 ] || echo "psrr_100mhz_ring_db = $(awk -v s="$sr" -v c="$cr" -v S="$sd" -v C="$cd" 'BEGIN{printf "%.4g", 20*log(sqrt(s*s+c*c)/sqrt(S*S+C*C))/log(10)}')"
echo "load_reg_mv_per_ma = $(awk -v a="$vlo" -v b="$vhi" 'BEGIN{printf "%.4g", (a-b)*1e3/1.9}')"
echo "iring_ma = $(awk -v i="$ir" 'BEGIN{printf "%.4g", i*1e3}')"
echo "fring_ghz = $(awk -v a="$ta" -v b="$tb" 'BEGIN{printf "%.4g", 20/(b-a)/1e9}')"
echo "vbn_v = $(num "$vbn")"
echo "vbp_v = $(num "$vbp")"
echo "vreg_pp_mv = $(awk -v a="$vpp" 'BEGIN{printf "%.4g", a*1e3}')"
echo "start_peak_v = $(num "$vpk")"
echo "psrr_worst_db = $(awk -v x="$(log_value ldo_ac.log psrr_worst_db)" 'BEGIN{printf "%.4g", x}')"
echo "loop_dc_db = $(awk -v x="$(log_value ldo_ac.log loop_dc_db)" 'BEGIN{printf "%.4g", x}')"
echo "ugb_mhz = $(awk -v x="$(log_value ldo_ac.log ugb_hz)" 'BEGIN{printf "%.4g", x/1e6}')"
echo "pm_deg = $(awk -v x="$(log_value ldo_ac.log pm_deg)" 'BEGIN{printf "%.4g", x}')"
[ "$FOR_MODEL" = 0 ] || exit 0
for n in vref vreg; do
  for f in 10khz 100khz 500khz 1mhz 10mhz; do
    echo "${n}_noise_nv_${f} = $(awk -v x="$(log_value ldo_noise.log ${n}_sd_${f})" 'BEGIN{printf "%.4g", x*1e9}')"
  done
  echo "${n}_noise_uv_int = $(awk -v x="$(log_value ldo_noise.log ${n}_int_v)" 'BEGIN{printf "%.4g", x*1e6}')"
  echo "${n}_noise_uv_lp4m = $(awk -v x="$(log_value ldo_noise.log ${n}_lp4m_v)" 'BEGIN{printf "%.4g", x*1e6}')"
done
