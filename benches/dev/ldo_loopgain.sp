* Development deck: loop gain of pasco_ldo by a series voltage injection at the OTA's
* feedback input (Nm1's gate), which is driven by vreg (low impedance) and loads it with a gate
* (high impedance), so T = -v(vreg)/v(fbi). The script benches/dev/ldo_loopgain.sh makes the
* broken copy of spice/pasco_ldo.sp (Nm1's gate moved from vreg to fbi, Vbrk from fbi to vreg)
* and fills in @MODELS@, @TEMP@, @VDD@, @RS@, @CS@, @LDO@, @BIAS@ and @RLOAD@.
.include "@MODELS@"
.temp @TEMP@
.param vdd=@VDD@ rscale=@RS@ cscale=@CS@ cwire=0.15e-15 vt_sigma=0.01
.include "@BIAS@"
.include "@LDO@"
.options method=trap
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfst fst 0 0
Xb vdd 0 en vbn vbp vref fst pasco_bias
Xl vdd 0 en vref vbn vreg pasco_ldo
Rl vreg 0 @RLOAD@
.control
op
let vr = v(vreg)
echo "vreg_op = $&vr"
ac dec 50 1e3 1e10
let T = -v(vreg)/v(xl.fbi)
let Tdb = db(T)
let Tph = 180/pi*cph(T)
meas ac t_dc_db find Tdb at=1e3
meas ac ugb_hz when Tdb=0
meas ac ph_ugb find Tph when Tdb=0
let pm = 180 + ph_ugb
echo "pm_deg = $&pm"
meas ac t25_db find Tdb at=25e6
meas ac gm_f when Tph=-180
.endc
.end
