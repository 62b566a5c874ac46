* pasco_bias: beta-multiplier current reference with start-up and enable, and the LDO's
* reference voltage vref = 0.86 vdd from a divider of resistors behind a 37 kHz filter, with a
* fast start.
*
* Core (the currents). N1 (4 fins, diode, its gate is vbn) with N2 (256 fins, K = 64, source
* over R1 = 13.4 kohm) below; P1 (4 fins, diode, its gate is vbp) with P2 (256 fins, source
* under R2 = 15.4 kohm) above: both pairs are degenerated, so the loop sets
*   Vgs(N1) - Vgs(N2) + Vsg(P1) - Vsg(P2) = I*R1 + I*R2,
* about 134 + 154 mV at tt (Vgs of a 4-fin against a 256-fin device at 10 uA: 0.2985 against
* 0.1641 V for nmos_lvt, 0.3160 against 0.1620 V for pmos_lvt; a development operating point),
* against which the four devices' threshold draws (10 mV each, 20 mV rms summed) act: the
* current spreads by 9.2 % (sd) at ss_hot and 16.9 % at ff_cold (-40 C, where the weak-inversion
* part of the sum is smallest: 110 + 126 mV); the earlier core, one pair with K = 4, spread
* more (docs/notes/bias-beta-multiplier-mismatch.md). N1 and P1 are the 4-fin
* diodes of the contract (docs/architecture.md, Bias currents): 2.5 uA a fin at tt, so a
* one-fin minimum-length mirror copies Iu. Headroom at ss_hot (0.665 V, 125 C): P2 has
* 0.145 V across it (sp 0.448 V, vbn 0.303 V), N2 0.173 V (vbp 0.357 V, sn 0.184 V), both
* above four thermal voltages (a development operating point). The current is PTAT, as the
* weak-inversion part of the sum is: the 4-fin copy of vbn carries 6.2 uA (ss, -40 C) to
* 17.0 uA (ff, 125 C) over the corners' temperature ends (the figures below). Cbn and Cbp
* (0.2 pF) hold vbn and vbp against the kick of the mirrors that copy them.
* Start-up: while vbn is low, Nns is off and y rises through Rsu (1 Mohm, from vdd through Npsw
* while en is high); Nnk then pulls vbp down and current flows; once vbn is up, Nns holds y at
* 5 to 13 mV, where Nnk is off. The operating point with fst low is unique but for the
* zero-current state that the start-up removes, and none has the start-up still injecting:
* the loop broken at vbn has one zero on every seed at both temperature ends of every corner,
* and below it the bias pushes at least 2.3 uA into vbn (the analysis and the figures:
* docs/notes/bias-start-unique.md).
*
* Reference. r = 0.86 vdd from Rt (465.1 ohm, vdd to r) and Rb (2829 ohm, r to rb) on Nnen
* (192 fins, gate en: about 28 ohm at tt, 39 at ss_hot and 21 at ff_cold, 1 % of Rb, which is
* 28 ohm short of 2857 ohm to hold the ratio with it; its spread over the corners moves r by
* about 0.1 mV): no transistor sets the ratio, so vref carries no threshold draw (0.003 to
* 0.025 mV sd over the seeds, the figures below) and follows vdd ratiometrically. The divider's
* Thevenin resistance is 400 ohm; it draws vdd/3.29 kohm, 0.21 mA (0.15 mW) at tt, the price of
* a fast start that settles vref within the 128 ns of fst (below) and of a node r that sits at
* vref's level, so that the switch across the filter leaks nothing when it is off (0 V across
* it). en low opens Nnen: r goes to vdd through Rt and the divider draws nothing.
* Filter: vref = r through Rf (170 kohm) with Cf (25 pF): 37.4 kHz (4.25 us) at tt, 26.0 kHz at
* ss_hot and 58.5 kHz at ff_cold (rscale and cscale 1.2 and 0.8; the corner at or below 60 kHz
* at every corner). Below the corner vref and vreg follow vdd at 0.86 V/V (psrr_worst_db below),
* which the PLL's loop follows; above it the filter rejects the supply (at the 25 MHz of the
* supply-jitter row, 1/(2 pi f Rf Cf) = -56.5 dB at tt from the filter alone), and vreg's
* rejection at 10 to 100 MHz is the LDO's own. Noise: Rf's 4kTR, 53 nV/rtHz below the corner,
* kT/C = 12.9 uV rms in all (calculation at 300 K); the core's flicker noise, which the earlier
* reference carried into vref, no longer reaches it (bench figures below). Cf wants a metal
* capacitor (a MOS capacitor's gate leakage, 4.4 nA/pF at tt, would drop 19 mV across Rf):
* at an assumed 2 fF/um^2, about 12 500 um^2.
* Fast start: while fst is high a transmission gate (Nfsn and Nfsp, 160 fins each; fsb = not fst
* from Npf and Nnf) shorts Rf, so vref follows r through about 400 ohm and the gate's 50 to 80
* ohm into Cf: about 11 ns at tt and 17 ns at ss_hot, so vref is within a fraction of a
* millivolt of r after the 128 ns that fst is held at least (vref_start_err_mv below). r is
* the same divider's node, so the release step is the gate's charge alone and does not depend
* on the draws (fst_step_mv below). fst is a logic input from the sequencer: it rises with en,
* is held high for at least 128 ns (32 cycles of the 250 MHz reference; the sequencer holds it
* for 36) and falls with a logic edge. What error vref has then (under 0.25 mV,
* vref_start_err_mv) decays with the filter's 4.25 us (6.1 us at ss_hot). en low holds vbp at vdd and vbn at vss
* (Npd1, Nnd1; enb = not en from Npi and Nni) and Nnyo holds y low. The earlier bypass, a PMOS
* whose gate followed en through an RC, stopped every transient (docs/notes/bias-bypass-timestep.md);
* here every switch is driven by a logic edge.
* Devices: 17 FinFETs.
*
* Measured (transistors):
* Bench ldo (a power-up: vdd ramped from 0 in 1 ns, en following it through 1 kohm, fst high
* until 128 ns from a kit buffer, the bias loaded by the pump as in pasco_pll, the LDO with the
* real ring at band 8 as its load; AC and .noise about the operating point with fst low, a
* stand-in for the ring's footer gate on vref), with
*   signoff sim signoff/pasco.toml ldo --corner C --out build/signoff/ldo_C   (C = tt, ss_hot, ff_cold)
*                                        tt        ss_hot      ff_cold
*   vref_v (V)                          0.6020     0.5718      0.6321
*   ibias_ua (4-fin copy of vbn, 0.3 V)  10.21      11.72       9.94
*   vbn_v / vbp_v (V)                0.2995/0.3828 0.3034/0.3573 0.2985/0.4079
*   start_ns (en to vreg within 2 %)     45.04      66.40       28.50
*   fst_step_mv (vref's step at release) 0.053      0.059       0.094
*   vref_start_err_mv                    0.146     -0.190       0.220
*   rf_drop_mv (leakage across Rf)      -0.101     -0.074       -0.127
*   psrr_worst_db (below the corner)     -1.55      -1.61       -1.34
*   vref noise (nV/rtHz) at 10 k /     51.1/18.5/ 56.7/18.3/ 41.3/21.1/
*     100 k / 500 k / 1 M / 10 MHz    3.95/1.98/0.198 3.83/1.92/0.192 4.85/2.44/0.244
*   vref noise, 10 kHz-125 MHz (uV)      11.71      12.03       11.97
*   vref noise, 4 MHz low-pass (uV)      11.64      11.97       11.87
* (vreg's figures, the supply rejection and the loop: spice/pasco_ldo.sp.)
* At the other temperature ends (ss, -40 C: `--corner ss_hot --at temp=-40`; ff, 125 C:
* `--corner ff_cold --at temp=125`) the bench's figures are of the earlier ring as the LDO's
* load: docs/notes/bias-header-history.md.
* Mismatch (the 20 seeds of benches/lib/mismatch.sh, every FinFET's threshold drawn with
* 10 mV), operating points of the bias and the LDO with vreg on 1.1 kohm:
*   MSTART_OP=1 signoff sim signoff/pasco.toml mismatch_start --corner C [--at temp=T]
*                  vref mean / sd       ibias mean / sd        vreg mean / sd
*   ss_hot         0.57196 V / 0.009 mV  11.32 uA / 9.2 %       0.5769 V / 18.97 mV
*   ff_cold        0.63192 V / 0.003 mV   9.38 uA / 16.9 %      0.6281 V / 19.23 mV
*   tt             0.60189 V / 0.005 mV   9.74 uA / 13.1 %      0.6018 V / 19.55 mV
*   ss, -40 C      0.57177 V / 0.006 mV   6.19 uA / 17.0 %      0.5650 V / 19.38 mV
*   ff, 125 C      0.63213 V / 0.025 mV  16.97 uA / 9.2 %       0.6421 V / 19.40 mV
* Power-ups of the same seeds with the LDO, the pump's hold and the ring (no initial condition;
* `make mismatch-start`: signoff sim signoff/pasco.toml mismatch_start --corner C): every seed's
* ring started, ss_hot 39.82 to 43.23 ns from en, vreg sd 18.64 mV; ff_cold 16.6 to 38.52 ns,
* vreg sd 19.01 mV; vref's sd 0.01 mV at both (docs/notes/results-mismatch-start.md).
* every FinFET's source and drain junctions, by one rule (fj_area, fj_perim)
.include pasco_junctions.inc
.subckt pasco_bias vdd vss en vbn vbp vref fst
* core: N1 diode (4 fins, vbn), N2 (256 fins, K = 64) over R1; P1 diode (4 fins, vbp), P2 (256 fins) under R2
Nn1 vbn vbn vss vss nmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Nn2 vbp vbn sn vss nmos_lvt nfin=256 asej={fj_area(256)} adej={fj_area(256)} psej={fj_perim(256)} pdej={fj_perim(256)}
R1 sn vss {13.4k*rscale}
Np1 vbp vbp vdd vdd pmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Np2 vbn vbp sp vdd pmos_lvt nfin=256 asej={fj_area(256)} adej={fj_area(256)} psej={fj_perim(256)} pdej={fj_perim(256)}
R2 vdd sp {15.4k*rscale}
Cbn vbn vss {0.2p*cscale}
Cbp vbp vdd {0.2p*cscale}
* reference: r = 0.86 vdd from a divider of resistors (its foot switch Nnen on while en is high)
Rt vdd r {465.1*rscale}
Rb r rb {2829*rscale}
Nnen rb en vss vss nmos_lvt nfin=192 asej={fj_area(192)} adej={fj_area(192)} psej={fj_perim(192)} pdej={fj_perim(192)}
* filter: Rf 170 kohm, Cf 25 pF
Rf r vref {170k*rscale}
Cf vref vss {25p*cscale}
* fast start: the gate across Rf while fst is high (fsb = not fst from Npf and Nnf)
Nfsn vref fst r vss nmos_lvt nfin=160 asej={fj_area(160)} adej={fj_area(160)} psej={fj_perim(160)} pdej={fj_perim(160)}
Nfsp vref fsb r vdd pmos_lvt nfin=160 asej={fj_area(160)} adej={fj_area(160)} psej={fj_perim(160)} pdej={fj_perim(160)}
Npf fsb fst vdd vdd pmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Nnf fsb fst vss vss nmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
* start-up: y is high while vbn is low; Nk then pulls vbp down
Npsw ru enb vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Rsu ru y {1Meg*rscale}
Nns y vbn vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nnk vbp y vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nnyo y enb vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
* enable: enb = not en; en low holds vbp at vdd, vbn at vss, and opens the divider's foot (r to vdd through Rt)
Npi enb en vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nni enb en vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Npd1 vbp en vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nnd1 vbn enb vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
* wire load on every net
Cw1 vbn vss {cwire}
Cw2 vbp vss {cwire}
Cw3 vref vss {cwire}
Cw4 sn vss {cwire}
Cw5 sp vss {cwire}
Cw6 r vss {cwire}
Cw7 rb vss {cwire}
Cw8 ru vss {cwire}
Cw9 y vss {cwire}
Cw10 enb vss {cwire}
Cw11 en vss {cwire}
Cw12 fst vss {cwire}
Cw13 fsb vss {cwire}
.ends pasco_bias
