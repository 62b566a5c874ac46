* pasco_cp: cascoded current-steering charge pump, its four-bit trim in the reference, with a
* vctrl hold for the band search.
*
* Ports: vdd vss up upb dn dnb vbn vbp trim0 trim1 trim2 trim3 out hold. up high (upb low)
* sources Icp into out (vctrl), dn high (dnb low) sinks it; between pulses up low and dnb high
* steer both currents away from out. The pump uses four of pasco_pfd's six outputs (up_ld and
* dn_ld go to the logic's lock detector). vbn and vbp are the gates of pasco_bias's 4-fin
* diode-connected mirrors (2.5 uA a fin at tt).
* Icp = Iu*(4 + t), t = 8*trim3 + 4*trim2 + 2*trim1 + trim0, Iu = 0.41 uA at tt (bench pump:
* 1.724 uA at trim 0, 7.875 uA at trim 15). hold high holds out at the middle of the pump's
* window (the sequencer's band search, with the PFD held in reset so that the pump is idle);
* hold low leaves out to the loop (in closed loop hold stays low).
*
* Topology (27 FinFETs; two RC filters, two gate capacitors and the hold's two resistors):
*   - vcn = vbn and vcp = vbp through 20 kohm / 0.2 pF: the gates of every cascode.
*   - trim DAC: one-fin mirrors of vbn (2.5 uA each at tt), a base of 4 always on and groups of
*     1, 2, 4 and 8 fins, each group through a switch (gate trimk) at its drain; it sinks
*     Iref = 2.5 uA*(4 + t) from the p reference. The trim is static and every node has a
*     conducting path (a group's mirror holds its own drain at vss while its switch is off).
*   - p reference: a low-voltage cascode (mirror 189 fins, cascode 246 fins at vcp), its mirror
*     gate ap at the cascode's drain. The output stacks (mirror 30, cascode 39) carry
*     Iref*30/189 = Iref/6.3.
*   - p copy: one output stack's copy (mirror 30 on ap, cascode 39 on vcp) sources Icp into the
*     n reference, the same low-voltage cascode in nmos (mirror 15 on an, cascode 39 on vcn). The
*     down current is thus a copy of the up current, one output stack each side.
*   - outputs: per side mirror and cascode, and at the cascode's drain (pc, nc) a steering pair:
*     the output switch (8 fins; gate upb, dn) to out, and a dump device of the same type whose
*     gate is at the rail that turns it on between pulses (up low: a pmos follower from pc to vss,
*     6 fins; dnb high: an nmos follower from vdd to nc, 1 fin). The current sources never stop,
*     and between pulses the followers hold pc and nc near the output's middle, so that no node
*     is left between two off devices and none snaps from a rail when a switch turns on.
*   - hold: a divider of two 20 kohm resistors meets at out, the upper from vdd behind a one-fin
*     pmos switch (gate holdb), the lower from vss behind a one-fin nmos switch (gate hold);
*     holdb comes from a one-fin inverter of hold. While hold is high the divider pulls out to
*     near vdd/2, which is where the window's middle lies at every corner (the window runs from
*     the down side's headroom to vdd less the up side's, and the two sides are alike); while
*     hold is low both switches are off and the divider draws nothing. Its nodes hp and hn keep
*     a path to out through their resistors. The trim DAC's and the bias's nodes are untouched,
*     so the release leaves the pump as it was. No source stands in: the level is made from vdd
*     by the two resistors and the switches' on-resistance.
*
* Sizes: against the previous cut (reference 126 and 164 fins, output mirrors 60 and 30,
* cascodes 78, switches 16, followers 12 and 2, Iu = 1.25 uA) the output side has half its fins
* and the reference 1.5 times its fins, so Icp falls to a third: the loop filter
* (spice/pasco_lpf.sp) wants about 5.3 to 6 uA, and with the unit at 0.41 uA the trims that hold
* the loop's gain fall in the middle of the code, where a step is 7 to 9 % (at 1.25 uA a unit
* they would be trims 0 and 1, a step of 25 %). At the loop's trims (about 9) the output stacks
* and the reference run within 15 % of the previous cut's densities at its trim 6, so its node
* voltages stay. Static-only runs of the bench at ss_hot (PUMP_STATIC_ONLY=1) gave the trim-9
* window as 0.139 to 0.494 V with the output side at a third of the previous fins and the
* reference as it was (the output stacks then half again as dense as now), 0.136 to 0.500 V with
* 0.4 and 1.2 times, and 0.133 to 0.506 V with these sizes. The mirrors are wide and 42 nm long (p
* 0.18 uA a fin, n 0.36 uA a fin at trim 9, tt): at low density they stay in weak inversion,
* where they saturate a few thermal voltages from their rail, and the length raises their output
* resistance (in the previous cut, 40-fin 21 nm mirrors gave 0.128 to 0.484 V at ss_hot against
* 0.133 to 0.502 V). The n mirror has half the p mirror's fins so that an, the p copy's drain,
* sits nearer the output's middle. The cascodes run at 0.14 uA a fin (trim 9, tt) under gates at
* the bias's 2.5 uA a fin; in the previous cut this kept the mirrors' drains about 0.1 V from
* their rails (docs note "Charge pump: the trim-15 window closed at 0.45 V at ff_cold"). In the
* previous cut the p reference's cascode had 44 mV across it at ss_hot: it leaves saturation,
* which moves the current of both sides alike and not their match. The dump followers' idle
* levels set the charge at zero phase error (docs note "Charge pump: the steering pump's charge
* at zero phase error"); halved, the nmos follower is one fin at the previous cut's density
* (docs note "Charge pump: a one-fin dump follower could not carry trim 15 at ss_hot", at three
* times today's current a fin). The hold's resistors (20 kohm) are large against their
* switches' on-resistance (the hold's source resistance is 13.8 kohm at tt, so each switch adds
* about 8 kohm), which keeps the held level near vdd/2; its switches are one fin of the kit's
* length because an off switch has the whole rail-to-out voltage across it and leaks into the
* filter (docs note "Charge pump: the vctrl hold's switches leaked into the filter at ss_hot").
* With the filter the hold's time constant is about (13.8 kohm + R1)*C1 = 1.0 us at tt (hand
* calculation): the band search waits about 5 us after raising hold for out to come from a
* window's edge to within 1 mV of the held level.
*
* Measured (bench pump: DC sweeps and operating points of out through 100 ohm with kit inverters
* on the switch and hold inputs; the hold's release into pasco_lpf; then the PFD driving the pump
* into pasco_lpf at 250 MHz, the PFD's lock-detector outputs each into a kit buffer over 1 fF,
* the buffer's output on another 1 fF; bias from
* pasco_bias; transistors, every FinFET with its junctions and every net with its wire load;
* largest step 2 ps), at the bench's trim 9 unless named (the DC figures did not move with the
* junctions and wire loads; the dynamic ones, from "with the PFD" down, and the hold's release
* are this netlist's):
*   signoff sim signoff/pasco.toml pump --corner tt      (and --corner ss_hot, --corner ff_cold)
*                                                             tt      ss_hot     ff_cold
*     trim  0: up / down at 0.325 V (uA)               1.72/1.73   1.98/2.00   1.83/1.84
*     trim  4: up / down at 0.325 V (uA)               3.35/3.37   3.72/3.75   3.59/3.61
*     trim  6: up / down at 0.325 V (uA)               4.17/4.19   4.59/4.63   4.47/4.49
*     trim  7: up / down at 0.325 V (uA)               4.58/4.60   5.03/5.07   4.91/4.93
*     trim  8: up / down at 0.325 V (uA)               4.99/5.01   5.46/5.50   5.35/5.38
*     trim  9: up / down at 0.325 V (uA)               5.40/5.43   5.90/5.94   5.79/5.82
*     trim 10: up / down at 0.325 V (uA)               5.81/5.84   6.33/6.38   6.23/6.26
*     trim 12: up / down at 0.325 V (uA)               6.62/6.66   7.20/7.25   7.11/7.15
*     trim 15: up / down at 0.325 V (uA)               7.85/7.90   8.51/8.57   8.43/8.48
*     mismatch at 0.325 V, trims 0 to 15 (%)        -0.58..-0.48 -1.49..-0.67 -0.61..-0.44
*     up / down at 0.15 V (uA)                         5.41/5.35   5.92/5.74   5.80/5.77
*     up / down at 0.50 V (uA)                         5.36/5.45   5.70/5.96   5.75/5.85
*     mismatch at 0.15 V (%)                               1.107       3.110       0.624
*     mismatch at 0.325 V (%)                             -0.516      -0.683      -0.522
*     mismatch at 0.50 V (%)                              -1.546      -4.498      -1.694
*     window, low / high end (V)                     0.101/0.586 0.133/0.506 0.081/0.643
*       trim 0                                       0.100/0.589 0.125/0.499 0.080/0.648
*       trim 15                                      0.105/0.577 0.138/0.496 0.085/0.633
*     leakage, both switches off, 0.325 V (nA)            0.0187      2.7496     -0.0057
*     with the PFD: up / dn pulse, zero error (ps)     85.5/85.9 129.3/129.9   58.4/58.7
*     with the PFD: gain (uA per 2 pi)                     5.323       5.898       5.322
*       Icp, mean of up and down at 0.325 V (uA)           5.412       5.920       5.804
*     (q - q0)/error at -5 / +5 ps (uA)                5.38/4.29   5.80/5.55   5.52/4.70
*     (q - q0)/error at -20 / +20 ps (uA)              5.49/5.22   5.95/5.88   5.12/5.55
*     (q - q0)/error at -200 / +200 ps (uA)            5.35/5.39   5.87/5.89   5.76/5.79
*     charge a cycle at zero error, 0.325 V (fC)          0.0112     -0.1236      0.1387
*       the same with out at 0.15 V                       0.5963      0.5698      0.6716
*       the same with out at 0.50 V                      -0.6891     -0.8970     -0.6068
*       static offset q/Icp at 0.325 V (ps)                 2.06      -20.88       23.89
*     hold: level, pump idle (V)                          0.3350      0.3094      0.3572
*       middle of the window (V)                          0.3435      0.3195      0.3620
*       level less the middle (mV)                          -8.5       -10.1        -4.8
*       source resistance (kohm)                           13.81       17.98       10.63
*       level, pump switched up / down (V)           0.409/0.260 0.414/0.203 0.418/0.295
*       trim 15, out left to the hold: level with up on (V)  0.4427  0.4592     0.4462
*         trim 15's up current at that level (uA)          7.814       8.368      8.376
*         source resistance as that chord (kohm)          13.781      17.907     10.620
*       band search, fb 2.9 % slow, out into pasco_lpf alone from the hold's level: vctrl's
*       drift over 240 ns, PFD in reset / running (mV)  0.003/35.76 -0.001/47.81 0.003/31.22
*       release: largest move of out (mV)                  0.263       0.247       0.325
*       release: out 9 ns after it (mV)                    0.046       0.121       0.023
*   Window: both currents within 10 % of their values at 0.325 V and within 5 % of each other.
*   At trim 9 (the lock presets' trims are 7 and 9) the window of 0.15 to 0.50 V (the
*   architecture document, section Supplies and levels) holds at all three corners, ss_hot
*   (0.665 V, 125 C) with 6 mV to spare at the top; at ss_hot the top is 0.499 V at trim 0 and
*   0.496 V at trim 15, 1 and 4 mV short (the window at other trims is not measured).
*   No dead zone: the charge at +-5 ps and +-20 ps of error grows with the error on both sides
*   at every corner (q at -20, -5, 0, +5, +20 ps rises at each step); at 5 ps the charge (about
*   0.02 fC) is of the size of the bench's own error in a cycle's charge (docs note "Pump bench:
*   the charge a cycle at 3 and 4 ps"), so the figures at 5 ps scatter by up to 21 % about Icp;
*   those at 20 ps are within 12 % and those at 200 ps within 1.2 %. The gain's fit over 20 ps
*   and less is 1.6 % under Icp at tt, 0.4 % at ss_hot and 8.3 % at ff_cold (before the
*   junctions: 12, 2 and 2 %). The shortfall is the bench's 2 ps step, not the pump: the same
*   bench at a 1 ps step (PUMP_MAXSTEP=1p) put the gain within 1 % of Icp at all three corners
*   before the junctions (docs/notes/cp-bench-step-gain.md); that 1 ps run was not repeated with
*   the junctions, so a model that takes the gain near zero error takes it from a 1 ps run.
*   Leakage: at ss_hot it is the hold's off switches (12 pA without them in the previous cut).
*   Offset: the charge a cycle at zero error is that of pc's and nc's swing between their idle
*   levels and out, plus the skew of up/upb and dn/dnb (and at ss_hot the hold's leakage,
*   0.011 fC a cycle); it moves by -3.7 to -4.2 fC per volt of vctrl (-1.4 to -1.7 before the
*   junctions, whose capacitance on pc and nc adds to that swing's charge). The loop's presets
*   sit at 0.30 to 0.32 V.
*   Hold: the level is measured where the output current crosses zero with the hold on; with
*   the pump switched fully up or down (not what the band search does: the PFD is in reset) the
*   level moves by Icp times the source resistance. The release (hold falling through a kit
*   inverter pair, the pump idle, out into pasco_lpf) moves out by under 0.33 mV. The level
*   with up on at trim 15 (the sequencer's gain measurement: the PFD's own reset released, the
*   divider's held, so up stays high) and the chord to it are operating points with the output
*   left to the hold; the chord is within 0.5 % of the slope. In the band search the PFD is held
*   in reset (pfd_rstb low): with ref and fb running 2.9 % apart, out stays within 0.004 mV of
*   the hold's level over 240 ns; with the PFD running (the earlier wiring, its reset the
*   divider's) up or dn is high nearly every cycle and out is pulled 31 to 48 mV off it in the
*   same 240 ns (docs/notes/pfd-reset-band-search.md). Those rows come from the pump bench at
*   its trim 9.
*   Not run for this cut: the other temperature ends (--at temp=-40,125), largest steps of 3 and
*   4 ps, and the pump's supply current.
* every FinFET's source and drain junctions, by one rule (fj_area, fj_perim)
.include pasco_junctions.inc
.subckt pasco_cp vdd vss up upb dn dnb vbn vbp trim0 trim1 trim2 trim3 out hold
* cascode gate biases: vbn and vbp through RC filters
Rfn vbn vcn {20k*rscale}
Cfn vcn vss {0.2p*cscale}
Rfp vbp vcp {20k*rscale}
Cfp vcp vdd {0.2p*cscale}
* trim DAC: mirrors of vbn, 4 + t fins in all, sinking Iref from the p reference
Ndb ap vbn vss vss nmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Nd0 d0 vbn vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nd1 d1 vbn vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nd2 d2 vbn vss vss nmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Nd3 d3 vbn vss vss nmos_lvt nfin=8 asej={fj_area(8)} adej={fj_area(8)} psej={fj_perim(8)} pdej={fj_perim(8)}
Ns0 ap trim0 d0 vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Ns1 ap trim1 d1 vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Ns2 ap trim2 d2 vss nmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Ns3 ap trim3 d3 vss nmos_lvt nfin=8 asej={fj_area(8)} adej={fj_area(8)} psej={fj_perim(8)} pdej={fj_perim(8)}
* p reference (low-voltage cascode: the mirror's gate ap is the cascode's drain)
Nprm xr ap vdd vdd pmos_lvt nfin=189 l=42n asej={fj_area(189)} adej={fj_area(189)} psej={fj_perim(189)} pdej={fj_perim(189)}
Nprc ap vcp xr vdd pmos_lvt nfin=246 asej={fj_area(246)} adej={fj_area(246)} psej={fj_perim(246)} pdej={fj_perim(246)}
Cap ap vdd {0.2p*cscale}
* p copy: one output stack's current into the n reference
Npcm xc ap vdd vdd pmos_lvt nfin=30 l=42n asej={fj_area(30)} adej={fj_area(30)} psej={fj_perim(30)} pdej={fj_perim(30)}
Npcc an vcp xc vdd pmos_lvt nfin=39 asej={fj_area(39)} adej={fj_area(39)} psej={fj_perim(39)} pdej={fj_perim(39)}
* n reference (low-voltage cascode: gate an)
Nnrc an vcn yr vss nmos_lvt nfin=39 asej={fj_area(39)} adej={fj_area(39)} psej={fj_perim(39)} pdej={fj_perim(39)}
Nnrm yr an vss vss nmos_lvt nfin=15 l=42n asej={fj_area(15)} adej={fj_area(15)} psej={fj_perim(15)} pdej={fj_perim(15)}
Can an vss {0.2p*cscale}
* up output: mirror, cascode, and at the cascode's drain pc the steering pair: to out while
* upb is low, into a follower to vss (gate up) while up is low
Nupm xu ap vdd vdd pmos_lvt nfin=30 l=42n asej={fj_area(30)} adej={fj_area(30)} psej={fj_perim(30)} pdej={fj_perim(30)}
Nupc pc vcp xu vdd pmos_lvt nfin=39 asej={fj_area(39)} adej={fj_area(39)} psej={fj_perim(39)} pdej={fj_perim(39)}
Nups out upb pc vdd pmos_lvt nfin=8 asej={fj_area(8)} adej={fj_area(8)} psej={fj_perim(8)} pdej={fj_perim(8)}
Nupd vss up pc vdd pmos_lvt nfin=6 asej={fj_area(6)} adej={fj_area(6)} psej={fj_perim(6)} pdej={fj_perim(6)}
* down output: the same in nmos; from out while dn is high, from a follower to vdd (gate dnb)
* while dnb is high
Ndnm yd an vss vss nmos_lvt nfin=15 l=42n asej={fj_area(15)} adej={fj_area(15)} psej={fj_perim(15)} pdej={fj_perim(15)}
Ndnc nc vcn yd vss nmos_lvt nfin=39 asej={fj_area(39)} adej={fj_area(39)} psej={fj_perim(39)} pdej={fj_perim(39)}
Ndns out dn nc vss nmos_lvt nfin=8 asej={fj_area(8)} adej={fj_area(8)} psej={fj_perim(8)} pdej={fj_perim(8)}
Ndnd vdd dnb nc vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
* vctrl hold: while hold is high, out is pulled to the divider's level through Rht from vdd
* and Rhb to vss, each behind its own switch; while hold is low both switches are off and the
* divider draws nothing. holdb comes from a one-fin inverter of hold.
Nhip holdb hold vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nhin holdb hold vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nhp hp holdb vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Rht hp out {20k*rscale}
Nhn hn hold vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Rhb hn out {20k*rscale}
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
Cw_holdb holdb vss {cwire}
Cw_hp hp vss {cwire}
Cw_hn hn vss {cwire}
* the ports' wires inside the block
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_trim0 trim0 vss {cwire}
Cw_trim1 trim1 vss {cwire}
Cw_trim2 trim2 vss {cwire}
Cw_trim3 trim3 vss {cwire}
Cw_hold hold vss {cwire}
Cw_out out vss {cwire}
.ends pasco_cp
