# pump_window_run: the charge pump's control window at the run's corner, by simulation in the
# same run (benches share no results). Source it after benches/lib/spice.sh, from the project's
# root, with SIGNOFF_* set and KIT set (need_kit_cells); then call
#   pump_window_run DIR
# It writes its deck and sweeps in DIR and sets WIN_LO and WIN_HI (V), and WIN_T0, WIN_T6,
# WIN_T15 ("lo hi" of trims 0, 6 and 15).
# The deck is the pump bench's static one (benches/pump_static.sp, filled as benches/pump.sh
# fills it: pasco_bias with en high and its fast-start input low, pasco_cp with its switch
# inputs held at the latched PFD's rail levels by kit inverters, the output held by a source
# through 100 ohm), with DC sweeps of the output for trims 0, 6 and 15, switched up (from 0 V)
# and down (from vdd). A trim's window is the pump bench's: the span of the output, around
# 0.325 V, over which the up and down currents stay within 10 % of their values at 0.325 V and
# within 5 % of each other, in 1 mV steps. The window is the part that all three trims share
# (the sequencer's trim may be any code): WIN_LO the highest of their lower ends, WIN_HI the
# lowest of their upper ends.
# The netlist: pasco_bias and pasco_cp from SIGNOFF_NETLIST when it defines them; a cell that
# it does not define is taken from spice/ with a note on stderr (a fault that signoff plants in
# that cell then does not reach this bench).
pump_window_run() {
  local dir=$1 root vdd sweeps t k extra=""
  root=$(pwd)
  vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
  : "${KIT:?KIT is not set (need_kit_cells)}"
  need_file "$root/benches/pump_static.sp" "the pump's static deck"
  for c in pasco_bias pasco_cp; do
    if ! grep -q -i -E "^\.include .*/$c\.sp\"?$" "$SIGNOFF_NETLIST" && ! grep -q -i -E "^\.subckt $c " "$SIGNOFF_NETLIST"; then
      need_file "$root/spice/$c.sp" "the netlist of $c"
      echo "pump window: $c is not in this bench's cell netlist; taken from spice/$c.sp" >&2
      extra+=".include \"$root/spice/$c.sp\""$'\n'
    fi
  done
  sweeps=""
  for t in 0 6 15; do
    for k in 0 1 2 3; do sweeps+="alter Vt$k dc = $(( (t >> k) & 1 ? 1 : 0 ))*$vdd"$'\n'; done
    sweeps+="alter Vsu dc = $vdd"$'\n'"alter Vsd dc = 0"$'\n'"dc Vh 0 $vdd 0.002"$'\n'
    sweeps+="wrdata win_up_t$t.txt v(out) i(vh) v(upb) v(dn)"$'\n'
    sweeps+="alter Vsu dc = 0"$'\n'"alter Vsd dc = $vdd"$'\n'"dc Vh $vdd 0 -0.002"$'\n'
    sweeps+="wrdata win_dn_t$t.txt v(out) i(vh) v(upb) v(dn)"$'\n'
  done
  (
    cd "$dir"
    cp "$root/benches/pump_static.sp" win_static.sp
    local kv key val
    for kv in "HEADER=$SIGNOFF_HEADER" "NETLIST=$SIGNOFF_NETLIST" "KIT=$KIT" \
              "BIASDEF=${extra:-* bias and pump from the cell netlist}" \
              "BIAS=Xbias vdd 0 vdd vbn vbp vref 0 pasco_bias" "SWEEPS=$sweeps"; do
      key=${kv%%=*}; val=${kv#*=}
      K="@$key@" V="$val" perl -0pi -e 's/\Q$ENV{K}\E/$ENV{V}/g' win_static.sp
    done
    ! grep -q '@[A-Z0-9]*@' win_static.sp || { echo "pump window: unfilled placeholder in win_static.sp" >&2; exit 3; }
    spice_run win_static.sp win_static.log
    log_value win_static.log pasco_static_done > /dev/null
    : > win.txt
    for t in 0 6 15; do
      need_file win_up_t$t.txt "the DC sweep of trim $t, up"
      need_file win_dn_t$t.txt "the DC sweep of trim $t, down"
      # the pump bench's test (benches/lib/pump_window.awk): its lo and hi lines
      awk -v vdd="$vdd" -f "$root/benches/lib/pump_window.awk" win_up_t$t.txt win_dn_t$t.txt > win_t$t.res || exit 7
      awk -v t="$t" '$1 == "lo" { lo = $2 } $1 == "hi" { hi = $2 } END { if (lo == "" || hi == "") exit 1; printf "%d %.3f %.3f\n", t, lo, hi }' \
        win_t$t.res >> win.txt || { echo "pump window: no window for trim $t" >&2; exit 7; }
    done
    [ "$(wc -l < win.txt)" = 3 ] || { echo "pump window: a trim has no window" >&2; exit 7; }
  ) || exit $?
  WIN_T0=$(awk '$1 == 0 { print $2, $3 }' "$dir/win.txt")
  WIN_T6=$(awk '$1 == 6 { print $2, $3 }' "$dir/win.txt")
  WIN_T15=$(awk '$1 == 15 { print $2, $3 }' "$dir/win.txt")
  WIN_LO=$(awk 'NR == 1 || $2 > m { m = $2 } END { printf "%.3f", m }' "$dir/win.txt")
  WIN_HI=$(awk 'NR == 1 || $3 < m { m = $3 } END { printf "%.3f", m }' "$dir/win.txt")
}
