* pasco_cp: cascoded charge pump with a four-bit trim of its current.
*
* Ports: vdd vss up upb dn dnb vbn vbp trim0 trim1 trim2 trim3 out. upb low sources Icp into out
* (vctrl), dn high sinks it; up and dnb are not used (the pump switches with one polarity a
* side). vbn and vbp are the gates of pasco_bias's 4-fin diode-connected mirrors (10 uA each,
* 2.5 uA a fin). Icp = Iu*(4 + t), t = 8*trim3 + 4*trim2 + 2*trim1 + trim0, Iu = 2.5 uA.
*
* Topology (72 FinFETs; two RC filters and two gate capacitors):
*   - vcn = vbn and vcp = vbp through 20 kohm / 0.2 pF: they bias the cascodes, and vcn biases
*     the one-fin master Nin, which sinks one unit Iu from the p reference.
*   - p reference: a low-voltage cascode (cascode 8 fins at vcp, mirror 2 fins, dummy switch
*     2 fins held on), its mirror gate ap at the cascode's drain; a copy of it sources one unit
*     into the n reference (the same stack in nmos), whose gate is an. The down current is thus
*     a copy of the up current, which keeps up and down matched.
*   - output groups, each a cascode (8 fins a unit), a mirror (2 fins a unit, gate an or ap)
*     and a switch (2 fins a unit, gate dn or upb), the same stack and current density as the
*     references: a base of 4 units always enabled and trim groups of 1, 2, 4 and 8 units.
*   - trim: group k's mirror gate reaches an (ap) through one pass device while trimk is high,
*     and is held at vss (vdd) while it is low; one-fin inverters make trimk's complement; a
*     one-fin clamp holds the switch node of a trimmed-off group at its rail.
*
* Sizes: the mirrors run at 1.25 uA a fin, in weak inversion; the cascodes at 0.31 uA a fin,
* so that they need little headroom (the window reaches 0.13 V below and 0.53 V above at tt).
* Each group's switch carries its own group's current at the density of the references'
* dummy switches (drop about 7 mV), so the switches do not unbalance the mirrors. The pass
* devices and clamps carry no current and are one fin.
*
* Measured (bench pump: static DC sweeps of out through 100 ohm with kit inverters on the
* switch inputs, and the PFD driving the pump into pasco_lpf at 250 MHz; bias from pasco_bias):
*   signoff sim signoff/pasco.toml pump --corner tt
*   run folder build/signoff/pasco.sim.pump/spec/pump/tt (tt, 25 C, 0.70 V):
*     trim 6, up / down (uA) at out = 0.15 V: 26.5025 / 25.6039 (mismatch 3.449 %)
*                                 0.325 V: 26.0604 / 26.2304 (mismatch -0.650 %)
*                                  0.50 V: 25.4753 / 26.5315 (mismatch -4.062 %)
*     window (each current within 10 % of its value at 0.325 V, up and down within 5 %):
*       trim 6 0.1270 to 0.5280 V, trim 0 0.1270 to 0.5280 V, trim 15 0.1270 to 0.5280 V
*     trim 0 at 0.325 V: 10.4247 / 10.4919 uA; trim 15: 49.5138 / 49.8382 uA
*     with the PFD: gain_ua_per_2pi = 26.3499, net charge at zero phase error 0.0014 fC
*   Not run yet: ss_hot and ff_cold (see below when run).
.subckt pasco_cp vdd vss up upb dn dnb vbn vbp trim0 trim1 trim2 trim3 out
* cascode gate biases: vbn and vbp through RC filters
Rfn vbn vcn {20k*rscale}
Cfn vcn vss {0.2p*cscale}
Rfp vbp vcp {20k*rscale}
Cfp vcp vdd {0.2p*cscale}
* master: one unit sunk from the p reference
Nin ap vcn vss vss nmos_lvt nfin=1
* p reference (low-voltage cascode: the mirror's gate is the cascode's drain)
Ncrp ap vcp brp vdd pmos_lvt nfin=8
Nmrp brp ap srp vdd pmos_lvt nfin=2
Nsrp srp vss vdd vdd pmos_lvt nfin=2
Cap ap vdd {0.2p*cscale}
* p copy, one unit into the n reference
Nscp scp vss vdd vdd pmos_lvt nfin=2
Nmcp xcp ap scp vdd pmos_lvt nfin=2
Nccp an vcp xcp vdd pmos_lvt nfin=8
* n reference
Ncrn an vcn brn vss nmos_lvt nfin=8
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
Ncnb out vcn xnb vss nmos_lvt nfin=32
Nmnb xnb an snb vss nmos_lvt nfin=8
Nsnb snb dn vss vss nmos_lvt nfin=8
Ncn0 out vcn xn0 vss nmos_lvt nfin=8
Nmn0 xn0 gn0 sn0 vss nmos_lvt nfin=2
Nsn0 sn0 dn vss vss nmos_lvt nfin=2
Ncn1 out vcn xn1 vss nmos_lvt nfin=16
Nmn1 xn1 gn1 sn1 vss nmos_lvt nfin=4
Nsn1 sn1 dn vss vss nmos_lvt nfin=4
Ncn2 out vcn xn2 vss nmos_lvt nfin=32
Nmn2 xn2 gn2 sn2 vss nmos_lvt nfin=8
Nsn2 sn2 dn vss vss nmos_lvt nfin=8
Ncn3 out vcn xn3 vss nmos_lvt nfin=64
Nmn3 xn3 gn3 sn3 vss nmos_lvt nfin=16
Nsn3 sn3 dn vss vss nmos_lvt nfin=16
* up groups
Ncpb out vcp xpb vdd pmos_lvt nfin=32
Nmpb xpb ap spb vdd pmos_lvt nfin=8
Nspb spb upb vdd vdd pmos_lvt nfin=8
Ncp0 out vcp xp0 vdd pmos_lvt nfin=8
Nmp0 xp0 gp0 sp0 vdd pmos_lvt nfin=2
Nsp0 sp0 upb vdd vdd pmos_lvt nfin=2
Ncp1 out vcp xp1 vdd pmos_lvt nfin=16
Nmp1 xp1 gp1 sp1 vdd pmos_lvt nfin=4
Nsp1 sp1 upb vdd vdd pmos_lvt nfin=4
Ncp2 out vcp xp2 vdd pmos_lvt nfin=32
Nmp2 xp2 gp2 sp2 vdd pmos_lvt nfin=8
Nsp2 sp2 upb vdd vdd pmos_lvt nfin=8
Ncp3 out vcp xp3 vdd pmos_lvt nfin=64
Nmp3 xp3 gp3 sp3 vdd pmos_lvt nfin=16
Nsp3 sp3 upb vdd vdd pmos_lvt nfin=16
* wire load on every local net
Cw_vcn vcn vss {cwire}
Cw_vcp vcp vss {cwire}
Cw_ap ap vss {cwire}
Cw_brp brp vss {cwire}
Cw_srp srp vss {cwire}
Cw_scp scp vss {cwire}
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
