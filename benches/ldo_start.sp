* ldo bench, deck 1: start-up with the ring as the load, then 100 MHz ripple on vdd.
* The script replaces @HEADER@, @NETLIST@ and @KIT@ with the corner header, the cell netlist
* and the kit's standard cells. The analysis starts as the closed loop does: from 0 V on every
* node (uic), with vdd on and en tied high through 1 kohm, so bias, LDO and ring start together
* at t = 0. Load: pasco_vco at band 8 (band3 high), vctrl 0.325 V through 1 kohm, its band
* pins at static levels through 1 kohm; each phase p0..p7 drives one kit INVx1 on vdd, in
* place of the phase mux's input stage. The ring's current is read in a 0 V source between
* vreg and its supply pin. ibias is read in a 4-fin nmos_lvt mirror of vbn, drain held at 0.3 V.
* From 100 ns vdd carries 10 mV peak-to-peak at 100 MHz (from its own source); the 100 MHz
* Fourier component of vreg over 110-190 ns (eight cycles) against that of vdd gives the
* rejection with the ring running.
.include "@HEADER@"
.include "@NETLIST@"
.include "@KIT@"
.options method=trap reltol=1e-4 klu
Vdd vdd 0 DC {vdd} SIN({vdd} 5m 100meg 100n)
Ven ensrc 0 {vdd}
Ren ensrc en 1k
Xb vdd 0 en vbn vbp vref pasco_bias
Xl vdd 0 en vref vbn vreg pasco_ldo
Vmn dn 0 0.3
Nmn dn vbn 0 0 nmos_lvt nfin=4
Vri vreg vring 0
Vblo blo 0 0
Vbhi bhi 0 {vdd}
Rb0 blo band0 1k
Rb1 blo band1 1k
Rb2 blo band2 1k
Rb3 bhi band3 1k
Vct vcs 0 0.325
Rct vcs vctrl 1k
Xv vring 0 vctrl band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 pasco_vco
Xp0 p0 vdd 0 y0 INVx1_ASAP7_75t_L
Xp1 p1 vdd 0 y1 INVx1_ASAP7_75t_L
Xp2 p2 vdd 0 y2 INVx1_ASAP7_75t_L
Xp3 p3 vdd 0 y3 INVx1_ASAP7_75t_L
Xp4 p4 vdd 0 y4 INVx1_ASAP7_75t_L
Xp5 p5 vdd 0 y5 INVx1_ASAP7_75t_L
Xp6 p6 vdd 0 y6 INVx1_ASAP7_75t_L
Xp7 p7 vdd 0 y7 INVx1_ASAP7_75t_L
.control
save v(vreg) v(vref) v(vbn) v(vbp) v(en) v(p0) v(vdd) i(Vri) i(Vmn)
tran 4p 190n 0 4p uic
let pasco_tlast = time[length(time)-1]
echo "pasco_tend = $&pasco_tlast"
meas tran vreg_v avg v(vreg) from=80n to=100n
meas tran vref_v avg v(vref) from=80n to=100n
meas tran vbn_v avg v(vbn) from=80n to=100n
meas tran vbp_v avg v(vbp) from=80n to=100n
meas tran ibias_a avg i(Vmn) from=80n to=100n
meas tran iring_a avg i(Vri) from=80n to=100n
meas tran vreg_pp_v pp v(vreg) from=80n to=100n
meas tran t_en when v(en)={vdd/2} rise=1
meas tran vreg_peak_v max v(vreg) from=0 to=100n
meas tran tp0a when v(p0)={0.5*vreg_v} rise=1 from=80n
meas tran tp0b when v(p0)={0.5*vreg_v} rise=21 from=80n
let w = 2*pi*100e6
let sr = v(vreg)*sin(w*time)
let cr = v(vreg)*cos(w*time)
let sd = v(vdd)*sin(w*time)
let cd = v(vdd)*cos(w*time)
meas tran sr_i integ sr from=110n to=190n
meas tran cr_i integ cr from=110n to=190n
meas tran sd_i integ sd from=110n to=190n
meas tran cd_i integ cd from=110n to=190n
set wr_singlescale
set wr_vecnames
wrdata ldo_start.dat v(vreg)
.endc
.end
