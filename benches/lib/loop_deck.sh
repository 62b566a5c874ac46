# write_loop_deck: writes Pasco's closed-loop ngspice deck. Source it, then call
#   write_loop_deck OUT
# with these shell variables set (the caller checks them):
#   ROOT        the project's root (absolute)
#   HEADER      the corner header (models, .temp, .param vdd and the corner's params)
#   NETLISTS    the block netlists to include, space-separated (signoff's cell netlist for
#               the transistor loop; the development deck may mix in behavioural stand-ins)
#   COSIM_LIB   the logic's d_cosim library (absolute path)
#   M F         the ratio N_F = M + F/(8*2^16)
#   BAND TRIM   the preset band and trim codes (0..15)
#   VCTRL0      the preset control voltage (V)
#   TREF0       the time of the reference's first rising edge (s)
#   TRST        the time at which the divider and the logic leave reset (s)
#   TSTOP TSTEP the analysis' end and its largest time step (s)
#   WAVE        the wrdata file for clkout, ref and vctrl (empty: no waveform written)
#   TOP         the top-level netlist (default spice/pasco_pll.sp)
#   NO_LOGIC    1 in the development deck whose top carries the logic itself (one d_cosim
#               instance a run): no logic here, and n and sel are held low
#
# What sits at the bench's boundary, and how it reaches the IP:
#   - vdd is the supply source, ramped from 0 to {vdd} in the first nanosecond (a power-up:
#     with uic every node starts at 0 V, which is then the true state of the circuit; a
#     supply present at t = 0 over nodes held at 0 V left floating nodes and a singular
#     matrix in development runs);
#   - the reference is a PULSE of 20 ps edges through 100 ohm into a kit buffer
#     (BUFx4), whose output is the PLL's ref, so it arrives with a real source impedance
#     and real edges;
#   - en follows the supply through 1 kohm; band, trim and the logic's M and F are static DC
#     levels: band and trim reach the IP through 1 kohm source resistances; M and F enter the
#     logic through adc_bridge;
#   - rstb, which releases the divider and the logic, reaches them through a kit buffer;
#   - the logic (pasco_logic, under d_cosim) is clocked by fb through adc_bridge, and its
#     n and sel outputs reach the counter and mux through dac_bridge and kit buffers
#     (BUFx2), which give real edges;
#   - clkout drives the serializer's clock input, taken as 50 fF;
#   - the analysis starts from the .ic values with uic (no operating point: a ring has no
#     useful one): the loop filter's nodes at VCTRL0, the preset control voltage; every other
#     node at 0 but one node of the ring (q0, at 0.3 V: a symmetric differential ring started
#     from an all-zero state sat still for 30 ns in a development run, until numerical noise
#     started it), so the bias, LDO and ring start up with the supply ramp, before TRST.
# The analysis uses KLU: with several kit cells (extracted, with parasitics) Sparse 1.3 let the
# time step collapse in development runs (docs/notes/loop-sparse-solver-stall.md).
write_loop_deck() {
  local out=$1 i bits
  {
    echo "* Pasco closed loop: every analog block in pasco_pll, the logic under d_cosim."
    echo "* Written by benches/lib/loop_deck.sh; do not edit."
    echo ".include $HEADER"
    for i in $NETLISTS; do echo ".include $i"; done
    echo ".include $ROOT/build/kit/asap7sc7p5t_28_L_osdi.sp"
    echo ".include ${TOP:-$ROOT/spice/pasco_pll.sp}"
    echo "Vdd vdd 0 PWL(0 0 1n {vdd})"
    echo "* reference: real edges through a source impedance into a kit buffer"
    echo "Vref refsrc 0 PULSE(0 {vdd} $TREF0 20p 20p 1.98n 4n)"
    echo "Rref refsrc refa 100"
    echo "Xrefbuf 0 vdd refa ref BUFx4_ASAP7_75t_L"
    echo "* enable: follows the supply; band and trim: static DC levels; each through 1 kohm"
    echo "Ren vdd en 1k"
    for i in 0 1 2 3; do
      echo "Vband$i bandsrc$i 0 {$(( (BAND >> i) & 1 ))*vdd}"
      echo "Rband$i bandsrc$i band$i 1k"
      echo "Vtrim$i trimsrc$i 0 {$(( (TRIM >> i) & 1 ))*vdd}"
      echo "Rtrim$i trimsrc$i trim$i 1k"
    done
    echo "* reset of divider and logic, released at TRST through a kit buffer"
    echo "Vrst rstsrc 0 PWL(0 0 $TRST 0 $(awk -v t="$TRST" 'BEGIN{printf "%.6e", t+20e-12}') {vdd})"
    echo "Xrstbuf 0 vdd rstsrc rstb BUFx2_ASAP7_75t_L"
    echo "* the logic's constant inputs M and F"
    for i in 0 1 2 3; do echo "Vm$i m$i 0 {$(( (M >> i) & 1 ))*vdd}"; done
    for i in $(seq 0 18); do echo "Vf$i f$i 0 {$(( (F >> i) & 1 ))*vdd}"; done
    if [ "${NO_LOGIC:-0}" = 1 ]; then
      for i in 0 1 2 3; do echo "Xnbuf$i 0 vdd 0 n$i BUFx2_ASAP7_75t_L"; done
      for i in 0 1 2; do echo "Xsbuf$i 0 vdd 0 sel$i BUFx2_ASAP7_75t_L"; done
    else
    echo ".model pasco_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)"
    bits=""; for i in $(seq 18 -1 0); do bits="$bits f$i"; done
    echo "Aadc [$bits m3 m2 m1 m0 rstb fb ]"
    bits=""; for i in $(seq 24 -1 0); do bits="$bits di$i"; done
    echo "+ [$bits ] pasco_adc"
    echo ".model pasco_cosim d_cosim(simulation=\"$COSIM_LIB\" delay=1e-12 queue_size=1024)"
    echo "Alogic [$bits ] [ do6 do5 do4 do3 do2 do1 do0 ] pasco_cosim"
    echo ".model pasco_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=2e-11 t_fall=2e-11)"
    echo "Adac [ do6 do5 do4 do3 do2 do1 do0 ] [ a_s2 a_s1 a_s0 a_n3 a_n2 a_n1 a_n0 ] pasco_dac"
    for i in 0 1 2 3; do echo "Xnbuf$i 0 vdd a_n$i n$i BUFx2_ASAP7_75t_L"; done
    for i in 0 1 2; do echo "Xsbuf$i 0 vdd a_s$i sel$i BUFx2_ASAP7_75t_L"; done
    fi
    echo "Xpll vdd 0 en ref band0 band1 band2 band3 trim0 trim1 trim2 trim3"
    echo "+ n0 n1 n2 n3 sel0 sel1 sel2 rstb fb clkout vctrl pasco_pll"
    echo "Cload clkout 0 50f"
    echo "* the filter at the preset; one ring node (q0) starts at 0.3 V so that the ring, symmetric"
    echo "* by design, starts at once rather than from numerical noise"
    echo ".ic v(vctrl)=$VCTRL0 v(xpll.xlpf.mid)=$VCTRL0 v(xpll.xvco.q0)=0.3"
    echo ".options method=trap klu"
    echo ".control"
    echo "tran $TSTEP $TSTOP 0 $TSTEP uic"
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
