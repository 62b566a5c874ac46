* pasco_bias: beta-multiplier current reference with start-up and enable, and the LDO's
* reference voltage vref.
*
* Topology. Core: N1 (4 fins, diode, its gate is vbn) and N2 (16 fins, K = 4, source over R1)
* below, P1 (4 fins, diode, its gate is vbp) and P2 (4 fins) above; I = 10 uA at tt, set by
* R1 = 6.2 kohm (Vgs(N1) - Vgs(N2) = I*R1 in weak inversion). N1 and P1 are the 4-fin
* diode-connected devices of the contract (docs/architecture.md): 2.5 uA a fin, so a one-fin
* minimum-length mirror copies Iu. Cbn and Cbp (0.2 pF) hold vbn and vbp against the kick of
* the mirrors that copy them; at 0.2 pF the core slews them within a few ns of en.
* Reference: P3 (16 fins, gate vbp, 40 uA) feeds r = 4*I*R2 + (1 + Ra/Rb)*Vgs(Nd) through R2
* (1.5 kohm) into a Vgs multiplier (Nd, 16 fins, with Ra 18k and Rb 20k): the first term
* rises and the second falls with temperature. These are the voltages of the fit made with a
* quarter of the current (4 fins, 6k, 72k, 80k; docs/notes/bias-vref-headroom.md), which an
* operating point at tt/ss_hot/ff_cold x -40/25/125 C puts at 0.539 to 0.555 V. The branch
* runs four times the core's current so that it charges the filter quickly.
* Filter: vref = r through Rf (50 kohm) with Cf (50 fF), a 64 MHz low-pass with a 2.5 ns time
* constant, so that vref is up within the LDO's start-up (with 0.2 pF, 10 ns, vreg was still
* 1.5 % low 45 ns after the supply in the bench vco at tt, build/signoff/vco_tt): P3 has only vdd - vref = 0.15 V across
* it, and r follows vdd by about 0.31 V/V, which the filter rejects above 64 MHz only. An
* earlier cut had an 8 Mohm filter (100 kHz) with a PMOS bypass across it for the start-up,
* turned off slowly by an RC from en: that device, passing from on to off with no voltage
* across it, stopped every closed-loop and ring transient at a step above 4 ps ("Timestep too
* small" about 10 ns after en; docs/notes/bias-bypass-timestep.md), so it went, and with it the
* rejection from 100 kHz to 64 MHz (a supply-jitter matter, measured by a later bench).
* Start-up: while vbn is low, Nns is off and y rises through Rsu (1 Mohm, from vdd through Npsw
* while en is high); Nk then pulls vbp down and current flows; once vbn is up, Nns holds y at a
* few mV. Enable: enb = not en (Npi, Nni); en low holds vbp at vdd and vbn and r at vss (vref
* follows through Rf), and Nnyo holds y low. No pull-down sits on
* vref itself: one leaked 3 nA at 125 C, 7 mV across 2 Mohm.
* Devices: 15 FinFETs.
*
* Measured by the bench ldo (the LDO with the real ring running as its load, started from 0 V
* with en high through 1 kohm; AC about the operating point), with
*   signoff sim signoff/pasco.toml ldo --corner tt --out build/signoff/ldo_tt2
* in build/signoff/ldo_tt2/spec/ldo/tt: vref_v = 0.5496, ibias_ua = 9.96 (a 4-fin nmos_lvt
* mirror of vbn, drain at 0.3 V), vbn_v = 0.2983, vbp_v = 0.3873; the LDO's start_ns = 11.9,
* psrr_1mhz_db = -10.4, psrr_10mhz_db = -10.4, psrr_100mhz_db = -23.4, bias included: the
* reference now follows vdd up to 64 MHz, where the earlier cut (8 Mohm filter with its bypass,
* run build/signoff/ldo_tt) gave -30.6 dB at 1 MHz and -48.3 dB at 10 MHz. The other corners
* were run with that earlier cut only (build/signoff/ldo_ss_hot, ldo_ff_cold, ldo_ss_m40,
* ldo_ff_125: vref_v 0.539 to 0.555 V, ibias_ua 6.0 to 18.6); not run again since.
.subckt pasco_bias vdd vss en vbn vbp vref
* core: N1 diode (4 fins, its gate is vbn), N2 (16 fins, K = 4) over R1, P1 diode (vbp), P2
Nn1 vbn vbn vss vss nmos_lvt nfin=4
Nn2 vbp vbn s vss nmos_lvt nfin=16
R1 s vss {6.2k*rscale}
Np1 vbp vbp vdd vdd pmos_lvt nfin=4
Np2 vbn vbp vdd vdd pmos_lvt nfin=4
Cbn vbn vss {0.2p*cscale}
Cbp vbp vdd {0.2p*cscale}
* reference: P3 copies I into R2 and a Vgs multiplier (Nd with Ra, Rb): r = 4*I*R2 + (1 + Ra/Rb)*Vgs(Nd)
Np3 r vbp vdd vdd pmos_lvt nfin=16
R2 r t {1.5k*rscale}
Ra t gd {18k*rscale}
Rb gd vss {20k*rscale}
Nnd t gd vss vss nmos_lvt nfin=16
Rf r vref {50k*rscale}
Cf vref vss {50f*cscale}
* start-up: y is high while vbn is low; Nk then pulls vbp down
Npsw ru enb vdd vdd pmos_lvt nfin=1
Rsu ru y {1Meg*rscale}
Nns y vbn vss vss nmos_lvt nfin=2
Nnk vbp y vss vss nmos_lvt nfin=1
Nnyo y enb vss vss nmos_lvt nfin=1
* enable: enb = not en; en low holds vbn and r at vss (vref follows through Rf) and vbp at vdd
Npi enb en vdd vdd pmos_lvt nfin=1
Nni enb en vss vss nmos_lvt nfin=1
Npd1 vbp en vdd vdd pmos_lvt nfin=2
Nnd1 vbn enb vss vss nmos_lvt nfin=2
Nnd2 r enb vss vss nmos_lvt nfin=1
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
