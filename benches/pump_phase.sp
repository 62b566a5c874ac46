* Pump bench, dynamic: ref at 250 MHz and fb stepped through a list of phase errors, the
* PFD driving the pump into the loop filter, whose node is held at @VHOLD@ V by a source through
* 100 ohm. The pump's output current, read by a 0 V source between the pump and the filter and
* averaged over whole reference cycles, is its average output current at each phase error.
* Placeholders @...@ are filled by benches/pump.sh.
.include "@HEADER@"
.include "@NETLIST@"
.include "@KIT@"
@BIASDEF@
.options method=trap abstol=1e-9 klu
Vdd vdd 0 {vdd}
@BIAS@
Vt0 t0 0 {@B0@*vdd}
Vt1 t1 0 {@B1@*vdd}
Vt2 t2 0 {@B2@*vdd}
Vt3 t3 0 {@B3@*vdd}
Vref refs 0 PWL(@REFPWL@)
Rref refs refi 100
Xbr refi vdd 0 ref BUFx4_ASAP7_75t_L
Vfb fbs 0 PWL(@FBPWL@)
Rfb fbs fbi 100
Xbf fbi vdd 0 fb BUFx4_ASAP7_75t_L
* the PFD's reset released: a static level through 1 kohm
Vrstb rstbsrc 0 {vdd}
Rrstb rstbsrc rstb 1k
Xpfd vdd 0 ref fb up upb dn dnb rstb up_ld dn_ld pasco_pfd
* the lock detector's path, as in the loop deck: each of the PFD's lock-detector outputs over
* a route estimate (1 fF) into a kit buffer's input, the logic's input cell, whose output
* drives the lock detector's first flop over another 1 fF
Cr_upld up_ld 0 1f
Cr_dnld dn_ld 0 1f
Xbul up_ld vdd 0 up_lk BUFx2_ASAP7_75t_L
Xbdl dn_ld vdd 0 dn_lk BUFx2_ASAP7_75t_L
Cr_uplk up_lk 0 1f
Cr_dnlk dn_lk 0 1f
* the pump's hold off: a static level through 1 kohm
Vhl hls 0 0
Rhl hls hl 1k
Xcp vdd 0 up upb dn dnb vbn vbp t0 t1 t2 t3 cpo hl pasco_cp
Vm cpo out 0
Xlpf out 0 pasco_lpf
* bench boundary: the hold source through 100 ohm
Vh hold 0 @VHOLD@
Rh out hold 100
* start from the static deck's operating point (uic): at -40 C the DC operating point of the PFD
* with the kit's cells does not converge
@IC@
.control
tran 1p @TSTOP@ 0 @MAXSTEP@ uic
@MEAS@
let pasco_tlast = time[length(time)-1]
echo "pasco_tend = $&pasco_tlast"
.endc
.end
