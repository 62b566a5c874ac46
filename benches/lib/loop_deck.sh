# Pasco's closed-loop ngspice decks. Source it, then call
#   write_loop_op_deck OUT     the operating point of the loop's analog part, written as
#                              initial conditions (ngspice's wrnodev) to $ICRAW
#   loop_ic_from_op RAW OUT    turns that file into the closed-loop deck's initial conditions
#   write_loop_deck OUT        the closed loop itself
#   loop_bench_env             a signoff bench's checks and tools (below)
#   loop_tools                 sets MEAS and COSIM_LIB (the measurement tool and the logic's
#                              d_cosim library under $ROOT/build) and stops if either is missing
#   loop_start DIR             the bench's start in DIR: the operating point, its initial
#                              conditions and the short run without the reference; sets TFB,
#                              FPRE, and TREF0, TSTOP and WAVE for the main run (see there)
# with these shell variables set (the caller checks them):
#   ROOT        the project's root (absolute)
#   HEADER      the corner header (models, .temp, .param vdd and the corner's params)
#   NETLISTS    the block netlists to include, space-separated (signoff's cell netlist for
#               the transistor loop; the development deck may mix in behavioural stand-ins)
#   KIT         the kit's schematic cells (build/kit/asap7sc7p5t_28_L_schematic.sp, absolute)
#   COSIM_LIB   the logic's d_cosim library (absolute path)
#   M F         the ratio N_F = M + F/(8*2^16), on the logic's preset pins
#   FSTEP_T FSTEP_F  optional: at FSTEP_T (s) the preset pins' F steps to FSTEP_F (20 ps
#               edges); unset or empty: no step (benches/loop.sh sets neither)
#   BAND TRIM   the preset band and trim codes (0..15)
#   VCTRL0      the preset control voltage (V)
#   TREF0       the time of the reference's first rising edge (s)
#   TRST        the time at which rstb releases the divider, the logic and the PFD (s)
#   TSTOP TSTEP the analysis' end and its largest time step (s)
#   WAVE        the wrdata file for clkout, ref, fb and vctrl (empty: no waveform written)
#   IC          the initial conditions from loop_ic_from_op (empty: a power-up from 0 V, which
#               the development deck uses)
#   ICRAW       the file that write_loop_op_deck's run writes (its name in lower case: ngspice
#               writes it in the folder where it runs, which must be ICRAW's)
#   TOP         the top-level netlist (default spice/pasco_pll.sp)
#   NO_LOGIC    1 in the development deck whose top carries the logic itself (one d_cosim
#               instance a run): no logic here, and n and sel are held low
#
# What sits at the bench's boundary, and how it reaches the IP:
#   - vdd is the supply source (at {vdd} from the start, the deck starting from the operating
#     point below; in a power-up start it ramps from 0 in the first nanosecond);
#   - the reference is a PULSE of 20 ps edges through 100 ohm into a kit buffer (BUFx4), whose
#     output is the PLL's ref, so it arrives with a real source impedance and real edges;
#   - en follows the supply through 1 kohm; band and trim are static DC levels (the preset),
#     through 1 kohm source resistances, and so are the pump's vctrl hold and the bias's fast
#     start, low throughout (in a power-up, fst is high until 140 ns, through a kit buffer);
#   - rstb, which releases the divider, the logic and the PFD, reaches them through a kit buffer
#     (BUFx2);
#   - the logic (pasco_logic, under d_cosim; rtl/pasco_logic.sv gives its vectors' bits) starts
#     from its preset (in[5] high: the sequencer bypassed, the loop closed from the release):
#     M and F are DC levels on its preset pins (F a step at FSTEP_T when set), and it takes
#     the reference (ref, after the kit buffer), fb, rstb and the PFD's up and dn through
#     adc_bridge (every delay 1 ps; the step bound TSTEP bounds its timing jitter); its n and
#     sel outputs reach the counter and mux through dac_bridge and kit buffers (BUFx2), which
#     give real edges. Its band, trim, ldo_en, vc_hold and div_rstb outputs are not wired to
#     the IP: the preset start gives band and trim from registers that this deck cannot write
#     (the wrapper has no room for the register port beside the preset pins), so band, trim
#     and en stay the deck's static levels and rstb the deck's own, as before;
#   - clkout drives the serializer's clock input, taken as 50 fF.
# The kit's cells are its schematic cells (ports A VDD VSS Y): the extracted ones made the
# transient ten times slower (docs/notes/loop-kit-buffer-cost.md).
#
# The start. A ring has no useful operating point and the divider's dynamic flops have none
# that ngspice finds (docs/notes/divider-op-start.md), so the loop starts in two steps:
#   1. write_loop_op_deck: the operating point of every block but the divider (pasco_pll with
#      its pasco_pmux, pasco_counter and pasco_retime lines left out), with the loop filter held
#      at the preset VCTRL0 by a source, rstb low (the PFD in its reset, the pump off), fb held
#      low where the retiming flop would drive it, and the reference low;
#   2. write_loop_deck with IC: the closed loop's transient from an operating point that ngspice
#      computes with every node held at those voltages, every divider node at 0 V and one of
#      the ring's differential pairs set apart (q0 at vreg, q4 at 0), so that the symmetric ring
#      starts at once rather than from numerical noise; the nodes are let go at t = 0; rstb
#      stays low until TRST, while the divider's flops and the LDO settle.
# The analysis uses trap and KLU (docs/notes/loop-sparse-solver-stall.md).

# The kit buffers and sources common to both decks, and the loop's top instance.
_loop_boundary() {
  local vddline=$1 refline=$2 rstline=$3 i
  echo "$vddline"
  echo "* reference: real edges through a source impedance into a kit buffer"
  echo "$refline"
  echo "Rref refsrc refa 100"
  echo "Xrefbuf refa vdd 0 ref BUFx4_ASAP7_75t_L"
  echo "* enable: follows the supply; band and trim: static DC levels; each through 1 kohm"
  echo "Ren vdd en 1k"
  for i in 0 1 2 3; do
    echo "Vband$i bandsrc$i 0 {$(( (BAND >> i) & 1 ))*vdd}"
    echo "Rband$i bandsrc$i band$i 1k"
    echo "Vtrim$i trimsrc$i 0 {$(( (TRIM >> i) & 1 ))*vdd}"
    echo "Rtrim$i trimsrc$i trim$i 1k"
  done
  echo "* the pump's vctrl hold (the sequencer's, for band search): low for the whole run, through 1 kohm"
  echo "Vvchold vcholdsrc 0 0"
  echo "Rvchold vcholdsrc vchold 1k"
  if [ -n "${IC:-}" ] || [ "${OPDECK:-0}" = 1 ]; then
    echo "* the bias's fast start: low, as in any start from an operating point, through 1 kohm"
    echo "Vfst fstsrc 0 0"
    echo "Rfst fstsrc fsta 1k"
  else
    echo "* the bias's fast start in a power-up: high with the supply, falling at 140 ns (at least"
    echo "* 128 ns after en, spice/pasco_bias.sp), through 1 kohm into a kit buffer"
    echo "Vfst fstsrc 0 PWL(0 0 1n {vdd} 140n {vdd} 140.02n 0)"
    echo "Rfst fstsrc fstr 1k"
    echo "Xfstbuf fstr vdd 0 fsta BUFx2_ASAP7_75t_L"
  fi
  echo "* reset of divider, logic and PFD, through a kit buffer"
  echo "$rstline"
  echo "Xrstbuf rstsrc vdd 0 rstb BUFx2_ASAP7_75t_L"
}

# The loop's top instance, the same in both decks.
_loop_xpll() {
  echo "Xpll vdd 0 en ref band0 band1 band2 band3 trim0 trim1 trim2 trim3"
  echo "+ n0 n1 n2 n3 sel0 sel1 sel2 rstb fb clkout vctrl vchold fsta pasco_pll"
}

write_loop_op_deck() {
  local out=$1 top=${TOP:-$ROOT/spice/pasco_pll.sp}
  local optop; optop="$(dirname "$out")/pasco_pll_op.sp"
  # the top without the divider's blocks, written beside the deck
  {
    echo "* pasco_pll without pasco_pmux, pasco_counter and pasco_retime: written from $top by"
    echo "* benches/lib/loop_deck.sh for the operating point of the loop's analog part."
    grep -v -E '^X(pmux|cnt|ret) ' "$top"
  } > "$optop"
  grep -q -E '^Xvco ' "$optop" && ! grep -q -E '^Xpmux ' "$optop" \
    || { echo "loop: the operating point's top could not be written from $top" >&2; exit 3; }
  {
    echo "* Pasco closed loop, the operating point of its analog part (no divider)."
    echo "* Written by benches/lib/loop_deck.sh; do not edit."
    echo ".include $HEADER"
    for i in $NETLISTS; do echo ".include $i"; done
    echo ".include ${KIT:-$ROOT/build/kit/asap7sc7p5t_28_L_schematic.sp}"
    echo ".include $optop"
    OPDECK=1 _loop_boundary "Vdd vdd 0 {vdd}" "Vref refsrc 0 0" "Vrst rstsrc 0 0"
    echo "* the divider's absent: fb held low, and n and sel low, through 1 kohm"
    echo "Vlow lowsrc 0 0"
    echo "Rfb lowsrc fb 1k"
    for i in 0 1 2 3; do echo "Rn$i lowsrc n$i 1k"; done
    for i in 0 1 2; do echo "Rs$i lowsrc sel$i 1k"; done
    _loop_xpll
    echo "Cload clkout 0 50f"
    echo "* the loop filter held at the preset control voltage"
    echo "Vhold holdsrc 0 $VCTRL0"
    echo "Rhold holdsrc vctrl 1"
    echo "* ngspice's default route to the operating point (Newton, then gmin stepping, then source"
    echo "* stepping): source stepping first (gminsteps=0 noopiter) failed at tt with the filter at"
    echo "* 0.33 V, at a singular inner node of a band capacitor; this converged at tt, ss_hot and"
    echo "* ff_cold at 0.25 to 0.40 V in development runs"
    echo ".options method=trap klu"
    echo ".control"
    echo "op"
    # wrnodev lowercases its path (a run folder with capitals was not found), so the file is
    # named alone, and ngspice runs in ICRAW's folder (loop_start, benches/presets.sh)
    echo "wrnodev $(basename "$ICRAW")"
    echo "let vreg_op = v(xpll.vreg)"
    echo "echo \"vreg_op = \$&vreg_op\""
    echo "echo \"pasco_op_done = 1\""
    echo ".endc"
    echo ".end"
  } > "$out"
}

# loop_op_ok LOG: stop unless the operating point's run found its point: the deck's last echo,
# a number for vreg, no failed analysis, and a completed stepping after any that failed.
loop_op_ok() {
  local log=$1
  grep -q '^pasco_op_done = 1' "$log" || { echo "loop: no operating point ($log)" >&2; exit 6; }
  ! grep -q -i -E 'op failed|solution failed' "$log" || { echo "loop: the operating point failed ($log)" >&2; exit 6; }
  if grep -q -i 'stepping failed' "$log"; then
    tail -n "+$(grep -n -i 'stepping failed' "$log" | tail -n 1 | cut -d: -f1)" "$log" | grep -q -i 'stepping completed' \
      || { echo "loop: the operating point's stepping failed ($log)" >&2; exit 6; }
  fi
  log_value "$log" vreg_op > /dev/null
}

# loop_ic_from_op RAW OUT: the closed-loop deck's initial conditions: every node of the operating
# point but those of its own holding sources (holdsrc, lowsrc), with the ring's pair q0/q4 set
# apart, and every local net of the divider's blocks (pasco_pmux, pasco_counter, pasco_retime, as
# the cell netlists in NETLISTS define them) and the divider's nets of the top (ck, tc, fb, fbb)
# at 0 V. The closed loop's transient then starts from an operating point that ngspice computes
# with all these nodes held (no uic), so the device models' inner nodes start where their
# terminals put them; the nodes are let go at t = 0 (docs/notes/loop-start-op.md).
loop_ic_from_op() {
  local raw=$1 out=$2 vreg files f
  need_file "$raw" "the operating point's node file"
  vreg=$(sed -n 's/^\.ic v(xpll\.vreg) = *\([-+0-9.eE]*\).*/\1/p' "$raw")
  [ -n "$vreg" ] || { echo "loop: no vreg in $raw" >&2; exit 6; }
  grep -E '^\.ic v\(' "$raw" | grep -v -E '^\.ic v\((holdsrc|lowsrc)\) = ' \
    | sed -e "s/^\.ic v(xpll\.xvco\.q0) = .*/.ic v(xpll.xvco.q0) = $vreg/" \
          -e 's/^\.ic v(xpll\.xvco\.q4) = .*/.ic v(xpll.xvco.q4) = 0/' > "$out"
  grep -q "xvco\.q0) = $vreg" "$out" && grep -q 'xvco\.q4) = 0$' "$out" && grep -q '^\.ic v(vctrl) = ' "$out" \
    && grep -q '^\.ic v(vdd) = ' "$out" \
    || { echo "loop: vdd, vctrl or the ring's nodes are missing from $raw" >&2; exit 6; }
  # the block files: NETLISTS itself, and the files that it includes (signoff's cell netlist)
  files=""
  for f in $NETLISTS; do
    files="$files $f $(sed -n 's/^\.include *"\{0,1\}\([^"]*\)"\{0,1\} *$/\1/p' "$f")"
  done
  awk 'BEGIN { pre["pasco_pmux"] = "xpll.xpmux"; pre["pasco_counter"] = "xpll.xcnt"; pre["pasco_retime"] = "xpll.xret" }
       tolower($1) == ".subckt" { cur = ($2 in pre) ? $2 : ""; split("", port); for (i = 3; i <= NF; i++) port[$i] = 1; next }
       tolower($1) == ".ends" { cur = ""; next }
       cur != "" && $1 ~ /^[NnCcRr]/ {
         last = ($1 ~ /^[Nn]/) ? 5 : 3
         for (i = 2; i <= last && i <= NF; i++)
           if (!($i in port) && $i != "0" && !((cur, $i) in seen)) { seen[cur, $i] = 1; n[cur]++; print ".ic v(" pre[cur] "." $i ") = 0" }
       }
       END { for (c in pre) if (!(c in n)) { print "loop: no local nets of " c " found" > "/dev/stderr"; exit 1 } }' $files >> "$out" \
    || { echo "loop: the divider's nets could not be listed from $files" >&2; exit 6; }
  printf '.ic v(xpll.ck) = 0\n.ic v(xpll.tc) = 0\n.ic v(xpll.fbb) = 0\n.ic v(fb) = 0\n' >> "$out"
}

write_loop_deck() {
  local out=$1 i bits
  {
    echo "* Pasco closed loop: every analog block in pasco_pll, the logic under d_cosim."
    echo "* Written by benches/lib/loop_deck.sh; do not edit."
    echo ".include $HEADER"
    for i in $NETLISTS; do echo ".include $i"; done
    echo ".include ${KIT:-$ROOT/build/kit/asap7sc7p5t_28_L_schematic.sp}"
    echo ".include ${TOP:-$ROOT/spice/pasco_pll.sp}"
    local vddline="Vdd vdd 0 {vdd}"
    [ -n "${IC:-}" ] || vddline="Vdd vdd 0 PWL(0 0 1n {vdd})"
    _loop_boundary "$vddline" "Vref refsrc 0 PULSE(0 {vdd} $TREF0 20p 20p 1.98n 4n)" \
      "Vrst rstsrc 0 PWL(0 0 $TRST 0 $(awk -v t="$TRST" 'BEGIN{printf "%.6e", t+20e-12}') {vdd})"
    echo "* the logic's preset pins: M, and F (stepped at FSTEP_T to FSTEP_F when set)"
    for i in 0 1 2 3; do echo "Vm$i m$i 0 {$(( (M >> i) & 1 ))*vdd}"; done
    local fa fb_ t1
    for i in $(seq 0 18); do
      fa=$(( (F >> i) & 1 ))
      if [ -n "${FSTEP_T:-}" ]; then
        fb_=$(( (FSTEP_F >> i) & 1 ))
        t1=$(awk -v t="$FSTEP_T" 'BEGIN{printf "%.6e", t+20e-12}')
        echo "Vf$i f$i 0 PWL(0 {$fa*vdd} $FSTEP_T {$fa*vdd} $t1 {$fb_*vdd})"
      else
        echo "Vf$i f$i 0 {$fa*vdd}"
      fi
    done
    echo "Vpre pre 0 {vdd}"
    if [ "${NO_LOGIC:-0}" = 1 ]; then
      for i in 0 1 2 3; do echo "Xnbuf$i 0 vdd 0 n$i BUFx2_ASAP7_75t_L"; done
      for i in 0 1 2; do echo "Xsbuf$i 0 vdd 0 sel$i BUFx2_ASAP7_75t_L"; done
    else
    echo ".model pasco_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)"
    # in[28:0] = {M, F, preset, dn, up, rstb, fb, ref}, listed from in[28] down
    bits=""; for i in $(seq 18 -1 0); do bits="$bits f$i"; done
    echo "Aadc [ m3 m2 m1 m0$bits pre xpll.dn xpll.up rstb fb ref ]"
    bits=""; for i in $(seq 28 -1 0); do bits="$bits di$i"; done
    echo "+ [$bits ] pasco_adc"
    echo ".model pasco_cosim d_cosim(simulation=\"$COSIM_LIB\" delay=1e-12 queue_size=4096)"
    local obits=""; for i in $(seq 21 -1 0); do obits="$obits do$i"; done
    echo "Alogic [$bits ] [$obits ] pasco_cosim"
    echo ".model pasco_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=2e-11 t_fall=2e-11)"
    echo "* out[6:0] = {sel, n} to the divider; out[21:7] (band, trim, en, vc_hold, div_rstb, status, fst) unwired"
    echo "Adac [ do6 do5 do4 do3 do2 do1 do0 ] [ a_s2 a_s1 a_s0 a_n3 a_n2 a_n1 a_n0 ] pasco_dac"
    for i in 0 1 2 3; do echo "Xnbuf$i a_n$i vdd 0 n$i BUFx2_ASAP7_75t_L"; done
    for i in 0 1 2; do echo "Xsbuf$i a_s$i vdd 0 sel$i BUFx2_ASAP7_75t_L"; done
    fi
    _loop_xpll
    echo "Cload clkout 0 50f"
    if [ -n "${IC:-}" ]; then
      echo "* held for the transient's operating point: the analog part at its own operating point,"
      echo "* the ring's pair q0/q4 set apart, the divider at 0 V (loop_ic_from_op)"
      echo ".include $IC"
    else
      echo "* a power-up: the filter at the preset, one ring node (q0) at 0.3 V so that the ring,"
      echo "* symmetric by design, starts at once rather than from numerical noise"
      echo ".ic v(vctrl)=$VCTRL0 v(xpll.xlpf.mid)=$VCTRL0 v(xpll.xvco.q0)=0.3"
    fi
    echo ".options method=trap klu"
    echo "* XSPICE devices make ngspice tighten the truncation-error tolerance sevenfold (trtol 1);"
    echo "* xtrtol puts back its default, trtol 7 (docs/notes/loop-timestep-cost.md)"
    echo ".control"
    echo "set xtrtol=7"
    if [ -n "${IC:-}" ]; then echo "tran $TSTEP $TSTOP 0 $TSTEP"; else echo "tran $TSTEP $TSTOP 0 $TSTEP uic"; fi
    if [ -n "$WAVE" ]; then
      echo "set wr_singlescale"
      echo "set wr_vecnames"
      echo "wrdata $WAVE v(clkout) v(ref) v(fb) v(vctrl)"
    fi
    echo "let vctrl_end = v(vctrl)[length(time)-1]"
    echo "echo \"vctrl_end = \$&vctrl_end\""
    echo "rusage trantime traniter tranpoints"
    echo "let pasco_tlast = time[length(time)-1]"
    echo "echo \"pasco_tend = \$&pasco_tlast\""
    echo ".endc"
    echo ".end"
  } > "$out"
}

# loop_bench_env: what a signoff bench on the loop deck needs: signoff's environment, the kit's
# cells (KIT), the measurement tool and the logic's library (loop_tools).
loop_bench_env() {
  need_signoff_env
  : "${SIGNOFF_DIR:?}" "${SIGNOFF_CORNER:?}" "${SIGNOFF_VDD:?}"
  need_kit_cells
  loop_tools
}

# loop_tools: the measurement tool and the logic's d_cosim library, both built by `make build`.
loop_tools() {
  MEAS=$ROOT/build/cmake/measure/pasco_measure
  COSIM_LIB=$ROOT/build/cosim/pasco_logic.so
  need_file "$MEAS" "the measurement tool (make build)"
  need_file "$COSIM_LIB" "the logic's d_cosim library (make build)"
}

# loop_start DIR: the start of a lock run, in DIR (the caller's variables above, and MEAS, HALF,
# TRST and SETTLE, set).
#   1. the operating point of the analog part (write_loop_op_deck), and the initial conditions
#      that the transient decks take from it (loop_ic_from_op);
#   2. a short run without the reference, to TRST + 6 ns: rstb releases the divider, the
#      logic and the PFD at TRST. The first fb edge came 3.6 ns after it at every corner and
#      the second 7.4 ns after it (bench loop in CI on commit 1cb4942): the run ends between
#      them, since every fb edge is a chance of a stop (docs/notes/loop-timestep-cost.md); at
#      ff_cold the run to TRST + 9 ns stopped 20 ps after the second. It sets TFB, the first fb
#      edge after the release, and FPRE, the ring's free-running frequency at the preset on
#      clkout from the release to that edge, while the PFD is still idle and the filter holds
#      the preset;
#   3. for the main run, identical to run 2 up to the reference's first edge: TREF0 = TFB - 1 ns
#      (the loop starts with a 1 ns phase error, the reference leading), TSTOP = TREF0 + SETTLE
#      + 100 reference cycles + 2 ns, WAVE = DIR/loop.txt.
loop_start() {
  local dir=$1
  ICRAW=$dir/loop_op.ic
  write_loop_op_deck "$dir/loop_op.sp"
  (cd "$dir" && spice_run "$dir/loop_op.sp" "$dir/loop_op.log")
  loop_op_ok "$dir/loop_op.log"
  IC=$dir/loop_ic.inc
  loop_ic_from_op "$ICRAW" "$IC"
  TREF0=1; TSTOP=$(awk -v t="$TRST" 'BEGIN{printf "%.6e", t + 6e-9}'); WAVE=$dir/pre.txt
  write_loop_deck "$dir/loop_pre.sp"
  spice_run "$dir/loop_pre.sp" "$dir/loop_pre.log" "$TSTOP"
  TFB=$("$MEAS" first "$WAVE" --col 'v(fb)' --level "$HALF" --from "$TRST" --tstop "$TSTOP" | sed -n 's/^first_edge_s = //p')
  [ -n "$TFB" ] || { echo "loop: no fb edge after the reset's release in the first run" >&2; exit 8; }
  FPRE=$("$MEAS" freq "$WAVE" --col 'v(clkout)' --level "$HALF" --from "$TRST" --to "$TFB" --tstop "$TSTOP" | sed -n 's/^freq_hz = //p')
  [ -n "$FPRE" ] || { echo "loop: no clkout frequency in the first run" >&2; exit 8; }
  TREF0=$(awk -v t="$TFB" 'BEGIN{printf "%.6e", t - 1e-9}')
  TSTOP=$(awk -v t="$TREF0" -v s="$SETTLE" 'BEGIN{printf "%.6e", t + s + 100*4e-9 + 2e-9}')
  WAVE=$dir/loop.txt
}
