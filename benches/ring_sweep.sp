* ring bench deck: pasco_bias, pasco_ldo and pasco_vco as transistors, fed from {vdd}, every
* phase loaded by what it drives in pasco_pmux and p0 also by pasco_outbuf into 50 fF (the
* serializer's clock input), as in the loop; the ring's footer gate on the bias's vref, as in
* pasco_pll; one transient that steps the band code and the control voltage through the
* segments that benches/lib/ring_sweep.sh lists (ring_sweep_run), or, in the ring bench's
* power-up, the same circuit powered up from 0 V at one band code and control voltage
* (ring_start_run).
* benches/lib/ring_sweep.sh fills in the fields marked with at-signs: the corner header, the cell
* netlist, the kit's standard cells and the phases' load (benches/lib/pmux_front.sp); the PWL
* points of vctrl and of the four band bits (volts); the analysis' end and its largest time step
* (seconds); the line marked IC (the initial conditions' include, or the operating point's
* guess); the supply's and fst's sources (VDD, FST) and the transient's UIC. For the operating
* point's deck it writes its own .control block in place of this one.
* The phases' load: in place of the whole pasco_pmux (338 devices), what each phase drives in it
* (pmux_front, benches/lib/pmux_front.sp): its level-restoring inverter r_k = NOT p_k (2/1
* fins), r_k's fan-out as one inverter of 5 + 4 fins (the gates that r_k drives in the mux: its
* enable flop's clock, 3 + 3 fins, and its combiner branch, 2 + 1), on p1..p7 the mux's dummy of
* pasco_outbuf's first stage (2/1 fins, output on its wire), and the mux's wire loads on p_k,
* r_k and dm_k. A phase sees exactly the mux's gates and wires; what lies behind r_k reaches it
* only through r_k's gate-drain capacitance: with the whole mux in its place the ring ran at
* the same frequencies to within 1 ppm, for about three times the deck's cost (the runs that
* showed it: docs/notes/ring-sweep-pmux-front.md).
* Boundary: vdd is the supply source, at {vdd} from the start (the sweep; the power-up ramps it
* from 0 V in 1 ns); en follows it through 1 kohm (high from the start); the band bits are levels (PWL sources with 20 ps edges) each through a 1 kohm
* source resistance; vctrl is a PWL source through 1 kohm (a DC level for each segment, moved
* with 20 ps edges), a real node. The bias's fast-start input fst comes from a kit buffer (BUFx2)
* whose input is held low through 1 kohm (the power-up: high with the supply, low 128 ns after
* en, as the sequencer drives it): the fast start shortens a power-up's settling of vref
* (spice/pasco_bias.sp), and this deck starts from the operating point, where vref is at its DC
* level (as a power-up, with fst released at 100 ns, this sweep met vref still near the fast
* start's level, 0.04 to 2.4 mV above it: docs/notes/vco-sweep-op-start.md).
* The analysis uses KLU (docs/notes/loop-sparse-solver-stall.md).
* Start: from the operating point, as the closed loop starts (benches/lib/loop_deck.sh,
* docs/notes/loop-start-op.md). benches/lib/ring_sweep.sh first runs this circuit's operating
* point with every source at its level at t = 0 (en high, fst low, the first segment's band code
* and vctrl) and writes it as initial conditions; the ring has no useful operating point (a
* symmetric ring sits at its unstable mid-point, its start-up off with ps at vreg), so its pair
* q0/q4 is set apart there (q0 at vreg, q4 at 0). The transient then starts from an operating
* point that ngspice computes with every node held at those voltages (.ic, no uic), and the
* nodes are let go at t = 0. The first segment is longer by the time that vreg and the ring take
* to settle from that point (benches/lib/ring_sweep.sh; docs/notes/vco-sweep-op-start.md). The
* ring's own start from a power-up is the ring bench's power-up (ring_start_run: no initial
* condition, uic, every node from 0 V) and the ldo bench's start deck (benches/ldo_start.sp:
* ring_start_ns, benches/ldo.sh).
.include "@HEADER@"
.include "@NETLIST@"
.include "@KIT@"
@EXTRA@
.include "@FRONT@"
.options method=trap klu
Vdd vdd 0 @VDD@
Ren vdd en 1k
Vfs fssrc 0 @FST@
Rfs fssrc fsa 1k
Xfsb fsa vdd 0 fst BUFx2_ASAP7_75t_L
Xbias vdd 0 en vbn vbp vref fst pasco_bias
Xldo vdd 0 en vref vbn vreg pasco_ldo
Vctl vcsrc 0 PWL(@VCTRL@)
Rctl vcsrc vctrl 1k
Vb0 bsrc0 0 PWL(@B0@)
Vb1 bsrc1 0 PWL(@B1@)
Vb2 bsrc2 0 PWL(@B2@)
Vb3 bsrc3 0 PWL(@B3@)
Rb0 bsrc0 band0 1k
Rb1 bsrc1 band1 1k
Rb2 bsrc2 band2 1k
Rb3 bsrc3 band3 1k
Xvco vreg 0 vctrl band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 vref pasco_vco
Xob vdd 0 p0 clkout pasco_outbuf
Cload clkout 0 50f
Xmf vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 pmux_front
* the transient's initial conditions (the circuit's own operating point, the ring's pair q0/q4
* set apart), or in the operating point's deck its guess (benches/lib/ring_sweep.sh)
@IC@
.control
save v(p0) v(vreg) v(vctrl) v(en)
tran @TSTEP@ @TSTOP@ 0 @TSTEP@ @UIC@
let pasco_tlast = time[length(time)-1]
echo "pasco_tend = $&pasco_tlast"
meas tran vreg_v avg v(vreg) from=@TMEAS0@ to=@TSTOP@
set wr_singlescale
set wr_vecnames
wrdata ring_sweep.dat v(p0) v(vreg) v(en)
.endc
.end
