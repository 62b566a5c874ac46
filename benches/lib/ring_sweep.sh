# ring_sweep_run: the ring behind the LDO, swept over band codes and control voltages in one
# transient (deck benches/ring_sweep.sp). Shared by the benches `ring` and `vco`. Source it
# after benches/lib/spice.sh, from the project's root, with SIGNOFF_* set; then call
#   ring_sweep_run "V1 V2 ..."
# It works in $SIGNOFF_DIR and leaves ring_freq.txt there, one line "band vctrl freq_hz" for
# each segment, and sets VREG_V (the mean of vreg that the deck measures: benches/ring_sweep.sp
# takes it from the first measured window to the end).
# RING_BANDS, if set, is the list of band codes to sweep (ascending; default 0..15: the benches
# ring and vco as their rows and figures stand; a shorter list for the presets' runs).
# Segments: for each control voltage of the list in turn, the band code runs 0..15 when the
# list position is even and 15..0 when it is odd (so the band steps by one between segments,
# and the control voltage moves only at the ends). Each segment lasts 5.6 periods of its band
# at the slow end of the slowest point (a bound, T(b) = 0.34 + 0.018*b ns, over the periods of
# spice/pasco_vco.sp's bands at ss_hot, 125 C, vctrl 0.138 V: 0.321 ns at band 0, 0.579 at band
# 15): the first 2.3 let the ring and the LDO settle after the step (in the ring bench at
# ss_hot, 125 C, the third period after a band step was within 0.1 % of the segment's last, the
# fourth within 0.03 %), the last 3.3 are measured (3 or 4 rising edges). The first
# segment gets RING_TFIRST (110 ns) more: the power-up of bias and LDO (vreg within 5 % 6 to
# 22 ns after the supply in the ring bench), the ring's own start-up, whose forcing ended 18
# to 48 ns after the supply in development runs at the six points (spice/pasco_vco.sp;
# docs/notes/vco-ring-dead-state.md), and the bias's fast start, released at RING_TFST
# (100 ns), 10 ns before the segment's settling begins; the first segment at each new
# control voltage gets 2 ns more. A segment's frequency is that of p0's rising edges through
# vreg/2 in its measured window (pasco_measure freq: (edges - 1) / (last edge - first edge)); a
# window with fewer than 3 edges stops the bench.
# The phases' load is benches/lib/pmux_front.sp (benches/ring_sweep.sp says why).
ring_sweep_run() {
  local vlist=$1 root meas vdd tstep tstop
  root=$(pwd)
  need_kit_cells
  local kit=$KIT
  meas="$root/build/cmake/measure/pasco_measure"
  [ -x "$meas" ] || { echo "ring sweep: $meas is missing (make build)" >&2; exit 3; }
  vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
  local tfst=${RING_TFST:-100e-9}   # the end of the bias's fast-start pulse (benches/ring_sweep.sp says why 100 ns)
  local tfirst=${RING_TFIRST:-110e-9}   # the first segment's extra length: the start and fst's release (above)
  local extra="" c
  # pasco_outbuf loads p0 as in the loop: from the cell netlist when it is there, else from
  # spice/ with a note (a fault planted in it through signoff then does not reach this bench)
  for c in pasco_outbuf; do
    if ! grep -q -i -E "^\.include .*/$c\.sp\"?$" "$SIGNOFF_NETLIST"; then
      need_file "$root/spice/$c.sp" "the netlist of $c"
      echo "ring sweep: $c is not in this bench's cell netlist; taken from spice/$c.sp" >&2
      extra+=".include \"$root/spice/$c.sp\" "
    fi
  done
  # 3 ps stopped ngspice at ff_cold, -40 C (docs/notes/loop-timestep-cost.md), and 2 ps there too
  # once the window reached 0.605 V ("Timestep too small" 1.9 ns after a band step, band 7 at
  # 0.605 V; docs/notes/vco-range-pump-window.md): ff_cold runs at 1.5 ps. The loop deck's 5 ps
  # makes the same ring 0.12 % slower than 2 ps does (tt, band 7, 0.27 to 0.35 V, segments of
  # 20 + 30 periods; the segments' 2.3 + 3.3 periods moved it by 0.03 % at most):
  # docs/notes/vco-model-table-step.md
  local tdef=2e-12
  [ "${SIGNOFF_CORNER:-}" != ff_cold ] || tdef=1.5e-12
  tstep=${RING_TSTEP:-$tdef}
  (
    cd "$SIGNOFF_DIR"
    awk -v t0="$tfirst" -v vl="$vlist" -v bl="${RING_BANDS:-0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}" '
      function T(b) { return (0.34 + 0.018 * b) * 1e-9 }
      BEGIN {
        nv = split(vl, V, " "); nb = split(bl, B, " "); t = 0; j = 0
        for (k = 1; k <= nv; k++)
          for (i = 0; i < nb; i++) {
            b = (k % 2 == 1) ? B[i + 1] : B[nb - i]
            extra = (j == 0) ? t0 : ((i == 0) ? 2e-9 : 0)
            s = t + extra + 2.3 * T(b); e = s + 3.3 * T(b)
            printf "%d %d %s %.6e %.6e %.6e\n", j, b, V[k], t, s, e
            t = e; j++
          }
      }' > ring_segments.txt
    tstop=$(awk 'END { printf "%.6e", $6 }' ring_segments.txt)
    pwl() {  # pwl AWK_EXPR: "t v t v ..." of the level that the expression gives per segment
      awk -v vdd="$vdd" -v tstop="$tstop" "
        { val = $1 }
        NR == 1 { printf \"0 %g\", val; last = val; next }
        val != last { printf \" %.6e %g %.6e %g\", \$4, last, \$4 + 20e-12, val; last = val }
        END { printf \" %.6e %g\n\", tstop, last }" ring_segments.txt
    }
    sed -e "s#@HEADER@#$SIGNOFF_HEADER#" -e "s#@NETLIST@#$SIGNOFF_NETLIST#" \
        -e "s#@KIT@#$kit#" \
        -e "s#@VCTRL@#$(pwl '$3')#" -e "s#@B0@#$(pwl 'int($2 / 1) % 2 * vdd')#" \
        -e "s#@B1@#$(pwl 'int($2 / 2) % 2 * vdd')#" -e "s#@B2@#$(pwl 'int($2 / 4) % 2 * vdd')#" \
        -e "s#@B3@#$(pwl 'int($2 / 8) % 2 * vdd')#" \
        -e "s#@FRONT@#$root/benches/lib/pmux_front.sp#g" \
        -e "s#@TMEAS0@#$(awk 'NR == 1 { print $5 }' ring_segments.txt)#g" \
        -e "s#@TSTOP@#$tstop#g" -e "s#@TSTEP@#$tstep#g" -e "s#@TFST@#$tfst#g" \
        -e "s#@EXTRA@#${extra:-* every cell from the cell netlist}#" \
        "$root/benches/ring_sweep.sp" > ring_sweep.sp
    spice_run ring_sweep.sp ring_sweep.log "$tstop"
    need_file ring_sweep.dat "the ring's waveform"
    local vreg level j b v t0 ts te out f n
    vreg=$(log_value ring_sweep.log vreg_v)
    level=$(awk -v v="$vreg" 'BEGIN { printf "%.4f", v / 2 }')
    : > ring_freq.txt
    while read -r j b v t0 ts te; do
      out=$("$meas" freq ring_sweep.dat --col 'v(p0)' --level "$level" --hyst 0.05 \
            --from "$ts" --to "$te" --tstop "$tstop") \
        || { echo "ring sweep: no frequency for band $b at vctrl = $v V (segment $j)" >&2; exit 8; }
      f=$(echo "$out" | sed -n 's/^freq_hz = *//p')
      n=$(echo "$out" | sed -n 's/^edges = *//p')
      [ -n "$f" ] && [ "${n:-0}" -ge 3 ] \
        || { echo "ring sweep: band $b at vctrl = $v V: $n edges in its window (segment $j)" >&2; exit 8; }
      echo "$b $v $f" >> ring_freq.txt
    done < ring_segments.txt
    echo "$vreg" > ring_vreg.txt
  ) || exit $?
  VREG_V=$(cat "$SIGNOFF_DIR/ring_vreg.txt")
}
