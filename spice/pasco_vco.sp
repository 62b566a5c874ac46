* pasco_vco: four-stage differential ring oscillator with eight phases, lightly starved by
* vctrl, with four binary-weighted switched-capacitor bands and a buffer on every phase.
*
* Topology. Eight ring nodes q0..q7 form four differential stages: q(k) is driven by a main
* inverter from q(k+3) (indices mod 8), and a weaker latch inverter from q(k+4) holds q(k) and
* q(k+4) complementary. Around the ring, q(k) = NOT q(k+3) delayed by one inverter, which
* closes with eight inverter delays in a period: each delay is Tvco/8, so q(k) lags q(k-1) by
* exactly one eighth of a period, the step of the phase mux. All NMOS sources share one node,
* vsn, the starving node: a fixed footer (gate on vfix, the bias's vref in pasco_pll: a voltage
* that follows neither vdd above 80 kHz nor vreg) carries most of the current, a second footer
* with its gate on vctrl adds to it, and a PMOS from vreg into vsn, also gated by vctrl,
* lifts vsn while vctrl is low. Higher vctrl gives more current and a higher frequency
* (positive gain, docs/architecture.md). Cvsn (1 pF) holds vsn steady within a cycle, so the
* footers act on the mean current and not on single edges. Bands: each bit b puts a MOS
* capacitor of 38*2^b fins (gate on the ring node, source and drain on the bit's node x_b) on
* every ring node; x_b is pulled to vss when the bit is set (the capacitor in inversion, its
* full value) and to vreg when it is clear (gate at or below its channel: depleted, a small
* value); a 10 Mohm keeper from each x_b to vreg gives it a DC path while both switches are off
* at power-up (docs/notes/loop-start-singular-matrix.md). A higher code gives a lower frequency.
* The fixed footer's gate was on vreg: every millivolt on vreg then moved the ring's current
* twice, through the inverters and through the footer (docs/notes/vco-footer-gate.md); vfix is a
* port added at the end of the list for it.
* Phase buffers: p(k) = NOT q(k), an inverter from vreg on every node, so that every ring node
* sees the same load whatever drives the phase (the mux's inputs and the output buffer).
*
* Sizes and why. Main inverters 32/40 fins (n/p) and latch inverters 12/16 fins, all at twice the
* minimum length (l = 40 nm): flicker noise sets a ring's phase noise, and the longer channel
* cuts it while the ring still reaches 3.5 GHz at the slow corner; the latch at 3/8 of the main
* inverter keeps the pairs complementary without slowing the ring much. P/N 40/32 balances the
* edges at vreg = 0.55 V. Footers 48 fins fixed and 40 fins on vctrl, and the 20-fin PMOS lift,
* give a gain of about 0.6 of the frequency per volt over the 0.15 to 0.50 V window: light
* starving, so that noise on vctrl moves the frequency little and the bands set the range. Band
* capacitors 38, 76, 152 and 304 fins a node: each band spans about 20 % of its frequency over
* the window and adjacent bands are 4 to 8 % apart, so the overlap is wide; 16 bands cover 1.9
* to 5 GHz at tt. Band switches 4/2 to 32/16 fins (n/p) at l = 20 nm, scaled with the capacitance
* they carry. Phase buffers 3/4 fins: a small load on the ring, enough to drive one mux input.
* Devices: 91 FinFETs.
*
* Measured with the footer's gate on vfix (the bias's vref) and pasco_outbuf on p0, as in
* pasco_pll; every phase loaded by one input inverter of pasco_pmux (pasco_pmux's dummies of the
* output buffer's first stage, on p1..p7, load the phase buffers and not the ring's nodes, and
* these figures were not measured again with them):
*   RING_BANDS="5 6 7" RING_TSTEP=3e-12 signoff sim signoff/pasco.toml vco --corner tt
*     band 6: 2.8436 / 3.0438 / 3.2176 / 3.3812 / 3.5155 GHz at 0.15 / 0.25 / 0.325 / 0.40 / 0.50 V,
*     kvco_b6 2.249 GHz/V (bands 5 and 7: 2.325 and 2.179);
*   RING_BANDS="2 3 4" RING_TSTEP=3e-12 signoff sim signoff/pasco.toml vco --corner ss_hot
*     band 2: 2.8556 / 3.049 / 3.2218 / 3.3511 / 3.4593 GHz, kvco_b2 2.014 GHz/V;
*   RING_BANDS="8 9 10" signoff sim signoff/pasco.toml vco --corner ff_cold
*     band 9: 2.8962 / 3.0889 / 3.2564 / 3.4598 / 3.6204 GHz, kvco_b9 2.473 GHz/V;
*   signoff sim signoff/pasco.toml ring --corner ss_hot --at temp=125 (swept over the pump's
*     window there, 0.148 to 0.477 V): f_low_ghz = 1.6025, f_high_ghz = 3.852, overlap 11.52
*     to 20.22 %;
*   signoff sim signoff/pasco.toml ring --corner ff_cold --at temp=-40 (window 0.094 to
*     0.605 V, at 1.5 ps): f_low_ghz = 2.0746, f_high_ghz = 6.3674, overlap 17.23 to 28.89 %.
*   The other temperature ends (ss_hot -40 C, ff_cold 125 C, tt at both) are run by the
*   sign-off's ring bench (`signoff run signoff/pasco.toml`).
* Before the footer moved to vfix (its gate on vreg) the ring bench in CI on commit 1cb4942 gave
* band 15 at 0.15 V 1.62 to 2.2255 GHz and band 0 at 0.50 V 3.8835 to 6.27 GHz over the six
* points, adjacent bands overlapping by 10.18 % to 12.4 %; `signoff sim signoff/pasco.toml ldo
* --corner tt`: the ring drew 0.46 mA from vreg at 2.94 GHz.
* Gain to vreg (benches/dev/ring_vreg_gain.sh, development script: the ring alone on a vreg
* source at 0.545 and 0.555 V, band 6 at vctrl 0.325 V, tt): 6.52 GHz/V with vfix held,
* 8.44 GHz/V with the footer's gate on vreg as before (docs/notes/vco-footer-gate.md).
* every FinFET's source and drain junctions, by one rule (fj_area, fj_perim)
.include pasco_junctions.inc
.subckt pasco_vco vreg vss vctrl band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 vfix
* ---- ring: q(k) = NOT q(k+3) through the main inverters; the latch holds q(k) and q(k+4) apart
Nmn0 q0 q3 vsn vss nmos_lvt nfin=32 l=40n asej={fj_area(32)} adej={fj_area(32)} psej={fj_perim(32)} pdej={fj_perim(32)}
Nmp0 q0 q3 vreg vreg pmos_lvt nfin=40 l=40n asej={fj_area(40)} adej={fj_area(40)} psej={fj_perim(40)} pdej={fj_perim(40)}
Nmn1 q1 q4 vsn vss nmos_lvt nfin=32 l=40n asej={fj_area(32)} adej={fj_area(32)} psej={fj_perim(32)} pdej={fj_perim(32)}
Nmp1 q1 q4 vreg vreg pmos_lvt nfin=40 l=40n asej={fj_area(40)} adej={fj_area(40)} psej={fj_perim(40)} pdej={fj_perim(40)}
Nmn2 q2 q5 vsn vss nmos_lvt nfin=32 l=40n asej={fj_area(32)} adej={fj_area(32)} psej={fj_perim(32)} pdej={fj_perim(32)}
Nmp2 q2 q5 vreg vreg pmos_lvt nfin=40 l=40n asej={fj_area(40)} adej={fj_area(40)} psej={fj_perim(40)} pdej={fj_perim(40)}
Nmn3 q3 q6 vsn vss nmos_lvt nfin=32 l=40n asej={fj_area(32)} adej={fj_area(32)} psej={fj_perim(32)} pdej={fj_perim(32)}
Nmp3 q3 q6 vreg vreg pmos_lvt nfin=40 l=40n asej={fj_area(40)} adej={fj_area(40)} psej={fj_perim(40)} pdej={fj_perim(40)}
Nmn4 q4 q7 vsn vss nmos_lvt nfin=32 l=40n asej={fj_area(32)} adej={fj_area(32)} psej={fj_perim(32)} pdej={fj_perim(32)}
Nmp4 q4 q7 vreg vreg pmos_lvt nfin=40 l=40n asej={fj_area(40)} adej={fj_area(40)} psej={fj_perim(40)} pdej={fj_perim(40)}
Nmn5 q5 q0 vsn vss nmos_lvt nfin=32 l=40n asej={fj_area(32)} adej={fj_area(32)} psej={fj_perim(32)} pdej={fj_perim(32)}
Nmp5 q5 q0 vreg vreg pmos_lvt nfin=40 l=40n asej={fj_area(40)} adej={fj_area(40)} psej={fj_perim(40)} pdej={fj_perim(40)}
Nmn6 q6 q1 vsn vss nmos_lvt nfin=32 l=40n asej={fj_area(32)} adej={fj_area(32)} psej={fj_perim(32)} pdej={fj_perim(32)}
Nmp6 q6 q1 vreg vreg pmos_lvt nfin=40 l=40n asej={fj_area(40)} adej={fj_area(40)} psej={fj_perim(40)} pdej={fj_perim(40)}
Nmn7 q7 q2 vsn vss nmos_lvt nfin=32 l=40n asej={fj_area(32)} adej={fj_area(32)} psej={fj_perim(32)} pdej={fj_perim(32)}
Nmp7 q7 q2 vreg vreg pmos_lvt nfin=40 l=40n asej={fj_area(40)} adej={fj_area(40)} psej={fj_perim(40)} pdej={fj_perim(40)}
Nln0 q0 q4 vsn vss nmos_lvt nfin=12 l=40n asej={fj_area(12)} adej={fj_area(12)} psej={fj_perim(12)} pdej={fj_perim(12)}
Nlp0 q0 q4 vreg vreg pmos_lvt nfin=16 l=40n asej={fj_area(16)} adej={fj_area(16)} psej={fj_perim(16)} pdej={fj_perim(16)}
Nln1 q1 q5 vsn vss nmos_lvt nfin=12 l=40n asej={fj_area(12)} adej={fj_area(12)} psej={fj_perim(12)} pdej={fj_perim(12)}
Nlp1 q1 q5 vreg vreg pmos_lvt nfin=16 l=40n asej={fj_area(16)} adej={fj_area(16)} psej={fj_perim(16)} pdej={fj_perim(16)}
Nln2 q2 q6 vsn vss nmos_lvt nfin=12 l=40n asej={fj_area(12)} adej={fj_area(12)} psej={fj_perim(12)} pdej={fj_perim(12)}
Nlp2 q2 q6 vreg vreg pmos_lvt nfin=16 l=40n asej={fj_area(16)} adej={fj_area(16)} psej={fj_perim(16)} pdej={fj_perim(16)}
Nln3 q3 q7 vsn vss nmos_lvt nfin=12 l=40n asej={fj_area(12)} adej={fj_area(12)} psej={fj_perim(12)} pdej={fj_perim(12)}
Nlp3 q3 q7 vreg vreg pmos_lvt nfin=16 l=40n asej={fj_area(16)} adej={fj_area(16)} psej={fj_perim(16)} pdej={fj_perim(16)}
Nln4 q4 q0 vsn vss nmos_lvt nfin=12 l=40n asej={fj_area(12)} adej={fj_area(12)} psej={fj_perim(12)} pdej={fj_perim(12)}
Nlp4 q4 q0 vreg vreg pmos_lvt nfin=16 l=40n asej={fj_area(16)} adej={fj_area(16)} psej={fj_perim(16)} pdej={fj_perim(16)}
Nln5 q5 q1 vsn vss nmos_lvt nfin=12 l=40n asej={fj_area(12)} adej={fj_area(12)} psej={fj_perim(12)} pdej={fj_perim(12)}
Nlp5 q5 q1 vreg vreg pmos_lvt nfin=16 l=40n asej={fj_area(16)} adej={fj_area(16)} psej={fj_perim(16)} pdej={fj_perim(16)}
Nln6 q6 q2 vsn vss nmos_lvt nfin=12 l=40n asej={fj_area(12)} adej={fj_area(12)} psej={fj_perim(12)} pdej={fj_perim(12)}
Nlp6 q6 q2 vreg vreg pmos_lvt nfin=16 l=40n asej={fj_area(16)} adej={fj_area(16)} psej={fj_perim(16)} pdej={fj_perim(16)}
Nln7 q7 q3 vsn vss nmos_lvt nfin=12 l=40n asej={fj_area(12)} adej={fj_area(12)} psej={fj_perim(12)} pdej={fj_perim(12)}
Nlp7 q7 q3 vreg vreg pmos_lvt nfin=16 l=40n asej={fj_area(16)} adej={fj_area(16)} psej={fj_perim(16)} pdej={fj_perim(16)}
* ---- starving: the ring's shared source node vsn, held by a fixed footer (gate on vfix) and a
* ---- controlled one, and pushed up by a PMOS while vctrl is low
Nfix vsn vfix vss vss nmos_lvt nfin=48 l=40n asej={fj_area(48)} adej={fj_area(48)} psej={fj_perim(48)} pdej={fj_perim(48)}
Nctl vsn vctrl vss vss nmos_lvt nfin=40 l=40n asej={fj_area(40)} adej={fj_area(40)} psej={fj_perim(40)} pdej={fj_perim(40)}
Npctl vsn vctrl vreg vreg pmos_lvt nfin=20 l=40n asej={fj_area(20)} adej={fj_area(20)} psej={fj_perim(20)} pdej={fj_perim(20)}
Cvsn vsn vss {1p*cscale}
* ---- bands: bit b puts a MOS capacitor of 38*2^b fins (gate on the ring node, source and drain
* ---- on xb) on every ring node; xb is vss when the bit is set, vreg (capacitor depleted) when not
Nsn0 x0 band0 vss vss nmos_lvt nfin=4 l=20n asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Nsp0 x0 band0 vreg vreg pmos_lvt nfin=2 l=20n asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nsn1 x1 band1 vss vss nmos_lvt nfin=8 l=20n asej={fj_area(8)} adej={fj_area(8)} psej={fj_perim(8)} pdej={fj_perim(8)}
Nsp1 x1 band1 vreg vreg pmos_lvt nfin=4 l=20n asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Nsn2 x2 band2 vss vss nmos_lvt nfin=16 l=20n asej={fj_area(16)} adej={fj_area(16)} psej={fj_perim(16)} pdej={fj_perim(16)}
Nsp2 x2 band2 vreg vreg pmos_lvt nfin=8 l=20n asej={fj_area(8)} adej={fj_area(8)} psej={fj_perim(8)} pdej={fj_perim(8)}
Nsn3 x3 band3 vss vss nmos_lvt nfin=32 l=20n asej={fj_area(32)} adej={fj_area(32)} psej={fj_perim(32)} pdej={fj_perim(32)}
Nsp3 x3 band3 vreg vreg pmos_lvt nfin=16 l=20n asej={fj_area(16)} adej={fj_area(16)} psej={fj_perim(16)} pdej={fj_perim(16)}
Nc00 x0 q0 x0 vss nmos_lvt nfin=38 l=40n asej={fj_area(38)} adej={fj_area(38)} psej={fj_perim(38)} pdej={fj_perim(38)}
Nc01 x0 q1 x0 vss nmos_lvt nfin=38 l=40n asej={fj_area(38)} adej={fj_area(38)} psej={fj_perim(38)} pdej={fj_perim(38)}
Nc02 x0 q2 x0 vss nmos_lvt nfin=38 l=40n asej={fj_area(38)} adej={fj_area(38)} psej={fj_perim(38)} pdej={fj_perim(38)}
Nc03 x0 q3 x0 vss nmos_lvt nfin=38 l=40n asej={fj_area(38)} adej={fj_area(38)} psej={fj_perim(38)} pdej={fj_perim(38)}
Nc04 x0 q4 x0 vss nmos_lvt nfin=38 l=40n asej={fj_area(38)} adej={fj_area(38)} psej={fj_perim(38)} pdej={fj_perim(38)}
Nc05 x0 q5 x0 vss nmos_lvt nfin=38 l=40n asej={fj_area(38)} adej={fj_area(38)} psej={fj_perim(38)} pdej={fj_perim(38)}
Nc06 x0 q6 x0 vss nmos_lvt nfin=38 l=40n asej={fj_area(38)} adej={fj_area(38)} psej={fj_perim(38)} pdej={fj_perim(38)}
Nc07 x0 q7 x0 vss nmos_lvt nfin=38 l=40n asej={fj_area(38)} adej={fj_area(38)} psej={fj_perim(38)} pdej={fj_perim(38)}
Nc10 x1 q0 x1 vss nmos_lvt nfin=76 l=40n asej={fj_area(76)} adej={fj_area(76)} psej={fj_perim(76)} pdej={fj_perim(76)}
Nc11 x1 q1 x1 vss nmos_lvt nfin=76 l=40n asej={fj_area(76)} adej={fj_area(76)} psej={fj_perim(76)} pdej={fj_perim(76)}
Nc12 x1 q2 x1 vss nmos_lvt nfin=76 l=40n asej={fj_area(76)} adej={fj_area(76)} psej={fj_perim(76)} pdej={fj_perim(76)}
Nc13 x1 q3 x1 vss nmos_lvt nfin=76 l=40n asej={fj_area(76)} adej={fj_area(76)} psej={fj_perim(76)} pdej={fj_perim(76)}
Nc14 x1 q4 x1 vss nmos_lvt nfin=76 l=40n asej={fj_area(76)} adej={fj_area(76)} psej={fj_perim(76)} pdej={fj_perim(76)}
Nc15 x1 q5 x1 vss nmos_lvt nfin=76 l=40n asej={fj_area(76)} adej={fj_area(76)} psej={fj_perim(76)} pdej={fj_perim(76)}
Nc16 x1 q6 x1 vss nmos_lvt nfin=76 l=40n asej={fj_area(76)} adej={fj_area(76)} psej={fj_perim(76)} pdej={fj_perim(76)}
Nc17 x1 q7 x1 vss nmos_lvt nfin=76 l=40n asej={fj_area(76)} adej={fj_area(76)} psej={fj_perim(76)} pdej={fj_perim(76)}
Nc20 x2 q0 x2 vss nmos_lvt nfin=152 l=40n asej={fj_area(152)} adej={fj_area(152)} psej={fj_perim(152)} pdej={fj_perim(152)}
Nc21 x2 q1 x2 vss nmos_lvt nfin=152 l=40n asej={fj_area(152)} adej={fj_area(152)} psej={fj_perim(152)} pdej={fj_perim(152)}
Nc22 x2 q2 x2 vss nmos_lvt nfin=152 l=40n asej={fj_area(152)} adej={fj_area(152)} psej={fj_perim(152)} pdej={fj_perim(152)}
Nc23 x2 q3 x2 vss nmos_lvt nfin=152 l=40n asej={fj_area(152)} adej={fj_area(152)} psej={fj_perim(152)} pdej={fj_perim(152)}
Nc24 x2 q4 x2 vss nmos_lvt nfin=152 l=40n asej={fj_area(152)} adej={fj_area(152)} psej={fj_perim(152)} pdej={fj_perim(152)}
Nc25 x2 q5 x2 vss nmos_lvt nfin=152 l=40n asej={fj_area(152)} adej={fj_area(152)} psej={fj_perim(152)} pdej={fj_perim(152)}
Nc26 x2 q6 x2 vss nmos_lvt nfin=152 l=40n asej={fj_area(152)} adej={fj_area(152)} psej={fj_perim(152)} pdej={fj_perim(152)}
Nc27 x2 q7 x2 vss nmos_lvt nfin=152 l=40n asej={fj_area(152)} adej={fj_area(152)} psej={fj_perim(152)} pdej={fj_perim(152)}
Nc30 x3 q0 x3 vss nmos_lvt nfin=304 l=40n asej={fj_area(304)} adej={fj_area(304)} psej={fj_perim(304)} pdej={fj_perim(304)}
Nc31 x3 q1 x3 vss nmos_lvt nfin=304 l=40n asej={fj_area(304)} adej={fj_area(304)} psej={fj_perim(304)} pdej={fj_perim(304)}
Nc32 x3 q2 x3 vss nmos_lvt nfin=304 l=40n asej={fj_area(304)} adej={fj_area(304)} psej={fj_perim(304)} pdej={fj_perim(304)}
Nc33 x3 q3 x3 vss nmos_lvt nfin=304 l=40n asej={fj_area(304)} adej={fj_area(304)} psej={fj_perim(304)} pdej={fj_perim(304)}
Nc34 x3 q4 x3 vss nmos_lvt nfin=304 l=40n asej={fj_area(304)} adej={fj_area(304)} psej={fj_perim(304)} pdej={fj_perim(304)}
Nc35 x3 q5 x3 vss nmos_lvt nfin=304 l=40n asej={fj_area(304)} adej={fj_area(304)} psej={fj_perim(304)} pdej={fj_perim(304)}
Nc36 x3 q6 x3 vss nmos_lvt nfin=304 l=40n asej={fj_area(304)} adej={fj_area(304)} psej={fj_perim(304)} pdej={fj_perim(304)}
Nc37 x3 q7 x3 vss nmos_lvt nfin=304 l=40n asej={fj_area(304)} adej={fj_area(304)} psej={fj_perim(304)} pdej={fj_perim(304)}
* ---- keepers: each band node has a DC path while both of its switches are off (at power-up,
* ---- before vreg rises, it would otherwise float on capacitors alone)
Rkx0 x0 vreg {10Meg*rscale}
Rkx1 x1 vreg {10Meg*rscale}
Rkx2 x2 vreg {10Meg*rscale}
Rkx3 x3 vreg {10Meg*rscale}
* ---- phase buffers from vreg: p(k) = NOT q(k), each driving one input of the phase mux
Nbn0 p0 q0 vss vss nmos_lvt nfin=3 l=20n asej={fj_area(3)} adej={fj_area(3)} psej={fj_perim(3)} pdej={fj_perim(3)}
Nbp0 p0 q0 vreg vreg pmos_lvt nfin=4 l=20n asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Nbn1 p1 q1 vss vss nmos_lvt nfin=3 l=20n asej={fj_area(3)} adej={fj_area(3)} psej={fj_perim(3)} pdej={fj_perim(3)}
Nbp1 p1 q1 vreg vreg pmos_lvt nfin=4 l=20n asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Nbn2 p2 q2 vss vss nmos_lvt nfin=3 l=20n asej={fj_area(3)} adej={fj_area(3)} psej={fj_perim(3)} pdej={fj_perim(3)}
Nbp2 p2 q2 vreg vreg pmos_lvt nfin=4 l=20n asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Nbn3 p3 q3 vss vss nmos_lvt nfin=3 l=20n asej={fj_area(3)} adej={fj_area(3)} psej={fj_perim(3)} pdej={fj_perim(3)}
Nbp3 p3 q3 vreg vreg pmos_lvt nfin=4 l=20n asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Nbn4 p4 q4 vss vss nmos_lvt nfin=3 l=20n asej={fj_area(3)} adej={fj_area(3)} psej={fj_perim(3)} pdej={fj_perim(3)}
Nbp4 p4 q4 vreg vreg pmos_lvt nfin=4 l=20n asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Nbn5 p5 q5 vss vss nmos_lvt nfin=3 l=20n asej={fj_area(3)} adej={fj_area(3)} psej={fj_perim(3)} pdej={fj_perim(3)}
Nbp5 p5 q5 vreg vreg pmos_lvt nfin=4 l=20n asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Nbn6 p6 q6 vss vss nmos_lvt nfin=3 l=20n asej={fj_area(3)} adej={fj_area(3)} psej={fj_perim(3)} pdej={fj_perim(3)}
Nbp6 p6 q6 vreg vreg pmos_lvt nfin=4 l=20n asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Nbn7 p7 q7 vss vss nmos_lvt nfin=3 l=20n asej={fj_area(3)} adej={fj_area(3)} psej={fj_perim(3)} pdej={fj_perim(3)}
Nbp7 p7 q7 vreg vreg pmos_lvt nfin=4 l=20n asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
* ---- wire load on every local net
Cwq0 q0 vss {cwire}
Cwq1 q1 vss {cwire}
Cwq2 q2 vss {cwire}
Cwq3 q3 vss {cwire}
Cwq4 q4 vss {cwire}
Cwq5 q5 vss {cwire}
Cwq6 q6 vss {cwire}
Cwq7 q7 vss {cwire}
Cwvsn vsn vss {cwire}
Cwx0 x0 vss {cwire}
Cwx1 x1 vss {cwire}
Cwx2 x2 vss {cwire}
Cwx3 x3 vss {cwire}
Cwp0 p0 vss {cwire}
Cwp1 p1 vss {cwire}
Cwp2 p2 vss {cwire}
Cwp3 p3 vss {cwire}
Cwp4 p4 vss {cwire}
Cwp5 p5 vss {cwire}
Cwp6 p6 vss {cwire}
Cwp7 p7 vss {cwire}
Cwvc vctrl vss {cwire}
Cwb0 band0 vss {cwire}
Cwb1 band1 vss {cwire}
Cwb2 band2 vss {cwire}
Cwb3 band3 vss {cwire}
Cwvf vfix vss {cwire}
.ends pasco_vco
