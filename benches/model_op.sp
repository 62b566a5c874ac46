* model bench, op deck: the operating point of the ring's supply chain at the divider deck's
* band and vctrl, written as initial conditions for the kvreg and divider decks
* (benches/model_kvreg.sp, benches/model_divider.sp), whose own operating points do not
* converge with the divider's dynamic flops on them (docs/notes/divider-op-start.md). The deck
* of benches/divider_op.sp, and for the kvreg deck the LDO's vref input behind a 0 V source
* Vkick from the bias's vref (0 V here, so the point is the loop's).
* pasco_bias, pasco_ldo and pasco_vco from {vdd}; en through 1 kohm into a kit buffer (BUFx2);
* the band code and vctrl as DC levels through 1 kohm. The phases carry no load here: the
* decks that start from this point start their loads' nodes at 0 V.
* benches/model.sh fills in the fields marked with at-signs.
.include "@HEADER@"
.include "@NETLIST@"
.include "@KIT@"
.options method=trap klu gminsteps=0 noopiter
Vdd vdd 0 {vdd}
Ven ensrc 0 {vdd}
Ren ensrc ena 1k
Xenb ena vdd 0 en BUFx2_ASAP7_75t_L
* the bias's fast-start input held low: this deck starts from an operating point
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
* a guess for the operating point, as the ring sweep's (benches/lib/ring_sweep.sh): vreg and vref
* at 0.55 V, their design level, and the ring's nodes at 0.29 V, about half of it. Without it,
* at ff_cold, band 9 at 0.3214 V (the 3.5 GHz point of the ring table at the loop's 5 ps step),
* source stepping met a singular matrix at a ring node and the transient op stopped
* ("Timestep too small"); with it the same deck converged (docs/notes/model-op-guess.md)
.nodeset v(vreg)=0.55 v(vref)=0.55 v(xvco.q0)=0.29 v(xvco.q1)=0.29 v(xvco.q2)=0.29 v(xvco.q3)=0.29
+ v(xvco.q4)=0.29 v(xvco.q5)=0.29 v(xvco.q6)=0.29 v(xvco.q7)=0.29
.control
op
wrnodev model_op.ic
echo "pasco_op_done = 1"
.endc
.end
