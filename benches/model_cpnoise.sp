* model bench, pump noise deck: the output current noise of pasco_cp with up and dn both on (the
* locked loop's reset pulse, when the pump's noise reaches the filter), on transistors.
* pasco_bias as in the pump bench (en on), the pump at trim 6 (the model bench's trim), its four
* switch inputs held by kit inverters at the rail levels that the latched PFD gives (as in
* benches/pump_static.sp), the hold off, and the output held at the operating point's vctrl by a
* bench-side source Vout whose current is read through a 1-ohm transresistance (Hout, part of the
* probe): `.noise` from 1 kHz to 1 GHz. The filter is not on the output: the held node would take
* R1's own noise current through C1 (R1's noise is the model's 4 k T R1, apart). The model's
* density (one side on) is this figure's over sqrt(2): both sides on, uncorrelated and equal.
* No KLU (it breaks `.noise` in ngspice). benches/model.sh fills in the fields marked with
* at-signs.
.include "@HEADER@"
.include "@NETLIST@"
.include "@KIT@"
.options abstol=1e-12
Vdd vdd 0 {vdd}
Xbias vdd 0 vdd vbn vbp vref 0 pasco_bias
Vt0 t0 0 {@T0@*vdd}
Vt1 t1 0 {@T1@*vdd}
Vt2 t2 0 {@T2@*vdd}
Vt3 t3 0 {@T3@*vdd}
* switch inputs, up and dn on: each a kit inverter pair from a static level through 1 kohm
Vsu su 0 {vdd}
Rsu su sui 1k
Xiu sui vdd 0 upb INVx2_ASAP7_75t_L
Xiub upb vdd 0 up INVx2_ASAP7_75t_L
Vsd sd 0 {vdd}
Rsd sd sdi 1k
Xid sdi vdd 0 dnb INVx2_ASAP7_75t_L
Xidb dnb vdd 0 dn INVx2_ASAP7_75t_L
Vhl hls 0 0
Rhl hls hli 1k
Xih hli vdd 0 hlb INVx2_ASAP7_75t_L
Xihb hlb vdd 0 hl INVx2_ASAP7_75t_L
Xcp vdd 0 up upb dn dnb vbn vbp t0 t1 t2 t3 out hl pasco_cp
Vout out 0 dc @VCTRL@ ac 1
Hout hout 0 Vout 1
.control
set wr_singlescale
set wr_vecnames
op
print i(vout)
noise v(hout) Vout dec 2 1e3 1e9
setplot noise1
wrdata nz_cp.txt onoise_spectrum
echo "pasco_noise_done = 1"
.endc
.end
