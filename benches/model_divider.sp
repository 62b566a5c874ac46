* model bench, divider deck: the divider's delays and the phase spacing at ck, on transistors
* behind the real ring, without the logic.
* pasco_bias, pasco_ldo and pasco_vco from {vdd} (en through 1 kohm into BUFx2; the band code
* and vctrl DC levels through 1 kohm) give p0..p7 to pasco_pmux -> ck -> pasco_counter -> tc ->
* pasco_retime -> fb, wired as in spice/pasco_pll.sp (ld = tc, the retime flop clocked by ck);
* p0 also drives pasco_outbuf into 50 fF, and fb a kit inverter (INVx2), the PFD's input. The
* logic's outputs are replaced by their values: the counter's n (9: the shortest division) as
* DC levels, the mux's sel as PWL levels with 20 ps edges, each through 1 kohm into a kit buffer
* (BUFx2), as the logic's outputs reach the blocks in the loop deck; rstb a PWL with a 20 ps
* edge through 1 kohm into BUFx2, released at @TRST@ s. sel steps 0, 1, ..., 7, one step a
* segment of @TSEG@ s (about 2.5 divisions): the mux loads it at the next tc and its pointer
* steps one eighth at the ck edge after, so that in each segment's second half ck carries
* phase k's edge (k = sel).
* The analysis starts (uic) from the operating point of the supply chain and the ring (the
* model bench's op deck, benches/divider_op.sp; q0 high, q4 low, released at t = 0); every
* divider node starts at 0 V. That pair is set apart because this deck starts from an operating
* point, where the ring's own start-up (spice/pasco_vco.sp) has ended: a start from there must
* set a pair apart itself. The ring bench proves the start from a power-up.
* benches/model.sh fills in the fields marked with at-signs.
.include "@HEADER@"
.include "@NETLIST@"
.include "@KIT@"
.options method=trap klu abstol=1e-10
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
* ---- the divider, wired as in pasco_pll
Xpmux vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 sel0 sel1 sel2 tc ck pasco_pmux
Xcnt vdd 0 ck n0 n1 n2 n3 rstb tc pasco_counter
Xret vdd 0 tc ck fb fbb pasco_retime
Xob vdd 0 p0 clkout pasco_outbuf
Cload clkout 0 50f
Xfbl fb vdd 0 fbl INVx2_ASAP7_75t_L
* ---- reset, released at @TRST@ s
Vrst rstsrc 0 PWL(0 0 @TRST@ 0 @TRST2@ {vdd})
Rrst rstsrc rsta 1k
Xrstbuf rsta vdd 0 rstb BUFx2_ASAP7_75t_L
* ---- the logic's outputs as levels: n = 9, sel stepped
Vn0 nsrc0 0 {vdd}
Vn1 nsrc1 0 0
Vn2 nsrc2 0 0
Vn3 nsrc3 0 {vdd}
Rn0 nsrc0 a_n0 1k
Rn1 nsrc1 a_n1 1k
Rn2 nsrc2 a_n2 1k
Rn3 nsrc3 a_n3 1k
Xnb0 a_n0 vdd 0 n0 BUFx2_ASAP7_75t_L
Xnb1 a_n1 vdd 0 n1 BUFx2_ASAP7_75t_L
Xnb2 a_n2 vdd 0 n2 BUFx2_ASAP7_75t_L
Xnb3 a_n3 vdd 0 n3 BUFx2_ASAP7_75t_L
Vs0 ssrc0 0 PWL(@S0@)
Vs1 ssrc1 0 PWL(@S1@)
Vs2 ssrc2 0 PWL(@S2@)
Rs0 ssrc0 a_s0 1k
Rs1 ssrc1 a_s1 1k
Rs2 ssrc2 a_s2 1k
Xsb0 a_s0 vdd 0 sel0 BUFx2_ASAP7_75t_L
Xsb1 a_s1 vdd 0 sel1 BUFx2_ASAP7_75t_L
Xsb2 a_s2 vdd 0 sel2 BUFx2_ASAP7_75t_L
* ---- initial conditions: the op deck's operating point, the ring started
.include "@IC@"
.control
save v(p0) v(ck) v(tc) v(fb) v(vreg)
tran @TSTEP@ @TSTOP@ 0 @TSTEP@ uic
let pasco_tlast = time[length(time)-1]
echo "pasco_tend = $&pasco_tlast"
meas tran vreg_v avg v(vreg) from=@TRST@ to=@TSTOP@
set wr_singlescale
set wr_vecnames
wrdata model_divider.dat v(p0) v(ck) v(tc) v(fb) v(vreg)
.endc
.end
