#!/bin/bash
# Bench pump: pasco_pfd driving pasco_cp, biased by pasco_bias, at one corner.
#
# Run: signoff sim signoff/pasco.toml pump --corner tt   (cells pasco_bias pasco_pfd pasco_cp pasco_lpf;
#      --corner tt,ss_hot,ff_cold -j 3 for the three corners at once)
#
# Prints (name = number, on stdout); "the bench's trim" is PUMP_TRIM, 9 unless set (a trim in the
# middle of the loop's: the lock presets' are 6, 2 and 8 at tt, ss_hot and ff_cold,
# benches/loop_presets.txt):
#   icp_up_ua_0p15, icp_up_ua_0p325, icp_up_ua_0p50    the bench's trim: up current (uA) with the
#   icp_dn_ua_0p15, icp_dn_ua_0p325, icp_dn_ua_0p50    output at 0.15, 0.325 and 0.50 V; down likewise
#   mismatch_pct_0p15, mismatch_pct_0p325, mismatch_pct_0p50
#                                (Iup - Idn) / mean(Iup, Idn) in percent at those outputs
#   window_lo_v, window_hi_v     the bench's trim: the span of the output, around 0.325 V, over which
#                                the up and down currents stay within 10% of their values at 0.325 V
#                                and within 5% of each other
#   icp_up_t0_ua, icp_dn_t0_ua, icp_up_t15_ua, icp_dn_t15_ua
#                                trims 0 and 15 at 0.325 V (window_lo_tT_v, window_hi_tT_v beside them)
#   leak_na                      the bench's trim, both switches and the hold off, output at 0.325 V:
#                                the pump's output current in nA (positive: sourced into the output)
#   icp_op_up_tT_ua, icp_op_dn_tT_ua, mismatch_op_tT_pct
#                                every trim T from 0 to 15: up and down current and their mismatch
#                                at 0.325 V (operating points)
#   hold_v_idle, hold_v_up, hold_v_dn
#                                the bench's trim, hold on: the output voltage at which the output
#                                current is zero, with the pump idle, switched up, switched down
#   hold_res_kohm                the hold's source resistance (the slope there, pump idle)
#   hold_op_idle_v, hold_op_up_t15_v, hold_op_up_t15_ua, hold_r_kohm
#                                trim 15, the hold on and the output left to it (operating
#                                points, the bench's source resistor at 1e12 ohm): the level with
#                                the pump idle and with up on (the gain measurement's forced-up
#                                step), trim 15's up current at that level (its DC sweep with the
#                                hold off, read there), and the hold's source resistance as the
#                                chord: (hold_op_up_t15_v - hold_op_idle_v) / that current
#   window_mid_v, hold_from_mid_mv
#                                the middle of the window above, and hold_v_idle less it (mV)
#   hold_release_v, hold_release_kick_mv, hold_release_step_mv
#                                the hold's release, pump idle, out into pasco_lpf alone: out before
#                                the release, its largest move after it, and its move 9 ns after it
#   pfd_up_pulse_ps, pfd_dn_pulse_ps, pfd_min_pulse_ps
#                                widths of up and dn (at vdd/2) at zero phase error (the reset delay);
#                                the least of them
#   ld_up_pulse_ps, ld_dn_pulse_ps, ld_up_delay_ps, ld_dn_delay_ps
#                                the lock detector's path at zero phase error: the widths of up and
#                                dn after the PFD's own buffers (up_ld, dn_ld) and the kit buffer
#                                that stands for the logic's input cell, and the delay of their
#                                rising edges from up's and dn's (at vdd/2)
#   q_pe_NNps_fc                 the bench's trim: net charge the pump delivers into the filter in one
#                                reference cycle at phase error NNN ps (m = minus; positive: ref
#                                leads fb)
#   qtab_n, qtab_ps_<i>, qtab_fc_<i>
#                                the same charges as a table, ascending in phase error (13 errors
#                                from -200 to 200 ps, denser near zero; the model's cp_qtab_*)
#   q_zero_pe_fc                 the net charge a cycle at zero phase error (the pump's offset), and
#   static_offset_ps             that charge over Icp (ps): the loop settles with fb leading ref by it
#   q_zero_pe_0p15_fc, q_zero_pe_0p50_fc
#                                the same charge with the filter held at 0.15 and 0.50 V (two short
#                                runs of the same deck at zero phase error only)
#   kpd_pe_NNps_ua               (q - q_zero) / phase error, in uA: the pump's current seen by the loop
#                                between zero and that error (Icp with no dead zone; 0 inside one)
#   gain_ua_per_2pi              the bench's trim: slope of a straight fit of q against phase error
#                                over the errors of 20 ps and less, as average current per 2 pi of
#                                phase (4 ns = 2 pi); gain_fc_per_ps the same slope in fC a ps;
#                                icp_mean_ua = (Iup + Idn)/2 at 0.325 V from the static sweeps
#   held_search_drift_mv, held_search_drift_running_mv
#                                the band search's hold: the hold on, ref at 250 MHz, fb from its
#                                own driver 2.9 % slow (4.12 ns), the pump at the bench's trim into
#                                pasco_lpf alone (no source) from the hold's level: vctrl's drift
#                                over 240 ns (its mean over the reference cycle ending at 264 ns
#                                less that over the cycle ending at 24 ns) with the PFD held in
#                                reset (pfd_rstb low, the search's wiring) and with the PFD running
#                                (the earlier wiring: up or dn high nearly every cycle); beside
#                                them search_<held|running>_span_mv (out's range over the span),
#                                _v0 (the level at the start), _qnet_fc (the pump's net charge over
#                                the span), _updn_max_v (up's or dn's highest level), and
#                                search_fb_period_ns
#
# Static currents: DC sweeps of the pump's output by a source through 100 ohm, with the pump's
# switch inputs and hold held at their levels by kit inverters (pump_static.sp; in DC the
# PFD's latch settles at its metastable point, and a transient ramp read 2% high because the
# ramp's dV/dt couples through the cascodes' gate-drain capacitance into the bias nodes). Dynamic
# figures: ref at 250 MHz, fb stepped through the phase errors, the pump into pasco_lpf held at
# 0.325 V by a source through 100 ohm, its current read by a 0 V source (pump_phase.sp). ref and
# fb come from sources with 20 ps edges through 100 ohm into the kit's BUFx4 cells.
# The dynamic deck runs 120 ns (three cycles to settle from the static deck's operating point,
# then two a phase error) with a largest step of 2 ps, PUMP_MAXSTEP if set (3p and 4p, the loop
# deck's steps, ran through as well, but the charge a cycle moved by more than 5 ps of phase
# error gives, on the previous cut of the pump: docs/notes/cp-bench-step-error.md and
# docs/notes/pump-header-history.md; the figures come from 2 ps); the two short runs at 0.15
# and 0.50 V take 24 ns each. The hold's release (pump_hold.sp) is a 12 ns transient from the
# operating point with the hold on. The search decks (pump_search.sp) run 264 ns each, the two
# side by side.
# Each deck's wall time goes to stderr ("pump: deck NAME took N s").
#
# Environment: the signoff command-bench variables. PUMP_STATIC_ONLY, if set, stops the bench after the static figures (development runs);
# PUMP_MAXSTEP, if set (an ngspice time such as 3p), is the dynamic decks' largest step; PUMP_TRIM,
# if set (1 to 14), is the bench's trim (9 unless set); PUMP_FOR_MODEL=1 (benches/model.sh) runs
# only the decks that the model's parameters come from: no hold release, no search decks;
# PUMP_SEARCH_FBPER, if set, is fb's period (ns) in the search decks.
set -euo pipefail
. benches/lib/spice.sh
need_signoff_env
root=$(pwd)
need_kit_cells
kit=$KIT
vdd=${SIGNOFF_VDD:?}

grep -q '^ *N' "$root/spice/pasco_bias.sp" \
  || { echo "bench: spice/pasco_bias.sp has no devices" >&2; exit 3; }
biasdef="* bias: pasco_bias from the cell netlist"
bias="Xbias vdd 0 vdd vbn vbp vref 0 pasco_bias"

cd "$SIGNOFF_DIR"
# PUMP_FOR_MODEL=1 (benches/model.sh's pump stage): only the decks that the model's parameters
# come from (no hold release, no search decks)
model_only=0; [ "${PUMP_FOR_MODEL:-0}" = 0 ] || model_only=1
# timed NAME CMD...: run CMD, and say on stderr how long it took (each deck's wall time)
timed() { local name=$1 t0; shift; t0=$(date +%s); "$@"; echo "pump: deck $name took $(( $(date +%s) - t0 )) s" >&2; }

# pulse_pts WIDTH_NS EDGE_NS...: PWL points of pulses 0 -> vdd with 20 ps edges, WIDTH_NS wide
pulse_pts() {
  local width=$1; shift
  printf '%s\n' "$@" | awk -v w="$width" -v v="$vdd" '
    { t=$1; printf " %.4fn 0 %.4fn %s %.4fn %s %.4fn 0", t, t+0.02, v, t+w, v, t+w+0.02 }'
}


common=(HEADER="$SIGNOFF_HEADER" NETLIST="$SIGNOFF_NETLIST" KIT="$kit" BIASDEF="$biasdef" BIAS="$bias")
bits() { echo "B0=$(( $1 & 1 )) B1=$(( ($1 >> 1) & 1 )) B2=$(( ($1 >> 2) & 1 )) B3=$(( ($1 >> 3) & 1 ))"; }

# ---- static currents and window, trims 0, the bench's, 15: DC sweeps, pump switched up, then down; each
# sweep starts where its own side is in saturation (up from 0 V, down from vdd): at ff, -40 C the
# down sweep of trim 15 found no operating point at 0 V
# first the operating point at the bench's trim, switched up: its node voltages of the bias and the pump
# start the dynamic run below (whose own DC operating point does not converge at -40 C)
tbench=${PUMP_TRIM:-9}
[[ "$tbench" =~ ^[0-9]+$ ]] && [ "$tbench" -ge 1 ] && [ "$tbench" -le 14 ] || { echo "bench: PUMP_TRIM must be 1 to 14" >&2; exit 3; }
sweeps=""
for k in 0 1 2 3; do sweeps+="alter Vt$k dc = $(( (tbench >> k) & 1 ? 1 : 0 ))*$vdd"$'\n'; done
sweeps+="op"$'\n'"wrnodev static_op.ic"$'\n'
for t in 0 $tbench 15; do
  for k in 0 1 2 3; do sweeps+="alter Vt$k dc = $(( (t >> k) & 1 ? 1 : 0 ))*$vdd"$'\n'; done
  sweeps+="alter Vsu dc = $vdd"$'\n'"alter Vsd dc = 0"$'\n'"dc Vh 0 $vdd 0.002"$'\n'
  sweeps+="wrdata static_up_t$t.txt v(out) i(vh) v(upb) v(dn)"$'\n'
  sweeps+="alter Vsu dc = 0"$'\n'"alter Vsd dc = $vdd"$'\n'"dc Vh $vdd 0 -0.002"$'\n'
  sweeps+="wrdata static_dn_t$t.txt v(out) i(vh) v(upb) v(dn)"$'\n'
done
# leakage: the bench's trim, both switches and the hold off, the output held at 0.325 V
for k in 0 1 2 3; do sweeps+="alter Vt$k dc = $(( (tbench >> k) & 1 ? 1 : 0 ))*$vdd"$'\n'; done
sweeps+="alter Vsu dc = 0"$'\n'"alter Vsd dc = 0"$'\n'"alter Vh dc = 0.325"$'\n'"op"$'\n'
sweeps+="let pasco_leak = i(vh)"$'\n'"echo \"pasco_leak_a = \$&pasco_leak\""$'\n'
# every trim: up and down current with the output held at 0.325 V (operating points)
for t in $(seq 0 15); do
  for k in 0 1 2 3; do sweeps+="alter Vt$k dc = $(( (t >> k) & 1 ? 1 : 0 ))*$vdd"$'\n'; done
  sweeps+="alter Vsu dc = $vdd"$'\n'"alter Vsd dc = 0"$'\n'"op"$'\n'"wrdata op_up_t$t.txt i(vh)"$'\n'
  sweeps+="alter Vsu dc = 0"$'\n'"alter Vsd dc = $vdd"$'\n'"op"$'\n'"wrdata op_dn_t$t.txt i(vh)"$'\n'
done
# the hold on, the bench's trim: DC sweeps of the output with the pump idle, switched up, and
# switched down; the hold off again at the end
for k in 0 1 2 3; do sweeps+="alter Vt$k dc = $(( (tbench >> k) & 1 ? 1 : 0 ))*$vdd"$'\n'; done
sweeps+="alter Vhl dc = $vdd"$'\n'
for m in idle:0:0 up:$vdd:0 dn:0:$vdd; do
  IFS=: read -r mode su sd <<< "$m"
  sweeps+="alter Vsu dc = $su"$'\n'"alter Vsd dc = $sd"$'\n'"dc Vh 0 $vdd 0.002"$'\n'
  sweeps+="wrdata hold_$mode.txt v(out) i(vh) v(hl)"$'\n'
done
# the hold alone (the source's resistor 1e12 ohm), trim 15: operating points with the pump idle
# and with up on; out's level in each
for k in 0 1 2 3; do sweeps+="alter Vt$k dc = 1*$vdd"$'\n'; done
sweeps+="alter Rh = 1e12"$'\n'
for m in idle:0:0 up15:$vdd:0; do
  IFS=: read -r mode su sd <<< "$m"
  sweeps+="alter Vsu dc = $su"$'\n'"alter Vsd dc = $sd"$'\n'"op"$'\n'
  sweeps+="wrdata holdop_${mode}_v.txt v(out)"$'\n'"wrdata holdop_${mode}_hl.txt v(hl)"$'\n'
done
sweeps+="alter Rh = 100"$'\n'
sweeps+="alter Vhl dc = 0"$'\n'"alter Vsu dc = 0"$'\n'"alter Vsd dc = 0"$'\n'
fill pump_static.sp static.sp "${common[@]}" VDD="$vdd" SWEEPS="$sweeps"
timed static spice_run static.sp static.log
log_value static.log pasco_static_done > /dev/null
leak=$(log_value static.log pasco_leak_a)
need_file static_op.ic "the operating point of the static deck"
for t in 0 $tbench 15; do
  need_file static_up_t$t.txt "the DC sweep of trim $t, up"
  need_file static_dn_t$t.txt "the DC sweep of trim $t, down"
  # the window's test, shared with the ring's window (benches/lib/pump_window.awk)
  awk -v vdd="$vdd" -f "$root/benches/lib/pump_window.awk" static_up_t$t.txt static_dn_t$t.txt > static_t$t.res \
    || { echo "bench: no window for trim $t" >&2; exit 7; }
  res() { awk -v k="$1" '$1 == k { print $2 }' static_t$t.res; }
  lo=$(res lo); hi=$(res hi)
  [ -n "$lo" ] && [ -n "$hi" ] || { echo "bench: no window for trim $t" >&2; exit 7; }
  if [ "$t" = "$tbench" ]; then
    for v in 0.15 0.325 0.50; do
      iu=$(res "iup_$v"); id=$(res "idn_$v"); tag=0p${v#0.}
      [ -n "$iu" ] && [ -n "$id" ] || { echo "bench: no current at $v V for trim $tbench" >&2; exit 7; }
      awk -v a="$iu" -v b="$id" -v g="$tag" 'BEGIN { printf "icp_up_ua_%s = %.4f\nicp_dn_ua_%s = %.4f\nmismatch_pct_%s = %.3f\n",
        g, a * 1e6, g, b * 1e6, g, 100 * (a - b) / ((a + b) / 2) }'
    done
    echo "window_lo_v = $lo"; echo "window_hi_v = $hi"
    wlo=$lo; whi=$hi
    icpd=$(awk -v a="$(res iup_0.325)" -v b="$(res idn_0.325)" 'BEGIN { printf "%.6g", (a + b) / 2 }')
  else
    iu=$(res iup_0.325); id=$(res idn_0.325)
    [ -n "$iu" ] && [ -n "$id" ] || { echo "bench: no current at 0.325 V for trim $t" >&2; exit 7; }
    awk -v a="$iu" -v b="$id" -v t="$t" 'BEGIN { printf "icp_up_t%s_ua = %.4f\nicp_dn_t%s_ua = %.4f\n", t, a * 1e6, t, b * 1e6 }'
    echo "window_lo_t${t}_v = $lo"; echo "window_hi_t${t}_v = $hi"
  fi
done

awk -v a="$leak" 'BEGIN { printf "leak_na = %.4f\n", a * 1e9 }'

# every trim at 0.325 V
op_value() { # FILE [-]: the current in an operating point's wrdata file (negated with -)
  need_file "$1" "an operating point's current"
  awk -v neg="${2:-}" 'NF == 2 && $2 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { n++; v = $2 }
    END { if (n != 1) { print "bench: " FILENAME " has no single current" > "/dev/stderr"; exit 1 }
          printf "%.8g\n", (neg == "-") ? -v : v }' "$1"
}
for t in $(seq 0 15); do
  # wrdata of an operating point: one line, the scale and i(vh); a file per point, since ngspice's
  # notes on stderr can break into an echoed line of the log
  iu=$(op_value "op_up_t$t.txt"); id=$(op_value "op_dn_t$t.txt" -)
  awk -v a="$iu" -v b="$id" -v t="$t" 'BEGIN { printf "icp_op_up_t%s_ua = %.4f\nicp_op_dn_t%s_ua = %.4f\nmismatch_op_t%s_pct = %.3f\n",
    t, a * 1e6, t, b * 1e6, t, 100 * (a - b) / ((a + b) / 2) }'
done

# the hold: where the output current crosses zero with the pump idle, up and down, and the slope
# there (the hold's source resistance)
for mode in idle up dn; do
  need_file hold_$mode.txt "the hold's DC sweep ($mode)"
  # columns: vhold vout vhold i(vh) vhold v(hl)
  awk -v vdd="$vdd" -v m="$mode" '
    { if ($6 < 0.9 * vdd) bad = 1; X[++n] = $2; Y[n] = $4 }
    END {
      if (bad) { print "bench: the hold input was not high in its DC sweep" > "/dev/stderr"; exit 1 }
      if (n < 100) { print "bench: too few DC points in the hold sweep" > "/dev/stderr"; exit 1 }
      for (i = 1; i < n; i++)
        if (Y[i] * Y[i + 1] <= 0 && Y[i] != Y[i + 1]) {
          v = X[i] + (X[i + 1] - X[i]) * (0 - Y[i]) / (Y[i + 1] - Y[i]); k = i; break
        }
      if (v == "") { print "bench: the hold sweep (" m ") never crosses zero current" > "/dev/stderr"; exit 1 }
      a = (k > 5) ? k - 5 : 1; b = (k + 6 <= n) ? k + 6 : n
      r = -(X[b] - X[a]) / (Y[b] - Y[a])
      printf "hold_v_%s = %.4f\n", m, v
      if (m == "idle") printf "hold_res_kohm = %.3f\n", r / 1e3
    }' hold_$mode.txt > hold_$mode.res
  cat hold_$mode.res
done
hv=$(awk '$1 == "hold_v_idle" { print $3 }' hold_idle.res)
[ -n "$hv" ] && [ -n "${wlo:-}" ] && [ -n "${whi:-}" ] || { echo "bench: no hold level or window" >&2; exit 7; }
awk -v v="$hv" -v lo="$wlo" -v hi="$whi" 'BEGIN { printf "window_mid_v = %.4f\nhold_from_mid_mv = %.2f\n", (lo + hi) / 2, 1e3 * (v - (lo + hi) / 2) }'
# the hold alone at trim 15 (operating points, the source's resistor at 1e12 ohm): out's level
# V_idle with the pump idle and V_up with up on, and the hold's source resistance as the chord
# between them, (V_up - V_idle) / I_up(V_up), where I_up(V) is trim 15's up current with the
# output held at V (its DC sweep above, the hold off, read at V_up by straight lines between
# its points): the current that the pump drives into the hold at V_up
for m in idle up15; do
  awk -v h="$(op_value holdop_${m}_hl.txt)" -v vdd="$vdd" 'BEGIN { exit !(h > 0.9 * vdd) }' \
    || { echo "bench: the hold input was not high at the hold's operating point ($m)" >&2; exit 7; }
done
vi=$(op_value holdop_idle_v.txt); vu=$(op_value holdop_up15_v.txt)
# columns of the sweep: vhold v(out) vhold i(vh) ...
iu=$(awk -v x="$vu" '{ if (n && (X - x) * ($2 - x) <= 0 && $2 != X) { printf "%.8g\n", Y + ($4 - Y) * (x - X) / ($2 - X); f = 1; exit }
       X = $2; Y = $4; n++ } END { if (!f) exit 1 }' static_up_t15.txt) \
  || { echo "bench: trim 15's up sweep does not reach $vu V" >&2; exit 7; }
awk -v vi="$vi" -v vu="$vu" -v iu="$iu" 'BEGIN {
  if (iu < 1e-7 || vu - vi < 1e-3) { print "bench: up at trim 15 moved the hold by " (vu - vi) " V with " iu " A" > "/dev/stderr"; exit 1 }
  printf "hold_op_idle_v = %.4f\nhold_op_up_t15_v = %.4f\nhold_op_up_t15_ua = %.4f\nhold_r_kohm = %.3f\n",
    vi, vu, iu * 1e6, (vu - vi) / iu / 1e3 }'

# the hold's release into the filter, pump idle: the kick on out (not in the model's run:
# no parameter comes from it)
if [ "$model_only" = 0 ]; then
  trel=3n; tstop_h=12n
  # shellcheck disable=SC2046
  fill pump_hold.sp hold.sp "${common[@]}" $(bits "$tbench") TREL="$trel" TRELE=3.02n TBEF=2.9n TSTOP="$tstop_h" \
       MAXSTEP="${PUMP_MAXSTEP:-2p}"
  timed hold spice_run hold.sp hold.log 12e-9
  hb=$(log_value hold.log hold_vbefore); hmax=$(log_value hold.log hold_vmax)
  hmin=$(log_value hold.log hold_vmin); hend=$(log_value hold.log hold_vend)
  awk -v b="$hb" -v x="$hmax" -v n="$hmin" -v e="$hend" 'BEGIN {
    k = (x - b > b - n) ? x - b : n - b
    printf "hold_release_v = %.4f\nhold_release_kick_mv = %.3f\nhold_release_step_mv = %.3f\n", b, 1e3 * k, 1e3 * (e - b) }'
fi

# PUMP_STATIC_ONLY (development): stop after the static figures
[ -z "${PUMP_STATIC_ONLY:-}" ] || exit 0

# ---- dynamic: phase errors, the bench's trim
# each segment holds one phase error for two cycles: the first settles, the second is integrated
# (the 0 V source Vm reads the pump's own output current, so the charge of one whole cycle is the
# pump's net charge at that error)
maxstep=${PUMP_MAXSTEP:-2p}
t0=4          # ns, first periodic ref edge
warm=3        # cycles at the first phase error before the first segment
seg=2         # cycles a segment
h=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v / 2 }')
# initial conditions: the static deck's operating point on the bias and the pump
ic0=$(grep -E '^\.ic v\((vdd|vbn|vbp|xcp\.[^)]*|xbias\.[^)]*)\) = ' static_op.ic | sed 's/ = /=/')
[ -n "$ic0" ] || { echo "bench: no operating point to start the dynamic run from" >&2; exit 7; }
# phase_run NAME VHOLD PE...: the dynamic deck with the filter held at VHOLD through the phase
# errors PE (ps), written to NAME.sp and run into NAME.log
phase_run() {
  local name=$1 vhold=$2; shift 2
  local pes=("$@") ncyc j k te a b td
  ncyc=$((warm + seg * ${#pes[@]}))
  local ref_edges=() fb_edges=()
  for ((j = 0; j < ncyc; j++)); do
    if ((j < warm)); then k=0; else k=$(((j - warm) / seg)); fi
    ref_edges+=("$(echo "$t0 + 4 * $j" | bc)")
    fb_edges+=("$(echo "$t0 + 4 * $j + ${pes[$k]} / 1000" | bc -l)")
  done
  # preamble: two fb edges, then one ref edge, leave the PFD idle from any state it starts in
  local ref_pwl fb_pwl tstop meas="" ic
  ref_pwl="0 0$(pulse_pts 0.25 1.5)$(pulse_pts 2 "${ref_edges[@]}")"
  fb_pwl="0 0$(pulse_pts 0.25 0.3 0.9)$(pulse_pts 2 "${fb_edges[@]}")"
  tstop=$((t0 + 4 * ncyc))
  for k in "${!pes[@]}"; do
    te=$(echo "$t0 + 4 * ($warm + $seg * $k + 1)" | bc)   # the integrated cycle's ref edge
    a=$(echo "$te - 2" | bc); b=$(echo "$te + 2" | bc)
    meas+="meas tran q$k integ i(vm) from=${a}n to=${b}n"$'\n'
    meas+="echo \"qcyc_$k = \$&q$k\""$'\n'
    if [ "${pes[$k]}" = 0 ]; then
      td=$(echo "$te - 0.5" | bc)
      meas+="meas tran wup trig v(up) val=$h td=${td}n rise=1 targ v(up) val=$h td=${td}n fall=1"$'\n'
      meas+="meas tran wdn trig v(dn) val=$h td=${td}n rise=1 targ v(dn) val=$h td=${td}n fall=1"$'\n'
      meas+="echo \"wup_ps = \$&wup\""$'\n'"echo \"wdn_ps = \$&wdn\""$'\n'
      meas+="meas tran wupl trig v(up_lk) val=$h td=${td}n rise=1 targ v(up_lk) val=$h td=${td}n fall=1"$'\n'
      meas+="meas tran wdnl trig v(dn_lk) val=$h td=${td}n rise=1 targ v(dn_lk) val=$h td=${td}n fall=1"$'\n'
      meas+="meas tran dupl trig v(up) val=$h td=${td}n rise=1 targ v(up_lk) val=$h td=${td}n rise=1"$'\n'
      meas+="meas tran ddnl trig v(dn) val=$h td=${td}n rise=1 targ v(dn_lk) val=$h td=${td}n rise=1"$'\n'
      meas+="echo \"wupl_ps = \$&wupl\""$'\n'"echo \"wdnl_ps = \$&wdnl\""$'\n'
      meas+="echo \"dupl_ps = \$&dupl\""$'\n'"echo \"ddnl_ps = \$&ddnl\""$'\n'
    fi
  done
  ic="$ic0"$'\n'".ic v(out)=$vhold v(cpo)=$vhold v(xlpf.mid)=$vhold"
  # shellcheck disable=SC2046
  fill pump_phase.sp "$name.sp" "${common[@]}" $(bits "$tbench") REFPWL="$ref_pwl" FBPWL="$fb_pwl" VHOLD="$vhold" \
       TSTOP="${tstop}n" MAXSTEP="$maxstep" MEAS="$meas" IC="$ic"
  timed "$name" spice_run "$name.sp" "$name.log" "${tstop}e-9"
}
# ps, positive: ref leads fb; denser near zero, where the detector's gain is fitted (|error| of
# 20 ps and less), out to the 200 ps that the loop's start reaches
pes=(-200 -100 -50 -20 -10 -5 0 5 10 20 50 100 200)
phase_run phase 0.325 "${pes[@]}"
phase_run phase_0p15 0.15 0
phase_run phase_0p50 0.50 0

wup=$(log_value phase.log wup_ps); wdn=$(log_value phase.log wdn_ps)
awk -v a="$wup" -v b="$wdn" 'BEGIN { printf "pfd_up_pulse_ps = %.2f\npfd_dn_pulse_ps = %.2f\npfd_min_pulse_ps = %.2f\n", a * 1e12, b * 1e12, (a < b ? a : b) * 1e12 }'
wupl=$(log_value phase.log wupl_ps); wdnl=$(log_value phase.log wdnl_ps)
dupl=$(log_value phase.log dupl_ps); ddnl=$(log_value phase.log ddnl_ps)
awk -v a="$wupl" -v b="$wdnl" -v c="$dupl" -v d="$ddnl" 'BEGIN { printf "ld_up_pulse_ps = %.2f\nld_dn_pulse_ps = %.2f\nld_up_delay_ps = %.2f\nld_dn_delay_ps = %.2f\n", a * 1e12, b * 1e12, c * 1e12, d * 1e12 }'
pts=""; q0=""
for k in "${!pes[@]}"; do
  [ "${pes[$k]}" = 0 ] && q0=$(log_value phase.log "qcyc_$k")
done
[ -n "$q0" ] || { echo "bench: no segment at zero phase error" >&2; exit 7; }
awk -v q="$q0" -v i="$icpd" 'BEGIN { printf "q_zero_pe_fc = %.4f\nstatic_offset_ps = %.3f\n", q * 1e15, q / i * 1e12 }'
for v in 0p15 0p50; do
  q=$(log_value "phase_$v.log" qcyc_0)
  awk -v q="$q" -v n="$v" 'BEGIN { printf "q_zero_pe_%s_fc = %.4f\n", n, q * 1e15 }'
done
for k in "${!pes[@]}"; do
  q=$(log_value phase.log "qcyc_$k")
  pe=${pes[$k]}; name=${pe/-/m}
  if [ "$pe" != 0 ]; then
    awk -v q="$q" -v q0="$q0" -v n="$name" -v pe="$pe" 'BEGIN { printf "q_pe_%sps_fc = %.4f\nkpd_pe_%sps_ua = %.3f\n", n, q * 1e15, n, (q - q0) / (pe * 1e-12) * 1e6 }'
  fi
  pts+="$pe $q"$'\n'
done
# the table: net charge a cycle against phase error, ascending in ps
echo "qtab_n = ${#pes[@]}"
for k in "${!pes[@]}"; do
  awk -v i="$k" -v pe="${pes[$k]}" -v q="$(log_value phase.log "qcyc_$k")" 'BEGIN { printf "qtab_ps_%d = %d\nqtab_fc_%d = %.4f\n", i, pe, i, q * 1e15 }'
done
printf '%s' "$pts" | awk -v icp="$icpd" '
  $1 >= -20 && $1 <= 20 { x = $1; y = $2 * 1e15; n++; sx += x; sy += y; sxx += x * x; sxy += x * y }
  END { s = (n * sxy - sx * sy) / (n * sxx - sx * sx)   # fC a ps
        printf "gain_fc_per_ps = %.5f\ngain_ua_per_2pi = %.4f\nicp_mean_ua = %.4f\n", s, s * 1e3, icp * 1e6 }'

# ---- the band search's hold (not in the model's run): the hold on, ref at 250 MHz and fb from
# its own driver a few percent slow (PUMP_SEARCH_FBPER ns a period, 4.12 unless set: 2.9 %
# slow), the pump at the bench's trim into pasco_lpf alone from the hold's level; the PFD held
# in reset (pfd_rstb low, as the sequencer holds it through the search) against the PFD
# running (the earlier wiring, its reset the divider's). vctrl's drift: out's mean over the
# reference cycle that ends at TB1 less its mean over the cycle that ends at TA1 (240 ns apart)
[ "$model_only" = 0 ] || exit 0
fbper=${PUMP_SEARCH_FBPER:-4.12}
ta0=20; ta1=24; tb0=260; tb1=264; tstop_s=$tb1
sref=(); sfb=()
for ((j = 1; 4 * j < tstop_s; j++)); do sref+=("$((4 * j))"); done
for ((j = 0; ; j++)); do t=$(echo "4 + $fbper * $j" | bc -l); awk -v t="$t" -v e="$tstop_s" 'BEGIN { exit !(t < e) }' || break; sfb+=("$t"); done
srefpwl="0 0$(pulse_pts 0.25 1.5)$(pulse_pts 2 "${sref[@]}")"
sfbpwl="0 0$(pulse_pts 0.25 0.3 0.9)$(pulse_pts 2 "${sfb[@]}")"
sic="$ic0"$'\n'".ic v(out)=$hv v(cpo)=$hv v(xlpf.mid)=$hv"
search_run() { # NAME RSTB_LEVEL
  # shellcheck disable=SC2046
  fill pump_search.sp "$1.sp" "${common[@]}" $(bits "$tbench") REFPWL="$srefpwl" FBPWL="$sfbpwl" FBPER="$fbper" \
       RSTBV="$2" TSTOP="${tstop_s}n" MAXSTEP="$maxstep" IC="$sic" NAME="$1" \
       TA0="${ta0}n" TA1="${ta1}n" TB0="${tb0}n" TB1="${tb1}n"
  timed "$1" spice_run "$1.sp" "$1.log" "${tstop_s}e-9"
}
( search_run search_held 0 ) & p1=$!
( search_run search_running "$vdd" ) & p2=$!
rc=0; wait "$p1" || rc=$?; wait "$p2" || rc=$?
[ "$rc" = 0 ] || { echo "bench: a search deck failed (exit $rc)" >&2; exit "$rc"; }
for n in held running; do
  va=$(log_value "search_$n.log" search_va); vb=$(log_value "search_$n.log" search_vb)
  vh=$(log_value "search_$n.log" search_vhi); vl=$(log_value "search_$n.log" search_vlo)
  qn=$(log_value "search_$n.log" search_qnet); um=$(log_value "search_$n.log" search_upmax)
  dm=$(log_value "search_$n.log" search_dnmax)
  key=held_search_drift_mv; [ "$n" = held ] || key=held_search_drift_running_mv
  awk -v a="$va" -v b="$vb" -v h="$vh" -v l="$vl" -v q="$qn" -v u="$um" -v d="$dm" -v k="$key" -v n="$n" -v v="$vdd" 'BEGIN {
    printf "%s = %.3f\nsearch_%s_span_mv = %.3f\nsearch_%s_v0 = %.4f\nsearch_%s_qnet_fc = %.3f\nsearch_%s_updn_max_v = %.3f\n",
      k, 1e3 * (b - a), n, 1e3 * (h - l), n, a, n, q * 1e15, n, (u > d ? u : d) }'
done
echo "search_fb_period_ns = $fbper"

