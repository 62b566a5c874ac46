* pasco_outbuf: the output clock buffer, p0 (0 to vreg) to y (0 to vdd), driving the
* serializer's clock input (50 fF).
*
* Topology (8 devices): four inverters, so y is in phase with p0.
*   stage 1  2/1 fins (NMOS/PMOS), the size of each phase input of pasco_pmux: the strong NMOS
*            puts its threshold below vreg/2, and with p0 high (0.55 V) the PMOS is only weakly
*            on, so it restores full vdd swing. p0 carries this stage besides its mux input;
*            pasco_pmux puts a dummy of this stage (2/1 fins, its output on its wire only) on
*            each of p1..p7, so that every phase carries the same two inverters (before the
*            dummies, p0 carried one inverter more than the others and its edge came late).
*   stages 2-4  4/4, 14/14, 48/48 fins: a taper of about 3.5 a stage up to the 50 fF load
*            (the earlier, smaller taper rose too slowly: docs/notes/divider-outbuf-rise.md,
*            docs/notes/outbuf-header-history.md)
* Measured with the divider bench (`signoff sim signoff/pasco.toml divider --corner C`, its four
*   cases side by side; the output buffer on p0 into 50 fF: benches/divider.sh): clkout_rise_ps,
*   the slowest 20-80 % rise over the cases' windows. Not run on the current ring (vreg = 0.86
*   vdd); this buffer's figures on the earlier ring: docs/notes/outbuf-header-history.md; earlier
*   cuts' figures: docs/notes/divider-outbuf-rise.md.
* every FinFET's source and drain junctions, by one rule (fj_area, fj_perim)
.include pasco_junctions.inc
.subckt pasco_outbuf vdd vss a y
* stage 1 the size of one mux input (2/1 fins, threshold below vreg/2), then a taper to 50 fF
Ns1n o1 a vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Ns1p o1 a vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Ns2n o2 o1 vss vss nmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Ns2p o2 o1 vdd vdd pmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Ns3n o3 o2 vss vss nmos_lvt nfin=14 asej={fj_area(14)} adej={fj_area(14)} psej={fj_perim(14)} pdej={fj_perim(14)}
Ns3p o3 o2 vdd vdd pmos_lvt nfin=14 asej={fj_area(14)} adej={fj_area(14)} psej={fj_perim(14)} pdej={fj_perim(14)}
Ns4n y o3 vss vss nmos_lvt nfin=48 asej={fj_area(48)} adej={fj_area(48)} psej={fj_perim(48)} pdej={fj_perim(48)}
Ns4p y o3 vdd vdd pmos_lvt nfin=48 asej={fj_area(48)} adej={fj_area(48)} psej={fj_perim(48)} pdej={fj_perim(48)}
* ---- wire load on every local net
Cw_o1 o1 vss {cwire}
Cw_o2 o2 vss {cwire}
Cw_o3 o3 vss {cwire}
Cw_a a vss {cwire}
Cw_y y vss {cwire}
.ends pasco_outbuf
