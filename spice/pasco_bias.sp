* pasco_bias: beta-multiplier current reference with start-up and enable, and the LDO's
* reference voltage vref behind a 53 kHz filter of low noise, with a fast start.
*
* Topology. Core: N1 (4 fins, diode, its gate is vbn) and N2 (16 fins, K = 4, source over R1)
* below, P1 (4 fins, diode, its gate is vbp) and P2 (4 fins) above; I = 10 uA at tt, set by
* R1 = 6.2 kohm (Vgs(N1) - Vgs(N2) = I*R1 in weak inversion). N1 and P1 are the 4-fin
* diode-connected devices of the contract (docs/architecture.md): 2.5 uA a fin, so a one-fin
* minimum-length mirror copies Iu. Cbn and Cbp (0.2 pF) hold vbn and vbp against the kick of
* the mirrors that copy them; at 0.2 pF the core slews them within a few ns of en.
* Reference: P3 (16 fins, gate vbp, 40 uA) feeds r = 4*I*R2 + (1 + Ra/Rb)*Vgs(Nd) + Vsw through
* R2 (1.5 kohm) into a Vgs multiplier (Nd, 16 fins, with Ra 17.6k and Rb 20k) whose foot, sm,
* sits on Nswm (32 fins, gate on vdd): a switch held on, the twin of the fast-start branch's foot
* switch Nswf (below) at the same current a fin, so that both branches carry the same drop Vsw
* (about 4 mV) and aim at the same r. Ra was 18k before Nswm; 17.6k gives those 4 mV back. The
* first term rises and the second falls with temperature (docs/notes/bias-vref-headroom.md). The
* branch runs four times the core's current.
* Filter: vref = r through Rf (120 kohm) with Cf (25 pF): a 53 kHz low-pass (3 us) at tt, 37 kHz
* at ss_hot and 83 kHz at ff_cold (rscale and cscale 1.2 and 0.8). P3 has only vdd - vref =
* 0.15 V across it, and r follows vdd by about 0.31 V/V (docs/notes/bias-vref-supply-rejection.md);
* the filter rejects that above its corner, so the LDO's reference does not follow supply ripple
* at the 25 MHz of the supply-jitter row. vref also biases the ring's fixed footer (pasco_pll).
* Why 120 kohm and 25 pF (docs/notes/bias-vref-noise.md). A resistor's noise 4kTR passes to vref
* below the corner and falls as 1/(R C^2) above it; at a fixed corner its integral is kT/C, so
* only more capacitance lowers it. The earlier 12 Mohm and 0.25 pF left 446 nV/rtHz below 53 kHz,
* 47 nV/rtHz at 500 kHz and 129 uV rms on vref, which vreg and the ring's footer follow; 120 kohm
* and 25 pF leave 44.6 nV/rtHz, 4.7 nV/rtHz and 12.9 uV rms (calculation, 4kTR and kT/C at
* 300 K). What is left on vref is the core's flicker noise, which r carries below the corner:
* of vref's noise weighted as a 4 MHz loop weights it (vref_noise_uv_lp4m), P1 gives 50 %, N1
* 16 %, P2 14 %, Rf 9 %, P3 4 % (a development .noise run with the bench's noise deck at tt,
* with each device's parts summed by name). N1 and P1 are the contract's diodes; a larger
* capacitor would buy little while they dominate.
* Cf as a capacitor of the kit: a MOS capacitor (nmos_lvt at l = 500 nm in inversion at 0.55 V)
* gives 1.0 fF a fin (model, tt, a development AC run), so 25 pF is about 25 000 fins, some
* 360 um^2 of device (a fin pitch of 27 nm by 534 nm a gate, before wells and routing). Its gate
* leakage rules it out here: 4.4 pA a fin at tt and 9.0 pA at ss_hot (model), 0.11 and 0.23 uA
* on vref, which would drop 13 and 33 mV across Rf. That drop is the leakage a farad times RC
* (4.4 nA/pF times 3 us at tt), whatever R and C are, so the 0.25 pF filter had it too. Cf wants
* a metal capacitor, which the kit does not model: at an assumed 2 fF/um^2, about 12 500 um^2.
* Fast start: the filter's 3 us would bring vref up from en in about 15 us, and P3's 40 uA alone
* would take about 0.3 us to slew 25 pF and some 0.5 us more to settle within 0.1 mV (r's source
* impedance, about 3 kohm, times 25 pF is 78 ns; calculation). While fst is high:
* - a transmission gate (Nfsp, 80 fins, gate fsb; Nfsn, 80 fins, gate fst) shorts Rf, so vref
*   joins r (the NMOS carries the charge while vref is low, the PMOS near its level);
* - a replica of the reference branch at twenty times its current drives r: Np3f (320 fins, its
*   gate g3f on vbp through Nnfg), R2f 75 ohm, Raf 880 ohm, Rbf 1 kohm, Nndf (320 fins) and its
*   foot switch Nswf (640 fins): 0.8 mA at the current densities of the branch, so it aims at
*   the same r (within 0.2 mV at tt, fst high against low, a development operating point) and
*   r's source impedance falls to about 150 ohm, so r and vref come up with the core.
* When fst falls the gate opens first (Nfsn with fst, Nfsp with fsb from Npf/Nnf, 4 fins) and
* the replica only then lets go (fs2, a second inverter Npf2/Nnf2 after fsb: Nnfg opens, Npfg
* pulls g3f to vdd, Nswf opens its foot), so the replica's release never reaches vref: released
* together, vref took a 0.48 mV kick at ss_hot (a development run with a replica of 24). vref
* then holds, for the filter's 3 us, whatever error it has when fst falls. The replica carries
* no current while fst is low; its off devices' leakage (Np3f into r, Nswf out of it, up to about
* 1 uA each at ss_hot: 3.8 and 1.9 nA a fin off, model) lands on r, whose source impedance is
* about 3 kohm, not on vref.
* What the replica does in silicon: its mismatch is not the main branch's, and vref keeps the
* difference when fst falls. Each FinFET's threshold drawn with 10 mV (the specification's
* vt_sigma) moves r by 18 mV for P3 or Np3f and by 13 mV for Nd or Nndf (development operating
* points at tt), so vref's step when fst falls is about 31 mV rms (the two branches' 22 and
* 23 mV rms), decaying with the filter's 3 us: about 5.9 mV at 5 us (the sequencer's LDO_WAIT)
* and 1.1 mV at 10 us (calculation). The loop follows a drift that slow. The same 23 mV rms is
* vref's own spread from P3 and Nd, fast start or not. The bench, without mismatch, sees none.
* fst is a logic input from the sequencer: it rises with en and must be held high for at least
* 128 ns after en rises (32 cycles of the 250 MHz reference), and then falls with a logic edge:
* with the pump on vbn and vbp the core takes about 100 ns to settle within 0.1 mV at tt
* (docs/notes/ldo-start-power-up.md). The sequencer holds it for 36 cycles (144 ns); released at
* 128 ns, the start leaves vref 0.18 mV (tt), -0.39 mV (ss_hot) and 0.04 mV (ff_cold) from its
* operating point (vref_start_err_mv below), so the fast start needs no longer pulse. A bench
* that releases fst sooner must hold it for at least 100 ns even without the pump's load: at
* 40 ns vref was 5.6 mV low at tt and 29.8 mV low at ss_hot (development runs, no pump; at
* ss_hot 0.57 mV low at 80 ns, within 0.13 mV from 100 ns; docs/notes/bias-vref-noise.md). The earlier
* bypass, a PMOS whose gate followed en through an RC, passed from on to off over tens of ns
* with no voltage across it and stopped every transient ("Timestep too small";
* docs/notes/bias-bypass-timestep.md); here every switch is driven by a logic edge.
* Start-up: while vbn is low, Nns is off and y rises through Rsu (1 Mohm, from vdd through Npsw
* while en is high); Nk then pulls vbp down and current flows; once vbn is up, Nns holds y at a
* few mV. Enable: enb = not en (Npi, Nni); en low holds vbp at vdd and vbn and r at vss (vref
* follows through Rf, or through the gate if fst is high), and Nnyo holds y low. No pull-down
* sits on vref itself: one leaked 3 nA at 125 C, 7 mV across 2 Mohm.
* Devices: 27 FinFETs.
*
* Measured by the bench ldo (a power-up: vdd ramped from 0 in 1 ns, en following it through
* 1 kohm, fst high until 128 ns from a kit buffer, the bias loaded by the pump as in pasco_pll;
* the LDO with the real ring running as its load; AC and .noise about the operating point with
* fst low, a stand-in for the ring's footer gate on vref; transistors), with
*   signoff sim signoff/pasco.toml ldo --corner tt --out build/signoff/ldo_tt
* vref_v = 0.5499, ibias_ua = 9.96 (a 4-fin nmos_lvt mirror of vbn, drain at 0.3 V), vbn_v =
* 0.2983, vbp_v = 0.3873; the LDO's start_ns = 58.97 (en to vreg within 2 %: vref comes up with
* the core and the replica), fst_step_mv = 0.0045, vref_start_err_mv = 0.178 (vref after the
* start less its operating point), rf_drop_mv = -0.027 (the gates' leakage on vref across Rf),
* psrr_1mhz_db = -35.16, psrr_10mhz_db = -42.75, psrr_25mhz_db = -45.11, psrr_100mhz_db = -48.73
* (bias included); psrr_worst_db = -10.5, below the filter's corner, where the PLL's loop follows
* the ring.
* At ss_hot (signoff sim signoff/pasco.toml ldo --corner ss_hot --out build/signoff/ldo_ss_hot):
* vref_v = 0.5402, ibias_ua = 10.8, start_ns = 82.83, fst_step_mv = 0.052, vref_start_err_mv =
* -0.388, rf_drop_mv = -0.029, psrr -29.34 / -32.16 / -36.01 / -45.2 dB at 1 / 10 / 25 / 100 MHz,
* psrr_worst_db = -6.83.
* At ff_cold (signoff sim signoff/pasco.toml ldo --corner ff_cold --out build/signoff/ldo_ff_cold,
* its start-up deck at 2 ps):
* vref_v = 0.5496, ibias_ua = 10.51, start_ns = 38.99, fst_step_mv = -0.009, vref_start_err_mv =
* 0.037, rf_drop_mv = -0.028, psrr -34.01 / -64.05 / -54.22 / -48.91 dB, psrr_worst_db = -12.03.
* Not run at the other temperature ends (ss_hot -40 C, ff_cold 125 C). Above the filter's corner
* vreg's rejection at 10 to 100 MHz is the LDO's own: the filtered vref's feedthrough no longer
* adds to it or cancels it (the earlier filter's figures: docs/notes/bias-header-history.md).
* Noise (vref_noise_*, vreg_noise_*: density in nV/rtHz at 10 kHz / 100 kHz / 500 kHz / 1 MHz /
* 10 MHz, its integral over 10 kHz to 125 MHz in uV rms, and that integral through a first-order
* 4 MHz low-pass, lp4m; the bias's and the LDO's device noise, the ring's own not included), the
* same runs:
*   tt:      vref 274.5 / 50.36 / 8.1 / 3.821 / 0.3541 nV/rtHz, int 39.43 uV, lp4m 39.37 uV;
*            vreg 284.6 / 52.4 / 9.881 / 6.401 / 4.97 nV/rtHz, int 61.85 uV, lp4m 42.58 uV;
*   ss_hot:  vref 232 / 34.94 / 5.653 / 2.7 / 0.2534, int 30.74, lp4m 30.7; vreg 264.3 / 40.71 /
*            10.68 / 8.551 / 7.544, int 58.78, lp4m 39.48;
*   ff_cold: vref 237.7 / 60.04 / 11.13 / 5.307 / 0.4997, int 39.57, lp4m 39.45; vreg 240.7 /
*            60.82 / 11.87 / 6.515 / 3.665, int 56.79, lp4m 40.93.
* vreg's noise above 1 MHz is the LDO's own (its OTA, about 5 nV/rtHz up to its bandwidth).
* Jitter from this noise, an estimate (a calculation from the simulated device noise above and
* the ring's gains, not a random-jitter figure): with the loop taken as a first-order high-pass
* at 4 MHz on the ring's phase, J <= (Kvreg * vreg_lp4m + Kfix * vref_lp4m) / (4 MHz * 2 pi f0),
* Kvreg the ring's gain to vreg with its footer held, Kfix the footer's own. On the current ring
* Kvreg at its 3.5 GHz band is 7.82, 8.33 and 7.17 GHz/V at tt, ss_hot and ff_cold (bands 5, 0
* and 9; transistors, the model bench's kvreg stage in CI: the README, section Results, the
* supply-induced jitter row), which puts the vreg term at 3.78, 3.74 and 3.34 ps rms; Kfix is not
* measured on the current ring, so the vref term has no figure here (the whole estimate on an
* earlier cut of the ring, 4.5 / 4.2 / 4.6 ps rms at its bands' own frequencies, and its gains:
* docs/notes/bias-jitter-ring-gains.md). The ring's own, the pump's and the divider's noise are
* not in these figures.
* What is left is the core's flicker noise (above); docs/notes/bias-vref-noise.md.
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
* reference: P3 copies I into R2 and a Vgs multiplier (Nd with Ra, Rb) on Nswm (held on):
* r = 4*I*R2 + (1 + Ra/Rb)*Vgs(Nd) + Vsw
Np3 r vbp vdd vdd pmos_lvt nfin=16 asej={fj_area(16)} adej={fj_area(16)} psej={fj_perim(16)} pdej={fj_perim(16)}
R2 r t {1.5k*rscale}
Ra t gd {17.6k*rscale}
Rb gd sm {20k*rscale}
Nnd t gd sm vss nmos_lvt nfin=16 asej={fj_area(16)} adej={fj_area(16)} psej={fj_perim(16)} pdej={fj_perim(16)}
Nswm sm vdd vss vss nmos_lvt nfin=32 asej={fj_area(32)} adej={fj_area(32)} psej={fj_perim(32)} pdej={fj_perim(32)}
* filter: 120 kohm, 25 pF (53 kHz)
Rf r vref {120k*rscale}
Cf vref vss {25p*cscale}
* fast start, 1: the gate across Rf while fst is high (fsb = not fst from Npf and Nnf)
Nfsn vref fst r vss nmos_lvt nfin=80 asej={fj_area(80)} adej={fj_area(80)} psej={fj_perim(80)} pdej={fj_perim(80)}
Nfsp vref fsb r vdd pmos_lvt nfin=80 asej={fj_area(80)} adej={fj_area(80)} psej={fj_perim(80)} pdej={fj_perim(80)}
Npf fsb fst vdd vdd pmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Nnf fsb fst vss vss nmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
* fast start, 2: the replica branch (20 times the reference branch) on r while fs2 is high;
* fs2 = not fsb (Npf2, Nnf2) falls after the gate has opened
Npf2 fs2 fsb vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nnf2 fs2 fsb vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nnfg g3f fs2 vbp vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Npfg g3f fs2 vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Np3f r g3f vdd vdd pmos_lvt nfin=320 asej={fj_area(320)} adej={fj_area(320)} psej={fj_perim(320)} pdej={fj_perim(320)}
R2f r tf {75*rscale}
Raf tf gdf {880*rscale}
Rbf gdf sf {1k*rscale}
Nndf tf gdf sf vss nmos_lvt nfin=320 asej={fj_area(320)} adej={fj_area(320)} psej={fj_perim(320)} pdej={fj_perim(320)}
Nswf sf fs2 vss vss nmos_lvt nfin=640 asej={fj_area(640)} adej={fj_area(640)} psej={fj_perim(640)} pdej={fj_perim(640)}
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
Cw14 sm vss {cwire}
Cw15 fs2 vss {cwire}
Cw16 g3f vss {cwire}
Cw17 tf vss {cwire}
Cw18 gdf vss {cwire}
Cw19 sf vss {cwire}
.ends pasco_bias
