* Development deck: the ring's frequency against its supply vreg, with the fixed footer's gate
* (vfix) either held at @VFIX@ V or tied to vreg (@VFIX@ = vreg), for the supply-jitter estimate.
* pasco_vco alone on a vreg source (the quantity measured is the ring's own sensitivity to vreg,
* so vreg is set, not regulated); each phase drives one kit INVx1 on vdd in place of the mux's
* input stage; vctrl @VCTRL@ V and the band bits through 1 kohm. vreg is @V1@ V to 60 ns and
* @V2@ V from 60 ns (a 20 ps step); the frequency of p0 is taken over 30 rises from 45 ns and
* from 72 ns. No initial condition: the ring starts by its own start-up (spice/pasco_vco.sp),
* whose forcing, on a vreg present from t = 0, ends within about 40 ns (ss_hot).
* Filled in by benches/dev/ring_vreg_gain.sh.
.include "@HEADER@"
.include "@VCO@"
.include "@KIT@"
.options method=trap klu
Vdd vdd 0 {vdd}
Vreg vreg 0 PWL(0 @V1@ 60n @V1@ 60.02n @V2@)
@VFIXLINE@
Vct vcs 0 @VCTRL@
Rct vcs vctrl 1k
Vb0 bs0 0 {@B0@*vdd}
Vb1 bs1 0 {@B1@*vdd}
Vb2 bs2 0 {@B2@*vdd}
Vb3 bs3 0 {@B3@*vdd}
Rb0 bs0 band0 1k
Rb1 bs1 band1 1k
Rb2 bs2 band2 1k
Rb3 bs3 band3 1k
Xv vreg 0 vctrl band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 vfix pasco_vco
Xp0 p0 vdd 0 y0 INVx1_ASAP7_75t_L
Xp1 p1 vdd 0 y1 INVx1_ASAP7_75t_L
Xp2 p2 vdd 0 y2 INVx1_ASAP7_75t_L
Xp3 p3 vdd 0 y3 INVx1_ASAP7_75t_L
Xp4 p4 vdd 0 y4 INVx1_ASAP7_75t_L
Xp5 p5 vdd 0 y5 INVx1_ASAP7_75t_L
Xp6 p6 vdd 0 y6 INVx1_ASAP7_75t_L
Xp7 p7 vdd 0 y7 INVx1_ASAP7_75t_L
.control
save v(p0)
tran 2p 85n 0 2p uic
meas tran ta1 when v(p0)=0.275 rise=1 from=45n
meas tran tb1 when v(p0)=0.275 rise=31 from=45n
meas tran ta2 when v(p0)=0.275 rise=1 from=72n
meas tran tb2 when v(p0)=0.275 rise=31 from=72n
let f1 = 30/(tb1-ta1)
let f2 = 30/(tb2-ta2)
echo "f1_hz = $&f1"
echo "f2_hz = $&f2"
.endc
.end
