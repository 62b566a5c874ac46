* Development deck: vref and vreg through the sequencer's LDO wait (rtl/pasco_seq.sv, LDO_WAIT).
* Blocks (transistors, every FinFET with its junctions, every net with its wire load):
* pasco_bias and pasco_ldo as in pasco_pll, the bias loaded by the pump (pasco_cp, its switch
* inputs at a PFD held in reset, trim 4, hold high as the sequencer holds it through the wait)
* with the loop filter pasco_lpf on its output; the ring's fixed footer (pasco_vco's Nfix,
* 50 fins at l = 40 nm, drain and source at vss) on vref, its gate load on the filter; the ring's
* current drawn by @RLOAD@ ohm on vreg, the resistor with which the ldo bench stands in for the
* ring in benches/ldo_ac.sp: vreg_v / iring_ma at band 8 and vctrl 0.325 V, the ldo bench's
* figures in spice/pasco_ldo.sp's header. The ring itself is not here: no ripple on vreg.
* Start (@START@): "op", the operating point with vdd up and en and fst low (the sequencer in
* reset a long time after power-up: vref's filter capacitor charged towards vdd through the
* filter's resistor, the bias and the LDO off); or "powerup", every node from 0 V (uic) and vdd
* ramped from 0 in the first nanosecond, en low until its release (the release soon after the
* supply, as in the ldo bench's power-up). en and fst from kit buffers (BUFx2) whose inputs are
* PWL sources through 1 kohm with 20 ps edges: en rises at @TEN@ s (the ref domain's release),
* fst with it, and fst falls @TFSTW@ s later (FST_CYCLES = 36 reference cycles). The wait
* ends @TWAIT@ s after en rises (LDO_WAIT = 1250 cycles of 4 ns). The run goes on to @TSTOP@ s;
* the final values are the operating point with en high and fst low (an op before the
* transient, the sources' DC levels changed), and the run's last point is printed beside them.
* benches/dev/ldo_wait_vref.sh fills in the fields marked with at-signs.
.include "@HEADER@"
.include "@ROOT@/spice/pasco_bias.sp"
.include "@ROOT@/spice/pasco_ldo.sp"
.include "@ROOT@/spice/pasco_cp.sp"
.include "@ROOT@/spice/pasco_lpf.sp"
.include "@KIT@"
.options method=trap reltol=1e-5 vntol=1e-7 abstol=1e-12
Vdd vdd 0 DC {vdd} @VDDWAVE@
Ven ensrc 0 DC 0 PWL(0 0 @TEN@ 0 {@TEN@+20e-12} {vdd})
Ren ensrc ena 1k
Xenb ena vdd 0 en BUFx2_ASAP7_75t_L
Vfs fssrc 0 DC 0 PWL(0 0 @TEN@ 0 {@TEN@+20e-12} {vdd} {@TEN@+@TFSTW@} {vdd} {@TEN@+@TFSTW@+20e-12} 0)
Rfs fssrc fsa 1k
Xfsb fsa vdd 0 fst BUFx2_ASAP7_75t_L
Xb vdd 0 en vbn vbp vref fst pasco_bias
Xl vdd 0 en vref vbn vreg pasco_ldo
Rload vreg 0 @RLOAD@
Nfix 0 vref 0 0 nmos_lvt nfin=50 l=40n asej={fj_area(50)} adej={fj_area(50)} psej={fj_perim(50)} pdej={fj_perim(50)}
Rup 0 cup 1k
Rupb vdd cupb 1k
Rdn 0 cdn 1k
Rdnb vdd cdnb 1k
Rtr0 0 tr0 1k
Rtr1 0 tr1 1k
Rtr2 vdd tr2 1k
Rtr3 0 tr3 1k
Rhl vdd chold 1k
Xcp vdd 0 cup cupb cdn cdnb vbn vbp tr0 tr1 tr2 tr3 vctrl chold pasco_cp
Xlpf vctrl 0 pasco_lpf
.control
save v(vref) v(vreg) v(en) v(fst) v(vctrl) v(xb.r) v(vbn)
* the final values first: the operating point with en high and fst low
alter Ven dc = @VDD@
alter Vfs dc = 0
op
let vref_final_v = v(vref)
let vreg_final_v = v(vreg)
let r_final_v = v(xb.r)
let vctrl_final_v = v(vctrl)
let en_op_v = v(en)
let fst_op_v = v(fst)
echo "vref_final_v = $&vref_final_v"
echo "vreg_final_v = $&vreg_final_v"
echo "r_final_v = $&r_final_v"
echo "vctrl_final_v = $&vctrl_final_v"
echo "en_final_op_v = $&en_op_v"
echo "fst_final_op_v = $&fst_op_v"
* kept as variables: the op's vectors are not in the transient's plot
set vref_fin = "$&vref_final_v"
set vreg_fin = "$&vreg_final_v"
* then the start, from the operating point with en and fst low
alter Ven dc = 0
alter Vfs dc = 0
tran @TSTEP@ @TSTOP@ 0 @TMAX@ @UIC@
let pasco_tlast = time[length(time)-1]
echo "pasco_tend = $&pasco_tlast"
let en_start_v = v(en)[0]
let vref_start_v = v(vref)[0]
let vreg_start_v = v(vreg)[0]
echo "en_start_v = $&en_start_v"
echo "vref_start_v = $&vref_start_v"
echo "vreg_start_v = $&vreg_start_v"
let tw = @TEN@ + @TWAIT@
let tf = @TEN@ + @TFSTW@
meas tran t_en when v(en)=@VHALF@ rise=1
meas tran t_fst when v(fst)=@VHALF@ fall=1
meas tran vref_fst_v find v(vref) at=$&tf
meas tran r_fst_v find v(xb.r) at=$&tf
meas tran vref_wait_v find v(vref) at=$&tw
meas tran vreg_wait_v find v(vreg) at=$&tw
meas tran vctrl_wait_v find v(vctrl) at=$&tw
let vref_last_v = v(vref)[length(time)-1]
let vreg_last_v = v(vreg)[length(time)-1]
echo "vref_last_v = $&vref_last_v"
echo "vreg_last_v = $&vreg_last_v"
* vreg's and vref's distance from their final values; the last time each crosses a band's
* edge (+/- 1 mV and +/- 0.1 mV for vreg, +/- 0.1 mV for vref; the script reads a band
* that is never crossed after fst's release from the log's failed measure)
let dreg_mv = (v(vreg) - $vreg_fin) * 1e3
let dref_mv = (v(vref) - $vref_fin) * 1e3
meas tran t_reg_1p when dreg_mv=1 cross=last
meas tran t_reg_1n when dreg_mv=-1 cross=last
meas tran t_reg_01p when dreg_mv=0.1 cross=last
meas tran t_reg_01n when dreg_mv=-0.1 cross=last
meas tran t_ref_01p when dref_mv=0.1 cross=last
meas tran t_ref_01n when dref_mv=-0.1 cross=last
set wr_singlescale
set wr_vecnames
wrdata ldo_wait.dat v(vref) v(vreg) v(xb.r) v(vctrl)
.endc
.end
