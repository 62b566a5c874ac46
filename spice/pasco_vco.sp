* pasco_vco: four-stage differential ring oscillator with eight phases, lightly starved by
* vctrl, with four binary-weighted switched-capacitor bands, a start-up that sets the ring's pairs
* apart while vreg comes up, and a buffer on every phase.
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
* capacitor of 31*2^b fins (gate on the ring node, source and drain on the bit's node x_b) on
* every ring node; x_b is pulled to vss when the bit is set (the capacitor in inversion, its
* full value) and to vreg when it is clear (gate at or below its channel: depleted, a small
* value); a 10 Mohm keeper from each x_b to vreg gives it a DC path while both switches are off
* at power-up (docs/notes/loop-start-singular-matrix.md). A higher code gives a lower frequency.
* The fixed footer's gate was on vreg: every millivolt on vreg then moved the ring's current
* twice, through the inverters and through the footer (docs/notes/vco-footer-gate.md); vfix is a
* port added at the end of the list for it.
* Start-up. The eight main inverters alone form one loop of eight inversions (q0, q5, q2, q7,
* q4, q1, q6, q3), so the ring has, besides its oscillation, a stable state in which it does not
* oscillate: every pair common (q(k) = q(k+4)), the even nodes high and the odd low or the
* reverse, each node held by its main inverter against its latch inverter. No latch ratio
* removes it: the fight that holds that state (a main device against the opposite latch device
* of its node) is the fight that every transition of the oscillation must win. From a symmetric
* power-up a 10 mV pattern of thresholds towards it left the ring there (docs/notes/
* vco-ring-dead-state.md). So the start-up holds the pairs apart while vreg comes up: Rpu
* (300 kohm) and Cpu (0.1 pF) from vreg make a timer node ps that lags vreg by 30 ns at tt
* (43 ns at ss_hot, 19 ns at ff_cold with the corners' rscale and cscale); two inverters on
* vreg (1 fin each) give pk = NOT ps and pkb = NOT pk; while ps is below the first inverter's
* threshold, pk is high and pkb low, and four PMOS (2 fins) pull q0..q3 up and four NMOS (2 fins)
* pull q4..q7 down: a snapshot of the oscillation (every pair apart), which neither latched state
* can hold. They are weak against the ring (32/40 and 12/16 fins a node), so the ring starts
* oscillating under them as soon as vreg is up; what they decide is the side to which the
* symmetric ring leaves its balance point. Each ring node carries one 2-fin drain of them (PMOS
* on q0..q3, NMOS on q4..q7), off once the ring runs (pk at vss, pkb at vreg). The timer re-arms
* when vreg falls (ps follows it through Rpu): a restart of the LDO a few tens of ns after it
* went down gets the same start. The start-up acts at a power-up only: a deck that starts from an
* operating point (ps at vreg, the start-up off) must set a pair apart itself.
* Phase buffers: p(k) = NOT q(k), an inverter from vreg on every node, so that every ring node
* sees the same load whatever drives the phase (the mux's inputs and the output buffer).
*
* Sizes and why. Main inverters 32/40 fins (n/p) and latch inverters 12/16 fins, all at twice the
* minimum length (l = 40 nm): flicker noise sets a ring's phase noise, and the longer channel
* cuts it while the ring still reaches 3.5 GHz at the slow corner (3.77 GHz at ss_hot, 125 C,
* band 0 at the top of the pump's window, below); the latch at 3/8 of the main inverter keeps the
* pairs complementary without slowing the ring much (it does not keep the ring out of its latched
* state: the start-up does). P/N 40/32 balances the edges at vreg = 0.55 V. Footers 48 fins fixed
* and 40 fins on vctrl, and the 20-fin PMOS lift, give a gain of 0.6 to 0.76 of the frequency per
* volt at mid-window (tt: 2.70 GHz/V at 4.50 GHz, band 0; 1.85 at 2.43 GHz, band 15): light
* starving, so that noise on vctrl moves the frequency little and the bands set the range. Band
* capacitors 31, 62, 124 and 248 fins a node: with every junction on, about half of band 0's node
* capacitance is the clear bands' depleted capacitors (development runs with other units,
* docs/notes/vco-range-junctions.md), so the unit sets both ends at once, and 31 fins puts them
* between the limits with like margins: band 0 at the top of the window at the slowest point
* (ss_hot, 125 C) and band 15 at its bottom at the fastest (ff_cold, -40 C) clear 3.5 x 1.05 GHz
* by 2.6 % and 2.48 / 1.05 GHz by 3.3 % (below; at low gate drive hot is faster, and at the
* window's bottom ff_cold is faster cold than hot). Each band spans 20 to 26 % of its frequency
* over 0.15 to 0.50 V and adjacent bands are 3.2 to 5.7 % apart at tt, so the overlap is wide
* (at least 13.5 % at every point); 16 bands cover 2.13 to 4.85 GHz at tt over 0.15 to 0.50 V.
* Band switches 4/2 to 32/16 fins (n/p) at l = 20 nm, scaled with the capacitance they carry.
* Phase buffers 3/4 fins: a small load on the ring, enough to drive one mux input. Start-up:
* 2-fin forcing devices at l = 20 nm (off in operation, so no flicker concern),
* enough to set the pairs apart against a 30 mV pattern of thresholds (3 sigma on every NMOS of
* the ring) at every corner and temperature end; their drains cost the ring 0.2 to 0.3 % of its
* frequency (ss_hot, 125 C, bands 0 and 15 at the window's ends, against the same ring without
* them: bash benches/dev/ring_points.sh RUNDIR OUT "0 15" "0.138 0.496", with and without
* RING_NOSTART=1). The timer's 30 ns outlasts vreg's rise in the ring bench
* (5 % to 95 % in 2.5 to 13 ns, within 5 % 6 to 22 ns after the supply) by a wide margin; by a
* calculation (ps lags a ramping vreg by the time constant times its slope, and the forcing ends
* once that lag is below half of vreg), a ramp of vreg slower than twice the time constant
* (60 ns at tt, 86 at ss_hot, 38 at ff_cold) would end the forcing before vreg is up.
* Devices: 103 FinFETs (91 before the start-up).
*
* Measured (transistors) with the footer's gate on vfix (the bias's vref) and pasco_outbuf on p0
* into 50 fF, as in pasco_pll, every phase loaded by what it drives in pasco_pmux (its input
* inverter r_k with r_k's fan-out, and on p1..p7 the mux's dummy of the output buffer's first
* stage: benches/lib/pmux_front.sp), every FinFET with its junctions, every net with its wire
* load, the ring behind pasco_ldo and pasco_bias, the sweep from their operating point with the
* ring's pair q0/q4 set apart, at the loop deck's 5 ps step (benches/ring.sh):
*   signoff sim signoff/pasco.toml ring --corner tt,ss_hot,ff_cold -j 6, each corner at -40 and
*   125 C (swept over the pump's window at that point; f_low_ghz is band 15 at its low end,
*   f_high_ghz band 0 at its high end, overlap_pct the 15 adjacent pairs), in CI (the README
*   names the run):
*     point       window (V)      f_low_ghz  f_high_ghz  overlap_pct
*     tt, -40     0.083 - 0.605   2.1307     5.2769      21.12 - 29.20
*     tt, 125     0.138 - 0.526   1.9236     4.5636      14.33 - 22.63
*     ss_hot, -40 0.082 - 0.574   1.9481     4.4639      21.61 - 28.29
*     ss_hot, 125 0.138 - 0.496   1.7316     3.7832      14.56 - 21.41
*     ff_cold, -40 0.085 - 0.633  2.2795     6.2852      20.06 - 30.28
*     ff_cold, 125 0.141 - 0.553  2.0825     5.4981      13.58 - 23.99
*   (the earlier decks' figures, from a power-up and with the bias's earlier filter:
*   docs/notes/vco-header-history.md).
*   The ring also starts with no initial condition in the ldo bench's power-up, where the pump on
*   the bias slows vreg's start to 39 to 82 ns (`signoff sim signoff/pasco.toml ldo --corner C`,
*   C = tt, ss_hot, ff_cold; benches/ldo_start.sp).
*   signoff sim signoff/pasco.toml vco --corner tt (25 C):
*     kvco_b0_ghz_per_v = 2.722, kvco_b6_ghz_per_v = 2.334, kvco_b15_ghz_per_v = 1.86; band 0
*     4.0529 / 4.2961 / 4.5074 / 4.7044 / 4.8616 GHz at 0.15 / 0.25 / 0.325 / 0.40 / 0.50 V, band 6
*     2.9798 / 3.1846 / 3.3653 / 3.5347 / 3.6734, band 7 2.8537 / 3.0515 / 3.2288 / 3.3918 /
*     3.5297, band 15 2.1296 / 2.2918 / 2.4351 / 2.5708 / 2.6852; 3.2 GHz nearest 0.325 V: band 7
*     at 0.3128 V (2.364 GHz/V there);
*   RING_BANDS="1 2 3" signoff sim signoff/pasco.toml vco --corner ss_hot
*     (125 C): band 2 at 0.3157 V (2.296 GHz/V there; band 2 2.847 / 3.0492 / 3.2214 / 3.3567 /
*     3.4626 GHz, kvco_b2 2.05 GHz/V; band 1 3.5108 GHz at 0.40 V);
*   RING_BANDS="10 11 12" signoff sim signoff/pasco.toml vco --corner ff_cold
*     (-40 C): band 11 at 0.3078 V (2.232 GHz/V there; band 11 2.8792 / 3.071 / 3.2384 / 3.4422 /
*     3.6031 GHz, kvco_b11 2.475 GHz/V).
*   (The same three runs with the bias's earlier filter gave band 6's gain 2.32 GHz/V at tt and
*   the same preset bands within 0.006 V.)
* Start-up (development runs, `RING_SHIFT=0.03 bash benches/dev/ring_start.sh RUNDIR OUT 0 0.335
* 70e-9` and RING_SHIFT=-0.03, through those runs' corner headers: the same deck at band 0 and
* vctrl 0.335 V, where the sequencer holds the ring while the LDO comes up (its band register
* starts at 0, vctrl at the pump's hold), a power-up with no initial condition, with the ring's
* eight main and eight latch NMOS' thresholds shifted by +30 mV on the even nodes and -30 mV on
* the odd, or the reverse, towards either latched state): the ring oscillated at every corner and
* both temperature ends, and the forcing ended (pk below 50 mV) 18 to 20 ns after the supply at
* ff_cold, 28 to 32 ns at tt and 42 to 48 ns at ss_hot; without the start-up (RING_NOSTART=1)
* the same deck and pattern left the ring latched (docs/notes/vco-ring-dead-state.md).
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
* ---- bands: bit b puts a MOS capacitor of 31*2^b fins (gate on the ring node, source and drain
* ---- on xb) on every ring node; xb is vss when the bit is set, vreg (capacitor depleted) when not
Nsn0 x0 band0 vss vss nmos_lvt nfin=4 l=20n asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Nsp0 x0 band0 vreg vreg pmos_lvt nfin=2 l=20n asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nsn1 x1 band1 vss vss nmos_lvt nfin=8 l=20n asej={fj_area(8)} adej={fj_area(8)} psej={fj_perim(8)} pdej={fj_perim(8)}
Nsp1 x1 band1 vreg vreg pmos_lvt nfin=4 l=20n asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Nsn2 x2 band2 vss vss nmos_lvt nfin=16 l=20n asej={fj_area(16)} adej={fj_area(16)} psej={fj_perim(16)} pdej={fj_perim(16)}
Nsp2 x2 band2 vreg vreg pmos_lvt nfin=8 l=20n asej={fj_area(8)} adej={fj_area(8)} psej={fj_perim(8)} pdej={fj_perim(8)}
Nsn3 x3 band3 vss vss nmos_lvt nfin=32 l=20n asej={fj_area(32)} adej={fj_area(32)} psej={fj_perim(32)} pdej={fj_perim(32)}
Nsp3 x3 band3 vreg vreg pmos_lvt nfin=16 l=20n asej={fj_area(16)} adej={fj_area(16)} psej={fj_perim(16)} pdej={fj_perim(16)}
Nc00 x0 q0 x0 vss nmos_lvt nfin=31 l=40n asej={fj_area(31)} adej={fj_area(31)} psej={fj_perim(31)} pdej={fj_perim(31)}
Nc01 x0 q1 x0 vss nmos_lvt nfin=31 l=40n asej={fj_area(31)} adej={fj_area(31)} psej={fj_perim(31)} pdej={fj_perim(31)}
Nc02 x0 q2 x0 vss nmos_lvt nfin=31 l=40n asej={fj_area(31)} adej={fj_area(31)} psej={fj_perim(31)} pdej={fj_perim(31)}
Nc03 x0 q3 x0 vss nmos_lvt nfin=31 l=40n asej={fj_area(31)} adej={fj_area(31)} psej={fj_perim(31)} pdej={fj_perim(31)}
Nc04 x0 q4 x0 vss nmos_lvt nfin=31 l=40n asej={fj_area(31)} adej={fj_area(31)} psej={fj_perim(31)} pdej={fj_perim(31)}
Nc05 x0 q5 x0 vss nmos_lvt nfin=31 l=40n asej={fj_area(31)} adej={fj_area(31)} psej={fj_perim(31)} pdej={fj_perim(31)}
Nc06 x0 q6 x0 vss nmos_lvt nfin=31 l=40n asej={fj_area(31)} adej={fj_area(31)} psej={fj_perim(31)} pdej={fj_perim(31)}
Nc07 x0 q7 x0 vss nmos_lvt nfin=31 l=40n asej={fj_area(31)} adej={fj_area(31)} psej={fj_perim(31)} pdej={fj_perim(31)}
Nc10 x1 q0 x1 vss nmos_lvt nfin=62 l=40n asej={fj_area(62)} adej={fj_area(62)} psej={fj_perim(62)} pdej={fj_perim(62)}
Nc11 x1 q1 x1 vss nmos_lvt nfin=62 l=40n asej={fj_area(62)} adej={fj_area(62)} psej={fj_perim(62)} pdej={fj_perim(62)}
Nc12 x1 q2 x1 vss nmos_lvt nfin=62 l=40n asej={fj_area(62)} adej={fj_area(62)} psej={fj_perim(62)} pdej={fj_perim(62)}
Nc13 x1 q3 x1 vss nmos_lvt nfin=62 l=40n asej={fj_area(62)} adej={fj_area(62)} psej={fj_perim(62)} pdej={fj_perim(62)}
Nc14 x1 q4 x1 vss nmos_lvt nfin=62 l=40n asej={fj_area(62)} adej={fj_area(62)} psej={fj_perim(62)} pdej={fj_perim(62)}
Nc15 x1 q5 x1 vss nmos_lvt nfin=62 l=40n asej={fj_area(62)} adej={fj_area(62)} psej={fj_perim(62)} pdej={fj_perim(62)}
Nc16 x1 q6 x1 vss nmos_lvt nfin=62 l=40n asej={fj_area(62)} adej={fj_area(62)} psej={fj_perim(62)} pdej={fj_perim(62)}
Nc17 x1 q7 x1 vss nmos_lvt nfin=62 l=40n asej={fj_area(62)} adej={fj_area(62)} psej={fj_perim(62)} pdej={fj_perim(62)}
Nc20 x2 q0 x2 vss nmos_lvt nfin=124 l=40n asej={fj_area(124)} adej={fj_area(124)} psej={fj_perim(124)} pdej={fj_perim(124)}
Nc21 x2 q1 x2 vss nmos_lvt nfin=124 l=40n asej={fj_area(124)} adej={fj_area(124)} psej={fj_perim(124)} pdej={fj_perim(124)}
Nc22 x2 q2 x2 vss nmos_lvt nfin=124 l=40n asej={fj_area(124)} adej={fj_area(124)} psej={fj_perim(124)} pdej={fj_perim(124)}
Nc23 x2 q3 x2 vss nmos_lvt nfin=124 l=40n asej={fj_area(124)} adej={fj_area(124)} psej={fj_perim(124)} pdej={fj_perim(124)}
Nc24 x2 q4 x2 vss nmos_lvt nfin=124 l=40n asej={fj_area(124)} adej={fj_area(124)} psej={fj_perim(124)} pdej={fj_perim(124)}
Nc25 x2 q5 x2 vss nmos_lvt nfin=124 l=40n asej={fj_area(124)} adej={fj_area(124)} psej={fj_perim(124)} pdej={fj_perim(124)}
Nc26 x2 q6 x2 vss nmos_lvt nfin=124 l=40n asej={fj_area(124)} adej={fj_area(124)} psej={fj_perim(124)} pdej={fj_perim(124)}
Nc27 x2 q7 x2 vss nmos_lvt nfin=124 l=40n asej={fj_area(124)} adej={fj_area(124)} psej={fj_perim(124)} pdej={fj_perim(124)}
Nc30 x3 q0 x3 vss nmos_lvt nfin=248 l=40n asej={fj_area(248)} adej={fj_area(248)} psej={fj_perim(248)} pdej={fj_perim(248)}
Nc31 x3 q1 x3 vss nmos_lvt nfin=248 l=40n asej={fj_area(248)} adej={fj_area(248)} psej={fj_perim(248)} pdej={fj_perim(248)}
Nc32 x3 q2 x3 vss nmos_lvt nfin=248 l=40n asej={fj_area(248)} adej={fj_area(248)} psej={fj_perim(248)} pdej={fj_perim(248)}
Nc33 x3 q3 x3 vss nmos_lvt nfin=248 l=40n asej={fj_area(248)} adej={fj_area(248)} psej={fj_perim(248)} pdej={fj_perim(248)}
Nc34 x3 q4 x3 vss nmos_lvt nfin=248 l=40n asej={fj_area(248)} adej={fj_area(248)} psej={fj_perim(248)} pdej={fj_perim(248)}
Nc35 x3 q5 x3 vss nmos_lvt nfin=248 l=40n asej={fj_area(248)} adej={fj_area(248)} psej={fj_perim(248)} pdej={fj_perim(248)}
Nc36 x3 q6 x3 vss nmos_lvt nfin=248 l=40n asej={fj_area(248)} adej={fj_area(248)} psej={fj_perim(248)} pdej={fj_perim(248)}
Nc37 x3 q7 x3 vss nmos_lvt nfin=248 l=40n asej={fj_area(248)} adej={fj_area(248)} psej={fj_perim(248)} pdej={fj_perim(248)}
* ---- keepers: each band node has a DC path while both of its switches are off (at power-up,
* ---- before vreg rises, it would otherwise float on capacitors alone)
Rkx0 x0 vreg {10Meg*rscale}
Rkx1 x1 vreg {10Meg*rscale}
Rkx2 x2 vreg {10Meg*rscale}
Rkx3 x3 vreg {10Meg*rscale}
* ---- start-up: while the timer node ps lags vreg (after vreg rises from 0), pk is high and pkb
* ---- low, and weak devices pull q0..q3 up and q4..q7 down: the four pairs held apart, never in
* ---- the latched state in which every pair is common (q(k) = q(k+4)); off once ps nears vreg
Rpu vreg ps {300k*rscale}
Cpu ps vss {0.1p*cscale}
Npi1 pk ps vreg vreg pmos_lvt nfin=1 l=20n asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nni1 pk ps vss vss nmos_lvt nfin=1 l=20n asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Npi2 pkb pk vreg vreg pmos_lvt nfin=1 l=20n asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nni2 pkb pk vss vss nmos_lvt nfin=1 l=20n asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nfp0 q0 pkb vreg vreg pmos_lvt nfin=2 l=20n asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nfp1 q1 pkb vreg vreg pmos_lvt nfin=2 l=20n asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nfp2 q2 pkb vreg vreg pmos_lvt nfin=2 l=20n asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nfp3 q3 pkb vreg vreg pmos_lvt nfin=2 l=20n asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nfn4 q4 pk vss vss nmos_lvt nfin=2 l=20n asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nfn5 q5 pk vss vss nmos_lvt nfin=2 l=20n asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nfn6 q6 pk vss vss nmos_lvt nfin=2 l=20n asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nfn7 q7 pk vss vss nmos_lvt nfin=2 l=20n asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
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
Cwps ps vss {cwire}
Cwpk pk vss {cwire}
Cwpkb pkb vss {cwire}
.ends pasco_vco
