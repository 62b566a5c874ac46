# Pasco's closed-loop ngspice decks. Source it, then call
#   write_loop_op_deck OUT     the operating point of the loop's analog part, written as
#                              initial conditions (ngspice's wrnodev) to $ICRAW
#   loop_ic_from_op RAW OUT    turns that file into the closed-loop deck's initial conditions
#   write_loop_deck OUT        the closed loop itself
#   loop_bench_env             a signoff bench's checks and tools (below)
#   loop_tools                 sets MEAS and COSIM_LIB (the measurement tool and the logic's
#                              d_cosim library under $ROOT/build) and stops if either is missing
#   loop_start DIR             the bench's start in DIR: the operating point and its initial
#                              conditions; sets the main run's schedule (see there)
#   loop_ref_edge K            the time (s) of the reference's K-th rising edge (K from 1)
# and, for any deck that runs the logic under d_cosim as the loop deck does (the divider bench,
# benches/divider.sh, writes its logic with them):
#   logic_ref_lines SRC        the reference: the source line SRC (node refsrc) through 100 ohm
#                              into a kit buffer (BUFx4), whose output is ref
#   logic_ref_pulse            the reference's source line for a transient (250 MHz, 20 ps
#                              edges, the first rising edge at LOOP_TREF0)
#   logic_in_lines UP DN       the logic's reset, strap and register writes (software's, on
#                              reference edges: below), its input bridges and its d_cosim
#                              instance, with UP and DN the nodes of its pfd_up and pfd_dn
#                              inputs and fb, ref, rstn the others'; its outputs are do0..do22
#   logic_outs                 the logic's outputs that reach the IP: "buffer input pin bit"
# with these shell variables set (the caller checks them):
#   ROOT        the project's root (absolute)
#   HEADER      the corner header (models, .temp, .param vdd and the corner's params)
#   NETLISTS    the block netlists to include, space-separated (signoff's cell netlist)
#   KIT         the kit's schematic cells (build/kit/asap7sc7p5t_28_L_schematic.sp, absolute)
#   COSIM_LIB   the logic's d_cosim library (absolute path)
#   M F         the ratio N_F = M + F/(8*2^16), written to the logic's registers
#   BAND TRIM   the preset band and trim codes (0..15), written to the register OVR
#   VCTRL0      the preset control voltage (V)
#   TSTOP TSTEP the analysis' end and its largest time step (s)
#   WAVE        the wrdata file for clkout, ref, fb, vctrl, vreg (xpll.vreg), the lock flag, en,
#               rstb, pfd_rstb and the PFD's up and dn (xpll.up, xpll.dn) (empty: none)
#   IC          the initial conditions from loop_ic_from_op (required: every deck starts from
#               the analog part's operating point)
#   ICRAW       the file that write_loop_op_deck's run writes (its name in lower case: ngspice
#               writes it in the folder where it runs, which must be ICRAW's)
#   TOP         the top-level netlist (default spice/pasco_pll.sp)
#   LOOP_RELEASE 1 (default): software's last write is CMD's restart, which closes the loop;
#               0: that write is left out, so the divider and PFD stay in reset and the ring runs
#               free at the preset with the pump off (benches/presets.sh)
#   LOOP_MODE   CTRL's mode field in software's writes: 1 (default) fractional, 0 integer (the
#               MASH cleared and held; the divider bench's integer case)
#   LOOP_STEP_TICK, LOOP_STEP_F  a fractional-word step by software after the release (the loop
#               bench's): F_LO (F = LOOP_STEP_F, M unchanged) on reference edge LOOP_STEP_TICK - 3
#               and WORD_HI, which commits it, on LOOP_STEP_TICK - 2, so that the crossing's
#               source register takes the new word at the tick on edge LOOP_STEP_TICK (the logic's
#               ticks fall on edges 10 + 8 j: rtl/pasco_core.sv, one reference cycle in 8 from the
#               ref domain's reset; a tick after the release's writes, 18 or later), if the
#               sequencer is in RUN by then (it holds the start word through the lock wait:
#               rtl/pasco_seq.sv, "The start word"); 0 or unset: no step
# The development deck's divider stand-in (NO_LOGIC=1, whose top carries the logic itself) and
# a power-up without initial conditions are no longer written: the logic drives the boundary,
# and only a start from the operating point is timed for it.
#
# What sits at the bench's boundary, and how it reaches the IP:
#   - vdd is the supply source, at {vdd} from the start (the deck starts from the operating
#     point below);
#   - the reference is a PULSE of 20 ps edges through 100 ohm into a kit buffer (BUFx4), whose
#     output is the PLL's ref, so it arrives with a real source impedance and real edges; it
#     runs from its first rising edge at LOOP_TREF0 (1 ns), every 4 ns;
#   - the logic (pasco_logic, the d_cosim wrapper of pasco_core; rtl/pasco_logic.sv gives its
#     vectors' bits) is the chip's logic with the op_start strap high (rtl/pasco_seq.sv): from
#     reset its en is high and its fst, vc_hold and div_rstb low, the analog part's operating
#     point levels. Every one of its outputs that reaches the IP (n, sel, band, trim, en,
#     vc_hold, div_rstb, fst, pfd_rstb) goes through a dac_bridge (20 ps edges) into a kit
#     inverter (INVx2, the output stage of the BUFx2 that stood here, 6 + 6 fins: the deck's
#     cost is linear in its devices, and this saves 40 of them, 4.8 % of the evaluations at the
#     same iterations: docs/notes/loop-logic-output-cells.md), whose output drives the IP's pin over a route
#     estimate of {croute} (1 fF: the logic's cells sit beside the analog part, and the wire
#     from an output cell to a block's pin is longer than a block's own nets, which carry
#     {cwire}). Each bridge inverts, so that the pin carries the logic's level; en's, which the
#     wrapper carries inverted, does not: every d_cosim output is 0 until its first step, so
#     this keeps en high from the operating point on (rtl/pasco_logic.sv);
#   - the logic's inputs through adc_bridge at one threshold, vdd/2 (rtl/pasco_logic.sv says
#     why; every delay 1 ps; the step bound TSTEP bounds its timing jitter): the reference
#     (ref, after the kit buffer), fb, the PFD's lock-detector outputs up_ld and dn_ld, each over {croute} into a kit buffer (BUFx2) as into the logic's
#     input cell, whose output drives the lock detector's first flop over another {croute}, the reset rst_n (a source: low at t = 0, high at LOOP_TRSTN, 0.5 ns), the
#     op_start strap (high), and the register write port (we, addr, wdata), driven by sources
#     that change at the reference's falling edges, so that each write is taken at the rising
#     edge between them, as a chip's software writes through the register block;
#   - software's writes (one a reference edge, from the third, once the ref domain has left
#     its reset on the second): OVR (band and trim), F_LO, WORD_HI (the ratio word, committed),
#     CTRL (fractional mode, preset, trim override), CMD (restart). The logic then closes the
#     loop on its own: the restart sends the sequencer to PRESET (band from OVR), TRIM (OVR's
#     trim) and CLOSE (whose hold of div_rstb and pfd_rstb the strap skips: the divider and PFD
#     have been in reset since t = 0), and div_rstb and pfd_rstb rise on the reference's edge
#     LOOP_REL_EDGE (11, checked by tests/logic/test_loopdeck.cpp), releasing the counter (rstb)
#     and the PFD (pfd_rstb), each through its own kit inverter and route estimate; the fb
#     domain leaves its reset two fb edges later and takes the word that the registers hold
#     through the crossing (the word reaches the crossing's source register at the tick on
#     edge 10, the earliest after its write on edge 5);
#   - the lock flag (out[18]) is brought out through a dac_bridge alone to a node (lockflag),
#     for the bench's print: it is no pin of the IP;
#   - clkout drives the serializer's clock input, taken as 50 fF.
# Band and trim at the operating point are 0, the logic's reset values (d_cosim's outputs are
# 0 until its first step); the sequencer, waiting for software, gives OVR's reset values
# (band 6, trim 4) from the third reference edge and the preset from the fourth, once OVR is
# written.
# The kit's cells are its schematic cells (ports A VDD VSS Y): the extracted ones made the
# transient ten times slower (docs/notes/loop-kit-buffer-cost.md).
#
# The start. A ring has no useful operating point and the divider's dynamic flops have none
# that ngspice finds (docs/notes/divider-op-start.md), so the loop starts in two steps:
#   1. write_loop_op_deck: the operating point of every block but the divider (pasco_pll with
#      its pasco_pmux, pasco_counter and pasco_retime lines left out), with the loop filter held
#      at the preset VCTRL0 by a source, the logic's outputs at their levels before its first
#      step (the kit inverters' inputs driven by sources at those levels: en's low, every other
#      high, so en is high and rstb and pfd_rstb low: the PFD in its reset, the pump off), fb held low
#      where the retiming flop would drive it, and the reference low;
#   2. write_loop_deck with IC: the closed loop's transient from an operating point that ngspice
#      computes with every node held at those voltages, every divider node at 0 V and one of
#      the ring's differential pairs set apart (q0 at vreg, q4 at 0); the nodes are let go at
#      t = 0. The loop's release comes from the logic (above), at 41 ns: the ring has run at
#      the preset band for 28 ns by then (32 at tt, where band 6 is OVR's reset value too), and
#      vreg settles with a time constant of about 10 ns (docs/notes/loop-start-op.md).
# The analysis uses trap and KLU (docs/notes/loop-sparse-solver-stall.md).

# The boundary's schedule (the reference's edges are numbered from 1; see loop_start).
LOOP_TREF0=${LOOP_TREF0:-1e-9}   # the reference's first rising edge (s)
LOOP_TRSTN=0.5e-9                # the logic's rst_n rises (s), before that edge
LOOP_WRITE_EDGE=3                # the first write's edge: the ref domain leaves reset on the 2nd
LOOP_REL_EDGE=11                 # the edge on which div_rstb rises: CMD's write (edge 7) + 4
LOOP_RELEASE=${LOOP_RELEASE:-1}
# The start's phase step (s): every reference edge after LOOP_REL_EDGE comes this much later,
# earlier if negative (one reference period of 4 ns + LOOP_REF_STEP at the release), so that
# the loop starts from the phase error that the bench names whatever the divider's latency and
# the ring's phase at the release are at the corner (benches/loop.sh, benches/loop_presets.txt);
# 0: the plain PULSE.
LOOP_REF_STEP=${LOOP_REF_STEP:-0}

loop_ref_edge() {
  awk -v t0="$LOOP_TREF0" -v k="$1" -v r="$LOOP_REL_EDGE" -v d="$LOOP_REF_STEP" \
    'BEGIN{printf "%.6e", t0 + (k - 1)*4e-9 + (k > r ? d : 0)}'
}

# The logic's outputs that reach the IP, each with its kit inverter's name, the inverter's input
# node and the IP's pin net: "cell input pin out-bit". en's bit is carried inverted.
logic_outs() {
  local i
  echo "Xenbuf a_en en 15"
  for i in 0 1 2 3; do echo "Xbbuf$i a_b$i band$i $((7 + i))"; done
  for i in 0 1 2 3; do echo "Xtbuf$i a_t$i trim$i $((11 + i))"; done
  echo "Xhbuf a_hold vchold 16"
  echo "Xrstbuf a_rstb rstb 17"
  echo "Xfbuf a_fst fst 21"
  echo "Xprstbuf a_prstb pfd_rstb 22"
  for i in 0 1 2 3; do echo "Xnbuf$i a_n$i n$i $i"; done
  for i in 0 1 2; do echo "Xsbuf$i a_s$i sel$i $((4 + i))"; done
}

# The kit cells and sources common to both decks.
_loop_boundary() {
  local vddline=$1 refline=$2 b a p k
  echo "$vddline"
  echo ".param croute=1f"
  logic_ref_lines "$refline"
  echo "* the logic's outputs to the IP: each a kit inverter (its input from the logic's inverting"
  echo "* bridge) driving the IP's pin over a route estimate"
  while read -r b a p k; do
    echo "$b $a vdd 0 $p INVx2_ASAP7_75t_L"
    echo "Cr_$p $p 0 {croute}"
  done < <(logic_outs)
  echo "* the PFD's lock-detector outputs to the logic: over a route estimate into a kit buffer each,"
  echo "* the logic's input cell"
  echo "Cr_up_ld up_ld 0 {croute}"
  echo "Cr_dn_ld dn_ld 0 {croute}"
  echo "Xupbuf up_ld vdd 0 up_lk BUFx2_ASAP7_75t_L"
  echo "Xdnbuf dn_ld vdd 0 dn_lk BUFx2_ASAP7_75t_L"
  echo "* each input cell's output drives the lock detector's first flop over its wire: a route"
  echo "* estimate (unloaded, the buffer's 12-fin output switched within a step and ngspice stopped"
  echo "* with 'Timestep too small' on its edge: docs/notes/loop-logic-interface.md)"
  echo "Cr_up_lk up_lk 0 {croute}"
  echo "Cr_dn_lk dn_lk 0 {croute}"
}

# logic_ref_lines SRC: the reference, the source line SRC (from node refsrc) through a source
# impedance into a kit buffer, whose output is ref: real edges into the IP and the logic.
logic_ref_lines() {
  echo "* reference: real edges through a source impedance into a kit buffer"
  echo "$1"
  echo "Rref refsrc refa 100"
  echo "Xrefbuf refa vdd 0 ref BUFx4_ASAP7_75t_L"
}

# logic_ref_pulse: the reference's source for a transient: 250 MHz, 20 ps edges, its first
# rising edge at LOOP_TREF0.
logic_ref_pulse() { echo "Vref refsrc 0 PULSE(0 {vdd} $LOOP_TREF0 20p 20p 1.98n 4n)"; }

# logic_ref_source TEND: the loop deck's reference up to TEND (s): logic_ref_pulse when
# LOOP_REF_STEP is 0; otherwise the same edges (20 ps rise, high to 2 ns after the rise's start,
# 20 ps fall) written out as a PWL, each edge at loop_ref_edge's time, so that the edges after
# the release come LOOP_REF_STEP later.
logic_ref_source() {
  local tend=$1
  if awk -v d="$LOOP_REF_STEP" 'BEGIN { exit !(d + 0 == 0) }'; then logic_ref_pulse; return; fi
  awk -v t0="$LOOP_TREF0" -v r="$LOOP_REL_EDGE" -v d="$LOOP_REF_STEP" -v te="$tend" 'BEGIN {
    if (d + 0 <= -1e-9 || d + 0 >= 3e-9) { print "loop: LOOP_REF_STEP " d " s is not -1 to 3 ns" > "/dev/stderr"; exit 3 }
    printf "Vref refsrc 0 PWL(0 0"
    for (k = 1; ; k++) {
      t = t0 + (k - 1)*4e-9 + (k > r ? d : 0)
      if (t > te) break
      printf "\n+ %.6e 0 %.6e {vdd} %.6e {vdd} %.6e 0", t, t + 20e-12, t + 2e-9, t + 2.02e-9
    }
    printf ")\n"
  }'
}

# The loop's top instance, the same in both decks.
_loop_xpll() {
  echo "Xpll vdd 0 en ref band0 band1 band2 band3 trim0 trim1 trim2 trim3"
  echo "+ n0 n1 n2 n3 sel0 sel1 sel2 rstb fb clkout vctrl vchold fst up_ld dn_ld pfd_rstb pasco_pll"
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
    _loop_boundary "Vdd vdd 0 {vdd}" "Vref refsrc 0 0"
    echo "* the logic's outputs at their levels before its first step: every kit inverter's input"
    echo "* high (the inverting dac_bridge's level for a 0: write_loop_deck) but en's, which is low"
    while read -r b a p k; do
      if [ "$a" = a_en ]; then echo "V$a $a 0 0"; else echo "V$a $a 0 {vdd}"; fi
    done < <(logic_outs)
    echo "* the divider's absent: fb held low through 1 kohm"
    echo "Vlow lowsrc 0 0"
    echo "Rfb lowsrc fb 1k"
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

# loop_op_ok LOG: stop unless the operating point's run found its point (benches/lib/spice.sh,
# op_run_ok).
loop_op_ok() { op_run_ok "$1" loop; }

# loop_ic_from_op RAW OUT: the closed-loop deck's initial conditions: every node of the operating
# point but those of its own holding sources (holdsrc, lowsrc, the logic's outputs a_*), with the
# ring's pair q0/q4 set apart, and every local net of the divider's blocks (pasco_pmux, pasco_counter, pasco_retime, as
# the cell netlists in NETLISTS define them) and the divider's nets of the top (ck, tc, fb, fbb)
# at 0 V. The closed loop's transient then starts from an operating point that ngspice computes
# with all these nodes held (no uic), so the device models' inner nodes start where their
# terminals put them; the nodes are let go at t = 0 (docs/notes/loop-start-op.md).
loop_ic_from_op() {
  local raw=$1 out=$2 vreg files f
  need_file "$raw" "the operating point's node file"
  vreg=$(sed -n 's/^\.ic v(xpll\.vreg) = *\([-+0-9.eE]*\).*/\1/p' "$raw")
  [ -n "$vreg" ] || { echo "loop: no vreg in $raw" >&2; exit 6; }
  # The ring's pair forced apart (q0 at vreg, q4 at 0): this deck starts from an operating
  # point, where a symmetric ring sits at its unstable mid-point and would leave it only on
  # numerical noise; the forced pair starts it at once, in its oscillating state. The ring's
  # own start from a power-up, with no initial condition, is proven by the ldo bench's
  # power-up deck (benches/ldo_start.sp, ring_start_ns), not here.
  local force_q0="s/^\.ic v(xpll\.xvco\.q0) = .*/.ic v(xpll.xvco.q0) = $vreg/"
  local force_q4='s/^\.ic v(xpll\.xvco\.q4) = .*/.ic v(xpll.xvco.q4) = 0/'
  # every node but the op deck's own holding sources (holdsrc, lowsrc, and the logic's outputs
  # a_*, which the main deck's dac_bridges drive at the same levels)
  grep -E '^\.ic v\(' "$raw" | grep -v -E '^\.ic v\((holdsrc|lowsrc|a_[a-z0-9]*)\) = ' \
    | sed -e "$force_q0" -e "$force_q4" > "$out"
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

# _loop_writes: software's register writes, one a line, "edge addr data" (edges from 1): OVR,
# F_LO, WORD_HI, CTRL and, unless LOOP_RELEASE is 0, CMD's restart (docs/architecture.md,
# "Registers"; tests/logic/test_loopdeck.cpp replays the same writes).
_loop_writes() {
  local e=$LOOP_WRITE_EDGE
  echo "$e 4 $(( (BAND & 15) | ((TRIM & 15) << 4) ))"               # OVR: band, trim
  echo "$((e + 1)) 2 $(( F & 0xffff ))"                              # F_LO: F[15:0]
  echo "$((e + 2)) 1 $(( ((M & 15) << 3) | ((F >> 16) & 7) ))"       # WORD_HI: commits {M, F}
  echo "$((e + 3)) 0 $(( ${LOOP_MODE:-1} | (1 << 2) | (1 << 4) ))"   # CTRL: mode (fractional), preset, trim override
  [ "$LOOP_RELEASE" = 0 ] || echo "$((e + 4)) 5 1"                   # CMD: restart
  if [ "${LOOP_STEP_TICK:-0}" != 0 ]; then                           # the fractional-word step
    echo "$((LOOP_STEP_TICK - 3)) 2 $(( LOOP_STEP_F & 0xffff ))"     # F_LO
    echo "$((LOOP_STEP_TICK - 2)) 1 $(( ((M & 15) << 3) | ((LOOP_STEP_F >> 16) & 7) ))"  # WORD_HI
  fi
}

# loop_step_check: LOOP_STEP_TICK (if set) is a tick of the logic after the start's writes and
# LOOP_STEP_F a fraction of 19 bits; otherwise a message and status 3.
loop_step_check() {
  [ "${LOOP_STEP_TICK:-0}" != 0 ] || return 0
  [[ "$LOOP_STEP_TICK" =~ ^[0-9]+$ ]] && [ "$LOOP_STEP_TICK" -ge 18 ] && [ $(( (LOOP_STEP_TICK - 10) % 8 )) = 0 ] \
    || { echo "loop: LOOP_STEP_TICK '$LOOP_STEP_TICK' is not a tick of the logic after the release (18, 26, 34, ...)" >&2; return 3; }
  [[ "${LOOP_STEP_F:-}" =~ ^[0-9]+$ ]] && [ "$LOOP_STEP_F" -lt 524288 ] \
    || { echo "loop: LOOP_STEP_F '${LOOP_STEP_F:-}' is not a fraction of 0 to 2^19 - 1" >&2; return 3; }
}

# _loop_write_pwl BIT: the PWL points of the write port's input bit BIT (0 we, 1..4 addr[3:0],
# 5..20 wdata[15:0]): each write's levels from the falling edge before its rising edge to the
# falling edge after it (20 ps edges), 0 elsewhere.
_loop_write_pwl() {
  local bit=$1
  _loop_writes | awk -v bit="$bit" -v t0="$LOOP_TREF0" '
    function lvl(a, d) { if (bit == 0) return 1; if (bit <= 4) return int(a / 2^(bit - 1)) % 2; return int(d / 2^(bit - 5)) % 2 }
    function go(t, v) { if (v != cur) { printf " %.6e {%d*vdd} %.6e {%d*vdd}", t, cur, t + 20e-12, v; cur = v } }
    BEGIN { cur = 0; off = -1; printf "0 0" }
    { t = t0 + ($1 - 1) * 4e-9
      if (off >= 0 && t - 2e-9 > off + 1e-12) go(off, 0)   # a gap since the last write
      go(t - 2e-9, lvl($2, $3)); off = t + 2e-9 }
    END { if (off >= 0) go(off, 0); printf "\n" }'
}

# logic_in_lines UP DN: the logic's input side: its reset rst_n (node rstn), its op_start strap
# (high), software's register writes on the write port (_loop_writes), the input bridges from
# the nodes wdata, addr, we (w20..w0), ops, DN, UP, rstn, fb and ref, and the d_cosim instance
# of the logic (COSIM_LIB), whose outputs are the digital nodes do0..do22 (rtl/pasco_logic.sv).
logic_in_lines() {
  local up=$1 dn=$2 i bits obits
  echo "* the logic's reset (low at t = 0), its op_start strap (high), and software's register"
  echo "* writes on the port (we, addr, wdata), each level changing at a falling edge of ref"
  echo "Vrstn rstn 0 PWL(0 0 $LOOP_TRSTN 0 $(awk -v t="$LOOP_TRSTN" 'BEGIN{printf "%.6e", t+20e-12}') {vdd})"
  echo "Vops ops 0 {vdd}"
  echo "* writes (edge addr data): $(_loop_writes | paste -s -d ';')"
  echo "Vw0 w0 0 PWL($(_loop_write_pwl 0))"
  for i in $(seq 1 20); do echo "Vw$i w$i 0 PWL($(_loop_write_pwl "$i"))"; done
  echo ".model pasco_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)"
  # in[26:0] = {wdata[15:0], addr[3:0], we, op_start, dn, up, rst_n, fb, ref}, listed from in[26] down
  bits=""; for i in $(seq 20 -1 0); do bits="$bits w$i"; done
  echo "Aadc [$bits ops $dn $up rstn fb ref ]"
  bits=""; for i in $(seq 26 -1 0); do bits="$bits di$i"; done
  echo "+ [$bits ] pasco_adc"
  echo ".model pasco_cosim d_cosim(simulation=\"$COSIM_LIB\" delay=1e-12 queue_size=4096)"
  obits=""; for i in $(seq 22 -1 0); do obits="$obits do$i"; done
  echo "Alogic [$bits ] [$obits ] pasco_cosim"
}

write_loop_deck() {
  local out=$1 i bits obits b a p k
  [ "${NO_LOGIC:-0}" != 1 ] || { echo "loop: NO_LOGIC decks are not written: the logic drives the boundary" >&2; exit 3; }
  [ -n "${IC:-}" ] || { echo "loop: no initial conditions (IC): every loop deck starts from the operating point" >&2; exit 3; }
  # the reference's line first: a step out of range stops here (inside the block below a failed
  # command substitution would pass unseen)
  local refline
  refline=$(logic_ref_source "$TSTOP") || exit 3
  {
    echo "* Pasco closed loop: every analog block in pasco_pll, the logic under d_cosim."
    echo "* Written by benches/lib/loop_deck.sh; do not edit."
    echo ".include $HEADER"
    for i in $NETLISTS; do echo ".include $i"; done
    echo ".include ${KIT:-$ROOT/build/kit/asap7sc7p5t_28_L_schematic.sp}"
    echo ".include ${TOP:-$ROOT/spice/pasco_pll.sp}"
    _loop_boundary "Vdd vdd 0 {vdd}" "$refline"
    logic_in_lines up_lk dn_lk
    echo ".model pasco_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=2e-11 t_fall=2e-11)"
    echo "* the bridges into the kit inverters invert (0 to vdd), so that each pin carries its bit;"
    echo "* en's bit is ldo_en inverted (rtl/pasco_logic.sv), so its bridge does not"
    echo ".model pasco_dacn dac_bridge(out_low={vdd} out_high=0 out_undef={vdd/2} input_load=1e-15 t_rise=2e-11 t_fall=2e-11)"
    bits=""; obits=""
    while read -r b a p k; do
      if [ "$a" = a_en ]; then echo "Adacen [ do$k ] [ $a ] pasco_dac"
      else bits="$bits do$k"; obits="$obits $a"; fi
    done < <(logic_outs)
    echo "Adac [$bits ] [$obits ] pasco_dacn"
    echo "* the lock flag (out[18]), for the bench's print: no pin of the IP"
    echo "Adaclk [ do18 ] [ lockflag ] pasco_dac"
    _loop_xpll
    echo "Cload clkout 0 50f"
    echo "* held for the transient's operating point: the analog part at its own operating point,"
    echo "* the ring's pair q0/q4 set apart, the divider at 0 V (loop_ic_from_op)"
    echo ".include $IC"
    echo ".options method=trap klu"
    echo "* XSPICE devices make ngspice tighten the truncation-error tolerance sevenfold (trtol 1);"
    echo "* xtrtol puts back its default, trtol 7 (docs/notes/loop-timestep-cost.md)"
    echo ".control"
    echo "set xtrtol=7"
    echo "tran $TSTEP $TSTOP 0 $TSTEP"
    if [ -n "$WAVE" ]; then
      echo "set wr_singlescale"
      echo "set wr_vecnames"
      echo "wrdata $WAVE v(clkout) v(ref) v(fb) v(vctrl) v(xpll.vreg) v(lockflag) v(en) v(rstb) v(pfd_rstb) v(xpll.up) v(xpll.dn)"
    fi
    echo "let vctrl_end = v(vctrl)[length(time)-1]"
    echo "echo \"vctrl_end = \$&vctrl_end\""
    echo "* the operating point's levels from the logic: en's least, vc_hold's and fst's most, at the"
    echo "* IP's pins over the whole run"
    echo "meas tran en_min min v(en)"
    echo "meas tran vchold_max max v(vchold)"
    echo "meas tran fst_max max v(fst)"
    echo "echo \"en_min = \$&en_min\""
    echo "echo \"vchold_max = \$&vchold_max\""
    echo "echo \"fst_max = \$&fst_max\""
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

# loop_start DIR: the start of a lock run, in DIR (the caller's variables above, and SETTLE,
# set):
#   1. the operating point of the analog part (write_loop_op_deck), and the initial conditions
#      that the main run takes from it (loop_ic_from_op);
#   2. the main run's schedule, which the logic's timing fixes (no first run is needed): the
#      release TREL (the reference's edge LOOP_REL_EDGE, where div_rstb rises), TPFD0 (the
#      edge after it, the first that the released PFD sees; the first fb edge follows the
#      release by about 3.6 ns, n = 12 VCO periods less the divider's latency, so the loop
#      starts with fb leading the reference by about 0.4 ns: benches/loop.sh), TLOCKEND = TPFD0
#      + SETTLE + 100 reference cycles + 2 ns (the end of the lock's window), TSTOP = TLOCKEND,
#      and WAVE = DIR/loop.txt; with a fractional-word step (LOOP_STEP_TICK, whose writes must
#      fall after TLOCKEND), TSTEPREF = the tick's reference edge and TSTOP = TSTEPREF +
#      STEP_SPAN + 2 ns.
loop_start() {
  local dir=$1
  ICRAW=$dir/loop_op.ic
  write_loop_op_deck "$dir/loop_op.sp"
  (cd "$dir" && spice_run "$dir/loop_op.sp" "$dir/loop_op.log")
  loop_op_ok "$dir/loop_op.log"
  IC=$dir/loop_ic.inc
  loop_ic_from_op "$ICRAW" "$IC"
  TREL=$(loop_ref_edge "$LOOP_REL_EDGE")
  TPFD0=$(loop_ref_edge $((LOOP_REL_EDGE + 1)))
  TLOCKEND=$(awk -v t="$TPFD0" -v s="$SETTLE" 'BEGIN{printf "%.6e", t + s + 100*4e-9 + 2e-9}')
  TSTOP=$TLOCKEND
  if [ "${LOOP_STEP_TICK:-0}" != 0 ]; then
    loop_step_check || exit 3
    awk -v w="$(loop_ref_edge $((LOOP_STEP_TICK - 3)))" -v e="$TLOCKEND" 'BEGIN { exit !(w > e) }' \
      || { echo "loop: the step's first write (reference edge $((LOOP_STEP_TICK - 3))) falls before the lock window's end $TLOCKEND s" >&2; exit 3; }
    TSTEPREF=$(loop_ref_edge "$LOOP_STEP_TICK")
    TSTOP=$(awk -v t="$TSTEPREF" -v s="${STEP_SPAN:?}" 'BEGIN{printf "%.6e", t + s + 2e-9}')
  fi
  WAVE=$dir/loop.txt
}
