* pasco_ldo: PMOS pass device and a five-transistor OTA; vreg (0.55 V) feeds the ring.
*
* Topology. OTA: NMOS input pair Nm1 (gate vreg) and Nm2 (gate vref), 60 fins at l = 42n, PMOS
* mirror load Nm3/Nm4 (96 fins, l = 42n) with Rd (300 ohm) in series with the diode side, tail
* Nt (80 fins, a 20:1 mirror of the bias's 4-fin vbn diode: 200 uA). The OTA's output g drives
* the pass device Npass (600 fins) and the lag network Rg (4 kohm) with Cq (2.5 pF to vdd);
* Cout (120 pF) is on vreg.
* Sizes. The pass device is sized for the ring's current (0.35 to 0.62 mA over the corners at
* band 8): at 1 uA a fin it needs about 0.27 V of source-gate voltage, which leaves the OTA's
* output-side mirror device out of triode; 3000 fins left it in triode and vreg 33 mV high at
* ss_hot (docs/notes/ldo-pass-size-light-load.md). It still carries 1.8 mA at tt with 30 dB of
* loop gain. Pair and mirror at twice the minimum length and at about 1.7 and 1 uA a fin, so
* that the pair stays saturated with vref at 0.55 V; Rd sets the diode's source-drain voltage
* near the output device's (the pass device's source-gate voltage), which holds the OTA's
* systematic offset to 1.3 mV at tt (docs/notes/ldo-light-load-offset.md). Cout sets the
* dominant pole and holds vreg against the ring's current pulses. Above the zero of Rg and
* Cq (16 MHz) the OTA's gain is gm*Rg, which sets the crossover; Cq to vdd makes the gate
* follow vdd there, so the pass device's source-gate voltage holds against ripple. The tail
* slews Cq at 80 mV/ns (docs/notes/ldo-start-up-slew.md); vreg then follows vref, which follows
* the bias core's settling.
* Enable: en low turns the pass device off (Npoff pulls g to vdd) and pulls vreg to vss (Nvoff,
* from a local inverter Npi/Nni); the tail and the bleeder are off then because the bias holds
* vbn at vss, so they carry no enable switch (docs/notes/ldo-en-edge-newton.md). Rtn gives tn a
* DC path while en is low.
* Bleeder: Nbl, a 20-fin vbn mirror (50 uA), a minimum load on vreg.
* Devices: 11 FinFETs.
*
* Measured by the bench ldo (transistors, every FinFET with its junctions and every net with its
* wire load: a power-up as in the loop's, vdd ramped from 0 in 1 ns, en following it through
* 1 kohm, the bias's fast start held until 128 ns, the bias loaded by the pump; the ring
* pasco_vco running as the load at band 8 and vctrl 0.325 V, with no initial condition; AC with
* the ring as its mean resistance and the bias's fast start off; .noise at the bias point), with
* the bias's reference filter of 120 kohm and 25 pF (spice/pasco_bias.sp):
*   signoff sim signoff/pasco.toml ldo --corner tt      (and --corner ss_hot, --corner ff_cold)
*                                             tt        ss_hot      ff_cold
*   vreg_v (V)                               0.5512     0.5454      0.5500
*   start_ns (en to vreg within 2 %)          58.7       82.3        38.9
*   psrr at 1 / 10 / 25 / 100 MHz (dB)  -35.2/-42.8/  -29.4/-32.2/  -34.0/-64.1/
*     (AC, bias included)                 -45.2/-48.8  -36.1/-45.3  -54.2/-48.9
*   psrr_100mhz_ring_db (transient, ring)    -48.6      -45.3       -49.0
*   psrr_worst_db (below the bias's 53 kHz)  -10.5       -6.8       -12.0
*   load_reg_mv_per_ma                        4.34      15.4         1.74
*   loop_dc_db / ugb_mhz / pm_deg        43.8/82.6/80.7 32.0/30.4/80.8 49.7/192/79.2
*   iring_ma, fring_ghz (band 8, 0.325 V)  0.462, 3.10  0.353, 2.53  0.619, 3.67
*   vreg noise (nV/rtHz) at 10 k / 100 k /   284.6/52.4/  264.3/40.7/  240.6/60.8/
*     500 k / 1 M / 10 MHz                   9.88/6.40/4.97 10.7/8.55/7.54 11.9/6.51/3.67
*   vreg noise, 10 kHz to 125 MHz (uV rms)    61.9       58.8        56.8
*   vreg noise through a 4 MHz low-pass (uV)  42.6       39.5        40.9
* The noise is .noise of the LDO and the bias (every device's noise model as the kit gives it) at
* the bias point, an estimate from device noise; vref's own noise is in spice/pasco_bias.sp.
* The other temperature ends (ss_hot at -40 C, ff_cold at 125 C) are not run on the current bias
* (an earlier cut's figures: docs/notes/ldo-psrr-pass-gds.md).
* every FinFET's source and drain junctions, by one rule (fj_area, fj_perim)
.include pasco_junctions.inc
.subckt pasco_ldo vdd vss en vref vbn vreg
* OTA: NMOS pair, PMOS mirror load (diode side through Rd), tail mirrored from vbn
Nm1 d1 vreg tn vss nmos_lvt nfin=60 l=42n asej={fj_area(60)} adej={fj_area(60)} psej={fj_perim(60)} pdej={fj_perim(60)}
Nm2 g vref tn vss nmos_lvt nfin=60 l=42n asej={fj_area(60)} adej={fj_area(60)} psej={fj_perim(60)} pdej={fj_perim(60)}
Nm3 d1a d1 vdd vdd pmos_lvt nfin=96 l=42n asej={fj_area(96)} adej={fj_area(96)} psej={fj_perim(96)} pdej={fj_perim(96)}
Rd d1a d1 {300*rscale}
Nm4 g d1 vdd vdd pmos_lvt nfin=96 l=42n asej={fj_area(96)} adej={fj_area(96)} psej={fj_perim(96)} pdej={fj_perim(96)}
Nt tn vbn vss vss nmos_lvt nfin=80 asej={fj_area(80)} adej={fj_area(80)} psej={fj_perim(80)} pdej={fj_perim(80)}
* keep-alive resistor: while en is low vbn is at vss and tn is otherwise held only by leakage
Rtn tn vss {2Meg*rscale}
* pass device and the gate's lag network (Rg, Cq to vdd)
Npass vreg g vdd vdd pmos_lvt nfin=600 asej={fj_area(600)} adej={fj_area(600)} psej={fj_perim(600)} pdej={fj_perim(600)}
Rg g q {4k*rscale}
Cq q vdd {2.5p*cscale}
* en low: gate to vdd (pass off); the tail and the bleeder are off with vbn at vss
Npoff g en vdd vdd pmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
* en low: vreg held at vss (enb from a local inverter)
Npi enb en vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nni enb en vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nvoff vreg enb vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
* bleeder: a vbn mirror that holds a minimum load on vreg
Nbl vreg vbn vss vss nmos_lvt nfin=20 asej={fj_area(20)} adej={fj_area(20)} psej={fj_perim(20)} pdej={fj_perim(20)}
Cout vreg vss {120p*cscale}
Cw1 d1 vss {cwire}
Cw2 d1a vss {cwire}
Cw3 tn vss {cwire}
Cw4 g vss {cwire}
Cw6 q vss {cwire}
Cw8 vreg vss {cwire}
Cw9 en vss {cwire}
Cw10 enb vss {cwire}
* the ports' wires inside the block
Cw_vref vref vss {cwire}
Cw_vbn vbn vss {cwire}
.ends pasco_ldo
