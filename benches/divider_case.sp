* divider bench, deck 2: one case of the ratio, the divider on transistors behind the real ring,
* the logic under d_cosim.
* pasco_bias, pasco_ldo and pasco_vco from {vdd} (en through 1 kohm into BUFx2; band code and
* vctrl DC levels through 1 kohm) give p0..p7 to pasco_pmux -> ck -> pasco_counter -> tc ->
* pasco_retime -> fb, wired as in spice/pasco_pll.sp (ld = tc, retime clocked by ck); p0 also
* drives pasco_outbuf into 50 fF, the serializer's clock input. fb loads a kit inverter (INVx2)
* for the PFD's input and drives the logic (pasco_logic, build/cosim/pasco_logic.so) through
* adc_bridge; the logic's n and sel reach the counter and the mux through dac_bridge (20 ps
* edges) and kit buffers (BUFx2). M and F are DC levels on the logic's preset pins through
* adc_bridge (its preset start; out[21:7] unwired); rstb is a PWL with a
* 20 ps edge through 1 kohm into BUFx2, to the counter and the logic. Every XSPICE delay is set
* (1 ps). The analysis starts (uic) from deck 1's operating point of the supply chain and the
* ring (q0 high, q4 low, released at t = 0); every divider node starts at 0 V. The pair is set
* apart because the deck starts from an operating point, not a power-up: the ring's own start-up
* is off there (its timer node at vreg), and from the symmetric point that deck 1 finds the ring
* could latch (docs/notes/vco-ring-dead-state.md); the ring bench proves the start from a power-up.
* benches/divider.sh fills in the fields marked with at-signs.
.include "@HEADER@"
.include "@NETLIST@"
@RINGCELLS@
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
* ---- the logic: its preset start (in[5] high) with M and F as DC levels on its preset pins,
* clocked by fb; the reference, up and dn held low (the fb domain does not read them)
@MFSRC@
Vpre pre 0 {vdd}
Vlow lowl 0 0
.model pasco_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
* in[28:0] = {M, F, preset, dn, up, rstb, fb, ref}, listed from in[28] down
Aadc [ m3 m2 m1 m0 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 pre lowl lowl rstb fb lowl ]
+ [ di28 di27 di26 di25 di24 di23 di22 di21 di20 di19 di18 di17 di16 di15 di14 di13 di12 di11 di10 di9 di8 di7 di6 di5 di4 di3 di2 di1 di0 ] pasco_adc
.model pasco_cosim d_cosim(simulation="@COSIM@" delay=1e-12 queue_size=1024)
Alogic [ di28 di27 di26 di25 di24 di23 di22 di21 di20 di19 di18 di17 di16 di15 di14 di13 di12 di11 di10 di9 di8 di7 di6 di5 di4 di3 di2 di1 di0 ]
+ [ do21 do20 do19 do18 do17 do16 do15 do14 do13 do12 do11 do10 do9 do8 do7 do6 do5 do4 do3 do2 do1 do0 ] pasco_cosim
.model pasco_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=2e-11 t_fall=2e-11)
Adac [ do6 do5 do4 do3 do2 do1 do0 ] [ a_s2 a_s1 a_s0 a_n3 a_n2 a_n1 a_n0 ] pasco_dac
Xsb2 a_s2 vdd 0 sel2 BUFx2_ASAP7_75t_L
Xsb1 a_s1 vdd 0 sel1 BUFx2_ASAP7_75t_L
Xsb0 a_s0 vdd 0 sel0 BUFx2_ASAP7_75t_L
Xnb3 a_n3 vdd 0 n3 BUFx2_ASAP7_75t_L
Xnb2 a_n2 vdd 0 n2 BUFx2_ASAP7_75t_L
Xnb1 a_n1 vdd 0 n1 BUFx2_ASAP7_75t_L
Xnb0 a_n0 vdd 0 n0 BUFx2_ASAP7_75t_L
* ---- initial conditions: deck 1's operating point, the ring started
.include "@IC@"
.control
save v(p0) v(ck) v(fb) v(clkout) v(vreg) v(sel0) v(sel1) v(sel2) v(n0) v(n3)
tran @TSTEP@ @TSTOP@ 0 @TSTEP@ uic
let pasco_tlast = time[length(time)-1]
echo "pasco_tend = $&pasco_tlast"
set wr_singlescale
set wr_vecnames
wrdata divider_@CASE@.dat v(p0) v(ck) v(fb) v(clkout) v(vreg) v(sel0) v(sel1) v(sel2) v(n0) v(n3)
rusage trantime traniter tranpoints
.endc
.end
