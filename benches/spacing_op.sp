* spacing bench, deck 1 (one a seed): the operating point of the ring's supply chain with the
* seed's thresholds, written as initial conditions for deck 2 (benches/spacing_seed.sp), whose
* own operating point does not converge with the divider's dynamic flops on it
* (docs/notes/divider-op-start.md).
* pasco_bias, pasco_ldo and pasco_vco (the seed's copies: every FinFET's delvtrand on its line)
* from {vdd}; en through 1 kohm into a kit buffer (BUFx2); the bias's fast-start input low; the
* start band's code and the hold level on vctrl as DC levels through 1 kohm. The guess
* (.nodeset) of vreg, vref and the ring's nodes is the model bench's (benches/model_op.sp), which
* an operating point at ff_cold, -40 C needed (docs/notes/vco-sweep-op-start.md).
* benches/spacing.sh fills in the fields marked with at-signs.
.include "@HEADER@"
.include "@NETLIST@"
.include "@KIT@"
.options method=trap klu gminsteps=0 noopiter
Vdd vdd 0 {vdd}
Ven ensrc 0 {vdd}
Ren ensrc ena 1k
Xenb ena vdd 0 en BUFx2_ASAP7_75t_L
Vfst fstsrc 0 0
Rfst fstsrc fst 1k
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
.nodeset v(vreg)=0.55 v(vref)=0.55 v(xvco.q0)=0.29 v(xvco.q1)=0.29 v(xvco.q2)=0.29 v(xvco.q3)=0.29
+ v(xvco.q4)=0.29 v(xvco.q5)=0.29 v(xvco.q6)=0.29 v(xvco.q7)=0.29
.control
op
wrnodev spacing_op.ic
print v(vreg) v(vref)
let vreg_op = v(vreg)
echo "vreg_op = $&vreg_op"
let vref_op = v(vref)
echo "vref_op = $&vref_op"
echo "pasco_op_done = 1"
.endc
.end
