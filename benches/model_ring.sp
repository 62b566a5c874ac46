* model bench, ring deck: pasco_bias, pasco_ldo and pasco_vco as transistors, fed from {vdd},
* every phase loaded by the phase mux's first stage and p0 also by pasco_outbuf into 50 fF (the
* serializer's clock input); the ring's footer gate on the bias's vref, as in pasco_pll; one
* transient that steps the band code and the control voltage through the segments that
* benches/lib/ring_sweep.sh lists (it fills the fields marked with at-signs, as for
* benches/ring_sweep.sp, of which this deck is a copy but for the phases' load).
* The phases' load: in place of the whole pasco_pmux (342 devices), what each phase drives in
* it: its level-restoring inverter r_k = NOT p_k with pasco_pmux's sizes (2 fins NMOS, 1 fin
* PMOS) and, on p1..p7, the mux's dummy of pasco_outbuf's first stage (2/1 fins, its output on
* its wire only, as in the mux); each r_k is loaded by one inverter of 4 + 4 fins, the gates
* that r_k drives in the mux (its enable flop's clock, 2 + 3 fins, and its combiner branch,
* 2 + 1), and every net carries {cwire}. A phase sees exactly the mux's gates; what lies
* behind r_k reaches the phase only through r_k's gate-drain capacitance, which the 8-fin load
* keeps at the mux's edge rate. It saves 304 devices (175 against 479), about a factor of 3 in
* run time; the bench `vco` (benches/ring_sweep.sp) keeps the whole mux.
.include "@HEADER@"
.include "@NETLIST@"
.include "@KIT@"
@EXTRA@
.options method=trap klu
* what each phase drives in the mux: r_k (2/1 fins) with r_k's fan-out as one 4 + 4 fin
* inverter, and on p1..p7 the dummy dm_k (2/1 fins, its output on its wire)
.subckt pmux_front vdd vss p0 p1 p2 p3 p4 p5 p6 p7
Nr0n r0 p0 vss vss nmos_lvt nfin=2
Nr0p r0 p0 vdd vdd pmos_lvt nfin=1
Nl0n l0 r0 vss vss nmos_lvt nfin=4
Nl0p l0 r0 vdd vdd pmos_lvt nfin=4
Cwr0 r0 vss {cwire}
Cwl0 l0 vss {cwire}
Nr1n r1 p1 vss vss nmos_lvt nfin=2
Nr1p r1 p1 vdd vdd pmos_lvt nfin=1
Nl1n l1 r1 vss vss nmos_lvt nfin=4
Nl1p l1 r1 vdd vdd pmos_lvt nfin=4
Cwr1 r1 vss {cwire}
Cwl1 l1 vss {cwire}
Nr2n r2 p2 vss vss nmos_lvt nfin=2
Nr2p r2 p2 vdd vdd pmos_lvt nfin=1
Nl2n l2 r2 vss vss nmos_lvt nfin=4
Nl2p l2 r2 vdd vdd pmos_lvt nfin=4
Cwr2 r2 vss {cwire}
Cwl2 l2 vss {cwire}
Nr3n r3 p3 vss vss nmos_lvt nfin=2
Nr3p r3 p3 vdd vdd pmos_lvt nfin=1
Nl3n l3 r3 vss vss nmos_lvt nfin=4
Nl3p l3 r3 vdd vdd pmos_lvt nfin=4
Cwr3 r3 vss {cwire}
Cwl3 l3 vss {cwire}
Nr4n r4 p4 vss vss nmos_lvt nfin=2
Nr4p r4 p4 vdd vdd pmos_lvt nfin=1
Nl4n l4 r4 vss vss nmos_lvt nfin=4
Nl4p l4 r4 vdd vdd pmos_lvt nfin=4
Cwr4 r4 vss {cwire}
Cwl4 l4 vss {cwire}
Nr5n r5 p5 vss vss nmos_lvt nfin=2
Nr5p r5 p5 vdd vdd pmos_lvt nfin=1
Nl5n l5 r5 vss vss nmos_lvt nfin=4
Nl5p l5 r5 vdd vdd pmos_lvt nfin=4
Cwr5 r5 vss {cwire}
Cwl5 l5 vss {cwire}
Nr6n r6 p6 vss vss nmos_lvt nfin=2
Nr6p r6 p6 vdd vdd pmos_lvt nfin=1
Nl6n l6 r6 vss vss nmos_lvt nfin=4
Nl6p l6 r6 vdd vdd pmos_lvt nfin=4
Cwr6 r6 vss {cwire}
Cwl6 l6 vss {cwire}
Nr7n r7 p7 vss vss nmos_lvt nfin=2
Nr7p r7 p7 vdd vdd pmos_lvt nfin=1
Nl7n l7 r7 vss vss nmos_lvt nfin=4
Nl7p l7 r7 vdd vdd pmos_lvt nfin=4
Cwr7 r7 vss {cwire}
Cwl7 l7 vss {cwire}
Ndm1n dm1 p1 vss vss nmos_lvt nfin=2
Ndm1p dm1 p1 vdd vdd pmos_lvt nfin=1
Cwdm1 dm1 vss {cwire}
Ndm2n dm2 p2 vss vss nmos_lvt nfin=2
Ndm2p dm2 p2 vdd vdd pmos_lvt nfin=1
Cwdm2 dm2 vss {cwire}
Ndm3n dm3 p3 vss vss nmos_lvt nfin=2
Ndm3p dm3 p3 vdd vdd pmos_lvt nfin=1
Cwdm3 dm3 vss {cwire}
Ndm4n dm4 p4 vss vss nmos_lvt nfin=2
Ndm4p dm4 p4 vdd vdd pmos_lvt nfin=1
Cwdm4 dm4 vss {cwire}
Ndm5n dm5 p5 vss vss nmos_lvt nfin=2
Ndm5p dm5 p5 vdd vdd pmos_lvt nfin=1
Cwdm5 dm5 vss {cwire}
Ndm6n dm6 p6 vss vss nmos_lvt nfin=2
Ndm6p dm6 p6 vdd vdd pmos_lvt nfin=1
Cwdm6 dm6 vss {cwire}
Ndm7n dm7 p7 vss vss nmos_lvt nfin=2
Ndm7p dm7 p7 vdd vdd pmos_lvt nfin=1
Cwdm7 dm7 vss {cwire}
.ends pmux_front
Vdd vdd 0 PWL(0 0 1n {vdd})
Ren vdd en 1k
Vfs fssrc 0 PWL(0 0 1n {vdd} @TFST@ {vdd} {@TFST@+20e-12} 0)
Rfs fssrc fsa 1k
Xfsb fsa vdd 0 fst BUFx2_ASAP7_75t_L
Xbias vdd 0 en vbn vbp vref fst pasco_bias
Xldo vdd 0 en vref vbn vreg pasco_ldo
Vctl vcsrc 0 PWL(@VCTRL@)
Rctl vcsrc vctrl 1k
Vb0 bsrc0 0 PWL(@B0@)
Vb1 bsrc1 0 PWL(@B1@)
Vb2 bsrc2 0 PWL(@B2@)
Vb3 bsrc3 0 PWL(@B3@)
Rb0 bsrc0 band0 1k
Rb1 bsrc1 band1 1k
Rb2 bsrc2 band2 1k
Rb3 bsrc3 band3 1k
Xvco vreg 0 vctrl band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 vref pasco_vco
Xob vdd 0 p0 clkout pasco_outbuf
Cload clkout 0 50f
Xmf vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 pmux_front
* Start: a power-up with no initial condition on any node (uic from 0 V): the ring starts by its
* own start-up, which holds its four pairs apart while vreg comes up (spice/pasco_vco.sp;
* docs/notes/vco-ring-dead-state.md), in the sweep's longer first segment (benches/lib/ring_sweep.sh).
.control
save v(p0) v(vreg) v(vctrl)
tran @TSTEP@ @TSTOP@ 0 @TSTEP@ uic
let pasco_tlast = time[length(time)-1]
echo "pasco_tend = $&pasco_tlast"
meas tran vreg_v avg v(vreg) from=45n to=@TSTOP@
set wr_singlescale
set wr_vecnames
wrdata ring_sweep.dat v(p0) v(vreg)
.endc
.end
