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
# fourth within 0.03 %), the last 3.3 are measured (3 or 4 rising edges). The deck starts from
# the operating point (benches/ring_sweep.sp): a first run finds the circuit's operating point
# at the first segment's band code and vctrl, en high and fst low (ring_op.sp, which writes
# ring_op.ic), and the transient starts from it with the ring's pair q0/q4 set apart
# (ring_ic.inc). The first segment gets RING_TFIRST (60 ns) more: the time that vreg and
# the ring take to settle from that point (the operating point is that of a ring held at its
# metastable middle, whose current is not the running ring's; vreg then settles with the LDO's
# time constant of about 10 ns: docs/notes/loop-start-op.md). Measured (development runs of
# benches/dev/ring_points.sh, band 0 at the window's low end, the first segment 80 ns longer;
# docs/notes/vco-sweep-op-start.md): band 0's frequency rose towards its settled value as
# f_inf - A exp(-t/tau), tau 13 ns at ss_hot, 125 C, 9.1 ns at tt, -40 C and 6.0 ns at ff_cold,
# -40 C; it is within 100 ppm of f_inf from 47 ns at ss_hot, 125 C (the slowest; 26 ns at ff_cold,
# -40 C). 60 ns is that with one time constant more as margin: 36 ppm left at ss_hot, 125 C, 15 at
# tt, -40 C and below 1 at ff_cold, -40 C, against the 0.03 % to which each segment settles
# after its band step (above).
# The first segment at each new control voltage gets 2 ns more. A segment's frequency is that of
# p0's rising edges through vreg/2 in its measured window (pasco_measure freq: (edges - 1) /
# (last edge - first edge)); a window with fewer than 3 edges stops the bench.
# Cost: the ring bench's 32 segments run 147 simulated ns, the model bench's 80 run 281 ns; the
# operating point's run about a second (the power-up that this deck replaced, and what each
# cost: docs/notes/vco-sweep-op-start.md).
# The phases' load is benches/lib/pmux_front.sp (benches/ring_sweep.sp says why).
ring_sweep_run() {
  local vlist=$1 root meas vdd tstep tstop
  root=$(pwd)
  need_kit_cells
  local kit=$KIT
  meas="$root/build/cmake/measure/pasco_measure"
  [ -x "$meas" ] || { echo "ring sweep: $meas is missing (make build)" >&2; exit 3; }
  vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
  local tfirst=${RING_TFIRST:-60e-9}   # the first segment's extra length: the settling from the operating point (above)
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
    # deck FILE IC_LINE: the deck, its fields filled, with IC_LINE in the place of @IC@
    deck() {
      sed -e "s#@HEADER@#$SIGNOFF_HEADER#" -e "s#@NETLIST@#$SIGNOFF_NETLIST#" \
          -e "s#@KIT@#$kit#" -e "s#@VDD@#{vdd}#" -e "s#@FST@#0#" -e "s#@UIC@##" \
          -e "s#@VCTRL@#$(pwl '$3')#" -e "s#@B0@#$(pwl 'int($2 / 1) % 2 * vdd')#" \
          -e "s#@B1@#$(pwl 'int($2 / 2) % 2 * vdd')#" -e "s#@B2@#$(pwl 'int($2 / 4) % 2 * vdd')#" \
          -e "s#@B3@#$(pwl 'int($2 / 8) % 2 * vdd')#" \
          -e "s#@FRONT@#$root/benches/lib/pmux_front.sp#g" \
          -e "s#@TMEAS0@#$(awk 'NR == 1 { print $5 }' ring_segments.txt)#g" \
          -e "s#@TSTOP@#$tstop#g" -e "s#@TSTEP@#$tstep#g" \
          -e "s#@EXTRA@#${extra:-* every cell from the cell netlist}#" \
          -e "s#^@IC@\$#$2#" \
          "$root/benches/ring_sweep.sp" > "$1"
      ! grep -v '^\*' "$1" | grep -q '@[A-Z0-9]\+@' || { echo "ring sweep: a field of benches/ring_sweep.sp was not filled in $1" >&2; exit 3; }
    }
    # 1. the operating point: the same circuit with every source at its level at t = 0 (the PWL
    # sources' first points: en high, fst low, the first segment's band code and vctrl), written
    # by wrnodev as initial conditions. ngspice's default route (Newton, gmin stepping, source
    # stepping) from a guess (.nodeset) of vreg and vref at 0.55 V, their design level, and of
    # the ring's nodes at 0.29 V, about half of it: with no guess every route failed at ff_cold,
    # -40 C (Newton's iterates to NaN, then "Timestep too small" in the transient op); with it
    # the point converged at once at the six points of the ring bench and the model's three
    # (band 0 at the window's low end, and at 0.15 V), the same point to the last digit of vreg
    # where the run without a guess converged too (docs/notes/vco-sweep-op-start.md)
    rm -f ring_op.ic ring_ic.inc
    local guess=".nodeset v(vreg)=0.55 v(vref)=0.55" k
    for k in 0 1 2 3 4 5 6 7; do guess+=" v(xvco.q$k)=0.29"; done
    deck ring_op.sp "$guess"
    sed -i -e '/^\.control$/,$d' ring_op.sp
    printf '%s\n' '.control' 'op' 'wrnodev ring_op.ic' 'let vreg_op = v(vreg)' 'echo "vreg_op = $&vreg_op"' \
      'echo "pasco_op_done = 1"' '.endc' '.end' >> ring_op.sp
    spice_run ring_op.sp ring_op.log
    op_run_ok ring_op.log "ring sweep"
    need_file ring_op.ic "the operating point's node file"
    # 2. the transient's initial conditions: every node of that point, but the sources' own
    # nodes (the PWL sources drive them at the same levels at t = 0), with the ring's pair q0/q4
    # set apart (q0 at vreg, q4 at 0): at the operating point the symmetric ring sits at its
    # unstable mid-point and would leave it only on numerical noise, and its start-up is off
    # (ps at vreg: spice/pasco_vco.sp); the forced pair starts it at once, in its oscillating
    # state. The ring's own start from a power-up is ring_start_run's (below) and the ldo bench's.
    local vop
    vop=$(sed -n 's/^\.ic v(vreg) = *\([-+0-9.eE]*\).*/\1/p' ring_op.ic)
    [ -n "$vop" ] || { echo "ring sweep: no vreg in ring_op.ic" >&2; exit 6; }
    grep -E '^\.ic v\(' ring_op.ic | grep -v -E '^\.ic v\((fssrc|vcsrc|bsrc[0-3])\) = ' \
      | sed -e "s/^\.ic v(xvco\.q0) = .*/.ic v(xvco.q0) = $vop/" -e 's/^\.ic v(xvco\.q4) = .*/.ic v(xvco.q4) = 0/' \
      > ring_ic.inc
    grep -q "^\.ic v(xvco\.q0) = $vop\$" ring_ic.inc && grep -q '^\.ic v(xvco\.q4) = 0$' ring_ic.inc \
      && grep -q '^\.ic v(vdd) = ' ring_ic.inc && grep -q '^\.ic v(vctrl) = ' ring_ic.inc \
      || { echo "ring sweep: vdd, vctrl or the ring's nodes are missing from ring_op.ic" >&2; exit 6; }
    # 3. the sweep's transient from that point
    deck ring_sweep.sp ".include \"$PWD/ring_ic.inc\""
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

# ring_start_run VHOLD: the ring's power-up at the sequencer's start band with vctrl at the hold
# level VHOLD (V), in the ring bench's circuit (benches/ring_sweep.sp, filled as a power-up).
# Source it as for ring_sweep_run; it works in $SIGNOFF_DIR/start and sets START_HOLD_NS (from
# en's rise through vdd/2 to the ring's start), START_F_HZ (p0's frequency over the run's last
# RING_START_TAIL), START_VREG_V (vreg's mean there) and START_VREG_UP_NS (en's rise to the last
# moment that vreg is outside 2 % of START_VREG_V).
# The case: the product's cold start (rtl/pasco_seq.sv): the band register's reset value, band 0,
# is the band while the LDO starts (its search begins 1250 reference cycles later), and vc_hold
# is high from reset, so the pump's hold divider holds vctrl at the middle of its window; the
# sequencer's fst rises with ldo_en and stays high for at least 128 ns. Here: vdd ramped from
# 0 V to {vdd} in 1 ns, en following vdd through 1 kohm, fst's buffer input rising with the
# supply and falling at RING_START_TFST (128.5 ns: 128 ns after en's rise through vdd/2, the
# ramp's middle), the band bits low through 1 kohm, vctrl rising with the supply to VHOLD (as
# the hold's divider on vdd does) through 1 kohm, and no initial condition on any node (uic:
# every node from 0 V), so that bias, LDO and ring start by their own start-ups or not at all.
# The start, as the ldo bench's ring_start_ns (benches/ldo.sh) and `make mismatch-start` define
# it: a full swing is a rise of p0 through 90 % of START_VREG_V after p0 was below 10 % of it
# (pasco_measure first and periods); the start is the first full swing after the last interval
# between full swings longer than two of the ring's periods at the run's end. The run stops the
# bench (exit 8) when p0 never swings fully, stops swinging fully more than two periods before
# the end, or starts later than RING_START_BOUND after en's rise.
# Defaults: the run RING_START_TEND = 80 ns at RING_START_TSTEP = the loop deck's 5 ps (the
# sweep's step), RING_START_BOUND = 60 ns, RING_START_TAIL = 10 ns. With nominal devices the ring
# started 13.4 to 38.4 ns after en at the ring bench's six points, the slowest ss_hot at -40 C
# (docs/notes/range-ring-start-hold.md): the bound leaves 22 ns, and the end 42 ns of running
# after that start (the start-up's forcing ends 42 to 48 ns after the supply at ss_hot).
ring_start_run() {
  local vh=$1 root meas vdd tstep tend tfst tail bound kit extra="" c
  root=$(pwd)
  need_kit_cells
  kit=$KIT
  meas="$root/build/cmake/measure/pasco_measure"
  [ -x "$meas" ] || { echo "ring start: $meas is missing (make build)" >&2; exit 3; }
  vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
  for c in pasco_outbuf; do
    if ! grep -q -i -E "^\.include .*/$c\.sp\"?$" "$SIGNOFF_NETLIST"; then
      need_file "$root/spice/$c.sp" "the netlist of $c"
      echo "ring start: $c is not in this bench's cell netlist; taken from spice/$c.sp" >&2
      extra+=".include \"$root/spice/$c.sp\" "
    fi
  done
  tstep=${RING_START_TSTEP:-$LOOP_DECK_TSTEP}
  tend=${RING_START_TEND:-80e-9}
  tfst=${RING_START_TFST:-128.5e-9}
  tail=${RING_START_TAIL:-10e-9}
  bound=${RING_START_BOUND:-60e-9}
  mkdir -p "$SIGNOFF_DIR/start"
  (
    cd "$SIGNOFF_DIR/start"
    local tm0
    tm0=$(awk -v a="$tend" -v b="$tail" 'BEGIN { printf "%.6e", a - b }')
    sed -e "s#@HEADER@#$SIGNOFF_HEADER#" -e "s#@NETLIST@#$SIGNOFF_NETLIST#" -e "s#@KIT@#$kit#" \
        -e "s#@VDD@#PWL(0 0 1e-9 {vdd})#" -e "s#@FST@#PWL(0 0 1e-9 {vdd} $tfst {vdd} $(awk -v t="$tfst" 'BEGIN { printf "%.6e", t + 20e-12 }') 0)#" \
        -e "s#@UIC@#uic#" -e "s#@VCTRL@#0 0 1e-9 $vh#" \
        -e "s#@B0@#0 0#" -e "s#@B1@#0 0#" -e "s#@B2@#0 0#" -e "s#@B3@#0 0#" \
        -e "s#@FRONT@#$root/benches/lib/pmux_front.sp#g" -e "s#@TMEAS0@#$tm0#g" \
        -e "s#@TSTOP@#$tend#g" -e "s#@TSTEP@#$tstep#g" \
        -e "s#@EXTRA@#${extra:-* every cell from the cell netlist}#" \
        -e "s#^@IC@\$#* a power-up: no initial condition, every node from 0 V (uic)#" \
        "$root/benches/ring_sweep.sp" > ring_start.sp
    ! grep -v '^\*' ring_start.sp | grep -q '@[A-Z0-9]\+@' || { echo "ring start: a field of benches/ring_sweep.sp was not filled" >&2; exit 3; }
    spice_run ring_start.sp ring_start.log "$tend"
    need_file ring_sweep.dat "the power-up's waveform"
    local vreg lvl t1 ten f0 st up
    vreg=$(log_value ring_start.log vreg_v)
    lvl() { awk -v v="$vreg" -v k="$1" 'BEGIN { printf "%.5f", k * v }'; }
    ten=$("$meas" first ring_sweep.dat --col 'v(en)' --level "$(awk -v v="$vdd" 'BEGIN { printf "%.5f", v / 2 }')" --from 0 --to "$tend" \
          | sed -n 's/^first_edge_s = *//p') || true
    [ -n "$ten" ] || { echo "ring start: en never rises through vdd/2" >&2; exit 8; }
    t1=$("$meas" first ring_sweep.dat --col 'v(p0)' --level "$(lvl 0.9)" --hyst "$(lvl 0.8)" --from 0 --to "$tend" \
         | sed -n 's/^first_edge_s = *//p') || true
    [ -n "$t1" ] || { echo "ring start: the ring did not start (no full swing of p0 by $tend s)" >&2; exit 8; }
    "$meas" periods ring_sweep.dat --col 'v(p0)' --level "$(lvl 0.9)" --hyst "$(lvl 0.8)" --from 0 --to "$tend" \
      > start_periods.txt || { echo "ring start: the ring did not start (fewer than two full swings of p0)" >&2; exit 8; }
    f0=$("$meas" freq ring_sweep.dat --col 'v(p0)' --level "$(lvl 0.5)" --hyst "$(lvl 0.4)" --from "$tm0" --to "$tend" \
         | sed -n 's/^freq_hz = *//p') || true
    awk -v f="${f0:-0}" 'BEGIN { exit !(f > 0) }' || { echo "ring start: no frequency of p0 over the run's last $tail s" >&2; exit 8; }
    st=$(awk -v t1="$t1" -v te="$tend" -v f0="$f0" -v ten="$ten" -v b="$bound" '
      { e += $1; if ($1 > 2 / f0) s = e }
      END {
        last = t1 + e
        if (te - last > 2 / f0) { print "ring start: the ring stopped swinging " (te - last) * 1e9 " ns before the end" > "/dev/stderr"; exit 1 }
        st = t1 + s - ten
        if (st > b) { print "ring start: the ring started " st * 1e9 " ns after en, later than the bound " b * 1e9 " ns" > "/dev/stderr"; exit 1 }
        printf "%.3f\n", st * 1e9 }' start_periods.txt) || exit 8
    up=$(awk -v ten="$ten" -v v0="$vreg" -v te="$tend" 'NR > 1 && $1 >= ten { d = $3 - v0; if (d < 0) d = -d; if (d > 0.02 * v0) t = $1 }
           END { if (t == "") t = ten; printf "%.3f\n", (t - ten) * 1e9 }' ring_sweep.dat)
    echo "$st $f0 $vreg $up" > start_result.txt
  ) || exit $?
  read -r START_HOLD_NS START_F_HZ START_VREG_V START_VREG_UP_NS < "$SIGNOFF_DIR/start/start_result.txt"
}
