* pmux_front: what each phase of pasco_vco drives in pasco_pmux, the phases' load in the ring
* benches' deck (benches/ring_sweep.sp, shared by the benches ring and vco) in place of the whole
* mux (338 devices): per phase its level-restoring inverter r_k = NOT p_k with the mux's sizes
* (2 fins NMOS, 1 fin PMOS, on vdd), r_k's fan-out as one inverter of 5 PMOS + 4 NMOS fins (the
* gates that r_k drives in pasco_pmux: its enable flop's clock, 2 + 1 fins PMOS and 2 + 1 NMOS,
* and its combiner branch, 2 PMOS and 1 NMOS; what lies behind r_k reaches the phase only
* through r_k's gate-drain capacitance), and on p1..p7 the mux's dummy dm_k of pasco_outbuf's first
* stage (2/1 fins, its output on its wire only); the mux's wire loads: Cw_p on every p_k, Cw_dmi
* on p1..p7 (pasco_outbuf's input wire on p0), Cw_r on r_k, Cw_dm on dm_k, and one on l_k.
* 46 devices. Every FinFET has its junctions (spice/pasco_junctions.inc).
.include ../../spice/pasco_junctions.inc
.subckt pmux_front vdd vss p0 p1 p2 p3 p4 p5 p6 p7
Nr0n r0 p0 vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nr0p r0 p0 vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nl0n l0 r0 vss vss nmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Nl0p l0 r0 vdd vdd pmos_lvt nfin=5 asej={fj_area(5)} adej={fj_area(5)} psej={fj_perim(5)} pdej={fj_perim(5)}
Cwp0 p0 vss {cwire}
Cwr0 r0 vss {cwire}
Cwl0 l0 vss {cwire}
Nr1n r1 p1 vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nr1p r1 p1 vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nl1n l1 r1 vss vss nmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Nl1p l1 r1 vdd vdd pmos_lvt nfin=5 asej={fj_area(5)} adej={fj_area(5)} psej={fj_perim(5)} pdej={fj_perim(5)}
Cwp1 p1 vss {cwire}
Cwr1 r1 vss {cwire}
Cwl1 l1 vss {cwire}
Nr2n r2 p2 vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nr2p r2 p2 vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nl2n l2 r2 vss vss nmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Nl2p l2 r2 vdd vdd pmos_lvt nfin=5 asej={fj_area(5)} adej={fj_area(5)} psej={fj_perim(5)} pdej={fj_perim(5)}
Cwp2 p2 vss {cwire}
Cwr2 r2 vss {cwire}
Cwl2 l2 vss {cwire}
Nr3n r3 p3 vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nr3p r3 p3 vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nl3n l3 r3 vss vss nmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Nl3p l3 r3 vdd vdd pmos_lvt nfin=5 asej={fj_area(5)} adej={fj_area(5)} psej={fj_perim(5)} pdej={fj_perim(5)}
Cwp3 p3 vss {cwire}
Cwr3 r3 vss {cwire}
Cwl3 l3 vss {cwire}
Nr4n r4 p4 vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nr4p r4 p4 vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nl4n l4 r4 vss vss nmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Nl4p l4 r4 vdd vdd pmos_lvt nfin=5 asej={fj_area(5)} adej={fj_area(5)} psej={fj_perim(5)} pdej={fj_perim(5)}
Cwp4 p4 vss {cwire}
Cwr4 r4 vss {cwire}
Cwl4 l4 vss {cwire}
Nr5n r5 p5 vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nr5p r5 p5 vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nl5n l5 r5 vss vss nmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Nl5p l5 r5 vdd vdd pmos_lvt nfin=5 asej={fj_area(5)} adej={fj_area(5)} psej={fj_perim(5)} pdej={fj_perim(5)}
Cwp5 p5 vss {cwire}
Cwr5 r5 vss {cwire}
Cwl5 l5 vss {cwire}
Nr6n r6 p6 vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nr6p r6 p6 vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nl6n l6 r6 vss vss nmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Nl6p l6 r6 vdd vdd pmos_lvt nfin=5 asej={fj_area(5)} adej={fj_area(5)} psej={fj_perim(5)} pdej={fj_perim(5)}
Cwp6 p6 vss {cwire}
Cwr6 r6 vss {cwire}
Cwl6 l6 vss {cwire}
Nr7n r7 p7 vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nr7p r7 p7 vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nl7n l7 r7 vss vss nmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Nl7p l7 r7 vdd vdd pmos_lvt nfin=5 asej={fj_area(5)} adej={fj_area(5)} psej={fj_perim(5)} pdej={fj_perim(5)}
Cwp7 p7 vss {cwire}
Cwr7 r7 vss {cwire}
Cwl7 l7 vss {cwire}
Ndm1n dm1 p1 vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Ndm1p dm1 p1 vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Cwdmi1 p1 vss {cwire}
Cwdm1 dm1 vss {cwire}
Ndm2n dm2 p2 vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Ndm2p dm2 p2 vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Cwdmi2 p2 vss {cwire}
Cwdm2 dm2 vss {cwire}
Ndm3n dm3 p3 vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Ndm3p dm3 p3 vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Cwdmi3 p3 vss {cwire}
Cwdm3 dm3 vss {cwire}
Ndm4n dm4 p4 vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Ndm4p dm4 p4 vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Cwdmi4 p4 vss {cwire}
Cwdm4 dm4 vss {cwire}
Ndm5n dm5 p5 vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Ndm5p dm5 p5 vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Cwdmi5 p5 vss {cwire}
Cwdm5 dm5 vss {cwire}
Ndm6n dm6 p6 vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Ndm6p dm6 p6 vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Cwdmi6 p6 vss {cwire}
Cwdm6 dm6 vss {cwire}
Ndm7n dm7 p7 vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Ndm7p dm7 p7 vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Cwdmi7 p7 vss {cwire}
Cwdm7 dm7 vss {cwire}
.ends pmux_front
