* pasco_vco: four-stage differential ring oscillator with eight phases, lightly starved by
* vctrl, with four binary-weighted switched MOS-capacitor bands; no latched state (skew
* inverters); a phase buffer on each node.
*
* Topology. Eight ring nodes q0..q7 form four differential stages. q(k) is driven by three
* inverters (indices mod 8): a main inverter from q(k+3), a latch inverter from q(k+4) that holds
* the pair q(k), q(k+4) complementary, and a skew inverter from q(k+2), an early path (NOT q(k+2)
* leads q(k) by a quarter period). Around the ring q(k) = NOT q(k+3) delayed by one stage, which
* closes with eight stage delays in a period: q(k) lags q(k-1) by exactly one eighth of a period,
* the step of the phase mux. The phases come from a buffer on each node, p(k) = NOT q(k) (3/4
* fins at l = 20 nm on vreg, its NMOS source on vss): p(k) swings 0 to vreg whatever vsn is, and
* every ring node carries the same load (its buffer's gate), every phase the same (one mux input
* inverter and one inverter of pasco_outbuf's first stage's size: pasco_pmux). Without the buffers
* (the ring's nodes as the phases, swinging from vsn to vreg) the first mux edge after a pointer
* step came 6 to 9 ps early, up to 31 ps, and five of the spacing bench's seeds could not be
* measured (docs/notes/spacing-step-edge-ring-nodes.md).
* All NMOS sources share vsn, the starving node: a fixed footer (gate on vfix, the bias's vref in
* pasco_pll, equal to vreg) carries most of the current, a second footer with its gate on vctrl
* adds to it, and a PMOS from vreg into vsn, also gated by vctrl, lifts vsn while vctrl is low.
* Higher vctrl gives more current and a higher frequency (positive gain, docs/architecture.md).
* Cvsn (1 pF) holds vsn steady within a cycle. Bands: each bit b puts a MOS capacitor of
* 25*2^b fins at l = 120 nm (gate on the ring node, source and drain on the bit's node x_b) on
* every ring node; x_b is pulled to vss when the bit is set (the capacitor inverted over the
* upper part of the swing) and to vreg when it is clear (depleted: its overlap and fringe
* capacitance only); eight nodes in four complementary pairs share x_b, so its switches carry
* little of the ring's current. A 10 Mohm keeper from each x_b to vreg gives it a DC path while
* both switches are off at power-up (docs/notes/loop-start-singular-matrix.md). A higher code
* gives a lower frequency.
* Start. The main inverters alone close one loop of eight inversions (q0, q5, q2, q7, q4, q1,
* q6, q3), whose latched state (every pair common, the even nodes against the odd) held the
* earlier ring when a power-up leaned towards it (docs/notes/vco-ring-dead-state.md). Here the
* latch and skew inverters of each node together outvote its main inverter in that state
* (latch 0.6 and skew 0.5 of the main inverter's fins), so it is not a state, while the skew
* stays weaker than the latch (else the pairs would run in phase as two rings of four) and the
* latch weaker than 0.707 of the main inverter (the ring's third mode): each of the three
* unwanted modes decays by about 0.1 of the main inverter's transconductance
* (docs/notes/ring-skew-start.md). The ring starts from any power-up, whatever vreg's ramp, with
* no timer (the earlier start-up timer, its inverters and its eight forcing devices are gone).
*
* Sizes and why. Main inverters 40/50 fins (n/p), latch 24/30, skew 20/25, all at twice the
* minimum length (l = 40 nm): flicker noise sets a ring's phase noise and the longer channel cuts
* it; the three kinds at fixed ratios (the start's margins, above) and P/N 5/4. The ring is 1.25
* times the size that the range alone needs: its current from vreg, 0.936 mA at tt, 0.657 at
* ss_hot and 1.403 at ff_cold at band 8 and 0.325 V (iring_ma of `signoff sim signoff/pasco.toml
* ldo --corner C`, this netlist; the footers set it, so it moves with vctrl and little with the
* band; over bands and vctrl on the ring before its phase buffers were put back 0.59 to 0.78 mA
* at ss_hot and 1.42 to 1.99 mA at ff_cold, -40 C: docs/notes/vco-header-history.md), within
* the LDO's 3 mA, buys speed over the fixed wire and mux loads and lowers the noise. Footers:
* 50 fins fixed (vfix), 50 on vctrl and a 20-fin PMOS lift, all at l = 40 nm: vctrl moves the
* frequency by about 10 to 14 % over the 100 mV above the hold level, more than the band step
* of 4 to 9 % in the bands where 2.48 to 3.5 GHz lie, so every output frequency locks within
* 100 mV of the hold level (below, and docs/notes/vco-range-centring.md; the earlier ring's
* gain beside this one's: docs/notes/vco-header-history.md).
* Band capacitors 25, 50, 100 and 200 fins a node at l = 120 nm: a MOS capacitor's depleted value
* goes with its fins only and its inverted value with its fins and its length, so the long
* channel gives a set/clear ratio of about 3.8 at ss_hot and 6.0 at ff_cold (2.0 and 2.7 at
* 40 nm: docs/notes/vco-band-cap-length.md): band 15 reaches low at ff_cold while band 0 keeps its
* speed, and the ratio, lower at the slow corner, keeps the steps small there. Band switches
* 5/3 to 40/24 fins (n/p) at l = 20 nm, scaled with the capacitance they carry.
* Devices: 107 FinFETs.
*
* Measured (transistors) with the bias and LDO of pasco_pll (vreg = vref = 0.86 vdd), the
* footer's gate on vfix (the bias's vref) and pasco_outbuf on p0 into 50 fF, as in pasco_pll,
* every phase loaded by what it drives in pasco_pmux (its input inverter r_k with r_k's fan-out,
* and on p1..p7 the mux's dummy of the output buffer's first stage: benches/lib/pmux_front.sp),
* every FinFET with its junctions, every net with its wire load, the sweep from the circuit's
* operating point with the ring's pair q0/q4 set apart, at the loop deck's 5 ps step
* (benches/ring.sh):
*   signoff sim signoff/pasco.toml ring --corner C (C = tt, ss_hot, ff_cold; each at -40 and
*   125 C, swept over the pump's window at that point; f_low_ghz is band 15 at its low end,
*   f_high_ghz band 0 at its high end, overlap_pct the least of the 15 adjacent pairs;
*   start_hold_ns the power-up at band 0 with vctrl at the hold level, en to p0's first full
*   swing, and the ring's frequency there):
*     point        window (V)     f_low_ghz  f_high_ghz  overlap_pct  start_hold_ns (GHz)
*     tt, -40       0.083 - 0.605  1.9093     9.0417      28.05        26.35 (7.459)
*     tt, 125       0.139 - 0.524  1.7593     7.5461      17.23        27.51 (6.579)
*     ss_hot, -40   0.084 - 0.573  1.7722     6.9597      29.87        37.12 (5.508)
*     ss_hot, 125   0.140 - 0.492  1.6169     5.9375      18.84        38.64 (5.054)
*     ff_cold, -40  0.084 - 0.635  1.9256     11.365      24.93        16.76 (9.599)
*     ff_cold, 125  0.139 - 0.551  1.8024     9.2945      14.64        17.77 (8.178)
*   (the rows ask band 0 at the top >= 3.5 GHz and band 15 at the bottom <= 2.48 GHz; with 5 %
*   margin 3.675 and 2.362: the least margins are 62 % at ss_hot, 125 C and 18 % at ff_cold,
*   -40 C; the earlier rings' figures: docs/notes/vco-header-history.md).
*   signoff sim signoff/pasco.toml vco --corner C (at the corner's own temperature; GHz at 0.15 /
*   0.25 / 0.325 / 0.40 / 0.50 V; kvco from the 0.25 and 0.40 V points, GHz/V):
*     tt (25 C, vreg 0.5984 V): band 0 6.0614 / 6.4652 / 6.8992 / 7.4649 / 8.0288; band 15
*       1.9102 / 2.0801 / 2.2728 / 2.5347 / 2.8164;
*       kvco bands 0..15: 6.66 6.29 5.91 5.55 5.22 4.92 4.64 4.39 4.17 3.96 3.77 3.60 3.44 3.29
*         3.16 3.03; preset (3.2 GHz nearest 0.325 V): band 9 at 0.3433 V, 4.542 GHz/V
*     ss_hot (125 C, vreg 0.5746 V): band 0 4.5047 / 4.8308 / 5.1964 / 5.5946 / 5.9736; band 15
*       1.6303 / 1.7844 / 1.9659 / 2.1741 / 2.3832;
*       kvco bands 0..15: 5.09 4.85 4.62 4.38 4.17 3.96 3.77 3.60 3.44 3.29 3.15 3.02 2.91 2.80
*         2.69 2.60; preset: band 6 at 0.3398 V, 3.999 GHz/V
*     ff_cold (-40 C, vreg 0.6252 V): band 0 8.1876 / 8.7583 / 9.2882 / 10.069 / 10.902; band 15
*       2.0905 / 2.2920 / 2.4902 / 2.7975 / 3.1536;
*       kvco bands 0..15: 8.74 8.12 7.50 6.92 6.40 5.95 5.54 5.18 4.86 4.58 4.32 4.09 3.89 3.70
*         3.53 3.37; preset: band 11 at 0.3444 V, 4.966 GHz/V
*   Where the loop locks: the model bench prints the lock point's largest distance from the hold
*   level over its bandwidth runs and the spread's ends (vlock_from_hold_mv; the README); the
*   band steps and the tuning per 100 mV behind it: docs/notes/vco-range-centring.md.
*   The top band is far above the range (9.5 GHz at ff_cold, -40 C, at the hold level): the
*   margin that a doubled wire load or extraction eats first. The sequencer's search counts the
*   ring at the hold level on codes 8, then 4 or 12, ... (code 0 only when code 1 counted slow):
*   its fastest count is code 4 at tt (4.55 GHz), code 8 at ff_cold (3.98 GHz) and at ss_hot
*   the gain's count at band 5 (3.66 GHz); with its first trial the divider leaves its reset
*   while the ring still runs in band 0. The divider bench's case e runs the phase mux, counter
*   and retime flop there (benches/divider.sh: its points, figures and what it leaves out).
*   Ring current: on this netlist at one point only (band 8 at 0.325 V, the ldo bench's load:
*   above); over bands and vctrl only on the ring before its phase buffers were put back (the
*   figures: docs/notes/vco-header-history.md).
* Start: the power-up at band 0 and the hold level with nominal devices is the ring bench's
*   start_hold_ns (above). The power-ups with the ring's NMOS thresholds shifted by 30 mV towards
*   a latched state, through the real bias and LDO, ran on the ring before its phase buffers
*   were put back and are not rerun on this netlist (their command and figures:
*   docs/notes/vco-header-history.md). The ring with its latch at 12/16 fins and no skew
*   inverters (a control, ideal vreg) stayed latched in both shifted cases:
*   docs/notes/ring-skew-start.md.
* Mismatch: the spacing bench (row phase_spacing, `signoff sim signoff/pasco.toml spacing --corner
*   ss_hot`) and `make mismatch-range` give the ring's spread over the 20 mismatch seeds (the
*   README); the ring without its phase buffers, on 15 of the 20 seeds, and the attempts at the
*   row's 3 ps: docs/notes/spacing-step-edge-ring-nodes.md, docs/notes/ring-spacing-attempts.md.
* every FinFET's source and drain junctions, by one rule (fj_area, fj_perim)
.include pasco_junctions.inc
.subckt pasco_vco vreg vss vctrl band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 vfix
* ---- ring: q(k) = NOT q(k+3) through the main inverters (40/50 fins)
Nmn0 q0 q3 vsn vss nmos_lvt nfin=40 l=40n asej={fj_area(40)} adej={fj_area(40)} psej={fj_perim(40)} pdej={fj_perim(40)}
Nmp0 q0 q3 vreg vreg pmos_lvt nfin=50 l=40n asej={fj_area(50)} adej={fj_area(50)} psej={fj_perim(50)} pdej={fj_perim(50)}
Nmn1 q1 q4 vsn vss nmos_lvt nfin=40 l=40n asej={fj_area(40)} adej={fj_area(40)} psej={fj_perim(40)} pdej={fj_perim(40)}
Nmp1 q1 q4 vreg vreg pmos_lvt nfin=50 l=40n asej={fj_area(50)} adej={fj_area(50)} psej={fj_perim(50)} pdej={fj_perim(50)}
Nmn2 q2 q5 vsn vss nmos_lvt nfin=40 l=40n asej={fj_area(40)} adej={fj_area(40)} psej={fj_perim(40)} pdej={fj_perim(40)}
Nmp2 q2 q5 vreg vreg pmos_lvt nfin=50 l=40n asej={fj_area(50)} adej={fj_area(50)} psej={fj_perim(50)} pdej={fj_perim(50)}
Nmn3 q3 q6 vsn vss nmos_lvt nfin=40 l=40n asej={fj_area(40)} adej={fj_area(40)} psej={fj_perim(40)} pdej={fj_perim(40)}
Nmp3 q3 q6 vreg vreg pmos_lvt nfin=50 l=40n asej={fj_area(50)} adej={fj_area(50)} psej={fj_perim(50)} pdej={fj_perim(50)}
Nmn4 q4 q7 vsn vss nmos_lvt nfin=40 l=40n asej={fj_area(40)} adej={fj_area(40)} psej={fj_perim(40)} pdej={fj_perim(40)}
Nmp4 q4 q7 vreg vreg pmos_lvt nfin=50 l=40n asej={fj_area(50)} adej={fj_area(50)} psej={fj_perim(50)} pdej={fj_perim(50)}
Nmn5 q5 q0 vsn vss nmos_lvt nfin=40 l=40n asej={fj_area(40)} adej={fj_area(40)} psej={fj_perim(40)} pdej={fj_perim(40)}
Nmp5 q5 q0 vreg vreg pmos_lvt nfin=50 l=40n asej={fj_area(50)} adej={fj_area(50)} psej={fj_perim(50)} pdej={fj_perim(50)}
Nmn6 q6 q1 vsn vss nmos_lvt nfin=40 l=40n asej={fj_area(40)} adej={fj_area(40)} psej={fj_perim(40)} pdej={fj_perim(40)}
Nmp6 q6 q1 vreg vreg pmos_lvt nfin=50 l=40n asej={fj_area(50)} adej={fj_area(50)} psej={fj_perim(50)} pdej={fj_perim(50)}
Nmn7 q7 q2 vsn vss nmos_lvt nfin=40 l=40n asej={fj_area(40)} adej={fj_area(40)} psej={fj_perim(40)} pdej={fj_perim(40)}
Nmp7 q7 q2 vreg vreg pmos_lvt nfin=50 l=40n asej={fj_area(50)} adej={fj_area(50)} psej={fj_perim(50)} pdej={fj_perim(50)}
* ---- latch inverters q(k) = NOT q(k+4) (24/30 fins): hold each pair q(k), q(k+4) apart
Nln0 q0 q4 vsn vss nmos_lvt nfin=24 l=40n asej={fj_area(24)} adej={fj_area(24)} psej={fj_perim(24)} pdej={fj_perim(24)}
Nlp0 q0 q4 vreg vreg pmos_lvt nfin=30 l=40n asej={fj_area(30)} adej={fj_area(30)} psej={fj_perim(30)} pdej={fj_perim(30)}
Nln1 q1 q5 vsn vss nmos_lvt nfin=24 l=40n asej={fj_area(24)} adej={fj_area(24)} psej={fj_perim(24)} pdej={fj_perim(24)}
Nlp1 q1 q5 vreg vreg pmos_lvt nfin=30 l=40n asej={fj_area(30)} adej={fj_area(30)} psej={fj_perim(30)} pdej={fj_perim(30)}
Nln2 q2 q6 vsn vss nmos_lvt nfin=24 l=40n asej={fj_area(24)} adej={fj_area(24)} psej={fj_perim(24)} pdej={fj_perim(24)}
Nlp2 q2 q6 vreg vreg pmos_lvt nfin=30 l=40n asej={fj_area(30)} adej={fj_area(30)} psej={fj_perim(30)} pdej={fj_perim(30)}
Nln3 q3 q7 vsn vss nmos_lvt nfin=24 l=40n asej={fj_area(24)} adej={fj_area(24)} psej={fj_perim(24)} pdej={fj_perim(24)}
Nlp3 q3 q7 vreg vreg pmos_lvt nfin=30 l=40n asej={fj_area(30)} adej={fj_area(30)} psej={fj_perim(30)} pdej={fj_perim(30)}
Nln4 q4 q0 vsn vss nmos_lvt nfin=24 l=40n asej={fj_area(24)} adej={fj_area(24)} psej={fj_perim(24)} pdej={fj_perim(24)}
Nlp4 q4 q0 vreg vreg pmos_lvt nfin=30 l=40n asej={fj_area(30)} adej={fj_area(30)} psej={fj_perim(30)} pdej={fj_perim(30)}
Nln5 q5 q1 vsn vss nmos_lvt nfin=24 l=40n asej={fj_area(24)} adej={fj_area(24)} psej={fj_perim(24)} pdej={fj_perim(24)}
Nlp5 q5 q1 vreg vreg pmos_lvt nfin=30 l=40n asej={fj_area(30)} adej={fj_area(30)} psej={fj_perim(30)} pdej={fj_perim(30)}
Nln6 q6 q2 vsn vss nmos_lvt nfin=24 l=40n asej={fj_area(24)} adej={fj_area(24)} psej={fj_perim(24)} pdej={fj_perim(24)}
Nlp6 q6 q2 vreg vreg pmos_lvt nfin=30 l=40n asej={fj_area(30)} adej={fj_area(30)} psej={fj_perim(30)} pdej={fj_perim(30)}
Nln7 q7 q3 vsn vss nmos_lvt nfin=24 l=40n asej={fj_area(24)} adej={fj_area(24)} psej={fj_perim(24)} pdej={fj_perim(24)}
Nlp7 q7 q3 vreg vreg pmos_lvt nfin=30 l=40n asej={fj_area(30)} adej={fj_area(30)} psej={fj_perim(30)} pdej={fj_perim(30)}
* ---- skew inverters q(k) = NOT q(k+2) (20/25 fins): a feed-forward path two stages early;
* ---- with the latch they outvote the main inverter in the latched state, so it is not a state
Nkn0 q0 q2 vsn vss nmos_lvt nfin=20 l=40n asej={fj_area(20)} adej={fj_area(20)} psej={fj_perim(20)} pdej={fj_perim(20)}
Nkp0 q0 q2 vreg vreg pmos_lvt nfin=25 l=40n asej={fj_area(25)} adej={fj_area(25)} psej={fj_perim(25)} pdej={fj_perim(25)}
Nkn1 q1 q3 vsn vss nmos_lvt nfin=20 l=40n asej={fj_area(20)} adej={fj_area(20)} psej={fj_perim(20)} pdej={fj_perim(20)}
Nkp1 q1 q3 vreg vreg pmos_lvt nfin=25 l=40n asej={fj_area(25)} adej={fj_area(25)} psej={fj_perim(25)} pdej={fj_perim(25)}
Nkn2 q2 q4 vsn vss nmos_lvt nfin=20 l=40n asej={fj_area(20)} adej={fj_area(20)} psej={fj_perim(20)} pdej={fj_perim(20)}
Nkp2 q2 q4 vreg vreg pmos_lvt nfin=25 l=40n asej={fj_area(25)} adej={fj_area(25)} psej={fj_perim(25)} pdej={fj_perim(25)}
Nkn3 q3 q5 vsn vss nmos_lvt nfin=20 l=40n asej={fj_area(20)} adej={fj_area(20)} psej={fj_perim(20)} pdej={fj_perim(20)}
Nkp3 q3 q5 vreg vreg pmos_lvt nfin=25 l=40n asej={fj_area(25)} adej={fj_area(25)} psej={fj_perim(25)} pdej={fj_perim(25)}
Nkn4 q4 q6 vsn vss nmos_lvt nfin=20 l=40n asej={fj_area(20)} adej={fj_area(20)} psej={fj_perim(20)} pdej={fj_perim(20)}
Nkp4 q4 q6 vreg vreg pmos_lvt nfin=25 l=40n asej={fj_area(25)} adej={fj_area(25)} psej={fj_perim(25)} pdej={fj_perim(25)}
Nkn5 q5 q7 vsn vss nmos_lvt nfin=20 l=40n asej={fj_area(20)} adej={fj_area(20)} psej={fj_perim(20)} pdej={fj_perim(20)}
Nkp5 q5 q7 vreg vreg pmos_lvt nfin=25 l=40n asej={fj_area(25)} adej={fj_area(25)} psej={fj_perim(25)} pdej={fj_perim(25)}
Nkn6 q6 q0 vsn vss nmos_lvt nfin=20 l=40n asej={fj_area(20)} adej={fj_area(20)} psej={fj_perim(20)} pdej={fj_perim(20)}
Nkp6 q6 q0 vreg vreg pmos_lvt nfin=25 l=40n asej={fj_area(25)} adej={fj_area(25)} psej={fj_perim(25)} pdej={fj_perim(25)}
Nkn7 q7 q1 vsn vss nmos_lvt nfin=20 l=40n asej={fj_area(20)} adej={fj_area(20)} psej={fj_perim(20)} pdej={fj_perim(20)}
Nkp7 q7 q1 vreg vreg pmos_lvt nfin=25 l=40n asej={fj_area(25)} adej={fj_area(25)} psej={fj_perim(25)} pdej={fj_perim(25)}
* ---- starving: the ring's shared NMOS source node vsn, held by a fixed footer (gate on vfix) and a
* ---- controlled one, and pushed up by a PMOS while vctrl is low
Nfix vsn vfix vss vss nmos_lvt nfin=50 l=40n asej={fj_area(50)} adej={fj_area(50)} psej={fj_perim(50)} pdej={fj_perim(50)}
Nctl vsn vctrl vss vss nmos_lvt nfin=50 l=40n asej={fj_area(50)} adej={fj_area(50)} psej={fj_perim(50)} pdej={fj_perim(50)}
Npctl vsn vctrl vreg vreg pmos_lvt nfin=20 l=40n asej={fj_area(20)} adej={fj_area(20)} psej={fj_perim(20)} pdej={fj_perim(20)}
Cvsn vsn vss {1e-12*cscale}
* ---- bands: bit b puts a MOS capacitor of 25*2^b fins at l = 120 nm (gate on the ring node, source
* ---- and drain on xb) on every ring node; xb is vss when the bit is set, vreg (depleted) when not
Nsn0 x0 band0 vss vss nmos_lvt nfin=5 l=20n asej={fj_area(5)} adej={fj_area(5)} psej={fj_perim(5)} pdej={fj_perim(5)}
Nsp0 x0 band0 vreg vreg pmos_lvt nfin=3 l=20n asej={fj_area(3)} adej={fj_area(3)} psej={fj_perim(3)} pdej={fj_perim(3)}
Nc00 x0 q0 x0 vss nmos_lvt nfin=25 l=120n asej={fj_area(25)} adej={fj_area(25)} psej={fj_perim(25)} pdej={fj_perim(25)}
Nc01 x0 q1 x0 vss nmos_lvt nfin=25 l=120n asej={fj_area(25)} adej={fj_area(25)} psej={fj_perim(25)} pdej={fj_perim(25)}
Nc02 x0 q2 x0 vss nmos_lvt nfin=25 l=120n asej={fj_area(25)} adej={fj_area(25)} psej={fj_perim(25)} pdej={fj_perim(25)}
Nc03 x0 q3 x0 vss nmos_lvt nfin=25 l=120n asej={fj_area(25)} adej={fj_area(25)} psej={fj_perim(25)} pdej={fj_perim(25)}
Nc04 x0 q4 x0 vss nmos_lvt nfin=25 l=120n asej={fj_area(25)} adej={fj_area(25)} psej={fj_perim(25)} pdej={fj_perim(25)}
Nc05 x0 q5 x0 vss nmos_lvt nfin=25 l=120n asej={fj_area(25)} adej={fj_area(25)} psej={fj_perim(25)} pdej={fj_perim(25)}
Nc06 x0 q6 x0 vss nmos_lvt nfin=25 l=120n asej={fj_area(25)} adej={fj_area(25)} psej={fj_perim(25)} pdej={fj_perim(25)}
Nc07 x0 q7 x0 vss nmos_lvt nfin=25 l=120n asej={fj_area(25)} adej={fj_area(25)} psej={fj_perim(25)} pdej={fj_perim(25)}
* ---- keepers: each band node has a DC path while both of its switches are off (at power-up)
Rkx0 x0 vreg {10Meg*rscale}
Nsn1 x1 band1 vss vss nmos_lvt nfin=10 l=20n asej={fj_area(10)} adej={fj_area(10)} psej={fj_perim(10)} pdej={fj_perim(10)}
Nsp1 x1 band1 vreg vreg pmos_lvt nfin=6 l=20n asej={fj_area(6)} adej={fj_area(6)} psej={fj_perim(6)} pdej={fj_perim(6)}
Nc10 x1 q0 x1 vss nmos_lvt nfin=50 l=120n asej={fj_area(50)} adej={fj_area(50)} psej={fj_perim(50)} pdej={fj_perim(50)}
Nc11 x1 q1 x1 vss nmos_lvt nfin=50 l=120n asej={fj_area(50)} adej={fj_area(50)} psej={fj_perim(50)} pdej={fj_perim(50)}
Nc12 x1 q2 x1 vss nmos_lvt nfin=50 l=120n asej={fj_area(50)} adej={fj_area(50)} psej={fj_perim(50)} pdej={fj_perim(50)}
Nc13 x1 q3 x1 vss nmos_lvt nfin=50 l=120n asej={fj_area(50)} adej={fj_area(50)} psej={fj_perim(50)} pdej={fj_perim(50)}
Nc14 x1 q4 x1 vss nmos_lvt nfin=50 l=120n asej={fj_area(50)} adej={fj_area(50)} psej={fj_perim(50)} pdej={fj_perim(50)}
Nc15 x1 q5 x1 vss nmos_lvt nfin=50 l=120n asej={fj_area(50)} adej={fj_area(50)} psej={fj_perim(50)} pdej={fj_perim(50)}
Nc16 x1 q6 x1 vss nmos_lvt nfin=50 l=120n asej={fj_area(50)} adej={fj_area(50)} psej={fj_perim(50)} pdej={fj_perim(50)}
Nc17 x1 q7 x1 vss nmos_lvt nfin=50 l=120n asej={fj_area(50)} adej={fj_area(50)} psej={fj_perim(50)} pdej={fj_perim(50)}
Rkx1 x1 vreg {10Meg*rscale}
Nsn2 x2 band2 vss vss nmos_lvt nfin=20 l=20n asej={fj_area(20)} adej={fj_area(20)} psej={fj_perim(20)} pdej={fj_perim(20)}
Nsp2 x2 band2 vreg vreg pmos_lvt nfin=12 l=20n asej={fj_area(12)} adej={fj_area(12)} psej={fj_perim(12)} pdej={fj_perim(12)}
Nc20 x2 q0 x2 vss nmos_lvt nfin=100 l=120n asej={fj_area(100)} adej={fj_area(100)} psej={fj_perim(100)} pdej={fj_perim(100)}
Nc21 x2 q1 x2 vss nmos_lvt nfin=100 l=120n asej={fj_area(100)} adej={fj_area(100)} psej={fj_perim(100)} pdej={fj_perim(100)}
Nc22 x2 q2 x2 vss nmos_lvt nfin=100 l=120n asej={fj_area(100)} adej={fj_area(100)} psej={fj_perim(100)} pdej={fj_perim(100)}
Nc23 x2 q3 x2 vss nmos_lvt nfin=100 l=120n asej={fj_area(100)} adej={fj_area(100)} psej={fj_perim(100)} pdej={fj_perim(100)}
Nc24 x2 q4 x2 vss nmos_lvt nfin=100 l=120n asej={fj_area(100)} adej={fj_area(100)} psej={fj_perim(100)} pdej={fj_perim(100)}
Nc25 x2 q5 x2 vss nmos_lvt nfin=100 l=120n asej={fj_area(100)} adej={fj_area(100)} psej={fj_perim(100)} pdej={fj_perim(100)}
Nc26 x2 q6 x2 vss nmos_lvt nfin=100 l=120n asej={fj_area(100)} adej={fj_area(100)} psej={fj_perim(100)} pdej={fj_perim(100)}
Nc27 x2 q7 x2 vss nmos_lvt nfin=100 l=120n asej={fj_area(100)} adej={fj_area(100)} psej={fj_perim(100)} pdej={fj_perim(100)}
Rkx2 x2 vreg {10Meg*rscale}
Nsn3 x3 band3 vss vss nmos_lvt nfin=40 l=20n asej={fj_area(40)} adej={fj_area(40)} psej={fj_perim(40)} pdej={fj_perim(40)}
Nsp3 x3 band3 vreg vreg pmos_lvt nfin=24 l=20n asej={fj_area(24)} adej={fj_area(24)} psej={fj_perim(24)} pdej={fj_perim(24)}
Nc30 x3 q0 x3 vss nmos_lvt nfin=200 l=120n asej={fj_area(200)} adej={fj_area(200)} psej={fj_perim(200)} pdej={fj_perim(200)}
Nc31 x3 q1 x3 vss nmos_lvt nfin=200 l=120n asej={fj_area(200)} adej={fj_area(200)} psej={fj_perim(200)} pdej={fj_perim(200)}
Nc32 x3 q2 x3 vss nmos_lvt nfin=200 l=120n asej={fj_area(200)} adej={fj_area(200)} psej={fj_perim(200)} pdej={fj_perim(200)}
Nc33 x3 q3 x3 vss nmos_lvt nfin=200 l=120n asej={fj_area(200)} adej={fj_area(200)} psej={fj_perim(200)} pdej={fj_perim(200)}
Nc34 x3 q4 x3 vss nmos_lvt nfin=200 l=120n asej={fj_area(200)} adej={fj_area(200)} psej={fj_perim(200)} pdej={fj_perim(200)}
Nc35 x3 q5 x3 vss nmos_lvt nfin=200 l=120n asej={fj_area(200)} adej={fj_area(200)} psej={fj_perim(200)} pdej={fj_perim(200)}
Nc36 x3 q6 x3 vss nmos_lvt nfin=200 l=120n asej={fj_area(200)} adej={fj_area(200)} psej={fj_perim(200)} pdej={fj_perim(200)}
Nc37 x3 q7 x3 vss nmos_lvt nfin=200 l=120n asej={fj_area(200)} adej={fj_area(200)} psej={fj_perim(200)} pdej={fj_perim(200)}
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
Cwband0 band0 vss {cwire}
Cwband1 band1 vss {cwire}
Cwband2 band2 vss {cwire}
Cwband3 band3 vss {cwire}
Cwp0 p0 vss {cwire}
Cwp1 p1 vss {cwire}
Cwp2 p2 vss {cwire}
Cwp3 p3 vss {cwire}
Cwp4 p4 vss {cwire}
Cwp5 p5 vss {cwire}
Cwp6 p6 vss {cwire}
Cwp7 p7 vss {cwire}
Cwq0 q0 vss {cwire}
Cwq1 q1 vss {cwire}
Cwq2 q2 vss {cwire}
Cwq3 q3 vss {cwire}
Cwq4 q4 vss {cwire}
Cwq5 q5 vss {cwire}
Cwq6 q6 vss {cwire}
Cwq7 q7 vss {cwire}
Cwvctrl vctrl vss {cwire}
Cwvfix vfix vss {cwire}
Cwvsn vsn vss {cwire}
Cwx0 x0 vss {cwire}
Cwx1 x1 vss {cwire}
Cwx2 x2 vss {cwire}
Cwx3 x3 vss {cwire}
.ends pasco_vco
