* ldo bench, deck 2: supply rejection, loop gain and load regulation about the operating point.
* The ring is replaced here by a resistor @RLOAD@ ohm that draws the ring's mean current at the
* ring's mean vreg, both measured in deck 1 (ldo_start.sp) at this corner; the ring's own
* capacitance on vreg is left out (deck 1's 100 MHz figure has it). en is held high by a DC
* level through 1 kohm, the bias's fast-start input fst is held low (the switch across the
* reference's filter off, as in operation).
* Copy a: bias and LDO on vdda, which carries the AC stimulus: psrr = vreg/vdd, bias included
*   (vref's own supply rejection is part of it), with the ring's footer gate on vref.
* Copy b: bias and pasco_ldo_brk, the LDO with its loop broken at the OTA's feedback gate (the
*   script writes it from spice/pasco_ldo.sp: Nm1's gate moved from vreg to fbi, and a 0 V
*   source with AC 1 from fbi to vreg), so T = -v(vreg)/v(fbi), at the same load.
* Copy c: bias and LDO with a DC current load swept from 0.1 to 2 mA: load regulation.
* Last, copy a's rejection at 3 points a decade from 10 kHz to 1 GHz, into psrr_tab.txt.
.include "@HEADER@"
.include "@NETLIST@"
.include "@BROKEN@"
.options method=trap reltol=1e-4
Vdda vdda 0 DC {vdd} AC 1
Vdd vdd 0 {vdd}
Ven ensrc 0 {vdd}
Ren ensrc en 1k
Vfst fstsrc 0 0
Rfst fstsrc fst 1k
Xba vdda 0 en vbna vbpa vrefa fst pasco_bias
Xla vdda 0 en vrefa vbna vrega pasco_ldo
Rla vrega 0 @RLOAD@
* the ring's fixed footer's gate on vref (pasco_vco's Nfix, 50 fins at l = 40 nm; its drain
* and source at vss here): its gate leakage and capacitance on the reference's filter (the
* stand-in's earlier 48 fins against 50: docs/notes/results-ldo.md)
Nfxa 0 vrefa 0 0 nmos_lvt nfin=50 l=40n asej={fj_area(50)} adej={fj_area(50)} psej={fj_perim(50)} pdej={fj_perim(50)}
Xbb vdd 0 en vbnb vbpb vrefb fst pasco_bias
Xlb vdd 0 en vrefb vbnb vregb pasco_ldo_brk
Rlb vregb 0 @RLOAD@
Xbc vdd 0 en vbnc vbpc vrefc fst pasco_bias
Xlc vdd 0 en vrefc vbnc vregc pasco_ldo
Ilc vregc 0 DC 1m
.control
op
let vreg_op = v(vrega)
echo "vreg_op_v = $&vreg_op"
let vref_op = v(vrefa)
echo "vref_op_v = $&vref_op"
let rf_drop = v(vrefa) - v(xba.r)
echo "rf_drop_v = $&rf_drop"
ac dec 20 1e4 1e10
let pdb = db(v(vrega))
let tdb = db(-v(vregb)/v(xlb.fbi))
let tph = 180/pi*cph(-v(vregb)/v(xlb.fbi))
meas ac psrr_1mhz_db find pdb at=1e6
meas ac psrr_10mhz_db find pdb at=1e7
meas ac psrr_25mhz_db find pdb at=2.5e7
meas ac psrr_100mhz_db find pdb at=1e8
meas ac psrr_worst_db max pdb from=1e4 to=1e9
meas ac loop_dc_db find tdb at=1e4
meas ac ugb_hz when tdb=0
meas ac ph_ugb find tph when tdb=0
let pm = 180 + ph_ugb
echo "pm_deg = $&pm"
dc Ilc 0.1m 2m 0.1m
meas dc vreg_lo find v(vregc) at=0.1m
meas dc vreg_hi find v(vregc) at=2m
* the supply rejection's table: 3 points a decade from 10 kHz to 1 GHz (16), written to a file
ac dec 3 1e4 1e9
let ptab = db(v(vrega))
set wr_singlescale
wrdata psrr_tab.txt ptab
.endc
.end
