* pasco_bias: beta-multiplier current reference with start-up and enable, and the LDO's
* reference voltage vref.
*
* Topology. Core: N1 (4 fins, diode, its gate is vbn) and N2 (16 fins, K = 4, source over R1)
* below, P1 (4 fins, diode, its gate is vbp) and P2 (4 fins) above; I = 10 uA at tt, set by
* R1 = 6.2 kohm (Vgs(N1) - Vgs(N2) = I*R1 in weak inversion). N1 and P1 are the 4-fin
* diode-connected devices of the contract (docs/architecture.md): 2.5 uA a fin, so a one-fin
* minimum-length mirror copies Iu. Cbn and Cbp (0.2 pF) hold vbn and vbp against the kick of
* the mirrors that copy them; at 0.2 pF the 10 uA core slews them in a few ns.
* Reference: P3 (4 fins, gate vbp) copies I into R2 (6 kohm) and a Vgs multiplier (Nd, 4 fins,
* with Ra 72k and Rb 80k): vref = I*R2 + (1 + Ra/Rb)*Vgs(Nd), the first term rising and the
* second falling with temperature; the fit over tt/ss/ff at -40/25/125 C gave 0.539 to
* 0.555 V (docs/notes/bias-vref-headroom.md). Rf (5 kohm) and Cf (0.2 pF) filter it with a
* time constant of 1 ns, short against the 30 ns start-up budget.
* Start-up: while vbn is low, Nns is off and y rises through Rsu (1 Mohm, from vdd through Npsw
* while en is high); Nk then pulls vbp down and current flows; once vbn is up, Nns holds y at a
* few mV. Enable: enb = not en (Npi, Nni); en low holds vbp at vdd and vbn, r and vref at vss,
* and Nyo holds y low.
* Devices: 16 FinFETs.
*
* Measured (bench ldo: the LDO and the real ring running as its load, from 0 V with en high
* through 1 kohm), with
*   signoff sim signoff/pasco.toml ldo --corner tt
* in build/signoff/pasco.sim.ldo/spec/ldo/tt: vref_v = 0.5496, ibias_ua = 9.96 (4-fin nmos_lvt
* mirror of vbn, drain at 0.3 V), vbn_v = 0.2983, vbp_v = 0.3873. vref follows vdd by about
* 0.3 V/V at low frequency (an AC run of the bias alone), which sets the LDO's supply
* rejection below 25 MHz (psrr_1mhz_db = -13.2).
.subckt pasco_bias vdd vss en vbn vbp vref
* core: N1 diode (4 fins, its gate is vbn), N2 (16 fins, K = 4) over R1, P1 diode (vbp), P2
Nn1 vbn vbn vss vss nmos_lvt nfin=4
Nn2 vbp vbn s vss nmos_lvt nfin=16
R1 s vss {6.2k*rscale}
Np1 vbp vbp vdd vdd pmos_lvt nfin=4
Np2 vbn vbp vdd vdd pmos_lvt nfin=4
Cbn vbn vss {0.2p*cscale}
Cbp vbp vdd {0.2p*cscale}
* reference: P3 copies I into R2 and a Vgs multiplier (Nd with Ra, Rb): vref = I*R2 + 2*Vgs(Nd)
Np3 r vbp vdd vdd pmos_lvt nfin=4
R2 r t {6k*rscale}
Ra t gd {72k*rscale}
Rb gd vss {80k*rscale}
Nnd t gd vss vss nmos_lvt nfin=4
Rf r vref {5k*rscale}
Cf vref vss {0.2p*cscale}
* start-up: y is high while vbn is low; Nk then pulls vbp down
Npsw ru enb vdd vdd pmos_lvt nfin=1
Rsu ru y {1Meg*rscale}
Nns y vbn vss vss nmos_lvt nfin=2
Nnk vbp y vss vss nmos_lvt nfin=1
Nnyo y enb vss vss nmos_lvt nfin=1
* enable: enb = not en; en low holds vbn and vref at vss and vbp at vdd
Npi enb en vdd vdd pmos_lvt nfin=1
Nni enb en vss vss nmos_lvt nfin=1
Npd1 vbp en vdd vdd pmos_lvt nfin=2
Nnd1 vbn enb vss vss nmos_lvt nfin=2
Nnd2 r enb vss vss nmos_lvt nfin=1
Nnd3 vref enb vss vss nmos_lvt nfin=1
* wire load on every net
Cw1 vbn vss {cwire}
Cw2 vbp vss {cwire}
Cw3 vref vss {cwire}
Cw4 s vss {cwire}
Cw5 r vss {cwire}
Cw6 t vss {cwire}
Cw7 gd vss {cwire}
Cw8 ru vss {cwire}
Cw9 y vss {cwire}
Cw10 enb vss {cwire}
Cw11 en vss {cwire}
.ends pasco_bias
