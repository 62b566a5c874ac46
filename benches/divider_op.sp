* divider bench, deck 1: the operating point of the ring's supply chain, written as initial
* conditions for deck 2 (benches/divider_case.sp), whose own operating point does not converge
* with the divider's dynamic flops on it (docs/notes/divider-op-start.md).
* pasco_bias, pasco_ldo and pasco_vco from {vdd}; en through 1 kohm into a kit buffer (BUFx2);
* the band code and vctrl as DC levels through 1 kohm. The phases carry no load here: deck 2
* starts the divider's nodes at 0 V.
* benches/divider.sh fills in the fields marked with at-signs.
.include "@HEADER@"
.include "@NETLIST@"
@RINGCELLS@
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
.control
op
wrnodev @OPIC@
echo "pasco_op_done = 1"
.endc
.end
