* ring bench deck: pasco_bias, pasco_ldo and pasco_vco as transistors, fed from {vdd}, every
* phase loaded by what it drives in pasco_pmux and p0 also by pasco_outbuf into 50 fF (the
* serializer's clock input), as in the loop; the ring's footer gate on the bias's vref, as in
* pasco_pll; one transient that steps the band code and the control voltage through the
* segments that benches/lib/ring_sweep.sh lists.
* benches/lib/ring_sweep.sh fills in the fields marked with at-signs: the corner header, the cell
* netlist, the kit's standard cells and the phases' load (benches/lib/pmux_front.sp); the PWL
* points of vctrl and of the four band bits (volts); the analysis' end and its largest time step
* (seconds).
* The phases' load: in place of the whole pasco_pmux (342 devices), what each phase drives in it
* (pmux_front, benches/lib/pmux_front.sp): its level-restoring inverter r_k = NOT p_k (2/1
* fins), r_k's fan-out as one inverter of 4 + 4 fins (the gates that r_k drives in the mux: its
* enable flop's clock, 2 + 3 fins, and its combiner branch, 2 + 1), on p1..p7 the mux's dummy of
* pasco_outbuf's first stage (2/1 fins, output on its wire), and the mux's wire loads on p_k,
* r_k and dm_k. A phase sees exactly the mux's gates and wires; what lies behind r_k reaches it
* only through r_k's gate-drain capacitance. With the whole mux in its place (and ck into a kit
* inverter) the ring at ss_hot, 125 C, bands 0 and 15 at 0.138 and 0.496 V, ran at the same
* frequencies to within 1 ppm (2.846779 against 2.846780 GHz, band 0 at 0.138 V), in 116 s of
* wall time against 381 s (development runs of benches/dev/ring_points.sh with this deck and
* with one that held pasco_pmux, on the ring's earlier band unit of 38 fins).
* Boundary: vdd is the supply source; en and the band bits are levels (PWL sources with 20 ps
* edges, or DC) each through a 1 kohm source resistance; vctrl is a PWL source through 1 kohm (a
* DC level for each segment, moved with 20 ps edges), a real node. The bias's fast-start input
* fst comes from a kit buffer (BUFx2) whose input is a PWL source through 1 kohm: high with the
* supply and low at @TFST@ s (100 ns) with a 20 ps edge. That is sooner than the sequencer's
* 144 ns: here the bias feeds no pump, and spice/pasco_bias.sp asks for at least 100 ns without
* the pump's load (its 25 pF filter: with fst released at 40 ns vref was 5.6 mV low at tt and
* 29.8 mV low at ss_hot, at 100 ns within 0.13 mV at ss_hot; docs/notes/bias-vref-noise.md).
* The analysis uses KLU (docs/notes/loop-sparse-solver-stall.md).
* Start: a power-up with no initial condition on any node. vdd ramps from 0 to {vdd} in the
* first nanosecond and en follows it through 1 kohm; the analysis starts from 0 V on every node
* (uic), so the ring must start by its own start-up (spice/pasco_vco.sp: it holds the four pairs
* apart while vreg comes up; docs/notes/vco-ring-dead-state.md). No operating point is sought:
* the bench times a power-up, and bias, LDO and ring start up in the first segment, which is
* longer (benches/lib/ring_sweep.sh). benches/ring.sh reads the ring's start from v(en) and v(p0).
.include "@HEADER@"
.include "@NETLIST@"
.include "@KIT@"
@EXTRA@
.include "@FRONT@"
.options method=trap klu
Vdd vdd 0 PWL(0 0 1n {vdd})
Ren vdd en 1k
Vfs fssrc 0 PWL(0 0 1n {vdd} @TFST@ {vdd} {@TFST@+20e-12} 0)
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
.control
save v(p0) v(vreg) v(vctrl) v(en)
tran @TSTEP@ @TSTOP@ 0 @TSTEP@ uic
let pasco_tlast = time[length(time)-1]
echo "pasco_tend = $&pasco_tlast"
meas tran vreg_v avg v(vreg) from=@TMEAS0@ to=@TSTOP@
set wr_singlescale
set wr_vecnames
wrdata ring_sweep.dat v(p0) v(vreg) v(en)
.endc
.end
