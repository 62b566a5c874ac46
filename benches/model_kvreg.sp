* model bench, kvreg deck: the ring's frequency against vreg, on transistors. pasco_bias,
* pasco_ldo and pasco_vco from {vdd} as in the op deck (benches/model_op.sp), at its band and
* vctrl; every phase loaded by what it drives in the phase mux (as in benches/model_ring.sp) and p0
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
* what each phase drives in the mux: r_k (2/1 fins) with r_k's fan-out as one 4 + 4 fin
* inverter, and on p1..p7 the dummy dm_k (2/1 fins, its output on its wire)
.subckt pmux_front vdd vss p0 p1 p2 p3 p4 p5 p6 p7
Nr0n r0 p0 vss vss nmos_lvt nfin=2
Nr0p r0 p0 vdd vdd pmos_lvt nfin=1
Nl0n l0 r0 vss vss nmos_lvt nfin=4
Nl0p l0 r0 vdd vdd pmos_lvt nfin=4
Cwr0 r0 vss {cwire}
Cwl0 l0 vss {cwire}
Nr1n r1 p1 vss vss nmos_lvt nfin=2
Nr1p r1 p1 vdd vdd pmos_lvt nfin=1
Nl1n l1 r1 vss vss nmos_lvt nfin=4
Nl1p l1 r1 vdd vdd pmos_lvt nfin=4
Cwr1 r1 vss {cwire}
Cwl1 l1 vss {cwire}
Nr2n r2 p2 vss vss nmos_lvt nfin=2
Nr2p r2 p2 vdd vdd pmos_lvt nfin=1
Nl2n l2 r2 vss vss nmos_lvt nfin=4
Nl2p l2 r2 vdd vdd pmos_lvt nfin=4
Cwr2 r2 vss {cwire}
Cwl2 l2 vss {cwire}
Nr3n r3 p3 vss vss nmos_lvt nfin=2
Nr3p r3 p3 vdd vdd pmos_lvt nfin=1
Nl3n l3 r3 vss vss nmos_lvt nfin=4
Nl3p l3 r3 vdd vdd pmos_lvt nfin=4
Cwr3 r3 vss {cwire}
Cwl3 l3 vss {cwire}
Nr4n r4 p4 vss vss nmos_lvt nfin=2
Nr4p r4 p4 vdd vdd pmos_lvt nfin=1
Nl4n l4 r4 vss vss nmos_lvt nfin=4
Nl4p l4 r4 vdd vdd pmos_lvt nfin=4
Cwr4 r4 vss {cwire}
Cwl4 l4 vss {cwire}
Nr5n r5 p5 vss vss nmos_lvt nfin=2
Nr5p r5 p5 vdd vdd pmos_lvt nfin=1
Nl5n l5 r5 vss vss nmos_lvt nfin=4
Nl5p l5 r5 vdd vdd pmos_lvt nfin=4
Cwr5 r5 vss {cwire}
Cwl5 l5 vss {cwire}
Nr6n r6 p6 vss vss nmos_lvt nfin=2
Nr6p r6 p6 vdd vdd pmos_lvt nfin=1
Nl6n l6 r6 vss vss nmos_lvt nfin=4
Nl6p l6 r6 vdd vdd pmos_lvt nfin=4
Cwr6 r6 vss {cwire}
Cwl6 l6 vss {cwire}
Nr7n r7 p7 vss vss nmos_lvt nfin=2
Nr7p r7 p7 vdd vdd pmos_lvt nfin=1
Nl7n l7 r7 vss vss nmos_lvt nfin=4
Nl7p l7 r7 vdd vdd pmos_lvt nfin=4
Cwr7 r7 vss {cwire}
Cwl7 l7 vss {cwire}
Ndm1n dm1 p1 vss vss nmos_lvt nfin=2
Ndm1p dm1 p1 vdd vdd pmos_lvt nfin=1
Cwdm1 dm1 vss {cwire}
Ndm2n dm2 p2 vss vss nmos_lvt nfin=2
Ndm2p dm2 p2 vdd vdd pmos_lvt nfin=1
Cwdm2 dm2 vss {cwire}
Ndm3n dm3 p3 vss vss nmos_lvt nfin=2
Ndm3p dm3 p3 vdd vdd pmos_lvt nfin=1
Cwdm3 dm3 vss {cwire}
Ndm4n dm4 p4 vss vss nmos_lvt nfin=2
Ndm4p dm4 p4 vdd vdd pmos_lvt nfin=1
Cwdm4 dm4 vss {cwire}
Ndm5n dm5 p5 vss vss nmos_lvt nfin=2
Ndm5p dm5 p5 vdd vdd pmos_lvt nfin=1
Cwdm5 dm5 vss {cwire}
Ndm6n dm6 p6 vss vss nmos_lvt nfin=2
Ndm6p dm6 p6 vdd vdd pmos_lvt nfin=1
Cwdm6 dm6 vss {cwire}
Ndm7n dm7 p7 vss vss nmos_lvt nfin=2
Ndm7p dm7 p7 vdd vdd pmos_lvt nfin=1
Cwdm7 dm7 vss {cwire}
.ends pmux_front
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
