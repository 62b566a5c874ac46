* model bench, kvreg deck: the ring's frequency against vreg, on transistors. pasco_bias,
* pasco_ldo and pasco_vco from {vdd} as in the op deck (benches/model_op.sp), at its band and
* vctrl; every phase loaded by what it drives in the phase mux (benches/lib/pmux_front.sp) and p0
* also by pasco_outbuf into 50 fF. vreg is moved by the LDO itself: its vref input sits behind
* a source Vkick from the bias's vref that is 0 V, then -@KICK@ V, then +@KICK@ V, each for
* @TSEG@ s (20 ps edges); the LDO follows (its unity-gain loop), the ring's footer stays on
* the bias's vref and vctrl on its level, so the frequency moves by vreg alone. The bench reads
* p0's frequency and vreg's mean over the last @TMEAS@ s of each segment.
* The analysis starts (uic) from the op deck's operating point (q0 high, q4 low, released at
* t = 0); the loads' nodes start at 0 V. That pair is set apart because this deck starts from an
* operating point, not a power-up: there the ring's own start-up is off (its timer node at vreg),
* and the symmetric point that the op deck finds would otherwise let the ring start from numerical
* noise or latch (docs/notes/vco-ring-dead-state.md); the ring bench proves the start from a
* power-up. benches/model.sh fills in the fields marked with
* at-signs.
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
Vkick vrefl vref PWL(@KICKPWL@)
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
.include "@IC@"
.control
save v(p0) v(vreg)
tran @TSTEP@ @TSTOP@ 0 @TSTEP@ uic
let pasco_tlast = time[length(time)-1]
echo "pasco_tend = $&pasco_tlast"
set wr_singlescale
set wr_vecnames
wrdata model_kvreg.dat v(p0) v(vreg)
.endc
.end
