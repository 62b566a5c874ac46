* Behavioural stand-in for pasco_vco, for the development deck only (benches/behavioural/).
* No signoff bench includes it. Same ports as spice/pasco_vco.sp.
* A four-stage ring of first-order lags: stage k drives node xk toward a tanh-limited copy of
* its input through a conductance g that vctrl and the band code set, into a capacitance c0.
* Stage 1 takes the complement of stage 4, so the ring has one inversion and oscillates with
* period 8*ln(2)*c0/g nearly, giving x1..x4 an eighth of a period apart; p4..p7 are their
* complements. The gain of each band is set to resemble the transistor ring's.
.subckt pasco_vco vreg vss vctrl band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 vfix
.param c0=1f a=12 vm=0.275
* band frequency at mid-window (Hz), fraction per volt of control
.param fmax=4.2e9 rband=0.06 kfrac=0.55 vmid=0.325
Bcode code vss V = (v(band0)>0.35 ? 1 : 0) + (v(band1)>0.35 ? 2 : 0) + (v(band2)>0.35 ? 4 : 0) + (v(band3)>0.35 ? 8 : 0)
* f(code, vctrl) = fmax/(1 + rband*code) * (1 + kfrac*(vctrl - vmid)); g from f = g/(5.545*c0)
Bg g vss V = 5.545*c0*1e15 * fmax/(1 + rband*v(code)) * (1 + kfrac*(v(vctrl)-vmid)) * 1e-9
* g is in units of 1e-6 S (so the node stays near 1..30)
G1 vss x1 cur = v(g)*1e-6*(v(vreg)*0.5*(1+tanh(a*(vm-v(x4)))) - v(x1))
G2 vss x2 cur = v(g)*1e-6*(v(vreg)*0.5*(1+tanh(a*(v(x1)-vm))) - v(x2))
G3 vss x3 cur = v(g)*1e-6*(v(vreg)*0.5*(1+tanh(a*(v(x2)-vm))) - v(x3))
G4 vss x4 cur = v(g)*1e-6*(v(vreg)*0.5*(1+tanh(a*(v(x3)-vm))) - v(x4))
C1 x1 vss {c0}
C2 x2 vss {c0}
C3 x3 vss {c0}
C4 x4 vss {c0}
Bp0 p0 vss V = v(vreg)*0.5*(1+tanh(30*(v(x1)-vm)))
Bp1 p1 vss V = v(vreg)*0.5*(1+tanh(30*(v(x2)-vm)))
Bp2 p2 vss V = v(vreg)*0.5*(1+tanh(30*(v(x3)-vm)))
Bp3 p3 vss V = v(vreg)*0.5*(1+tanh(30*(v(x4)-vm)))
Bp4 p4 vss V = v(vreg)*0.5*(1+tanh(30*(vm-v(x1))))
Bp5 p5 vss V = v(vreg)*0.5*(1+tanh(30*(vm-v(x2))))
Bp6 p6 vss V = v(vreg)*0.5*(1+tanh(30*(vm-v(x3))))
Bp7 p7 vss V = v(vreg)*0.5*(1+tanh(30*(vm-v(x4))))
.ic v(x1)=0 v(x2)=0 v(x3)=0 v(x4)=0
.ends pasco_vco
