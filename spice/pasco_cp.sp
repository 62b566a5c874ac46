* pasco_cp: cascoded current-steering charge pump, its four-bit trim in the reference.
*
* Ports: vdd vss up upb dn dnb vbn vbp trim0 trim1 trim2 trim3 out. up high (upb low) sources
* Icp into out (vctrl), dn high (dnb low) sinks it; between pulses up low and dnb high steer both
* currents away from out. The pump uses all four of pasco_pfd's outputs. vbn and vbp are the gates
* of pasco_bias's 4-fin diode-connected mirrors (2.5 uA a fin at tt). Icp = Iu*(4 + t),
* t = 8*trim3 + 4*trim2 + 2*trim1 + trim0, Iu = 1.25 uA at tt.
*
* Topology (23 FinFETs; two RC filters and two gate capacitors):
*   - vcn = vbn and vcp = vbp through 20 kohm / 0.2 pF: the gates of every cascode.
*   - trim DAC: one-fin mirrors of vbn (2.5 uA each at tt), a base of 4 always on and groups of
*     1, 2, 4 and 8 fins, each group through a switch (gate trimk) at its drain; it sinks
*     Iref = 2.5 uA*(4 + t) from the p reference. The trim is static and every node has a
*     conducting path (a group's mirror holds its own drain at vss while its switch is off).
*   - p reference: a low-voltage cascode (mirror 126 fins, cascode 164 fins at vcp), its mirror
*     gate ap at the cascode's drain. The output stacks (mirror 60, cascode 78) carry
*     Iref*60/126 = Iref/2.1.
*   - p copy: one output stack's copy (mirror 60 on ap, cascode 78 on vcp) sources Icp into the
*     n reference, the same low-voltage cascode in nmos (mirror 30 on an, cascode 78 on vcn). The
*     down current is thus a copy of the up current, one output stack each side.
*   - outputs: per side mirror and cascode, and at the cascode's drain (pc, nc) a steering pair:
*     the output switch (16 fins; gate upb, dn) to out, and a dump device of the same type whose
*     gate is at the rail that turns it on between pulses (up low: a pmos follower from pc to vss,
*     12 fins; dnb high: an nmos follower from vdd to nc, 2 fins). The current sources never stop:
*     between pulses the followers hold pc at 0.270 V and nc at 0.344 V (tt, trim 6, out at
*     0.325 V), near the output's middle; with the switches on, pc is 0.344 V and nc 0.316 V, and
*     the mirrors' drains (xu, yd) move by 2 mV and 0.5 mV (operating points outside the bench).
*     No node is left between two off devices and none snaps from a rail when a switch turns on.
*
* Sizes: the mirrors are wide and 42 nm long (p 0.21 uA a fin, n 0.42 uA a fin at trim 6, tt):
* at low density they stay in weak inversion, where they saturate a few thermal voltages from
* their rail, and the length raises their output resistance. In static sweeps at ss_hot outside
* the bench, 40-fin 21 nm mirrors on both sides gave a window of 0.128 to 0.484 V and -1.27 %
* at 0.30 V, these 0.133 to 0.502 V and -0.58 %. The n mirror has half the p mirror's fins so
* that an (0.254 V at tt), the p copy's drain, sits nearer the output's 0.325 V: with 60 fins
* the same sweep gave -0.97 % and 0.126 to 0.498 V. The cascodes run at 0.16 uA a fin (78 fins
* at trim 6) under gates at the bias's 2.5 uA a fin, so the mirrors' drains sit about 0.1 V from
* their rails at tt; with 40 fins the mirrors had 43 and 50 mV at trim 15 and -40 C, and the
* trim-15 window at ff_cold closed at 0.450 V (0.605 V now). The p reference's cascode has only
* 44 mV across it at ss_hot (its mirror's gate is 0.18 V below vdd there): it leaves
* saturation, which moves the current of both sides alike and not their match. The output
* switches (16 fins) drop 19 mV at 0.325 V (tt) and 13 mV at the window's top at ss_hot
* (12.5 to 13.6 uA). The dump followers are sized for the idle levels above: at zero phase error
* the charge that pc and nc give to out when their switches turn on then about cancels the skew
* of the PFD's complementary outputs at 0.325 V (docs note "Charge pump: the steering pump's
* charge at zero phase error"); with 1 fin the nmos follower could not carry trim 15 at ss_hot
* (nc fell to 0.085 V, below the cascode's saturation). The reference's 126 fins (not 120) take
* out the 5 % by which Icp came out above Iu*(4 + t) with 120 (13.11 uA at trim 6, tt: the DAC's
* mirrors run with their drains at ap, 0.466 V, against the bias diode's 0.298 V).
*
* Measured (bench pump: DC sweeps of out through 100 ohm with kit inverters on the switch inputs;
* then the PFD driving the pump into pasco_lpf at 250 MHz; bias from pasco_bias; transistors):
*   signoff sim signoff/pasco.toml pump --corner tt,ss_hot,ff_cold -j 2 --out build/signoff/cp_pump
*   run folders build/signoff/cp_pump/spec/pump/{tt,ss_hot,ff_cold}
*                                                           tt    ss_hot   ff_cold
*     trim 6 up at 0.15 V (uA)                         12.5125   13.6518   13.4104
*     trim 6 down at 0.15 V                            12.3648   13.2270   13.3170
*     mismatch at 0.15 V (%)                             1.187     3.161     0.699
*     trim 6 up at 0.325 V                             12.4809   13.6110   13.3790
*     trim 6 down at 0.325 V                           12.5480   13.7133   13.4530
*     mismatch at 0.325 V (%)                           -0.536    -0.749    -0.552
*     trim 6 up at 0.50 V                              12.3889   13.1169   13.2728
*     trim 6 down at 0.50 V                            12.5968   13.7612   13.5202
*     mismatch at 0.50 V (%)                            -1.664    -4.794    -1.847
*     window, low end (V)                               0.1020    0.1330    0.0820
*     window, high end (V)                              0.5830    0.5020    0.6400
*     trim 0 up at 0.325 V (uA)                         5.1331    5.7911    5.4698
*     trim 0 down                                       5.1582    5.8614    5.4943
*     trim 15 up                                       23.5009   25.3374   25.2445
*     trim 15 down                                     23.6614   25.5323   25.4412
*     trim 15 window, low end (V)                       0.1140    0.1480    0.0940
*     trim 15 window, high end (V)                      0.5600    0.4770    0.6050
*     leakage, both switches off, 0.325 V (nA)         -0.0053   -0.0120   -0.0071
*     with the PFD: up / dn pulse at zero error (ps)   70.8/71.3 107.5/108.1 48.4/49.0
*     with the PFD: gain (uA per 2 pi)                 12.3679   13.5578   13.3938
*     (q - q0)/error at -5 ps / +5 ps (uA)          10.50/13.96 13.30/12.96 17.16/17.31
*     charge a cycle at zero error, 0.325 V (fC)        0.0547    0.0026    0.1377
*       the same with out at 0.15 V                     0.4302    0.4360    0.5355
*       the same with out at 0.50 V                    -0.4287   -0.5810   -0.3174
*   Window: both currents within 10 % of their values at 0.325 V and within 5 % of each other,
*   trim 6. The window of 0.15 to 0.50 V (the architecture document, section Supplies and
*   levels) holds at all three corners, ss_hot (0.665 V, 125 C) with 2 mV to spare at the top,
*   where the up side's two devices and switch have 0.165 V; at trim 15 (twice the current in
*   the same stacks) it is 0.148 to 0.477 V there.
*   No dead zone: the charge at +-5 ps of error is that of the pump's current, within 0.01 fC
*   at tt (10.5 and 14.0 uA against 12.5 uA) and ss_hot; at ff_cold it is 28 % above Icp*5 ps
*   on both sides (a run of the same deck outside the bench, with the pulse widths measured at
*   each error, gave 5.1 ps of width difference for 5 ps of error, so the excess is the pump's).
*   Leakage: the off switches have almost no voltage across them (pc and nc idle near out) and
*   their gates are 0.3 V or more beyond off: 12 pA at ss_hot, where the previous cut of this
*   pump, which switched each stack at its source, leaked 0.10 uA.
*   Offset: the charge a cycle at zero error is that of pc's and nc's swing between their idle
*   levels and out, plus the skew of up/upb and dn/dnb; it is near zero at 0.325 V and moves by
*   -2.4 to -2.9 fC per volt of vctrl (static phase offset q/Icp at tt: +34 ps at 0.15 V,
*   -34 ps at 0.50 V, 4.4 ps at 0.325 V). The loop's presets sit at 0.29 to 0.35 V.
*   Time step: the dynamic decks ran to their ends with largest steps of 2, 3 and 4 ps at all
*   three corners, with no "Timestep too small":
*     PUMP_MAXSTEP=3p signoff sim signoff/pasco.toml pump --corner tt,ss_hot,ff_cold -j 2
*       --out build/signoff/cp_pump_3p   (and 4p, --out build/signoff/cp_pump_4p)
*   Their static figures are those above; their charges a cycle differ from the 2 ps run's by up
*   to 0.13 fC (3 ps) and 0.15 fC (4 ps), their gains by up to 9 % (3 ps) and 30 % (ff_cold,
*   4 ps): the figures above are from 2 ps (docs note "Pump bench: the charge a cycle at 3 and
*   4 ps").
*   The other temperature ends (signoff sim signoff/pasco.toml pump --corner ss_hot,ff_cold
*   --at temp=-40,125 -j 2 --out build/signoff/cp_pump_temps), trim 6 at 0.325 V:
*     ss, 0.665 V, -40 C: up / down 7.334 / 7.361 uA, window 0.080 to 0.578 V, gain 7.43 uA,
*       charge at zero error 0.028 fC, leakage -3.6 pA
*     ff, 0.735 V, 125 C: up / down 23.97 / 24.20 uA, window 0.136 to 0.564 V, gain 24.54 uA,
*       charge at zero error 0.083 fC, leakage -6.5 pA
*   The pump's current follows pasco_bias's (6.0 uA at ss -40 C, 18.6 uA at ff 125 C against 10
*   at tt, from the bias's own comment), so Icp at trim 6 spans 7.3 to 24 uA over the corners and
*   temperatures.
*   Supply current of the pump (an operating point outside the bench, tt, idle, out at 0.325 V):
*   63.7 uA at trim 6, 120 uA at trim 15: the reference (2.1 Icp), its copy and both output
*   currents flow all the time.
.subckt pasco_cp vdd vss up upb dn dnb vbn vbp trim0 trim1 trim2 trim3 out
* cascode gate biases: vbn and vbp through RC filters
Rfn vbn vcn {20k*rscale}
Cfn vcn vss {0.2p*cscale}
Rfp vbp vcp {20k*rscale}
Cfp vcp vdd {0.2p*cscale}
* trim DAC: mirrors of vbn, 4 + t fins in all, sinking Iref from the p reference
Ndb ap vbn vss vss nmos_lvt nfin=4
Nd0 d0 vbn vss vss nmos_lvt nfin=1
Nd1 d1 vbn vss vss nmos_lvt nfin=2
Nd2 d2 vbn vss vss nmos_lvt nfin=4
Nd3 d3 vbn vss vss nmos_lvt nfin=8
Ns0 ap trim0 d0 vss nmos_lvt nfin=1
Ns1 ap trim1 d1 vss nmos_lvt nfin=2
Ns2 ap trim2 d2 vss nmos_lvt nfin=4
Ns3 ap trim3 d3 vss nmos_lvt nfin=8
* p reference (low-voltage cascode: the mirror's gate ap is the cascode's drain)
Nprm xr ap vdd vdd pmos_lvt nfin=126 l=42n
Nprc ap vcp xr vdd pmos_lvt nfin=164
Cap ap vdd {0.2p*cscale}
* p copy: one output stack's current into the n reference
Npcm xc ap vdd vdd pmos_lvt nfin=60 l=42n
Npcc an vcp xc vdd pmos_lvt nfin=78
* n reference (low-voltage cascode: gate an)
Nnrc an vcn yr vss nmos_lvt nfin=78
Nnrm yr an vss vss nmos_lvt nfin=30 l=42n
Can an vss {0.2p*cscale}
* up output: mirror, cascode, and at the cascode's drain pc the steering pair: to out while
* upb is low, into a follower to vss (gate up) while up is low
Nupm xu ap vdd vdd pmos_lvt nfin=60 l=42n
Nupc pc vcp xu vdd pmos_lvt nfin=78
Nups out upb pc vdd pmos_lvt nfin=16
Nupd vss up pc vdd pmos_lvt nfin=12
* down output: the same in nmos; from out while dn is high, from a follower to vdd (gate dnb)
* while dnb is high
Ndnm yd an vss vss nmos_lvt nfin=30 l=42n
Ndnc nc vcn yd vss nmos_lvt nfin=78
Ndns out dn nc vss nmos_lvt nfin=16
Ndnd vdd dnb nc vss nmos_lvt nfin=2
* wire load on every local net
Cw_vcn vcn vss {cwire}
Cw_vcp vcp vss {cwire}
Cw_ap ap vss {cwire}
Cw_d0 d0 vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_xr xr vss {cwire}
Cw_xc xc vss {cwire}
Cw_an an vss {cwire}
Cw_yr yr vss {cwire}
Cw_xu xu vss {cwire}
Cw_pc pc vss {cwire}
Cw_yd yd vss {cwire}
Cw_nc nc vss {cwire}
.ends pasco_cp
