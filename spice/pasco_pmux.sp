* pasco_pmux: the eight-to-one phase mux. ck = p_i for the one phase i whose enable en_i is set
* (one-hot); the select moves forward by one eighth of Tvco in a VCO period, glitch-free.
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
* Symmetry (the eight phases' spacing at ck is a row of the specification): every phase takes
* the same path to ck through the same gate positions and carries the same load.
*   - Each p_k drives one input inverter r_k and one inverter of pasco_outbuf's first stage's
*     size (2/1 fins): on p0 that is pasco_outbuf itself (spice/pasco_pll.sp), on p1..p7 a dummy
*     dm_k here, its output loaded by its wire only. (The outbuf's own first stage drives its
*     second stage, 4/4 fins, which the dummies do not: the difference is Miller charge through
*     one stage's gate-drain capacitance, a second-order part of the 2.2 ps that the whole
*     stage put on p0; the bench's step errors below show what is left.)
*   - Each r_k drives one branch of the combiner and clocks one en flop (en_(k-1)).
*   - The combiner is eight identical tri-state inverters onto one node, bus; branch i is
*     pulled up through P(r_i) then P(enb_i) and down through N(en_i) then N(r_i), the enable
*     devices next to bus. Which branch drives, bus sees the same devices in the same places:
*     its own branch, the seven others' off enable devices (their inner nodes, which follow
*     their phases, are held off bus by those devices) and the output inverter; the earlier
*     combiner, NOR(r_i, enb_i) into two NOR4 and a NAND2, gave each phase its own position in
*     the NOR4 stacks and the NAND2, and read 5.15 ps rms (tt) and 6.42 ps (ss_hot) of step
*     error at ck (below; docs/notes/pmux-phase-symmetry.md). bus has ck's polarity; ck = bus
*     through two inverters (2/2, 6/6 fins).
*   - During a hand-over (one eighth of Tvco, both phases low) no branch drives bus: it stays
*     low on its capacitance, as the dynamic nodes of the TSPC flops do for half a period.
*
* Topology (342 devices):
*   r_k = NOT p_k       8 inverters, 2/1 fins: restore full vdd swing (threshold below
*                       vreg/2, the PMOS only weakly on with p_k at vreg); r_k = p_(k+4) in logic
*   dm_k                7 dummy inverters, 2/1 fins, on p1..p7 (see Symmetry)
*   en_i flops          TSPC (as in pasco_retime) clocked by r_(i+1) = p(i+5); stage 1 is a
*                       NAND3 of the Gray literals of i (the decode of ptr == i); the stage-3
*                       output is enb_i = NOT en_i, held while p(i+5) is low (p_i high);
*                       en_i = NOT enb_i (1/1 fins)
*   combiner            8 tri-state inverters (PMOS 2 fins, NMOS 1 fin) onto bus; ck = bus
*                       through inverters of 2/2 and 6/6 fins, which drive the counter, the
*                       retime flop and the mux's own flops
*   ptr                 3 TSPC flops on ck holding the Gray code g2 g1 g0, static outputs g_k,
*                       gb_k. A Gray code changes one bit a step, so the decode of the other
*                       six values cannot glitch while ptr settles: the en flops sample at
*                       every eighth of Tvco, some always near a ptr change.
*   target              3 TSPC flops on ck, d = ld ? sel_k : t_k (transmission-gate muxes)
*   compare, increment  pass-gate XORs: a = g2^g1, pp = a^g0 (ptr in binary is g2, a, pp);
*                       e2 = g2^t2, e1 = a^t1, e0 = pp^t0; eq = NOR(e2, e1, e0), ne = NOT eq.
*                       Gray increment when ne: toggle g0 when pp = 0, g1 when pp = 1 and g0 = 1,
*                       g2 when pp = 1 and g0 = 0 (three NOR gates, transmission-gate muxes).
* Timing: ptr settles some five gate delays after the ck edge (about 40 ps, an estimate, not
*   measured), well inside the 5/8 Tvco (156 ps at 4 GHz) before the first en flop that it
*   feeds samples.
* Sizes: one fin for logic, 2 fins on series PMOS (NOR gates, the combiner's pull-up) and the
*   TSPC stage-2 pull-down.
* Device count 342 (332 with the earlier combiner and no dummies: the combiner is 48 devices
*   against 52, the dummies 14). The en flops' decode (8 x 13) and the Gray pointer's compare
*   and increment (72) are the bulk.
* Phase spacing at ck (bench divider's spacing_sys_rms_ps: the rms of the eight steps of ck's
*   phase against Tvco/8 as the mux walks the phases in case a's last 16 divisions,
*   `pasco_measure spacing`), with the commands below: 0.76 ps at tt and 1.13 ps at ss_hot
*   (case b 0.69 and 0.94 ps); largest step error 1.54 and 2.22 ps; fb_spread_ps_a 3.05 ps
*   (tt). Six of the eight steps are within 0.45 ps of Tvco/8; the two on either side of p0 are
*   not: timed against p0's own edges, p0 reaches ck 1.5 ps (tt) later than the other seven
*   phases. Likely parts of it, not tested yet: p0's net carries one more wire load ({cwire}
*   of pasco_outbuf's input port) than the dummies' inputs, and the dummies drive no second
*   stage as pasco_outbuf's first stage does. The earlier combiner (NOR/NOR4/NAND2, no dummies;
*   pasco_pmux.sp of commit 6025f04 in the same bench, case a) read 5.15 ps at tt and 6.42 ps
*   at ss_hot, largest steps 9.5 and 12.1 ps, fb_spread_ps_a 16.1 ps (tt).
* Measured with the divider bench, the ring at about 3.5 GHz (tt band 4 at 0.29 V, Tvco
*   287.0 ps; ss_hot band 1 at 0.38 V, 283.9 ps), `signoff sim signoff/pasco.toml divider
*   --corner tt` and `--corner ss_hot`, cases a and b (a: M 12, Fi 3; b: M 9, Fi 7):
*   ratio_err_ppm_a / _b = -0.43 / -0.21 (tt), 2.91 / 3.03 (ss_hot); ck_min_high_ps /
*   ck_min_low_ps = 145.3 / 132.8 (tt), 152.6 / 125.9 (ss_hot), no glitch; clkout_rise_ps =
*   17.1 (tt), 28.9 (ss_hot), 20-80 % into 50 fF; vreg 0.551 V (tt), 0.545 V (ss_hot).
*   Case d (M 12, F = 3 * 65536 + 23130, the MASH acting, `DIVIDER_CASES=d` in the same
*   command): the divider follows the reference MASH's sequence
*   (K_t = 98 to 100 at this x) in each of the 24 fb periods from the sixth after the reset,
*   mash_mismatches_d = 0 at tt and ss_hot (at tt also from the third; at ss_hot the third, in
*   the ring's settling, read 98.42 eighths of the window's Tvco against 99);
*   ratio_err_ppm_d = -28.7 (tt), -40.0 (ss_hot) over 16 divisions, over which the spacing
*   errors at the window's two ends do not cancel; ck_min_low_ps 132.8 (tt), 125.9 (ss_hot).
*   That run stopped on a fault of the bench's own alignment check (a best offset below zero
*   read as none), fixed since; its figures are the fixed figure code run on its waveforms.
*   Cases a and b ran in one run of the bench at each corner (DIVIDER_JOBS=1), which signoff's
*   30-minute limit for a bench stopped during case c: the figures of a and b are the bench's
*   own figure code run on their waveforms afterwards, and no figure of case c (integer) is from
*   this netlist. Case d ran in a run of its own. Not run: ff_cold, mismatch.
* Known: an operating point with the earlier combiner on the ring (the ring bench's start) did
*   not converge in a test deck (docs/notes/divider-op-start.md); the divider bench starts the divider
*   from 0 V with uic.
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
* combiner: one tri-state inverter a phase onto the shared node bus, the same gate in the same
* position for every phase; bus = NOT r_i = p_i while en_i. Enable devices next to bus, the
* phase devices next to the rails; en_i = NOT enb_i
Nien0n en0 enb0 vss vss nmos_lvt nfin=1
Nien0p en0 enb0 vdd vdd pmos_lvt nfin=1
Nb0p0 bu0 r0 vdd vdd pmos_lvt nfin=2
Nb0p1 bus enb0 bu0 vdd pmos_lvt nfin=2
Nb0n1 bus en0 bd0 vss nmos_lvt nfin=1
Nb0n0 bd0 r0 vss vss nmos_lvt nfin=1
Nien1n en1 enb1 vss vss nmos_lvt nfin=1
Nien1p en1 enb1 vdd vdd pmos_lvt nfin=1
Nb1p0 bu1 r1 vdd vdd pmos_lvt nfin=2
Nb1p1 bus enb1 bu1 vdd pmos_lvt nfin=2
Nb1n1 bus en1 bd1 vss nmos_lvt nfin=1
Nb1n0 bd1 r1 vss vss nmos_lvt nfin=1
Nien2n en2 enb2 vss vss nmos_lvt nfin=1
Nien2p en2 enb2 vdd vdd pmos_lvt nfin=1
Nb2p0 bu2 r2 vdd vdd pmos_lvt nfin=2
Nb2p1 bus enb2 bu2 vdd pmos_lvt nfin=2
Nb2n1 bus en2 bd2 vss nmos_lvt nfin=1
Nb2n0 bd2 r2 vss vss nmos_lvt nfin=1
Nien3n en3 enb3 vss vss nmos_lvt nfin=1
Nien3p en3 enb3 vdd vdd pmos_lvt nfin=1
Nb3p0 bu3 r3 vdd vdd pmos_lvt nfin=2
Nb3p1 bus enb3 bu3 vdd pmos_lvt nfin=2
Nb3n1 bus en3 bd3 vss nmos_lvt nfin=1
Nb3n0 bd3 r3 vss vss nmos_lvt nfin=1
Nien4n en4 enb4 vss vss nmos_lvt nfin=1
Nien4p en4 enb4 vdd vdd pmos_lvt nfin=1
Nb4p0 bu4 r4 vdd vdd pmos_lvt nfin=2
Nb4p1 bus enb4 bu4 vdd pmos_lvt nfin=2
Nb4n1 bus en4 bd4 vss nmos_lvt nfin=1
Nb4n0 bd4 r4 vss vss nmos_lvt nfin=1
Nien5n en5 enb5 vss vss nmos_lvt nfin=1
Nien5p en5 enb5 vdd vdd pmos_lvt nfin=1
Nb5p0 bu5 r5 vdd vdd pmos_lvt nfin=2
Nb5p1 bus enb5 bu5 vdd pmos_lvt nfin=2
Nb5n1 bus en5 bd5 vss nmos_lvt nfin=1
Nb5n0 bd5 r5 vss vss nmos_lvt nfin=1
Nien6n en6 enb6 vss vss nmos_lvt nfin=1
Nien6p en6 enb6 vdd vdd pmos_lvt nfin=1
Nb6p0 bu6 r6 vdd vdd pmos_lvt nfin=2
Nb6p1 bus enb6 bu6 vdd pmos_lvt nfin=2
Nb6n1 bus en6 bd6 vss nmos_lvt nfin=1
Nb6n0 bd6 r6 vss vss nmos_lvt nfin=1
Nien7n en7 enb7 vss vss nmos_lvt nfin=1
Nien7p en7 enb7 vdd vdd pmos_lvt nfin=1
Nb7p0 bu7 r7 vdd vdd pmos_lvt nfin=2
Nb7p1 bus enb7 bu7 vdd pmos_lvt nfin=2
Nb7n1 bus en7 bd7 vss nmos_lvt nfin=1
Nb7n0 bd7 r7 vss vss nmos_lvt nfin=1
* ck = bus through two inverters (2/2, 6/6 fins)
Nick1n ckb bus vss vss nmos_lvt nfin=2
Nick1p ckb bus vdd vdd pmos_lvt nfin=2
Nick2n ck ckb vss vss nmos_lvt nfin=6
Nick2p ck ckb vdd vdd pmos_lvt nfin=6
* dummies of pasco_outbuf's first stage (2/1 fins) on p1..p7: p0 drives that stage, so every
* phase carries one mux input inverter and one outbuf first stage
Ndm1n dm1 p1 vss vss nmos_lvt nfin=2
Ndm1p dm1 p1 vdd vdd pmos_lvt nfin=1
Ndm2n dm2 p2 vss vss nmos_lvt nfin=2
Ndm2p dm2 p2 vdd vdd pmos_lvt nfin=1
Ndm3n dm3 p3 vss vss nmos_lvt nfin=2
Ndm3p dm3 p3 vdd vdd pmos_lvt nfin=1
Ndm4n dm4 p4 vss vss nmos_lvt nfin=2
Ndm4p dm4 p4 vdd vdd pmos_lvt nfin=1
Ndm5n dm5 p5 vss vss nmos_lvt nfin=2
Ndm5p dm5 p5 vdd vdd pmos_lvt nfin=1
Ndm6n dm6 p6 vss vss nmos_lvt nfin=2
Ndm6p dm6 p6 vdd vdd pmos_lvt nfin=1
Ndm7n dm7 p7 vss vss nmos_lvt nfin=2
Ndm7p dm7 p7 vdd vdd pmos_lvt nfin=1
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
Cw_geq_s0 geq_s0 vss {cwire}
Cw_geq_s1 geq_s1 vss {cwire}
Cw_gi0 gi0 vss {cwire}
Cw_gi1 gi1 vss {cwire}
Cw_gi2 gi2 vss {cwire}
Cw_gt0_s0 gt0_s0 vss {cwire}
Cw_gt1_s0 gt1_s0 vss {cwire}
Cw_gt1_s1 gt1_s1 vss {cwire}
Cw_gt2_s0 gt2_s0 vss {cwire}
Cw_gt2_s1 gt2_s1 vss {cwire}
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
Cw_bus bus vss {cwire}
Cw_en0 en0 vss {cwire}
Cw_bu0 bu0 vss {cwire}
Cw_bd0 bd0 vss {cwire}
Cw_en1 en1 vss {cwire}
Cw_bu1 bu1 vss {cwire}
Cw_bd1 bd1 vss {cwire}
Cw_en2 en2 vss {cwire}
Cw_bu2 bu2 vss {cwire}
Cw_bd2 bd2 vss {cwire}
Cw_en3 en3 vss {cwire}
Cw_bu3 bu3 vss {cwire}
Cw_bd3 bd3 vss {cwire}
Cw_en4 en4 vss {cwire}
Cw_bu4 bu4 vss {cwire}
Cw_bd4 bd4 vss {cwire}
Cw_en5 en5 vss {cwire}
Cw_bu5 bu5 vss {cwire}
Cw_bd5 bd5 vss {cwire}
Cw_en6 en6 vss {cwire}
Cw_bu6 bu6 vss {cwire}
Cw_bd6 bd6 vss {cwire}
Cw_en7 en7 vss {cwire}
Cw_bu7 bu7 vss {cwire}
Cw_bd7 bd7 vss {cwire}
Cw_dm1 dm1 vss {cwire}
Cw_dm2 dm2 vss {cwire}
Cw_dm3 dm3 vss {cwire}
Cw_dm4 dm4 vss {cwire}
Cw_dm5 dm5 vss {cwire}
Cw_dm6 dm6 vss {cwire}
Cw_dm7 dm7 vss {cwire}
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
