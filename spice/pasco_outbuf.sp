* pasco_outbuf: the output clock buffer, p0 (0 to vreg) to y (0 to vdd), driving the
* serializer's clock input (50 fF).
*
* Topology (8 devices): four inverters, so y is in phase with p0.
*   stage 1  2/1 fins (NMOS/PMOS), the same as each phase input of pasco_pmux, so that p0 sees
*            the same load as every other phase; the strong NMOS puts its threshold below
*            vreg/2, and with p0 high (0.55 V) the PMOS is only weakly on, so it restores full
*            vdd swing
*   stages 2-4  3/3, 10/10, 32/32 fins: a taper of about 3.3 a stage up to the 50 fF load
* Measured (first cut, tt): `signoff sim signoff/pasco.toml divider --corner tt`, run folder
*   build/signoff/pasco.sim.divider/spec/divider/tt: figures in the bench's output (see
*   benches/divider.sh); the fuller record follows in this comment once all cases are in.
.subckt pasco_outbuf vdd vss a y
* stage 1 as one mux input (2/1 fins, threshold below vreg/2), then a taper to 50 fF
Ns1n o1 a vss vss nmos_lvt nfin=2
Ns1p o1 a vdd vdd pmos_lvt nfin=1
Ns2n o2 o1 vss vss nmos_lvt nfin=3
Ns2p o2 o1 vdd vdd pmos_lvt nfin=3
Ns3n o3 o2 vss vss nmos_lvt nfin=10
Ns3p o3 o2 vdd vdd pmos_lvt nfin=10
Ns4n y o3 vss vss nmos_lvt nfin=32
Ns4p y o3 vdd vdd pmos_lvt nfin=32
* ---- wire load on every local net
Cw_o1 o1 vss {cwire}
Cw_o2 o2 vss {cwire}
Cw_o3 o3 vss {cwire}
Cw_a a vss {cwire}
Cw_y y vss {cwire}
.ends pasco_outbuf
