* model bench, ISF deck: the ring's impulse sensitivity function, on transistors. pasco_bias,
* pasco_ldo and pasco_vco from {vdd} as in the kvreg deck (benches/model_kvreg.sp), at the band
* and vctrl of 3.5 GHz, vref straight into the LDO; every phase loaded by what it drives in the
* phase mux (benches/lib/pmux_front.sp) and p0 also by pasco_outbuf into 50 fF. A bench-side
* source Ikick puts short current pulses into the ring's node q0: triangles @KWIDTH@ s wide at
* the base, at the times of the PWL below, each of charge @QKICK@ C into the node in one run and
* of the same charge out of it in the other (the bench runs this deck twice, side by side). The
* phase shift that a kick leaves is half the difference of the two runs' p0 edge times, after
* the kick against before it (pasco_measure isf --ref-kick -1): the two runs share every
* breakpoint, so what the kicks' breakpoints do to the time step cancels, and so does any
* even-order part of the response; a run without kicks as the reference gave a mean shift a
* third of the largest (docs/notes/model-noise-stage.md). Both runs start (uic) from the op
* deck's operating point with the ring's pair q0/q4 set apart, as the kvreg and divider decks do
* (benches/model_kvreg.sp says why), and are the same until the first kick. Saved: p0 for the
* phase, and the ring's eight nodes, vsn, vreg, vctrl and vref, whose values in one cycle before
* the first kick are the bias points of the noise deck (benches/model_noise.sp).
* benches/model.sh fills in the fields marked with at-signs.
.include "@HEADER@"
.include "@NETLIST@"
.include "@KIT@"
.options method=trap klu abstol=1e-10
* what each phase drives in the mux (benches/lib/pmux_front.sp, as in the ring bench's deck)
.include "@FRONT@"
Vdd vdd 0 {vdd}
Ven ensrc 0 {vdd}
Ren ensrc ena 1k
Xenb ena vdd 0 en BUFx2_ASAP7_75t_L
Vfst fstsrc 0 0
Rfst fstsrc fst 1k
Xbias vdd 0 en vbn vbp vref fst pasco_bias
Vkick vrefl vref 0
Xldo vdd 0 en vrefl vbn vreg pasco_ldo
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
* the kicks: current from ground into q0 (a bench-side probe: a measurement's stimulus)
Ikick 0 xvco.q0 PWL(@KPWL@)
.include "@IC@"
.control
save v(p0) v(xvco.q0) v(xvco.q1) v(xvco.q2) v(xvco.q3) v(xvco.q4) v(xvco.q5) v(xvco.q6) v(xvco.q7) v(xvco.vsn) v(vreg) v(vctrl) v(vref)
tran @TSTEP@ @TSTOP@ 0 @TSTEP@ uic
let pasco_tlast = time[length(time)-1]
echo "pasco_tend = $&pasco_tlast"
set wr_singlescale
set wr_vecnames
wrdata @OUT@ v(p0) v(xvco.q0) v(xvco.q1) v(xvco.q2) v(xvco.q3) v(xvco.q4) v(xvco.q5) v(xvco.q6) v(xvco.q7) v(xvco.vsn) v(vreg) v(vctrl) v(vref)
.endc
.end
