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
* Filter: vref = r through Rf (12 Mohm) with Cf (0.25 pF): a 53 kHz low-pass (3 us), 83 kHz at
* ff_cold (rscale and cscale 0.8) and 37 kHz at ss_hot. P3 has only vdd - vref = 0.15 V across
* it, and r follows vdd by about 0.31 V/V (docs/notes/bias-vref-supply-rejection.md); the filter
* rejects that above its corner, so the LDO's reference does not follow supply ripple at the
* 25 MHz of the supply-jitter row. vref also biases the ring's fixed footer (pasco_pll).
* Fast start: a filter this slow would take about 15 us to bring vref up from en. Nfs (PMOS,
* 2 fins) shorts Rf while fst is high (fsb = not fst, from Npf and Nnf), so vref comes up with r
* (Cf is small so that P3's 40 uA charges it within a few ns). fst is a logic input from the
* sequencer: it rises with en and must be held high for at least 128 ns after en rises (32
* cycles of the 250 MHz reference), and then falls with a logic edge: with the pump on vbn and
* vbp the core takes about 100 ns to settle within 0.1 mV at tt (docs/notes/ldo-start-power-up.md),
* and vref keeps, for the filter's 3 us, whatever error r has when fst falls. The earlier
* bypass, a PMOS whose gate followed en through an RC, passed from on to off over tens of ns
* with no voltage across it and stopped every transient ("Timestep too small";
* docs/notes/bias-bypass-timestep.md); Nfs is switched by a kit-cell edge in every bench that
* starts from a power-up, and the ldo bench's start-up runs through at its 4 ps step (2 ps at
* ff_cold). When fst falls, Nfs's channel and overlap charge would kick vref; Nfsd (1 fin, half
* of Nfs, source and drain on vref, gate on fst) takes it back: the step is under 0.1 mV
* (fst_step_mv below). While fst is low the off switch has r - vref across it: the leakage of
* the gates on vref across Rf, 0.3 mV at tt and 0.6 mV at ss_hot (rf_drop_mv below).
* Start-up: while vbn is low, Nns is off and y rises through Rsu (1 Mohm, from vdd through Npsw
* while en is high); Nk then pulls vbp down and current flows; once vbn is up, Nns holds y at a
* few mV. Enable: enb = not en (Npi, Nni); en low holds vbp at vdd and vbn and r at vss (vref
* follows through Rf, or through Nfs if fst is high), and Nnyo holds y low. No pull-down sits
* on vref itself: one leaked 3 nA at 125 C, 7 mV across 2 Mohm.
* Devices: 19 FinFETs.
*
* Measured by the bench ldo (a power-up: vdd ramped from 0 in 1 ns, en following it through
* 1 kohm, fst high until 128 ns from a kit buffer, the bias loaded by the pump as in pasco_pll;
* the LDO with the real ring running as its load; AC about the operating point with fst low,
* a stand-in for the ring's footer gate on vref), with
*   signoff sim signoff/pasco.toml ldo --corner tt
* vref_v = 0.5496, ibias_ua = 9.96 (a 4-fin nmos_lvt mirror of vbn, drain at 0.3 V), vbn_v =
* 0.2983, vbp_v = 0.3873; the LDO's start_ns = 46.7 (the core's settling under the pump's load),
* fst_step_mv = 0.014, vref_start_err_mv = 0.28 (vref after the start less its operating point),
* rf_drop_mv = -0.28 (the gates' leakage on vref across Rf), psrr_1mhz_db = -35.8,
* psrr_10mhz_db = -46.7, psrr_25mhz_db = -49.9, psrr_100mhz_db = -52.9 (bias included);
* psrr_worst_db = -10.6, below the filter's corner, where the PLL's loop follows the ring.
* At ss_hot (--corner ss_hot): vref_v = 0.5390, ibias_ua = 10.81, start_ns = 65.8,
* fst_step_mv = 0.023, vref_start_err_mv = 0.41, rf_drop_mv = -0.59, psrr -30.0 / -33.3 / -37.4 /
* -46.7 dB at 1 / 10 / 25 / 100 MHz, psrr_worst_db = -7.1.
* At ff_cold (--corner ff_cold, its start-up deck at 2 ps): vref_v = 0.5504, ibias_ua = 10.51,
* start_ns = 29.0, fst_step_mv = 0.016, vref_start_err_mv = 0.13, rf_drop_mv = -0.12, psrr
* -34.1 / -50.0 / -46.2 / -43.6 dB, psrr_worst_db = -12.1. Not run at the other temperature ends
* (ss_hot -40 C, ff_cold 125 C).
* every FinFET's source and drain junctions, by one rule (fj_area, fj_perim)
.include pasco_junctions.inc
.subckt pasco_bias vdd vss en vbn vbp vref fst
* core: N1 diode (4 fins, its gate is vbn), N2 (16 fins, K = 4) over R1, P1 diode (vbp), P2
Nn1 vbn vbn vss vss nmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Nn2 vbp vbn s vss nmos_lvt nfin=16 asej={fj_area(16)} adej={fj_area(16)} psej={fj_perim(16)} pdej={fj_perim(16)}
R1 s vss {6.2k*rscale}
Np1 vbp vbp vdd vdd pmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Np2 vbn vbp vdd vdd pmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Cbn vbn vss {0.2p*cscale}
Cbp vbp vdd {0.2p*cscale}
* reference: P3 copies I into R2 and a Vgs multiplier (Nd with Ra, Rb): r = 4*I*R2 + (1 + Ra/Rb)*Vgs(Nd)
Np3 r vbp vdd vdd pmos_lvt nfin=16 asej={fj_area(16)} adej={fj_area(16)} psej={fj_perim(16)} pdej={fj_perim(16)}
R2 r t {1.5k*rscale}
Ra t gd {18k*rscale}
Rb gd vss {20k*rscale}
Nnd t gd vss vss nmos_lvt nfin=16 asej={fj_area(16)} adej={fj_area(16)} psej={fj_perim(16)} pdej={fj_perim(16)}
Rf r vref {12Meg*rscale}
Cf vref vss {0.25p*cscale}
* fast start: Nfs shorts Rf while fst is high (fsb low); fst is a logic level from the sequencer.
* Nfsd, half of Nfs with source and drain on vref and its gate on fst, takes back the charge
* that Nfs's channel and overlap put on vref when it turns off.
Nfs vref fsb r vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nfsd vref fst vref vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Npf fsb fst vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nnf fsb fst vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
* start-up: y is high while vbn is low; Nk then pulls vbp down
Npsw ru enb vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Rsu ru y {1Meg*rscale}
Nns y vbn vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nnk vbp y vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nnyo y enb vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
* enable: enb = not en; en low holds vbn and r at vss (vref follows through Rf) and vbp at vdd
Npi enb en vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nni enb en vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Npd1 vbp en vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nnd1 vbn enb vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nnd2 r enb vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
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
Cw12 fst vss {cwire}
Cw13 fsb vss {cwire}
.ends pasco_bias
