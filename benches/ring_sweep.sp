* ring bench deck: pasco_bias, pasco_ldo and pasco_vco as transistors, fed from {vdd}, every
* phase loaded by one input of pasco_pmux and p0 also by pasco_outbuf into 50 fF (the
* serializer's clock input), as in the loop; the ring's footer gate on the bias's vref, as in
* pasco_pll; one transient that steps the band code and the control voltage through the
* segments that benches/lib/ring_sweep.sh lists.
* benches/ring.sh fills in the fields marked with at-signs: the corner header, the cell netlist
* and the kit's standard cells; the PWL points of vctrl and of the four band bits (volts); the
* analysis' end and its largest time step (seconds).
* Boundary: vdd is the supply source; en, the band bits and the mux's sel and ld are levels
* (PWL sources with 20 ps edges, or DC) each through a 1 kohm source resistance; vctrl is a
* PWL source through 1 kohm (a DC level for each segment, moved with 20 ps edges), a real node;
* the mux's output ck drives a kit inverter (INVx2) as the counter's input would. The bias's
* fast-start input fst comes from a kit buffer (BUFx2) whose input is a PWL source through
* 1 kohm: high with the supply and low at @TFST@ s with a 20 ps edge. That is sooner than the
* sequencer's 128 ns (spice/pasco_bias.sp): here the bias feeds no pump, and without the pump's
* gates on vbn and vbp its core settles within about 25 ns (docs/notes/ldo-start-power-up.md);
* the ldo bench at ss_hot left vref 0.3 mV low with fst released at 40 ns.
* The analysis uses KLU (docs/notes/loop-sparse-solver-stall.md).
* Start: a power-up, as in the closed-loop deck. vdd ramps from 0 to {vdd} in the first
* nanosecond and en follows it through 1 kohm; the analysis starts from 0 V on every node (uic)
* but one node of the ring (q0 at 0.3 V, so that the symmetric ring starts at once). No operating
* point is sought: with the phase mux's flops in the deck ngspice found none (gmin and source
* stepping failed); bias, LDO and ring start up in the first segment, which is 45 ns longer.
.include "@HEADER@"
.include "@NETLIST@"
.include "@KIT@"
@EXTRA@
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
Vsel selsrc 0 0
Rsel0 selsrc sel0 1k
Rsel1 selsrc sel1 1k
Rsel2 selsrc sel2 1k
Rld selsrc ld 1k
Xmux vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 sel0 sel1 sel2 ld ck pasco_pmux
Xckl ck vdd 0 ckb INVx2_ASAP7_75t_L
.ic v(xvco.q0)=0.3
.control
save v(p0) v(vreg) v(vctrl)
tran @TSTEP@ @TSTOP@ 0 @TSTEP@ uic
let pasco_tlast = time[length(time)-1]
echo "pasco_tend = $&pasco_tlast"
meas tran vreg_v avg v(vreg) from=45n to=@TSTOP@
set wr_singlescale
set wr_vecnames
wrdata ring_sweep.dat v(p0) v(vreg)
.endc
.end
