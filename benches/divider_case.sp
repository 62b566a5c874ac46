* divider bench, deck 2: one case of the ratio, the divider on transistors behind the real ring,
* the logic under d_cosim, driven as a chip drives it.
* pasco_bias, pasco_ldo and pasco_vco from {vdd} (en through 1 kohm into BUFx2; band code and
* vctrl levels through 1 kohm: the ring at a fixed point, with no pump or filter; in case e the
* band's levels step at the counter's release, as the sequencer's band search sets them) give p0..p7
* to pasco_pmux -> ck -> pasco_counter -> tc -> pasco_retime -> fb, wired as in
* spice/pasco_pll.sp (ld = tc, retime clocked by ck); p0 also drives pasco_outbuf into 50 fF,
* the serializer's clock input. fb loads a kit inverter (INVx2) for the PFD's input and drives
* the logic (pasco_logic, build/cosim/pasco_logic.so) through adc_bridge.
* The logic's boundary is the loop deck's (benches/lib/loop_deck.sh writes it for both): the
* reference, 250 MHz with 20 ps edges, through 100 ohm into a kit buffer (BUFx4), whose output
* ref clocks the logic's ref domain; the logic's rst_n low at t = 0 and high at 0.5 ns, its
* op_start strap high; software's register writes on the write port, one a reference edge from
* the third (OVR, F_LO, WORD_HI, CTRL, CMD's restart), each level changing at a falling edge of
* ref; the PFD's up and dn inputs held low (no PFD here: the lock detector, which alone reads
* them, does not reach the divider). The restart sends the sequencer through PRESET and TRIM to
* CLOSE, which releases div_rstb on the reference's edge 11 (41 ns). The logic's n, sel and
* div_rstb reach the counter, the mux and the counter's reset through dac_bridge (20 ps edges)
* into kit buffers (BUFx2), each driving its pin over a route estimate of {croute} (1 fF), as
* in the loop deck. Every XSPICE delay is set (1 ps).
* The analysis starts (uic) from deck 1's operating point of the supply chain and the ring (q0
* high, q4 low, released at t = 0); every other node starts at 0 V. The pair is set apart
* because the deck starts from an operating point, not a power-up: the ring's own start-up is
* off there (its timer node at vreg), and from the symmetric point that deck 1 finds the ring
* could latch (docs/notes/vco-ring-dead-state.md); the ring bench proves the start from a
* power-up.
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
Vb0 bsrc0 0 @VB0@
Vb1 bsrc1 0 @VB1@
Vb2 bsrc2 0 @VB2@
Vb3 bsrc3 0 @VB3@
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
* ---- the logic and its boundary (benches/lib/loop_deck.sh)
.param croute=1f
* the PFD's up and dn at the logic's inputs: no PFD in this deck
Vlow lowl 0 0
@LOGIC@
* ---- initial conditions: deck 1's operating point, the ring started
.include "@IC@"
.control
save v(p0) v(ck) v(fb) v(clkout) v(vreg) v(ref) v(rstb) v(sel0) v(sel1) v(sel2) v(n0) v(n3)
tran @TSTEP@ @TSTOP@ 0 @TSTEP@ uic
let pasco_tlast = time[length(time)-1]
echo "pasco_tend = $&pasco_tlast"
set wr_singlescale
set wr_vecnames
wrdata divider_@CASE@.dat v(p0) v(ck) v(fb) v(clkout) v(vreg) v(ref) v(rstb) v(sel0) v(sel1) v(sel2) v(n0) v(n3)
rusage trantime traniter tranpoints
.endc
.end
