* pasco_pll: the top level of Pasco's analog part. Wiring only: no devices of its own.
*
* Signal path (docs/architecture.md):
*   ref -> pasco_pfd -> up/dn -> pasco_cp -> vctrl (pasco_lpf) -> pasco_vco -> p0..p7
*   p0..p7 -> pasco_pmux -> ck -> pasco_counter -> tc -> pasco_retime (sampled by ck) -> fb -> pfd
*   p0 -> pasco_outbuf -> clkout
*   pasco_bias -> vbn/vbp (pump, LDO) and vref -> pasco_ldo -> vreg (ring supply); vref also
*   biases the ring's fixed footer (pasco_vco's vfix), which then does not follow vdd or vreg
* ld of the mux is wired to tc, so the mux takes a new sel on the edge where the counter
* takes a new n; fb rises on that same edge. The logic (MASH and divider control, outside
* this netlist) is clocked by fb and drives n and sel through kit buffer cells, and band,
* trim, en, hold, fst, rstb and pfd_rstb through the same kind of buffers; its lock detector
* reads the PFD's own buffered copies of up and dn (up_ld, dn_ld), so that up and dn, which
* steer the pump, carry the lock detector's load as in the product.
*
* Ports:
*   vdd vss        supply (0.70 V nominal) and ground
*   en             enables bias and LDO (logic level)
*   ref            the 250 MHz reference, at logic levels
*   band0..band3   the ring's band code (higher code, lower frequency)
*   trim0..trim3   the pump's trim code, Icp = Iu*(4 + code)
*   n0..n3         the counter's modulus for the next division (from the logic)
*   sel0..sel2     the mux's phase target for the next division (from the logic)
*   rstb           holds the counter in reset while low (the logic's div_rstb; the mux has no
*                  reset: it walks to its target from any state, spice/pasco_pmux.sp)
*   fb             the divider's output, to the PFD and to the logic's clock
*   clkout         the output clock to the serializer
*   vctrl          the loop filter node, a port so that benches can preset and watch it
*   hold           logic level: while high the pump holds vctrl at the middle of its window
*                  (the sequencer's band search, spice/pasco_cp.sp); low in closed loop
*   fst            the bias's fast start (logic level from the sequencer): high, it shorts the
*                  reference's filter resistor so that vref comes up with the core; the
*                  sequencer raises it with en and holds it for at least 128 ns (32 cycles of
*                  the 250 MHz reference) after en rises, then drops it with a logic edge; low
*                  in operation and in any start from an operating point (spice/pasco_bias.sp)
*   up_ld dn_ld    added at the end: the PFD's up and dn through its own two-inverter buffers
*                  (spice/pasco_pfd.sp), for the logic's lock detector (pasco_core's pfd_up,
*                  pfd_dn): each drives a logic cell's input and its route
*   pfd_rstb       added at the end: holds the PFD alone in reset while low (the logic's
*                  pfd_rstb): low through the band search, the gain counts and the trim, so
*                  that the held vctrl sees no up or dn pulse; it rises with rstb on the
*                  reference edge where the loop closes, and alone (rstb low) for the
*                  gain measurement's forced-up step (docs/architecture.md)
.subckt pasco_pll vdd vss en ref band0 band1 band2 band3 trim0 trim1 trim2 trim3
+ n0 n1 n2 n3 sel0 sel1 sel2 rstb fb clkout vctrl hold fst up_ld dn_ld pfd_rstb
Xbias vdd vss en vbn vbp vref fst pasco_bias
Xldo vdd vss en vref vbn vreg pasco_ldo
Xvco vreg vss vctrl band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 vref pasco_vco
Xpmux vdd vss p0 p1 p2 p3 p4 p5 p6 p7 sel0 sel1 sel2 tc ck pasco_pmux
Xcnt vdd vss ck n0 n1 n2 n3 rstb tc pasco_counter
Xret vdd vss tc ck fb fbb pasco_retime
Xpfd vdd vss ref fb up upb dn dnb pfd_rstb up_ld dn_ld pasco_pfd
Xcp vdd vss up upb dn dnb vbn vbp trim0 trim1 trim2 trim3 vctrl hold pasco_cp
Xlpf vctrl vss pasco_lpf
Xob vdd vss p0 clkout pasco_outbuf
.ends pasco_pll
