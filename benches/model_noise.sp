* model bench, ring noise deck: the current noise into the ring's node q0 at bias points of the
* cycle, on transistors. pasco_vco alone, every one of its nodes that moves within a cycle held by
* a bench-side source at the value that the ISF deck (benches/model_isf.sp) had at that point of
* one cycle before its first kick: the eight ring nodes q0..q7 and vsn, with vreg, vctrl, vfix (the
* bias's vref) and the band bits; x0..x3 (the band capacitors' nodes, static) find their own
* level. A held node takes every noise current of the devices whose drains or sources sit on it,
* so the source Vq0's current is the noise that the devices on q0 put into q0 (its three
* inverters' drains, the band capacitors' and the phase buffer's gates): `.noise` of Vq0's
* current, read as a voltage across a 1-ohm transresistance (Hq0, part of the probe), from 1 kHz
* to 1 GHz at each point, and an AC analysis at 1 GHz for the node's capacitance there,
* -Im(I(Vq0)) / (2 pi 1 GHz). The probe sources are a measurement at a frozen bias point, not a
* stand-in in the product. Then the footers' noise: vsn's footers (the fixed one, the one on
* vctrl and the PMOS lift) at the cycle's mean vsn, vreg, vctrl and vfix, with every ring node
* held at that vsn so that the ring's NMOS devices carry no current and add no noise to vsn:
* `.noise` of Vsn's current (Hsn, 1 ohm) referred to Vctl's input, the footers' noise as a noise
* voltage on vctrl (what a noise current into vsn does to the ring is what a change of vctrl
* that moves the footers' current as much does), nz_foot.txt. The supply chain's noise is not
* in these figures. No KLU (it breaks `.noise` in ngspice).
* benches/model.sh fills in the fields marked with at-signs: the control block's list alters
* the sources to each point's values, runs the two analyses and writes nz_<j>.txt and
* "cnode_<j> = C".
.include "@HEADER@"
.include "@NETLIST@"
.options abstol=1e-12
Vreg vreg 0 0
Vctl vctrl 0 dc 0 ac 1
Vfix vfix 0 0
Vb0 band0 0 {@B0@*vdd}
Vb1 band1 0 {@B1@*vdd}
Vb2 band2 0 {@B2@*vdd}
Vb3 band3 0 {@B3@*vdd}
Xvco vreg 0 vctrl band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 vfix pasco_vco
Vq0 xvco.q0 0 dc 0 ac 1
Hq0 hq0 0 Vq0 1
Vq1 xvco.q1 0 0
Vq2 xvco.q2 0 0
Vq3 xvco.q3 0 0
Vq4 xvco.q4 0 0
Vq5 xvco.q5 0 0
Vq6 xvco.q6 0 0
Vq7 xvco.q7 0 0
Vsn xvco.vsn 0 0
Hsn hsn 0 Vsn 1
.control
set wr_singlescale
set wr_vecnames
@POINTS@
echo "pasco_noise_done = 1"
.endc
.end
