* Pump bench, static currents: DC sweeps of the pump's output by a source through 100 ohm, for
* trims 0, the bench's trim and 15, with the pump switched up, then down; operating points of
* every trim; the same sweeps with the hold on; operating points of the hold alone (the source's
* resistor made 1e12 ohm) with the pump idle and with up on at trim 15. In DC the PFD's latch settles at its
* metastable point (both outputs near vdd/2), so here kit inverters hold the pump's four switch
* inputs at the rail levels that the latched PFD gives. Placeholders @...@ are filled by
* benches/pump.sh.
.include "@HEADER@"
.include "@NETLIST@"
.include "@KIT@"
@BIASDEF@
.options abstol=1e-9
Vdd vdd 0 {vdd}
@BIAS@
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
* switch inputs: each a kit inverter whose input is a static level through 1 kohm
Vsu su 0 {vdd}
Rsu su sui 1k
Xiu sui vdd 0 upb INVx2_ASAP7_75t_L
Xiub upb vdd 0 up INVx2_ASAP7_75t_L
Vsd sd 0 0
Rsd sd sdi 1k
Xid sdi vdd 0 dnb INVx2_ASAP7_75t_L
Xidb dnb vdd 0 dn INVx2_ASAP7_75t_L
* the pump's hold input: a kit inverter pair whose input is a static level through 1 kohm
Vhl hls 0 0
Rhl hls hli 1k
Xih hli vdd 0 hlb INVx2_ASAP7_75t_L
Xihb hlb vdd 0 hl INVx2_ASAP7_75t_L
Xcp vdd 0 up upb dn dnb vbn vbp t0 t1 t2 t3 out hl pasco_cp
* bench boundary: the hold source through 100 ohm (1e12 ohm, the output left to the hold alone,
* for the hold's operating points)
Vh hold 0 0.325
Rh out hold 100
.control
@SWEEPS@
echo "pasco_static_done = 1"
.endc
.end
