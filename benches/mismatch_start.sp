* mismatch-start deck (one a seed and corner): a power-up of the ring's supply chain and the ring
* with the seed's thresholds, as the sequencer's cold start drives them.
* Blocks (the seed's copies: every FinFET's delvtrand on its line, benches/lib/mismatch.sh):
* pasco_bias, pasco_ldo, pasco_cp with pasco_lpf on its output (vctrl), pasco_vco, its phases
* loaded by what they drive in the phase mux (benches/lib/pmux_front.sp, drawn as pasco_pmux's
* own devices where it has them) and p0 by pasco_outbuf into 50 fF, as in pasco_pll.
* Start: vdd ramps from 0 to {vdd} in the first nanosecond and every node starts at 0 V (uic):
* no initial condition on any node, so the bias, the LDO and the ring start by their own
* start-ups or not at all. The sequencer's cold start (rtl/pasco_seq.sv): ldo_en rises on the
* reference's first edge after the supply (@TEN@ s) with fst, the bias's fast start, which falls
* 36 reference cycles (144 ns) later; band 0 (the band register's reset value); the pump's hold
* on (vc_hold high: vctrl pulled toward the hold level through the hold's resistance, into the
* loop filter from 0 V); the PFD in reset (the pump's switch inputs at the levels of up and dn
* low); trim 0 (its reset value). Each of these through 1 kohm, en and fst into kit buffers
* (BUFx2) from PWL sources with 20 ps edges.
* benches/mismatch_start.sh fills in the fields marked with at-signs.
.include "@HEADER@"
.include "@NETLIST@"
.include "@KIT@"
.options method=trap reltol=1e-4 klu
Vdd vdd 0 PWL(0 0 1n {vdd})
Ven ensrc 0 PWL(0 0 @TEN@ 0 {@TEN@+20e-12} {vdd})
Ren ensrc ena 1k
Xenb ena vdd 0 en BUFx2_ASAP7_75t_L
Vfs fssrc 0 PWL(0 0 @TEN@ 0 {@TEN@+20e-12} {vdd} {@TEN@+144e-9} {vdd} {@TEN@+144.02e-9} 0)
Rfs fssrc fsa 1k
Xfsb fsa vdd 0 fst BUFx2_ASAP7_75t_L
Xb vdd 0 en vbn vbp vref fst pasco_bias
Xl vdd 0 en vref vbn vreg pasco_ldo
Rup 0 cup 1k
Rupb vdd cupb 1k
Rdn 0 cdn 1k
Rdnb vdd cdnb 1k
Rtr0 0 tr0 1k
Rtr1 0 tr1 1k
Rtr2 0 tr2 1k
Rtr3 0 tr3 1k
Rhl vdd chold 1k
Xcp vdd 0 cup cupb cdn cdnb vbn vbp tr0 tr1 tr2 tr3 vctrl chold pasco_cp
Xlpf vctrl 0 pasco_lpf
Rb0 0 band0 1k
Rb1 0 band1 1k
Rb2 0 band2 1k
Rb3 0 band3 1k
Xv vreg 0 vctrl band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 vref pasco_vco
Xob vdd 0 p0 clkout pasco_outbuf
Cload clkout 0 50f
Xmf vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 pmux_front
* the bias's current as a mirror copies it: a 4-fin nmos_lvt on vbn, drain at 0.3 V (the bench's
* own device, not drawn: the core's spread alone)
Vmn dn 0 0.3
Nmn dn vbn 0 0 nmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
.control
save v(vreg) v(vref) v(vctrl) v(en) v(p0) i(Vmn)
tran @TSTEP@ @TEND@ 0 @TSTEP@ uic
let pasco_tlast = time[length(time)-1]
echo "pasco_tend = $&pasco_tlast"
meas tran vreg_v avg v(vreg) from=@TM0@ to=@TEND@
meas tran vref_v avg v(vref) from=@TM0@ to=@TEND@
meas tran vctrl_v avg v(vctrl) from=@TM0@ to=@TEND@
meas tran ibias_a avg i(Vmn) from=@TM0@ to=@TEND@
meas tran t_en when v(en)=@VHALF@ rise=1
set wr_singlescale
set wr_vecnames
wrdata mismatch_start.dat v(p0) v(vreg)
.endc
.end
