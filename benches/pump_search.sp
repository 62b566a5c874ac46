* Pump bench, the band search's hold: the PFD driving the pump into pasco_lpf alone (no source
* on the filter), the pump's hold on throughout, ref at 250 MHz and fb from its own driver at
* @FBPER@ ns a period (a few percent off the reference's rate, as while the band search counts a
* band that is not the loop's), both through 100 ohm into the kit's BUFx4 cells, as in
* pump_phase.sp. The PFD's reset pin, a static level through 1 kohm, is @RSTBV@ V: 0 holds the
* PFD in reset (pfd_rstb low, the search's wiring), vdd lets it run (the earlier wiring, where
* the PFD's reset was the divider's and rose for the search's counts, so that up or dn was high
* nearly every cycle). vctrl's (out's) drift over the run shows what the PFD does to the held
* level. Placeholders @...@ are filled by benches/pump.sh.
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
* the PFD's reset: a static level through 1 kohm
Vrstb rstbsrc 0 @RSTBV@
Rrstb rstbsrc rstb 1k
Xpfd vdd 0 ref fb up upb dn dnb rstb up_ld dn_ld pasco_pfd
* the lock detector's path, as in pump_phase.sp
Cr_upld up_ld 0 1f
Cr_dnld dn_ld 0 1f
Xbul up_ld vdd 0 up_lk BUFx2_ASAP7_75t_L
Xbdl dn_ld vdd 0 dn_lk BUFx2_ASAP7_75t_L
Cr_uplk up_lk 0 1f
Cr_dnlk dn_lk 0 1f
* the pump's hold on: a static level through 1 kohm
Vhl hls 0 {vdd}
Rhl hls hl 1k
Xcp vdd 0 up upb dn dnb vbn vbp t0 t1 t2 t3 cpo hl pasco_cp
Vm cpo out 0
Xlpf out 0 pasco_lpf
* start from the static deck's operating point (uic), the filter at the hold's level
@IC@
.control
tran 1p @TSTOP@ 0 @MAXSTEP@ uic
meas tran va avg v(out) from=@TA0@ to=@TA1@
meas tran vb avg v(out) from=@TB0@ to=@TB1@
meas tran vhi max v(out) from=@TA0@ to=@TB1@
meas tran vlo min v(out) from=@TA0@ to=@TB1@
meas tran qnet integ i(vm) from=@TA0@ to=@TB1@
meas tran upmax max v(up) from=@TA0@ to=@TB1@
meas tran dnmax max v(dn) from=@TA0@ to=@TB1@
echo "search_va = $&va"
echo "search_vb = $&vb"
echo "search_vhi = $&vhi"
echo "search_vlo = $&vlo"
echo "search_qnet = $&qnet"
echo "search_upmax = $&upmax"
echo "search_dnmax = $&dnmax"
set wr_singlescale
set wr_vecnames
wrdata @NAME@.dat v(out) v(up) v(dn) v(ref) v(fb)
let pasco_tlast = time[length(time)-1]
echo "pasco_tend = $&pasco_tlast"
.endc
.end
