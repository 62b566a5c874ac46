* mismatch-range deck (one a seed, case and corner): the ring bench's deck (benches/ring_sweep.sp)
* with the seed's thresholds, held at one band code and one control voltage: band 0 at the top
* of the pump's window, or band 15 at its bottom.
* Blocks (the seed's copies: every FinFET's delvtrand on its line, benches/lib/mismatch.sh):
* pasco_bias, pasco_ldo and pasco_vco fed from {vdd}, every phase loaded by what it drives in
* pasco_pmux (benches/lib/pmux_front.sp, drawn as pasco_pmux's own devices where it has them) and
* p0 also by pasco_outbuf into 50 fF (the serializer's clock input), as in the loop; the ring's
* footer gate on the bias's vref, as in pasco_pll.
* Boundary, as the ring bench's: vdd at {vdd} from the start; en follows it through 1 kohm; the
* band bits are levels, each through a 1 kohm source resistance; vctrl is a DC source at the
* window's end through 1 kohm (a real node); the bias's fast-start input fst comes from a kit
* buffer (BUFx2) whose input is held low through 1 kohm (the deck starts from the operating
* point, where vref is at its DC level).
* Start: from the circuit's own operating point (benches/mismatch_range.sh first runs this
* circuit's op, with the guess in place of @IC@ and an op in place of the .control block below,
* and writes it as initial conditions), the ring's pair q0/q4 set apart there (q0 at vreg, q4
* at 0: the symmetric ring sits at its unstable mid-point at the operating point, and its
* start-up is off with ps at vreg). The transient starts from an operating point that ngspice
* computes with every node held at those voltages (.ic, no uic); vreg and the ring settle over
* the first @TMEAS0@ s, and p0 is measured from there to the end.
* The analysis uses KLU (docs/notes/loop-sparse-solver-stall.md).
* benches/mismatch_range.sh fills in the fields marked with at-signs.
.include "@HEADER@"
.include "@NETLIST@"
.include "@KIT@"
.options method=trap klu
Vdd vdd 0 {vdd}
Ren vdd en 1k
Vfs fssrc 0 0
Rfs fssrc fsa 1k
Xfsb fsa vdd 0 fst BUFx2_ASAP7_75t_L
Xbias vdd 0 en vbn vbp vref fst pasco_bias
Xldo vdd 0 en vref vbn vreg pasco_ldo
Vctl vcsrc 0 @VCTRL@
Rctl vcsrc vctrl 1k
Vb0 bsrc0 0 {@B0@*vdd}
Vb1 bsrc1 0 {@B1@*vdd}
Vb2 bsrc2 0 {@B2@*vdd}
Vb3 bsrc3 0 {@B3@*vdd}
Rb0 bsrc0 band0 1k
Rb1 bsrc1 band1 1k
Rb2 bsrc2 band2 1k
Rb3 bsrc3 band3 1k
Xvco vreg 0 vctrl band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 vref pasco_vco
Xob vdd 0 p0 clkout pasco_outbuf
Cload clkout 0 50f
Xmf vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 pmux_front
* the transient's initial conditions (the circuit's own operating point, the ring's pair q0/q4
* set apart), or in the operating point's deck its guess (benches/mismatch_range.sh)
@IC@
.control
save v(p0) v(vreg) v(vctrl)
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
let pasco_tlast = time[length(time)-1]
echo "pasco_tend = $&pasco_tlast"
meas tran vreg_v avg v(vreg) from=@TMEAS0@ to=@TSTOP@
meas tran vctrl_v avg v(vctrl) from=@TMEAS0@ to=@TSTOP@
set wr_singlescale
set wr_vecnames
wrdata mismatch_range.dat v(p0) v(vreg)
.endc
.end
