* Development deck (benches/dev/ring_start.sh fills the fields marked with at-signs): the ring's
* start. pasco_bias, pasco_ldo and pasco_vco from {vdd}, as in the ring bench's deck
* (benches/ring_sweep.sp): every phase loaded by what it drives in pasco_pmux
* (benches/lib/pmux_front.sp) and p0 also by pasco_outbuf into 50 fF; vctrl and the band bits
* are DC levels through 1 kohm. Either a power-up (vdd ramped from 0 in 1 ns, en following
* through 1 kohm, the bias's fast start high until @TFST@ s, no initial condition on any node,
* uic) or, with RING_IC, the supply at {vdd} from the start and the transient started from the
* operating point that ngspice finds with the given nodes held, let go at t = 0. Control lines
* before the transient (RING_ALTER, RING_SHIFT: instance parameters such as delvtrand) go in
* just before it.
.include "@HEADER@"
.include "@NETLIST@"
.include "@KIT@"
@EXTRA@
.options method=trap klu
@FRONT@
Vdd vdd 0 @VDDSRC@
Ren vdd en 1k
Vfs fssrc 0 PWL(0 0 1n {vdd} @TFST@ {vdd} {@TFST@+20e-12} 0)
Rfs fssrc fsa 1k
Xfsb fsa vdd 0 fst BUFx2_ASAP7_75t_L
Xbias vdd 0 en vbn vbp vref fst pasco_bias
Xldo vdd 0 en vref vbn vreg pasco_ldo
Vctl vcsrc 0 @VCTRL@
Rctl vcsrc vctrl 1k
Vb0 bsrc0 0 @B0@
Vb1 bsrc1 0 @B1@
Vb2 bsrc2 0 @B2@
Vb3 bsrc3 0 @B3@
Rb0 bsrc0 band0 1k
Rb1 bsrc1 band1 1k
Rb2 bsrc2 band2 1k
Rb3 bsrc3 band3 1k
Xvco vreg 0 vctrl band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 vref pasco_vco
Xob vdd 0 p0 clkout pasco_outbuf
Cload clkout 0 50f
Xmf vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 pmux_front
@IC@
.control
save v(p0) v(vreg) v(en) v(vref) v(xvco.q0) v(xvco.q1) v(xvco.q2) v(xvco.q3) v(xvco.q4) v(xvco.q5) v(xvco.q6) v(xvco.q7) v(xvco.vsn) @SAVE@
@PRETRAN@
tran @TSTEP@ @TSTOP@ 0 @TSTEP@ @UIC@
let pasco_tlast = time[length(time)-1]
echo "pasco_tend = $&pasco_tlast"
set wr_singlescale
set wr_vecnames
wrdata ring_start.dat v(p0) v(vreg) v(en) v(vref) v(xvco.q0) v(xvco.q1) v(xvco.q2) v(xvco.q3) v(xvco.q4) v(xvco.q5) v(xvco.q6) v(xvco.q7) v(xvco.vsn) @SAVE@
.endc
.end
