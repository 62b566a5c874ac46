* Behavioural stand-in for pasco_cp, for the development deck only. Same ports.
* out gets +Icp while up is high and -Icp while dn is high, with Icp = Iu*(4 + trim code),
* Iu = 0.41 uA (as spice/pasco_cp.sp at tt); the current folds back to zero within 30 mV of either rail, as a pump's
* output devices would leave saturation there. hold is not modelled (the development deck keeps it low).
.subckt pasco_cp vdd vss up upb dn dnb vbn vbp trim0 trim1 trim2 trim3 out hold
.param iu=0.41e-6
Btc tc vss V = (v(trim0)>0.35 ? 1 : 0) + (v(trim1)>0.35 ? 2 : 0) + (v(trim2)>0.35 ? 4 : 0) + (v(trim3)>0.35 ? 8 : 0)
Bcp vss out I = iu*(4+v(tc)) * ( v(up)/vdd * min(1, max(0, (vdd-v(out))/0.03)) - v(dn)/vdd * min(1, max(0, v(out)/0.03)) )
.ends pasco_cp
