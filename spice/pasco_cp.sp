* pasco_cp: cascoded charge pump with a four-bit trim of its current.
*
* Ports: vdd vss up upb dn dnb vbn vbp trim0 trim1 trim2 trim3 out. upb low sources Icp into out
* (vctrl), dn high sinks it; up and dnb are not used (the pump switches with one polarity a
* side). vbn and vbp are the gates of pasco_bias's 4-fin diode-connected mirrors (10 uA each,
* 2.5 uA a fin). Icp = Iu*(4 + t), t = 8*trim3 + 4*trim2 + 2*trim1 + trim0, Iu = 2.5 uA.
*
* Topology (71 FinFETs; two RC filters and two gate capacitors):
*   - vcn = vbn and vcp = vbp through 20 kohm / 0.2 pF: they bias the cascodes, and vcn biases
*     the one-fin master Nin, which sinks one unit Iu from the p reference.
*   - p reference: a low-voltage cascode (cascode 16 fins at vcp, mirror 2 fins, dummy switch
*     held on), its mirror gate ap at the cascode's drain; a copy of it (mirror 2 fins, cascode
*     16 fins, sharing the reference's 4-fin dummy switch, which carries both units) sources one
*     unit into the n reference (the same stack in nmos, dummy 2 fins), whose gate is an. The
*     down current is thus a copy of the up current, which keeps up and down matched.
*   - output groups, each a cascode (16 fins a unit), a mirror (2 fins a unit, gate an or ap)
*     and a switch (2 fins a unit, gate dn or upb), the same stack and current density as the
*     references: a base of 4 units always enabled and trim groups of 1, 2, 4 and 8 units.
*   - trim: group k's mirror gate reaches an (ap) through one pass device while trimk is high,
*     and is held at vss (vdd) while it is low; one-fin inverters make trimk's complement; a
*     one-fin clamp holds the switch node of a trimmed-off group at its rail (without it that
*     node floats between two off devices and DC fails at -40 C).
*
* Sizes: the mirrors run at 1.25 uA a fin, in weak inversion; the cascodes at 0.16 uA a fin,
* so that the mirrors' drains sit high enough under the cascodes' gates (vbn, vbp) for the
* window (docs/notes/cp-window-headroom.md). Each group's switch carries its own group's
* current at the density of the references' dummy switches (drop about 7 mV), so the switches
* do not unbalance the mirrors. The pass devices and clamps carry no current and are one fin.
*
* Measured (bench pump: DC sweeps of out through 100 ohm with kit inverters on the switch
* inputs; then the PFD driving the pump into pasco_lpf at 250 MHz; bias from pasco_bias):
*   signoff sim signoff/pasco.toml pump --corner tt,ss_hot,ff_cold -j 3
*   run folders build/signoff/pasco.sim.pump/spec/pump/{tt,ss_hot,ff_cold}
*                                                           tt    ss_hot   ff_cold
*     trim 6 up at 0.15 V (uA)                         26.3345   28.1369   28.3622
*     trim 6 down at 0.15 V                            25.7357   26.7947   27.7394
*     mismatch at 0.15 V (%)                             2.300     4.887     2.220
*     trim 6 up at 0.325 V                             26.0613   27.9072   27.9509
*     trim 6 down at 0.325 V                           26.1917   27.8656   28.1092
*     mismatch at 0.325 V (%)                           -0.499     0.149    -0.565
*     trim 6 up at 0.50 V                              25.6899   26.3692   27.4894
*     trim 6 down at 0.50 V                            26.3709   28.0532   28.3378
*     mismatch at 0.50 V (%)                            -2.616    -6.189    -3.039
*     window, low end (V)                               0.1140    0.1490    0.0990
*     window, high end (V)                              0.5590    0.4900    0.5990
*     trim 0 up at 0.325 V (uA)                        10.4252   11.2322   11.1803
*     trim 0 down                                      10.4764   11.0909   11.2437
*     trim 15 up                                       49.5155   52.9208   53.1066
*     trim 15 down                                     49.7647   53.0308   53.4074
*     trim 15 window, low end (V)                       0.1140    0.1460    0.0990
*     trim 15 window, high end (V)                      0.5590    0.4870    0.5990
*     with the PFD: gain (uA per 2 pi)                 26.5095   28.8313   27.8219
*     with the PFD: charge at zero error (fC)          -0.0006    0.4399   -0.0086
*   Window: both currents within 10 % of their values at 0.325 V and within 5 % of each other.
*   Against docs/architecture.md's window of 0.15 to 0.50 V: held at tt and ff_cold; at ss_hot
*   (0.665 V, 125 C) the window is 0.149 to 0.490 V, 10 mV short at the top (the up side's
*   three devices have 0.165 V there).
*   The other temperature ends (signoff sim signoff/pasco.toml pump --corner ss_hot,ff_cold
*   --at temp=-40,125 -j 4 --out build/signoff/pasco.sim.pump.temps), trim 6 at 0.325 V:
*     ss, 0.665 V, -40 C: up / down 15.31 / 15.36 uA, window 0.092 to 0.559 V, gain 15.99 uA
*     ff, 0.735 V, 125 C: up / down 49.29 / 49.35 uA, window 0.154 to 0.545 V, gain 49.10 uA,
*       charge at zero error 0.52 fC (leakage, as at ss_hot)
*   The pump's current follows pasco_bias's (6.0 uA at ss -40 C, 18.6 uA at ff 125 C against
*   10 at tt), so Icp at trim 6 spans 15 to 49 uA over the corners and temperatures.
*   Leakage: at ss_hot, with both switches off, the pump sources about 0.10 uA into out (the
*   low-threshold devices' off current at 125 C: about 0.17 uA up, 0.06 uA down, much of it
*   through the mirrors of the trimmed-off groups, whose sources the clamps hold at the rail;
*   a DC operating point of the static deck, run outside the bench with the cascodes at 8 fins a unit).
*   That is the 0.44 fC a cycle at zero phase error there; the loop would settle with fb about
*   16 ps ahead of ref to cancel it. Not compensated in this cut.
.subckt pasco_cp vdd vss up upb dn dnb vbn vbp trim0 trim1 trim2 trim3 out
* cascode gate biases: vbn and vbp through RC filters
Rfn vbn vcn {20k*rscale}
Cfn vcn vss {0.2p*cscale}
Rfp vbp vcp {20k*rscale}
Cfp vcp vdd {0.2p*cscale}
* master: one unit sunk from the p reference
Nin ap vcn vss vss nmos_lvt nfin=1
* p reference (low-voltage cascode: the mirror's gate is the cascode's drain)
Ncrp ap vcp brp vdd pmos_lvt nfin=16
Nmrp brp ap srp vdd pmos_lvt nfin=2
Nsrp srp vss vdd vdd pmos_lvt nfin=4
Cap ap vdd {0.2p*cscale}
* p copy, one unit into the n reference
Nmcp xcp ap srp vdd pmos_lvt nfin=2
Nccp an vcp xcp vdd pmos_lvt nfin=16
* n reference
Ncrn an vcn brn vss nmos_lvt nfin=16
Nmrn brn an srn vss nmos_lvt nfin=2
Nsrn srn vdd vss vss nmos_lvt nfin=2
Can an vss {0.2p*cscale}
* trim inverters
Nt0_p tb0 trim0 vdd vdd pmos_lvt nfin=1
Nt0_n tb0 trim0 vss vss nmos_lvt nfin=1
Nt1_p tb1 trim1 vdd vdd pmos_lvt nfin=1
Nt1_n tb1 trim1 vss vss nmos_lvt nfin=1
Nt2_p tb2 trim2 vdd vdd pmos_lvt nfin=1
Nt2_n tb2 trim2 vss vss nmos_lvt nfin=1
Nt3_p tb3 trim3 vdd vdd pmos_lvt nfin=1
Nt3_n tb3 trim3 vss vss nmos_lvt nfin=1
* trim gates: group k's mirror gates reach an (ap) through one pass device, else are held at
* the rail that turns the mirror off
Ngn0_t gn0 trim0 an vss nmos_lvt nfin=1
Ngn0_off gn0 tb0 vss vss nmos_lvt nfin=1
Ngn1_t gn1 trim1 an vss nmos_lvt nfin=1
Ngn1_off gn1 tb1 vss vss nmos_lvt nfin=1
Ngn2_t gn2 trim2 an vss nmos_lvt nfin=1
Ngn2_off gn2 tb2 vss vss nmos_lvt nfin=1
Ngn3_t gn3 trim3 an vss nmos_lvt nfin=1
Ngn3_off gn3 tb3 vss vss nmos_lvt nfin=1
Ngp0_t gp0 tb0 ap vdd pmos_lvt nfin=1
Ngp0_off gp0 trim0 vdd vdd pmos_lvt nfin=1
Ngp1_t gp1 tb1 ap vdd pmos_lvt nfin=1
Ngp1_off gp1 trim1 vdd vdd pmos_lvt nfin=1
Ngp2_t gp2 tb2 ap vdd pmos_lvt nfin=1
Ngp2_off gp2 trim2 vdd vdd pmos_lvt nfin=1
Ngp3_t gp3 tb3 ap vdd pmos_lvt nfin=1
Ngp3_off gp3 trim3 vdd vdd pmos_lvt nfin=1
* clamps: a trimmed-off group's switch node is held at its rail (else it floats between two off
* devices, and DC operating points at -40 C fail to converge)
Ncln0 sn0 tb0 vss vss nmos_lvt nfin=1
Ncln1 sn1 tb1 vss vss nmos_lvt nfin=1
Ncln2 sn2 tb2 vss vss nmos_lvt nfin=1
Ncln3 sn3 tb3 vss vss nmos_lvt nfin=1
Nclp0 sp0 trim0 vdd vdd pmos_lvt nfin=1
Nclp1 sp1 trim1 vdd vdd pmos_lvt nfin=1
Nclp2 sp2 trim2 vdd vdd pmos_lvt nfin=1
Nclp3 sp3 trim3 vdd vdd pmos_lvt nfin=1
* dn groups: cascode (8 fins a unit), mirror (2), switch (2); units 4, 1, 2, 4, 8
Ncnb out vcn xnb vss nmos_lvt nfin=64
Nmnb xnb an snb vss nmos_lvt nfin=8
Nsnb snb dn vss vss nmos_lvt nfin=8
Ncn0 out vcn xn0 vss nmos_lvt nfin=16
Nmn0 xn0 gn0 sn0 vss nmos_lvt nfin=2
Nsn0 sn0 dn vss vss nmos_lvt nfin=2
Ncn1 out vcn xn1 vss nmos_lvt nfin=32
Nmn1 xn1 gn1 sn1 vss nmos_lvt nfin=4
Nsn1 sn1 dn vss vss nmos_lvt nfin=4
Ncn2 out vcn xn2 vss nmos_lvt nfin=64
Nmn2 xn2 gn2 sn2 vss nmos_lvt nfin=8
Nsn2 sn2 dn vss vss nmos_lvt nfin=8
Ncn3 out vcn xn3 vss nmos_lvt nfin=128
Nmn3 xn3 gn3 sn3 vss nmos_lvt nfin=16
Nsn3 sn3 dn vss vss nmos_lvt nfin=16
* up groups
Ncpb out vcp xpb vdd pmos_lvt nfin=64
Nmpb xpb ap spb vdd pmos_lvt nfin=8
Nspb spb upb vdd vdd pmos_lvt nfin=8
Ncp0 out vcp xp0 vdd pmos_lvt nfin=16
Nmp0 xp0 gp0 sp0 vdd pmos_lvt nfin=2
Nsp0 sp0 upb vdd vdd pmos_lvt nfin=2
Ncp1 out vcp xp1 vdd pmos_lvt nfin=32
Nmp1 xp1 gp1 sp1 vdd pmos_lvt nfin=4
Nsp1 sp1 upb vdd vdd pmos_lvt nfin=4
Ncp2 out vcp xp2 vdd pmos_lvt nfin=64
Nmp2 xp2 gp2 sp2 vdd pmos_lvt nfin=8
Nsp2 sp2 upb vdd vdd pmos_lvt nfin=8
Ncp3 out vcp xp3 vdd pmos_lvt nfin=128
Nmp3 xp3 gp3 sp3 vdd pmos_lvt nfin=16
Nsp3 sp3 upb vdd vdd pmos_lvt nfin=16
* wire load on every local net
Cw_vcn vcn vss {cwire}
Cw_vcp vcp vss {cwire}
Cw_ap ap vss {cwire}
Cw_brp brp vss {cwire}
Cw_srp srp vss {cwire}
Cw_xcp xcp vss {cwire}
Cw_an an vss {cwire}
Cw_brn brn vss {cwire}
Cw_srn srn vss {cwire}
Cw_tb0 tb0 vss {cwire}
Cw_tb1 tb1 vss {cwire}
Cw_tb2 tb2 vss {cwire}
Cw_tb3 tb3 vss {cwire}
Cw_gn0 gn0 vss {cwire}
Cw_gn1 gn1 vss {cwire}
Cw_gn2 gn2 vss {cwire}
Cw_gn3 gn3 vss {cwire}
Cw_gp0 gp0 vss {cwire}
Cw_gp1 gp1 vss {cwire}
Cw_gp2 gp2 vss {cwire}
Cw_gp3 gp3 vss {cwire}
Cw_xnb xnb vss {cwire}
Cw_snb snb vss {cwire}
Cw_xn0 xn0 vss {cwire}
Cw_sn0 sn0 vss {cwire}
Cw_xn1 xn1 vss {cwire}
Cw_sn1 sn1 vss {cwire}
Cw_xn2 xn2 vss {cwire}
Cw_sn2 sn2 vss {cwire}
Cw_xn3 xn3 vss {cwire}
Cw_sn3 sn3 vss {cwire}
Cw_xpb xpb vss {cwire}
Cw_spb spb vss {cwire}
Cw_xp0 xp0 vss {cwire}
Cw_sp0 sp0 vss {cwire}
Cw_xp1 xp1 vss {cwire}
Cw_sp1 sp1 vss {cwire}
Cw_xp2 xp2 vss {cwire}
Cw_sp2 sp2 vss {cwire}
Cw_xp3 xp3 vss {cwire}
Cw_sp3 sp3 vss {cwire}
.ends pasco_cp
