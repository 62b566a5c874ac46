* pasco_pmux: the eight-to-one phase mux. ck = OR_i (p_i AND en_i) with one-hot enables; the
* select moves forward by one eighth of Tvco in a VCO period, glitch-free.
*
* Behaviour (docs/architecture.md, fractional division by multiphase switching): a pointer
* ptr (0..7) and a target. At the ck rising edge at which ld is high, the target takes
* sel = 4*sel2 + 2*sel1 + sel0. At every ck rising edge at which ptr != target, ptr steps by
* +1 (mod 8): that VCO period is then 9/8 Tvco long. en_i is a flop on the rising edge of
* p((i+5) mod 8), with D = (ptr == i): it clears Tvco/8 after p_i falls and the next one sets
* an eighth later, while both phases are low, so ck is low through the hand-over.
* No reset: ptr is a Gray code (every state valid) and the target a binary word, so from any
* power-up state ptr walks to the target and the en register, fed by a one-hot decode of ptr,
* holds exactly one enable after one VCO period. Without any ld (the ring bench) ck runs at
* the ring's frequency on the phase of the power-up target.
*
* Topology (332 devices):
*   r_k = NOT p_k       8 inverters, 2/1 fins: the first stage restores full vdd swing (its
*                       threshold below vreg/2, the PMOS only weakly on with p_k at vreg);
*                       every phase sees one of them. r_k is also p_(k+4) in logic.
*   en_i flops          TSPC (as in pasco_retime) clocked by r_(i+1) = p(i+5); stage 1 is a
*                       NAND3 of the Gray literals of i (the decode of ptr == i); the stage-3
*                       output is enb_i = NOT en_i, held while p(i+5) is low (p_i high)
*   s_i = NOR(r_i, enb_i) = p_i AND en_i; ck = NAND(NOR4(s0..s3), NOR4(s4..s7)), then two
*                       inverters (2/2, 6/6 fins) to drive the counter, the retime flop and the
*                       mux's own flops
*   ptr                 3 TSPC flops on ck holding the Gray code g2 g1 g0, static outputs g_k,
*                       gb_k. A Gray code changes one bit a step, so the decode of the other
*                       six values cannot glitch while ptr settles: the en flops sample at
*                       every eighth of Tvco, some always near a ptr change.
*   target              3 TSPC flops on ck, d = ld ? sel_k : t_k (transmission-gate muxes)
*   compare, increment  pass-gate XORs: a = g2^g1, pp = a^g0 (ptr in binary is g2, a, pp);
*                       e2 = g2^t2, e1 = a^t1, e0 = pp^t0; eq = NOR(e2, e1, e0), ne = NOT eq.
*                       Gray increment when ne: toggle g0 when pp = 0, g1 when pp = 1 and g0 = 1,
*                       g2 when pp = 1 and g0 = 0 (three NOR gates, transmission-gate muxes).
* Timing: ptr settles about 40 ps after the ck edge, well inside the 5/8 Tvco (156 ps at
*   4 GHz) before the first en flop that it feeds samples.
* Sizes: one fin for logic, 2 fins on series PMOS (NOR gates) and the TSPC stage-2 pull-down.
* Measured: `signoff sim signoff/pasco.toml divider --corner tt --out build/signoff/divider_tt`
*   (run folder build/signoff/divider_tt/spec/divider/tt; the blocks as they stand, the last 16
*   fb periods averaged): ring at band 6, vctrl 0.325 V, Tvco 309.4 ps; ratio_err_ppm_a = -0.36
*   (M 12, Fi 3), _b = 2.12 (M 9, Fi 7), _c = -0.16 (M 14, integer); ck_min_high_ps = 153.4,
*   ck_min_low_ps = 145.5 (no glitch); clkout_rise_ps = 17.1 (20-80 %, 50 fF); vreg 0.551 V.
* An earlier run: `signoff sim signoff/pasco.toml divider --corner tt` (run folder
*   build/signoff/pasco.sim.divider/spec/divider/tt; first run, the last 12 fb periods averaged,
*   outbuf with 3/3, 10/10, 32/32 fins): ring at band 6, vctrl 0.325 V, Tvco 304.5 ps (3.28 GHz);
*   ratio_err_ppm_a = -41.2 (M 12, Fi 3), _b = -43.6 (M 9, Fi 7), _c = -2.0 (M 14, integer);
*   ck_min_high_ps = 151.0, ck_min_low_ps = 147.2 (no short pulse: no glitch from reset's
*   release on); clkout_rise_ps = 25.0. The fractional errors come from the ring's uneven phase
*   spacing over a window of 12 divisions (docs/notes/divider-ratio-window.md); the bench now
*   averages 16. Single stepped ck periods read 1.11 to 1.15 Tvco (9/8 nominal).
*   Own deck (ngspice -b in /tmp/pasco_runs/divider, static n = 12, sel = 3): fb period
*   3750 ps = 12.0 Tvco; ptr settled on the target.
*   Not run yet: ss_hot and ff_cold (started, cut short for time), mismatch.
*   Device count 332, over the 250 aimed at: the en flops' decode (8 x 13) and the Gray
*   pointer's compare and increment (72) are the bulk.
*   Known: an operating point with this mux on the ring (the ring bench's start) did not
*   converge in a test deck (docs/notes/divider-op-start.md).
.subckt pasco_pmux vdd vss p0 p1 p2 p3 p4 p5 p6 p7 sel0 sel1 sel2 ld ck
* level restoring inverters: r_k = NOT p_k at full vdd swing (r_k = p_(k+4) logically)
Nr0n r0 p0 vss vss nmos_lvt nfin=2
Nr0p r0 p0 vdd vdd pmos_lvt nfin=1
Nr1n r1 p1 vss vss nmos_lvt nfin=2
Nr1p r1 p1 vdd vdd pmos_lvt nfin=1
Nr2n r2 p2 vss vss nmos_lvt nfin=2
Nr2p r2 p2 vdd vdd pmos_lvt nfin=1
Nr3n r3 p3 vss vss nmos_lvt nfin=2
Nr3p r3 p3 vdd vdd pmos_lvt nfin=1
Nr4n r4 p4 vss vss nmos_lvt nfin=2
Nr4p r4 p4 vdd vdd pmos_lvt nfin=1
Nr5n r5 p5 vss vss nmos_lvt nfin=2
Nr5p r5 p5 vdd vdd pmos_lvt nfin=1
Nr6n r6 p6 vss vss nmos_lvt nfin=2
Nr6p r6 p6 vdd vdd pmos_lvt nfin=1
Nr7n r7 p7 vss vss nmos_lvt nfin=2
Nr7p r7 p7 vdd vdd pmos_lvt nfin=1
* enable flops: en_i on the rising edge of r_(i+1) = p_(i+5); stage 1 NAND3 of the Gray literals of i;
* stage 3 enb_i = NOT en_i
Ne0p10 e0_a gb2 vdd vdd pmos_lvt nfin=1
Ne0p11 e0_a gb1 vdd vdd pmos_lvt nfin=1
Ne0p12 e0_a gb0 vdd vdd pmos_lvt nfin=1
Ne0pc1 e0_x r1 e0_a vdd pmos_lvt nfin=1
Ne0n10 e0_x gb2 e0_n0 vss nmos_lvt nfin=1
Ne0n11 e0_n0 gb1 e0_n1 vss nmos_lvt nfin=1
Ne0n12 e0_n1 gb0 vss vss nmos_lvt nfin=1
Ne0pc2 e0_y r1 vdd vdd pmos_lvt nfin=1
Ne0n2 e0_y e0_x e0_b vss nmos_lvt nfin=2
Ne0nc2 e0_b r1 vss vss nmos_lvt nfin=2
Ne0p3 enb0 e0_y vdd vdd pmos_lvt nfin=2
Ne0nc3 enb0 r1 e0_c vss nmos_lvt nfin=1
Ne0n3 e0_c e0_y vss vss nmos_lvt nfin=1
Ne1p10 e1_a gb2 vdd vdd pmos_lvt nfin=1
Ne1p11 e1_a gb1 vdd vdd pmos_lvt nfin=1
Ne1p12 e1_a g0 vdd vdd pmos_lvt nfin=1
Ne1pc1 e1_x r2 e1_a vdd pmos_lvt nfin=1
Ne1n10 e1_x gb2 e1_n0 vss nmos_lvt nfin=1
Ne1n11 e1_n0 gb1 e1_n1 vss nmos_lvt nfin=1
Ne1n12 e1_n1 g0 vss vss nmos_lvt nfin=1
Ne1pc2 e1_y r2 vdd vdd pmos_lvt nfin=1
Ne1n2 e1_y e1_x e1_b vss nmos_lvt nfin=2
Ne1nc2 e1_b r2 vss vss nmos_lvt nfin=2
Ne1p3 enb1 e1_y vdd vdd pmos_lvt nfin=2
Ne1nc3 enb1 r2 e1_c vss nmos_lvt nfin=1
Ne1n3 e1_c e1_y vss vss nmos_lvt nfin=1
Ne2p10 e2_a gb2 vdd vdd pmos_lvt nfin=1
Ne2p11 e2_a g1 vdd vdd pmos_lvt nfin=1
Ne2p12 e2_a g0 vdd vdd pmos_lvt nfin=1
Ne2pc1 e2_x r3 e2_a vdd pmos_lvt nfin=1
Ne2n10 e2_x gb2 e2_n0 vss nmos_lvt nfin=1
Ne2n11 e2_n0 g1 e2_n1 vss nmos_lvt nfin=1
Ne2n12 e2_n1 g0 vss vss nmos_lvt nfin=1
Ne2pc2 e2_y r3 vdd vdd pmos_lvt nfin=1
Ne2n2 e2_y e2_x e2_b vss nmos_lvt nfin=2
Ne2nc2 e2_b r3 vss vss nmos_lvt nfin=2
Ne2p3 enb2 e2_y vdd vdd pmos_lvt nfin=2
Ne2nc3 enb2 r3 e2_c vss nmos_lvt nfin=1
Ne2n3 e2_c e2_y vss vss nmos_lvt nfin=1
Ne3p10 e3_a gb2 vdd vdd pmos_lvt nfin=1
Ne3p11 e3_a g1 vdd vdd pmos_lvt nfin=1
Ne3p12 e3_a gb0 vdd vdd pmos_lvt nfin=1
Ne3pc1 e3_x r4 e3_a vdd pmos_lvt nfin=1
Ne3n10 e3_x gb2 e3_n0 vss nmos_lvt nfin=1
Ne3n11 e3_n0 g1 e3_n1 vss nmos_lvt nfin=1
Ne3n12 e3_n1 gb0 vss vss nmos_lvt nfin=1
Ne3pc2 e3_y r4 vdd vdd pmos_lvt nfin=1
Ne3n2 e3_y e3_x e3_b vss nmos_lvt nfin=2
Ne3nc2 e3_b r4 vss vss nmos_lvt nfin=2
Ne3p3 enb3 e3_y vdd vdd pmos_lvt nfin=2
Ne3nc3 enb3 r4 e3_c vss nmos_lvt nfin=1
Ne3n3 e3_c e3_y vss vss nmos_lvt nfin=1
Ne4p10 e4_a g2 vdd vdd pmos_lvt nfin=1
Ne4p11 e4_a g1 vdd vdd pmos_lvt nfin=1
Ne4p12 e4_a gb0 vdd vdd pmos_lvt nfin=1
Ne4pc1 e4_x r5 e4_a vdd pmos_lvt nfin=1
Ne4n10 e4_x g2 e4_n0 vss nmos_lvt nfin=1
Ne4n11 e4_n0 g1 e4_n1 vss nmos_lvt nfin=1
Ne4n12 e4_n1 gb0 vss vss nmos_lvt nfin=1
Ne4pc2 e4_y r5 vdd vdd pmos_lvt nfin=1
Ne4n2 e4_y e4_x e4_b vss nmos_lvt nfin=2
Ne4nc2 e4_b r5 vss vss nmos_lvt nfin=2
Ne4p3 enb4 e4_y vdd vdd pmos_lvt nfin=2
Ne4nc3 enb4 r5 e4_c vss nmos_lvt nfin=1
Ne4n3 e4_c e4_y vss vss nmos_lvt nfin=1
Ne5p10 e5_a g2 vdd vdd pmos_lvt nfin=1
Ne5p11 e5_a g1 vdd vdd pmos_lvt nfin=1
Ne5p12 e5_a g0 vdd vdd pmos_lvt nfin=1
Ne5pc1 e5_x r6 e5_a vdd pmos_lvt nfin=1
Ne5n10 e5_x g2 e5_n0 vss nmos_lvt nfin=1
Ne5n11 e5_n0 g1 e5_n1 vss nmos_lvt nfin=1
Ne5n12 e5_n1 g0 vss vss nmos_lvt nfin=1
Ne5pc2 e5_y r6 vdd vdd pmos_lvt nfin=1
Ne5n2 e5_y e5_x e5_b vss nmos_lvt nfin=2
Ne5nc2 e5_b r6 vss vss nmos_lvt nfin=2
Ne5p3 enb5 e5_y vdd vdd pmos_lvt nfin=2
Ne5nc3 enb5 r6 e5_c vss nmos_lvt nfin=1
Ne5n3 e5_c e5_y vss vss nmos_lvt nfin=1
Ne6p10 e6_a g2 vdd vdd pmos_lvt nfin=1
Ne6p11 e6_a gb1 vdd vdd pmos_lvt nfin=1
Ne6p12 e6_a g0 vdd vdd pmos_lvt nfin=1
Ne6pc1 e6_x r7 e6_a vdd pmos_lvt nfin=1
Ne6n10 e6_x g2 e6_n0 vss nmos_lvt nfin=1
Ne6n11 e6_n0 gb1 e6_n1 vss nmos_lvt nfin=1
Ne6n12 e6_n1 g0 vss vss nmos_lvt nfin=1
Ne6pc2 e6_y r7 vdd vdd pmos_lvt nfin=1
Ne6n2 e6_y e6_x e6_b vss nmos_lvt nfin=2
Ne6nc2 e6_b r7 vss vss nmos_lvt nfin=2
Ne6p3 enb6 e6_y vdd vdd pmos_lvt nfin=2
Ne6nc3 enb6 r7 e6_c vss nmos_lvt nfin=1
Ne6n3 e6_c e6_y vss vss nmos_lvt nfin=1
Ne7p10 e7_a g2 vdd vdd pmos_lvt nfin=1
Ne7p11 e7_a gb1 vdd vdd pmos_lvt nfin=1
Ne7p12 e7_a gb0 vdd vdd pmos_lvt nfin=1
Ne7pc1 e7_x r0 e7_a vdd pmos_lvt nfin=1
Ne7n10 e7_x g2 e7_n0 vss nmos_lvt nfin=1
Ne7n11 e7_n0 gb1 e7_n1 vss nmos_lvt nfin=1
Ne7n12 e7_n1 gb0 vss vss nmos_lvt nfin=1
Ne7pc2 e7_y r0 vdd vdd pmos_lvt nfin=1
Ne7n2 e7_y e7_x e7_b vss nmos_lvt nfin=2
Ne7nc2 e7_b r0 vss vss nmos_lvt nfin=2
Ne7p3 enb7 e7_y vdd vdd pmos_lvt nfin=2
Ne7nc3 enb7 r0 e7_c vss nmos_lvt nfin=1
Ne7n3 e7_c e7_y vss vss nmos_lvt nfin=1
* gating: s_i = p_i AND en_i = NOR(r_i, enb_i); ck = OR of s_i
Ngs0p0 gs0_s0 r0 vdd vdd pmos_lvt nfin=2
Ngs0p1 s0 enb0 gs0_s0 vdd pmos_lvt nfin=2
Ngs0n0 s0 r0 vss vss nmos_lvt nfin=1
Ngs0n1 s0 enb0 vss vss nmos_lvt nfin=1
Ngs1p0 gs1_s0 r1 vdd vdd pmos_lvt nfin=2
Ngs1p1 s1 enb1 gs1_s0 vdd pmos_lvt nfin=2
Ngs1n0 s1 r1 vss vss nmos_lvt nfin=1
Ngs1n1 s1 enb1 vss vss nmos_lvt nfin=1
Ngs2p0 gs2_s0 r2 vdd vdd pmos_lvt nfin=2
Ngs2p1 s2 enb2 gs2_s0 vdd pmos_lvt nfin=2
Ngs2n0 s2 r2 vss vss nmos_lvt nfin=1
Ngs2n1 s2 enb2 vss vss nmos_lvt nfin=1
Ngs3p0 gs3_s0 r3 vdd vdd pmos_lvt nfin=2
Ngs3p1 s3 enb3 gs3_s0 vdd pmos_lvt nfin=2
Ngs3n0 s3 r3 vss vss nmos_lvt nfin=1
Ngs3n1 s3 enb3 vss vss nmos_lvt nfin=1
Ngs4p0 gs4_s0 r4 vdd vdd pmos_lvt nfin=2
Ngs4p1 s4 enb4 gs4_s0 vdd pmos_lvt nfin=2
Ngs4n0 s4 r4 vss vss nmos_lvt nfin=1
Ngs4n1 s4 enb4 vss vss nmos_lvt nfin=1
Ngs5p0 gs5_s0 r5 vdd vdd pmos_lvt nfin=2
Ngs5p1 s5 enb5 gs5_s0 vdd pmos_lvt nfin=2
Ngs5n0 s5 r5 vss vss nmos_lvt nfin=1
Ngs5n1 s5 enb5 vss vss nmos_lvt nfin=1
Ngs6p0 gs6_s0 r6 vdd vdd pmos_lvt nfin=2
Ngs6p1 s6 enb6 gs6_s0 vdd pmos_lvt nfin=2
Ngs6n0 s6 r6 vss vss nmos_lvt nfin=1
Ngs6n1 s6 enb6 vss vss nmos_lvt nfin=1
Ngs7p0 gs7_s0 r7 vdd vdd pmos_lvt nfin=2
Ngs7p1 s7 enb7 gs7_s0 vdd pmos_lvt nfin=2
Ngs7n0 s7 r7 vss vss nmos_lvt nfin=1
Ngs7n1 s7 enb7 vss vss nmos_lvt nfin=1
Nghap0 gha_s0 s0 vdd vdd pmos_lvt nfin=2
Nghap1 gha_s1 s1 gha_s0 vdd pmos_lvt nfin=2
Nghap2 gha_s2 s2 gha_s1 vdd pmos_lvt nfin=2
Nghap3 ha s3 gha_s2 vdd pmos_lvt nfin=2
Nghan0 ha s0 vss vss nmos_lvt nfin=1
Nghan1 ha s1 vss vss nmos_lvt nfin=1
Nghan2 ha s2 vss vss nmos_lvt nfin=1
Nghan3 ha s3 vss vss nmos_lvt nfin=1
Nghbp0 ghb_s0 s4 vdd vdd pmos_lvt nfin=2
Nghbp1 ghb_s1 s5 ghb_s0 vdd pmos_lvt nfin=2
Nghbp2 ghb_s2 s6 ghb_s1 vdd pmos_lvt nfin=2
Nghbp3 hb s7 ghb_s2 vdd pmos_lvt nfin=2
Nghbn0 hb s4 vss vss nmos_lvt nfin=1
Nghbn1 hb s5 vss vss nmos_lvt nfin=1
Nghbn2 hb s6 vss vss nmos_lvt nfin=1
Nghbn3 hb s7 vss vss nmos_lvt nfin=1
Ngckn1 cko ha gck_m vss nmos_lvt nfin=2
Ngckn2 gck_m hb vss vss nmos_lvt nfin=2
Ngckp1 cko ha vdd vdd pmos_lvt nfin=2
Ngckp2 cko hb vdd vdd pmos_lvt nfin=2
Nick1n ckb cko vss vss nmos_lvt nfin=2
Nick1p ckb cko vdd vdd pmos_lvt nfin=2
Nick2n ck ckb vss vss nmos_lvt nfin=6
Nick2p ck ckb vdd vdd pmos_lvt nfin=6
* pointer: 3-bit Gray code g2 g1 g0 on ck; static outputs g_k and gb_k
Ng0p10 g0_a dg0 vdd vdd pmos_lvt nfin=1
Ng0pc1 g0_x ck g0_a vdd pmos_lvt nfin=1
Ng0n10 g0_x dg0 vss vss nmos_lvt nfin=1
Ng0pc2 g0_y ck vdd vdd pmos_lvt nfin=1
Ng0n2 g0_y g0_x g0_b vss nmos_lvt nfin=2
Ng0nc2 g0_b ck vss vss nmos_lvt nfin=2
Ng0p3 gi0 g0_y vdd vdd pmos_lvt nfin=2
Ng0nc3 gi0 ck g0_c vss nmos_lvt nfin=1
Ng0n3 g0_c g0_y vss vss nmos_lvt nfin=1
Nig0n g0 gi0 vss vss nmos_lvt nfin=1
Nig0p g0 gi0 vdd vdd pmos_lvt nfin=1
Nigb0n gb0 g0 vss vss nmos_lvt nfin=1
Nigb0p gb0 g0 vdd vdd pmos_lvt nfin=1
Ng1p10 g1_a dg1 vdd vdd pmos_lvt nfin=1
Ng1pc1 g1_x ck g1_a vdd pmos_lvt nfin=1
Ng1n10 g1_x dg1 vss vss nmos_lvt nfin=1
Ng1pc2 g1_y ck vdd vdd pmos_lvt nfin=1
Ng1n2 g1_y g1_x g1_b vss nmos_lvt nfin=2
Ng1nc2 g1_b ck vss vss nmos_lvt nfin=2
Ng1p3 gi1 g1_y vdd vdd pmos_lvt nfin=2
Ng1nc3 gi1 ck g1_c vss nmos_lvt nfin=1
Ng1n3 g1_c g1_y vss vss nmos_lvt nfin=1
Nig1n g1 gi1 vss vss nmos_lvt nfin=1
Nig1p g1 gi1 vdd vdd pmos_lvt nfin=1
Nigb1n gb1 g1 vss vss nmos_lvt nfin=1
Nigb1p gb1 g1 vdd vdd pmos_lvt nfin=1
Ng2p10 g2_a dg2 vdd vdd pmos_lvt nfin=1
Ng2pc1 g2_x ck g2_a vdd pmos_lvt nfin=1
Ng2n10 g2_x dg2 vss vss nmos_lvt nfin=1
Ng2pc2 g2_y ck vdd vdd pmos_lvt nfin=1
Ng2n2 g2_y g2_x g2_b vss nmos_lvt nfin=2
Ng2nc2 g2_b ck vss vss nmos_lvt nfin=2
Ng2p3 gi2 g2_y vdd vdd pmos_lvt nfin=2
Ng2nc3 gi2 ck g2_c vss nmos_lvt nfin=1
Ng2n3 g2_c g2_y vss vss nmos_lvt nfin=1
Nig2n g2 gi2 vss vss nmos_lvt nfin=1
Nig2p g2 gi2 vdd vdd pmos_lvt nfin=1
Nigb2n gb2 g2 vss vss nmos_lvt nfin=1
Nigb2p gb2 g2 vdd vdd pmos_lvt nfin=1
* target: 3-bit binary t2 t1 t0 on ck, loaded from sel when ld is high; tb_k = stage 3
Nildn ldb ld vss vss nmos_lvt nfin=1
Nildp ldb ld vdd vdd pmos_lvt nfin=1
Nmt0an dt0 ld sel0 vss nmos_lvt nfin=1
Nmt0ap dt0 ldb sel0 vdd pmos_lvt nfin=1
Nmt0bn dt0 ldb t0 vss nmos_lvt nfin=1
Nmt0bp dt0 ld t0 vdd pmos_lvt nfin=1
Nt0p10 t0_a dt0 vdd vdd pmos_lvt nfin=1
Nt0pc1 t0_x ck t0_a vdd pmos_lvt nfin=1
Nt0n10 t0_x dt0 vss vss nmos_lvt nfin=1
Nt0pc2 t0_y ck vdd vdd pmos_lvt nfin=1
Nt0n2 t0_y t0_x t0_b vss nmos_lvt nfin=2
Nt0nc2 t0_b ck vss vss nmos_lvt nfin=2
Nt0p3 tb0 t0_y vdd vdd pmos_lvt nfin=2
Nt0nc3 tb0 ck t0_c vss nmos_lvt nfin=1
Nt0n3 t0_c t0_y vss vss nmos_lvt nfin=1
Nit0n t0 tb0 vss vss nmos_lvt nfin=1
Nit0p t0 tb0 vdd vdd pmos_lvt nfin=1
Nmt1an dt1 ld sel1 vss nmos_lvt nfin=1
Nmt1ap dt1 ldb sel1 vdd pmos_lvt nfin=1
Nmt1bn dt1 ldb t1 vss nmos_lvt nfin=1
Nmt1bp dt1 ld t1 vdd pmos_lvt nfin=1
Nt1p10 t1_a dt1 vdd vdd pmos_lvt nfin=1
Nt1pc1 t1_x ck t1_a vdd pmos_lvt nfin=1
Nt1n10 t1_x dt1 vss vss nmos_lvt nfin=1
Nt1pc2 t1_y ck vdd vdd pmos_lvt nfin=1
Nt1n2 t1_y t1_x t1_b vss nmos_lvt nfin=2
Nt1nc2 t1_b ck vss vss nmos_lvt nfin=2
Nt1p3 tb1 t1_y vdd vdd pmos_lvt nfin=2
Nt1nc3 tb1 ck t1_c vss nmos_lvt nfin=1
Nt1n3 t1_c t1_y vss vss nmos_lvt nfin=1
Nit1n t1 tb1 vss vss nmos_lvt nfin=1
Nit1p t1 tb1 vdd vdd pmos_lvt nfin=1
Nmt2an dt2 ld sel2 vss nmos_lvt nfin=1
Nmt2ap dt2 ldb sel2 vdd pmos_lvt nfin=1
Nmt2bn dt2 ldb t2 vss nmos_lvt nfin=1
Nmt2bp dt2 ld t2 vdd pmos_lvt nfin=1
Nt2p10 t2_a dt2 vdd vdd pmos_lvt nfin=1
Nt2pc1 t2_x ck t2_a vdd pmos_lvt nfin=1
Nt2n10 t2_x dt2 vss vss nmos_lvt nfin=1
Nt2pc2 t2_y ck vdd vdd pmos_lvt nfin=1
Nt2n2 t2_y t2_x t2_b vss nmos_lvt nfin=2
Nt2nc2 t2_b ck vss vss nmos_lvt nfin=2
Nt2p3 tb2 t2_y vdd vdd pmos_lvt nfin=2
Nt2nc3 tb2 ck t2_c vss nmos_lvt nfin=1
Nt2n3 t2_c t2_y vss vss nmos_lvt nfin=1
Nit2n t2 tb2 vss vss nmos_lvt nfin=1
Nit2p t2 tb2 vdd vdd pmos_lvt nfin=1
* ptr in binary: b2 = g2, b1 = a = g2 XOR g1, b0 = pp = a XOR g0 (pass-gate XORs, both polarities)
Nxaan a g1 gb2 vss nmos_lvt nfin=1
Nxaap a gb1 gb2 vdd pmos_lvt nfin=1
Nxabn a gb1 g2 vss nmos_lvt nfin=1
Nxabp a g1 g2 vdd pmos_lvt nfin=1
Nxaban ab g1 g2 vss nmos_lvt nfin=1
Nxabap ab gb1 g2 vdd pmos_lvt nfin=1
Nxabbn ab gb1 gb2 vss nmos_lvt nfin=1
Nxabbp ab g1 gb2 vdd pmos_lvt nfin=1
Nxpan pp g0 ab vss nmos_lvt nfin=1
Nxpap pp gb0 ab vdd pmos_lvt nfin=1
Nxpbn pp gb0 a vss nmos_lvt nfin=1
Nxpbp pp g0 a vdd pmos_lvt nfin=1
Nxpban ppb g0 a vss nmos_lvt nfin=1
Nxpbap ppb gb0 a vdd pmos_lvt nfin=1
Nxpbbn ppb gb0 ab vss nmos_lvt nfin=1
Nxpbbp ppb g0 ab vdd pmos_lvt nfin=1
* compare: e2 = g2 XOR t2, e1 = a XOR t1, e0 = pp XOR t0; eq = NOR(e2,e1,e0), ne = NOT eq
Nxe2an e2 t2 gb2 vss nmos_lvt nfin=1
Nxe2ap e2 tb2 gb2 vdd pmos_lvt nfin=1
Nxe2bn e2 tb2 g2 vss nmos_lvt nfin=1
Nxe2bp e2 t2 g2 vdd pmos_lvt nfin=1
Nxe1an e1 t1 ab vss nmos_lvt nfin=1
Nxe1ap e1 tb1 ab vdd pmos_lvt nfin=1
Nxe1bn e1 tb1 a vss nmos_lvt nfin=1
Nxe1bp e1 t1 a vdd pmos_lvt nfin=1
Nxe0an e0 t0 ppb vss nmos_lvt nfin=1
Nxe0ap e0 tb0 ppb vdd pmos_lvt nfin=1
Nxe0bn e0 tb0 pp vss nmos_lvt nfin=1
Nxe0bp e0 t0 pp vdd pmos_lvt nfin=1
Ngeqp0 geq_s0 e2 vdd vdd pmos_lvt nfin=2
Ngeqp1 geq_s1 e1 geq_s0 vdd pmos_lvt nfin=2
Ngeqp2 eq e0 geq_s1 vdd pmos_lvt nfin=2
Ngeqn0 eq e2 vss vss nmos_lvt nfin=1
Ngeqn1 eq e1 vss vss nmos_lvt nfin=1
Ngeqn2 eq e0 vss vss nmos_lvt nfin=1
Ninen ne eq vss vss nmos_lvt nfin=1
Ninep ne eq vdd vdd pmos_lvt nfin=1
* Gray increment when ne: toggle g0 if parity 0; g1 if parity 1 and g0; g2 if parity 1 and NOT g0
Ngt0p0 gt0_s0 eq vdd vdd pmos_lvt nfin=2
Ngt0p1 tg0 pp gt0_s0 vdd pmos_lvt nfin=2
Ngt0n0 tg0 eq vss vss nmos_lvt nfin=1
Ngt0n1 tg0 pp vss vss nmos_lvt nfin=1
Ngt1p0 gt1_s0 eq vdd vdd pmos_lvt nfin=2
Ngt1p1 gt1_s1 ppb gt1_s0 vdd pmos_lvt nfin=2
Ngt1p2 tg1 gb0 gt1_s1 vdd pmos_lvt nfin=2
Ngt1n0 tg1 eq vss vss nmos_lvt nfin=1
Ngt1n1 tg1 ppb vss vss nmos_lvt nfin=1
Ngt1n2 tg1 gb0 vss vss nmos_lvt nfin=1
Ngt2p0 gt2_s0 eq vdd vdd pmos_lvt nfin=2
Ngt2p1 gt2_s1 ppb gt2_s0 vdd pmos_lvt nfin=2
Ngt2p2 tg2 g0 gt2_s1 vdd pmos_lvt nfin=2
Ngt2n0 tg2 eq vss vss nmos_lvt nfin=1
Ngt2n1 tg2 ppb vss vss nmos_lvt nfin=1
Ngt2n2 tg2 g0 vss vss nmos_lvt nfin=1
Nitg0n tgb0 tg0 vss vss nmos_lvt nfin=1
Nitg0p tgb0 tg0 vdd vdd pmos_lvt nfin=1
Nmg0an dg0 tg0 gb0 vss nmos_lvt nfin=1
Nmg0ap dg0 tgb0 gb0 vdd pmos_lvt nfin=1
Nmg0bn dg0 tgb0 g0 vss nmos_lvt nfin=1
Nmg0bp dg0 tg0 g0 vdd pmos_lvt nfin=1
Nitg1n tgb1 tg1 vss vss nmos_lvt nfin=1
Nitg1p tgb1 tg1 vdd vdd pmos_lvt nfin=1
Nmg1an dg1 tg1 gb1 vss nmos_lvt nfin=1
Nmg1ap dg1 tgb1 gb1 vdd pmos_lvt nfin=1
Nmg1bn dg1 tgb1 g1 vss nmos_lvt nfin=1
Nmg1bp dg1 tg1 g1 vdd pmos_lvt nfin=1
Nitg2n tgb2 tg2 vss vss nmos_lvt nfin=1
Nitg2p tgb2 tg2 vdd vdd pmos_lvt nfin=1
Nmg2an dg2 tg2 gb2 vss nmos_lvt nfin=1
Nmg2ap dg2 tgb2 gb2 vdd pmos_lvt nfin=1
Nmg2bn dg2 tgb2 g2 vss nmos_lvt nfin=1
Nmg2bp dg2 tg2 g2 vdd pmos_lvt nfin=1
* ---- wire load on every local net
Cw_a a vss {cwire}
Cw_ab ab vss {cwire}
Cw_ckb ckb vss {cwire}
Cw_cko cko vss {cwire}
Cw_dg0 dg0 vss {cwire}
Cw_dg1 dg1 vss {cwire}
Cw_dg2 dg2 vss {cwire}
Cw_dt0 dt0 vss {cwire}
Cw_dt1 dt1 vss {cwire}
Cw_dt2 dt2 vss {cwire}
Cw_e0 e0 vss {cwire}
Cw_e0_a e0_a vss {cwire}
Cw_e0_b e0_b vss {cwire}
Cw_e0_c e0_c vss {cwire}
Cw_e0_n0 e0_n0 vss {cwire}
Cw_e0_n1 e0_n1 vss {cwire}
Cw_e0_x e0_x vss {cwire}
Cw_e0_y e0_y vss {cwire}
Cw_e1 e1 vss {cwire}
Cw_e1_a e1_a vss {cwire}
Cw_e1_b e1_b vss {cwire}
Cw_e1_c e1_c vss {cwire}
Cw_e1_n0 e1_n0 vss {cwire}
Cw_e1_n1 e1_n1 vss {cwire}
Cw_e1_x e1_x vss {cwire}
Cw_e1_y e1_y vss {cwire}
Cw_e2 e2 vss {cwire}
Cw_e2_a e2_a vss {cwire}
Cw_e2_b e2_b vss {cwire}
Cw_e2_c e2_c vss {cwire}
Cw_e2_n0 e2_n0 vss {cwire}
Cw_e2_n1 e2_n1 vss {cwire}
Cw_e2_x e2_x vss {cwire}
Cw_e2_y e2_y vss {cwire}
Cw_e3_a e3_a vss {cwire}
Cw_e3_b e3_b vss {cwire}
Cw_e3_c e3_c vss {cwire}
Cw_e3_n0 e3_n0 vss {cwire}
Cw_e3_n1 e3_n1 vss {cwire}
Cw_e3_x e3_x vss {cwire}
Cw_e3_y e3_y vss {cwire}
Cw_e4_a e4_a vss {cwire}
Cw_e4_b e4_b vss {cwire}
Cw_e4_c e4_c vss {cwire}
Cw_e4_n0 e4_n0 vss {cwire}
Cw_e4_n1 e4_n1 vss {cwire}
Cw_e4_x e4_x vss {cwire}
Cw_e4_y e4_y vss {cwire}
Cw_e5_a e5_a vss {cwire}
Cw_e5_b e5_b vss {cwire}
Cw_e5_c e5_c vss {cwire}
Cw_e5_n0 e5_n0 vss {cwire}
Cw_e5_n1 e5_n1 vss {cwire}
Cw_e5_x e5_x vss {cwire}
Cw_e5_y e5_y vss {cwire}
Cw_e6_a e6_a vss {cwire}
Cw_e6_b e6_b vss {cwire}
Cw_e6_c e6_c vss {cwire}
Cw_e6_n0 e6_n0 vss {cwire}
Cw_e6_n1 e6_n1 vss {cwire}
Cw_e6_x e6_x vss {cwire}
Cw_e6_y e6_y vss {cwire}
Cw_e7_a e7_a vss {cwire}
Cw_e7_b e7_b vss {cwire}
Cw_e7_c e7_c vss {cwire}
Cw_e7_n0 e7_n0 vss {cwire}
Cw_e7_n1 e7_n1 vss {cwire}
Cw_e7_x e7_x vss {cwire}
Cw_e7_y e7_y vss {cwire}
Cw_enb0 enb0 vss {cwire}
Cw_enb1 enb1 vss {cwire}
Cw_enb2 enb2 vss {cwire}
Cw_enb3 enb3 vss {cwire}
Cw_enb4 enb4 vss {cwire}
Cw_enb5 enb5 vss {cwire}
Cw_enb6 enb6 vss {cwire}
Cw_enb7 enb7 vss {cwire}
Cw_eq eq vss {cwire}
Cw_g0 g0 vss {cwire}
Cw_g0_a g0_a vss {cwire}
Cw_g0_b g0_b vss {cwire}
Cw_g0_c g0_c vss {cwire}
Cw_g0_x g0_x vss {cwire}
Cw_g0_y g0_y vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_g1_a g1_a vss {cwire}
Cw_g1_b g1_b vss {cwire}
Cw_g1_c g1_c vss {cwire}
Cw_g1_x g1_x vss {cwire}
Cw_g1_y g1_y vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_g2_a g2_a vss {cwire}
Cw_g2_b g2_b vss {cwire}
Cw_g2_c g2_c vss {cwire}
Cw_g2_x g2_x vss {cwire}
Cw_g2_y g2_y vss {cwire}
Cw_gb0 gb0 vss {cwire}
Cw_gb1 gb1 vss {cwire}
Cw_gb2 gb2 vss {cwire}
Cw_gck_m gck_m vss {cwire}
Cw_geq_s0 geq_s0 vss {cwire}
Cw_geq_s1 geq_s1 vss {cwire}
Cw_gha_s0 gha_s0 vss {cwire}
Cw_gha_s1 gha_s1 vss {cwire}
Cw_gha_s2 gha_s2 vss {cwire}
Cw_ghb_s0 ghb_s0 vss {cwire}
Cw_ghb_s1 ghb_s1 vss {cwire}
Cw_ghb_s2 ghb_s2 vss {cwire}
Cw_gi0 gi0 vss {cwire}
Cw_gi1 gi1 vss {cwire}
Cw_gi2 gi2 vss {cwire}
Cw_gs0_s0 gs0_s0 vss {cwire}
Cw_gs1_s0 gs1_s0 vss {cwire}
Cw_gs2_s0 gs2_s0 vss {cwire}
Cw_gs3_s0 gs3_s0 vss {cwire}
Cw_gs4_s0 gs4_s0 vss {cwire}
Cw_gs5_s0 gs5_s0 vss {cwire}
Cw_gs6_s0 gs6_s0 vss {cwire}
Cw_gs7_s0 gs7_s0 vss {cwire}
Cw_gt0_s0 gt0_s0 vss {cwire}
Cw_gt1_s0 gt1_s0 vss {cwire}
Cw_gt1_s1 gt1_s1 vss {cwire}
Cw_gt2_s0 gt2_s0 vss {cwire}
Cw_gt2_s1 gt2_s1 vss {cwire}
Cw_ha ha vss {cwire}
Cw_hb hb vss {cwire}
Cw_ldb ldb vss {cwire}
Cw_ne ne vss {cwire}
Cw_pp pp vss {cwire}
Cw_ppb ppb vss {cwire}
Cw_r0 r0 vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_r3 r3 vss {cwire}
Cw_r4 r4 vss {cwire}
Cw_r5 r5 vss {cwire}
Cw_r6 r6 vss {cwire}
Cw_r7 r7 vss {cwire}
Cw_s0 s0 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_s4 s4 vss {cwire}
Cw_s5 s5 vss {cwire}
Cw_s6 s6 vss {cwire}
Cw_s7 s7 vss {cwire}
Cw_t0 t0 vss {cwire}
Cw_t0_a t0_a vss {cwire}
Cw_t0_b t0_b vss {cwire}
Cw_t0_c t0_c vss {cwire}
Cw_t0_x t0_x vss {cwire}
Cw_t0_y t0_y vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t1_a t1_a vss {cwire}
Cw_t1_b t1_b vss {cwire}
Cw_t1_c t1_c vss {cwire}
Cw_t1_x t1_x vss {cwire}
Cw_t1_y t1_y vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t2_a t2_a vss {cwire}
Cw_t2_b t2_b vss {cwire}
Cw_t2_c t2_c vss {cwire}
Cw_t2_x t2_x vss {cwire}
Cw_t2_y t2_y vss {cwire}
Cw_tb0 tb0 vss {cwire}
Cw_tb1 tb1 vss {cwire}
Cw_tb2 tb2 vss {cwire}
Cw_tg0 tg0 vss {cwire}
Cw_tg1 tg1 vss {cwire}
Cw_tg2 tg2 vss {cwire}
Cw_tgb0 tgb0 vss {cwire}
Cw_tgb1 tgb1 vss {cwire}
Cw_tgb2 tgb2 vss {cwire}
Cw_p0 p0 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_p4 p4 vss {cwire}
Cw_p5 p5 vss {cwire}
Cw_p6 p6 vss {cwire}
Cw_p7 p7 vss {cwire}
Cw_sel0 sel0 vss {cwire}
Cw_sel1 sel1 vss {cwire}
Cw_sel2 sel2 vss {cwire}
Cw_ld ld vss {cwire}
Cw_ck ck vss {cwire}
.ends pasco_pmux
