* ldo bench, deck 1: start-up with the ring as the load, then 100 MHz ripple on vdd.
* The script replaces @HEADER@, @NETLIST@, @KIT@, @EXTRA@ and @TFST@ with the corner header, the
* cell netlist, the kit's standard cells, any cell that the netlist lacks (pasco_cp) and the end
* of the fast-start pulse (s).
* Start: a power-up, as in the closed loop's power-up deck (benches/lib/loop_deck.sh) and the
* ring bench: vdd ramps from 0 to {vdd} in the first nanosecond, en follows it through 1 kohm,
* and the analysis starts from 0 V on every node (uic), with no initial condition on the ring:
* the ring starts by its own start-up (spice/pasco_vco.sp; docs/notes/vco-ring-dead-state.md),
* here with the pump on the bias, whose slower start (vreg up some 40 to 85 ns after en) is the
* case that the start-up's timer must outlast; the deck's measures of p0 after 135 ns fail, and
* with them the bench, if the ring has not started, and benches/ldo.sh times the ring's start
* from p0 and en (ring_start_ns; it fails unless the ring starts before 135 ns and keeps
* swinging to 150 ns). This is the project's check of the ring's start from a power-up with no
* initial condition: the ring bench's sweep starts from the operating point
* (benches/ring_sweep.sp). A start with vdd
* already at {vdd} at t = 0 under uic puts 0.7 V across every capacitor that ends on vdd (Cbp,
* the LDO's Cq), which turns the bias's PMOS and the pass device fully on at t = 0 and is no
* start that silicon makes (docs/notes/ldo-start-power-up.md).
* fst, the bias's fast-start input, comes from a kit buffer (BUFx2) whose input is a PWL source
* through 1 kohm: high with the supply, low at @TFST@ s with a 20 ps edge, as the sequencer drives it.
* The bias also feeds the pump (pasco_cp) as in pasco_pll: its vbn and vbp drive the pump's
* reference and cascode gates, whose capacitance slows the bias core's settling
* (docs/notes/ldo-start-power-up.md); the pump's switch inputs sit at the levels of a PFD held
* in reset (up and dn low, upb and dnb high), its vctrl hold off (hold low) and its trim at 4,
* each through 1 kohm, and its output is the ring's vctrl.
* Load: pasco_vco at band 8 (band3 high), vctrl 0.325 V through 1 kohm, its band pins at static
* levels through 1 kohm, its footer's gate on the bias's vref as in pasco_pll; each phase p0..p7
* drives one kit INVx1 on vdd, in place of the phase mux's input stage. The ring's current is
* read in a 0 V source between vreg and its supply pin. ibias is read in a 4-fin nmos_lvt mirror
* of vbn, drain held at 0.3 V.
* From 150 ns vdd carries 10 mV peak-to-peak at 100 MHz (from its own source); the 100 MHz
* Fourier component of vreg over 160-240 ns (eight cycles) against that of vdd gives the
* rejection with the ring running. The run ends at @TEND@ (240 ns; 150 ns in the model bench's
* run, benches/ldo.sh with LDO_FOR_MODEL, which writes the deck without the ripple's figures).
.include "@HEADER@"
.include "@NETLIST@"
.include "@KIT@"
@EXTRA@
.options method=trap reltol=1e-4 klu
Vdd vdd0 0 PWL(0 0 1n {vdd})
Vrip vdd vdd0 SIN(0 5m 100meg 150n)
Ren vdd en 1k
Vfs fssrc 0 PWL(0 0 1n {vdd} @TFST@ {vdd} {@TFST@+20e-12} 0)
Rfs fssrc fsa 1k
Xfsb fsa vdd 0 fst BUFx2_ASAP7_75t_L
Xb vdd 0 en vbn vbp vref fst pasco_bias
Xl vdd 0 en vref vbn vreg pasco_ldo
Vmn dn 0 0.3
Nmn dn vbn 0 0 nmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Vri vreg vring 0
Vblo blo 0 0
Vbhi bhi 0 {vdd}
Rb0 blo band0 1k
Rb1 blo band1 1k
Rb2 blo band2 1k
Rb3 bhi band3 1k
Vct vcs 0 0.325
Rct vcs vctrl 1k
Rup 0 cup 1k
Rupb vdd cupb 1k
Rdn 0 cdn 1k
Rdnb vdd cdnb 1k
Rtr0 0 tr0 1k
Rtr1 0 tr1 1k
Rtr2 vdd tr2 1k
Rtr3 0 tr3 1k
Rhl 0 chold 1k
Xcp vdd 0 cup cupb cdn cdnb vbn vbp tr0 tr1 tr2 tr3 vctrl chold pasco_cp
Xv vring 0 vctrl band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 vref pasco_vco
Xp0 p0 vdd 0 y0 INVx1_ASAP7_75t_L
Xp1 p1 vdd 0 y1 INVx1_ASAP7_75t_L
Xp2 p2 vdd 0 y2 INVx1_ASAP7_75t_L
Xp3 p3 vdd 0 y3 INVx1_ASAP7_75t_L
Xp4 p4 vdd 0 y4 INVx1_ASAP7_75t_L
Xp5 p5 vdd 0 y5 INVx1_ASAP7_75t_L
Xp6 p6 vdd 0 y6 INVx1_ASAP7_75t_L
Xp7 p7 vdd 0 y7 INVx1_ASAP7_75t_L
* The fst measure below takes vdd/2 as a number that benches/ldo.sh fills in: inside .control,
* {vdd/2} is read from the node vdd's vector, not the parameter
* (docs/notes/ldo-start-en-threshold.md).
.control
save v(vreg) v(vref) v(vbn) v(vbp) v(en) v(fst) v(p0) v(vdd) v(xb.r) i(Vri) i(Vmn)
tran @TSTEP@ @TEND@ 0 @TSTEP@ uic
let pasco_tlast = time[length(time)-1]
echo "pasco_tend = $&pasco_tlast"
meas tran vreg_v avg v(vreg) from=135n to=150n
meas tran vref_v avg v(vref) from=135n to=150n
meas tran vbn_v avg v(vbn) from=135n to=150n
meas tran vbp_v avg v(vbp) from=135n to=150n
meas tran ibias_a avg i(Vmn) from=135n to=150n
meas tran iring_a avg i(Vri) from=135n to=150n
meas tran vreg_pp_v pp v(vreg) from=135n to=150n
meas tran t_fst when v(fst)=@VHALF@ fall=1
meas tran vreg_peak_v max v(vreg) from=0 to=150n
meas tran vref_pre_v avg v(vref) from={@TFST@-2e-9} to={@TFST@-1e-10}
meas tran vref_post_v avg v(vref) from={@TFST@+1e-9} to={@TFST@+3e-9}
meas tran r_pre_v avg v(xb.r) from={@TFST@-2e-9} to={@TFST@-1e-10}
meas tran tp0a when v(p0)={0.5*vreg_v} rise=1 from=135n
meas tran tp0b when v(p0)={0.5*vreg_v} rise=21 from=135n
let w = 2*pi*100e6
let sr = v(vreg)*sin(w*time)
let cr = v(vreg)*cos(w*time)
let sd = v(vdd)*sin(w*time)
let cd = v(vdd)*cos(w*time)
meas tran sr_i integ sr from=160n to=240n
meas tran cr_i integ cr from=160n to=240n
meas tran sd_i integ sd from=160n to=240n
meas tran cd_i integ cd from=160n to=240n
set wr_singlescale
set wr_vecnames
wrdata ldo_start.dat v(vreg) v(vref) v(p0) v(en)
.endc
.end
