* Pump bench, the hold's release: the pump idle (its switch inputs held at the PFD's idle levels
* by kit inverters), its output into pasco_lpf alone, the hold on from the operating point and
* let go at @TREL@ through a kit inverter pair from a source with a 20 ps edge through 1 kohm.
* v(out) before and after the release gives the kick. Placeholders @...@ are filled by
* benches/pump.sh.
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
* switch inputs at the idle levels (upb high, dn low)
Vsu su 0 0
Rsu su sui 1k
Xiu sui vdd 0 upb INVx2_ASAP7_75t_L
Xiub upb vdd 0 up INVx2_ASAP7_75t_L
Vsd sd 0 0
Rsd sd sdi 1k
Xid sdi vdd 0 dnb INVx2_ASAP7_75t_L
Xidb dnb vdd 0 dn INVx2_ASAP7_75t_L
* hold: high from the start, falling at @TREL@
Vhl hls 0 PWL(0 {vdd} @TREL@ {vdd} @TRELE@ 0)
Rhl hls hli 1k
Xih hli vdd 0 hlb INVx2_ASAP7_75t_L
Xihb hlb vdd 0 hl INVx2_ASAP7_75t_L
Xcp vdd 0 up upb dn dnb vbn vbp t0 t1 t2 t3 out hl pasco_cp
Xlpf out 0 pasco_lpf
.control
op
let vop = v(out)
echo "hold_op_v = $&vop"
tran 1p @TSTOP@ 0 @MAXSTEP@
meas tran vbefore find v(out) at=@TBEF@
meas tran vmax max v(out) from=@TREL@ to=@TSTOP@
meas tran vmin min v(out) from=@TREL@ to=@TSTOP@
meas tran vend find v(out) at=@TSTOP@
echo "hold_vbefore = $&vbefore"
echo "hold_vmax = $&vmax"
echo "hold_vmin = $&vmin"
echo "hold_vend = $&vend"
let pasco_tlast = time[length(time)-1]
echo "pasco_tend = $&pasco_tlast"
.endc
.end
