* pasco_cp: cascoded current-steering charge pump, its four-bit trim in the reference, with a
* vctrl hold for the band search.
*
* Ports: vdd vss up upb dn dnb vbn vbp trim0 trim1 trim2 trim3 out hold. up high (upb low)
* sources Icp into out (vctrl), dn high (dnb low) sinks it; between pulses up low and dnb high
* steer both currents away from out. The pump uses four of pasco_pfd's six outputs (up_ld and
* dn_ld go to the logic's lock detector). vbn and vbp are the gates of pasco_bias's 4-fin
* diode-connected mirrors (2.5 uA a fin at tt).
* Icp = Iu*(8 + t), t = 8*trim3 + 4*trim2 + 2*trim1 + trim0, Iu = 0.21 uA at tt (bench pump:
* 1.761 uA at trim 0, 4.897 uA at trim 15, a = I(0)/Iu = 8.42). hold high holds out at the
* middle of the pump's window (the sequencer's band search, with the PFD held in reset so that
* the pump is idle); hold low leaves out to the loop (in closed loop hold stays low).
*
* Topology (27 FinFETs; two RC filters, two gate capacitors and the hold's two resistors):
*   - vcn = vbn and vcp = vbp through 20 kohm / 0.2 pF: the gates of every cascode.
*   - trim DAC: one-fin mirrors of vbn (2.5 uA each at tt), a base of 8 always on and groups of
*     1, 2, 4 and 8 fins, each group through a switch (gate trimk) at its drain; it sinks
*     Iref = 2.5 uA*(8 + t) from the p reference. The trim is static and every node has a
*     conducting path (a group's mirror holds its own drain at vss while its switch is off).
*   - p reference: a low-voltage cascode (mirror 378 fins, cascode 492 fins at vcp), its mirror
*     gate ap at the cascode's drain. The output stacks (mirror 30, cascode 39) carry
*     Iref*30/378 = Iref/12.6.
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
* Sizes: the trim's step. The loop's bandwidth follows Icp; the sequencer rounds it to a trim
* (rtl/pasco_seq.sv), and a step is 1 / (a + t) of the current, so the base sets the step where
* the loop works. The loop wants 2.0 to 4.1 uA (the model's bandwidth runs at the three corners,
* M = 9 to 14, with the ring's tables scaled by 0.97 and 1.03): with a base of 8 units that is
* trims 2 to 12, a step of 8.8 to 5.0 % (with a base of 4 and twice the unit, trims 1 to 5 and
* 19 to 11 %: docs/notes/seq-trim-step.md), and trim 15's 4.90 uA and trim 0's 1.76 uA leave
* room at both ends. The base is doubled and the p reference made twice as wide, so that every
* device runs at the density it had with half the base: trim 2t gives exactly the current and
* node voltages that trim t gave with a base of 4 (the window and the hold are unchanged). The
* output side sets the window: the mirrors are wide and 42 nm long (p 0.12 uA a fin, n 0.24 uA
* a fin at trim 9, tt): at low density they stay in weak inversion, where they saturate a few
* thermal voltages from their rail, and the length raises their output resistance. The n mirror
* has half the p mirror's fins so that an, the p copy's drain, sits nearer the output's middle.
* The cascodes run under gates at the bias's 2.5 uA a fin, which keeps the mirrors' drains about
* 0.1 V from their rails (docs note "Charge pump: the trim-15 window closed at 0.45 V at
* ff_cold"). The dump followers' idle levels set the charge at zero phase error (docs note
* "Charge pump: the steering pump's charge at zero phase error"); the nmos follower is one fin
* (docs note "Charge pump: a one-fin dump follower could not carry trim 15 at ss_hot", at three
* times the present current a fin). The hold's resistors (20 kohm) are large against their
* switches' on-resistance (the hold's source resistance is 13.8 kohm at tt, so each switch adds
* about 8 kohm), which keeps the held level near vdd/2; its switches are one fin of the kit's
* length because an off switch has the whole rail-to-out voltage across it and leaks into the
* filter (docs note "Charge pump: the vctrl hold's switches leaked into the filter at ss_hot").
* The switches' share of the hold's resistance moves with the corner (13.8, 18.0 and 10.6 kohm
* at tt, ss_hot and ff_cold against R1's 20, 24 and 16), which the gain measurement reads as a
* few percent of bandwidth (docs/notes/seq-trim-step.md). With the filter the hold's time
* constant is about (13.8 kohm + R1)*C1 = 1.0 us at tt (hand calculation): the band search waits
* about 5 us after raising hold for out to come from a window's edge to within 1 mV of the held
* level.
*
* Measured (bench pump: DC sweeps and operating points of out through 100 ohm with kit inverters
* on the switch and hold inputs; the hold's release into pasco_lpf; then the PFD driving the pump
* into pasco_lpf at 250 MHz, the PFD's lock-detector outputs each into a kit buffer over 1 fF,
* the buffer's output on another 1 fF; bias from pasco_bias; transistors, every FinFET with its
* junctions and every net with its wire load; largest step 2 ps), at the bench's trim 9 unless
* named:
*   signoff sim signoff/pasco.toml pump --corner tt      (and --corner ss_hot, --corner ff_cold)
*                                                             tt      ss_hot     ff_cold
*     trim  0: up / down at 0.325 V (uA)               1.76/1.77   2.13/2.16   1.73/1.74
*     trim  2: up at 0.325 V (uA)                          2.18        2.61        2.15
*     trim  4: up / down at 0.325 V (uA)               2.60/2.61   3.08/3.11   2.57/2.58
*     trim  6: up / down at 0.325 V (uA)               3.01/3.03   3.55/3.58   2.98/3.00
*     trim  8: up / down at 0.325 V (uA)               3.43/3.45   4.02/4.06   3.40/3.42
*     trim  9: up / down at 0.325 V (uA)               3.64/3.66   4.26/4.29   3.61/3.63
*     trim 10: up / down at 0.325 V (uA)               3.85/3.87   4.49/4.53   3.82/3.83
*     trim 12: up / down at 0.325 V (uA)               4.27/4.29   4.96/5.00   4.23/4.25
*     trim 15: up / down at 0.325 V (uA)               4.90/4.92   5.67/5.71   4.86/4.88
*     mismatch at 0.325 V, trims 0 to 15 (%)        -0.51..-0.47 -1.46..-0.68 -0.50..-0.44
*     up / down at 0.15 V (uA)                         3.65/3.61   4.27/4.14   3.62/3.60
*     up / down at 0.50 V (uA)                         3.62/3.67   4.12/4.30   3.59/3.64
*     mismatch at 0.15 V (%)                               0.987       2.970       0.480
*     mismatch at 0.325 V (%)                             -0.470      -0.780      -0.466
*     mismatch at 0.50 V (%)                              -1.306      -4.444      -1.381
*     window, low / high end (V)                     0.099/0.589 0.131/0.507 0.079/0.647
*       trim 0                                       0.100/0.588 0.126/0.497 0.079/0.647
*       trim 15                                      0.100/0.586 0.133/0.504 0.080/0.645
*     leakage, both switches off, 0.325 V (nA)            0.0187      2.7507     -0.0057
*     with the PFD: up / dn pulse, zero error (ps)     85.5/85.9 129.3/129.9   58.4/58.7
*     with the PFD: gain (uA per 2 pi)                     3.466       4.232       3.203
*       Icp, mean of up and down at 0.325 V (uA)           3.650       4.275       3.617
*     (q - q0)/error at -5 / +5 ps (uA)                3.56/2.68   4.20/3.97   3.14/2.39
*     (q - q0)/error at -20 / +20 ps (uA)              3.55/3.47   4.29/4.24   3.12/3.24
*     (q - q0)/error at -200 / +200 ps (uA)            3.64/3.64   4.27/4.25   3.61/3.60
*     charge a cycle at zero error, 0.325 V (fC)          0.0046     -0.1399      0.1392
*       the same with out at 0.15 V                       0.6191      0.5963      0.6919
*       the same with out at 0.50 V                      -0.7249     -0.9660     -0.6356
*       static offset q/Icp at 0.325 V (ps)                 1.26      -32.73       38.48
*     hold: level, pump idle (V)                          0.3350      0.3094      0.3572
*       level less the middle of the window (mV)            -9.0        -9.6        -5.8
*       source resistance (kohm)                           13.81       17.99       10.63
*       level, pump switched up / down (V)           0.385/0.285 0.386/0.232 0.396/0.319
*       trim 15, out left to the hold: level with up on (V)  0.4024  0.4105     0.4087
*         trim 15's up current at that level (uA)          4.888       5.644      4.845
*         source resistance as that chord (kohm)          13.787      17.909     10.622
*       band search, fb 2.9 % slow, out into pasco_lpf alone from the hold's level: vctrl's
*       drift over 240 ns, PFD in reset / running (mV)  0.003/24.09 -0.001/34.47 0.003/19.44
*       release: largest move of out (mV)                  0.263       0.247       0.325
*       release: out 9 ns after it (mV)                    0.046       0.121       0.023
*   Window: both currents within 10 % of their values at 0.325 V and within 5 % of each other.
*   At trim 9 the window of 0.15 to 0.50 V (the architecture document, section Supplies and
*   levels) holds at all three corners, ss_hot (0.665 V, 125 C) with 7 mV to spare at the top;
*   at ss_hot the top is 0.497 V at trim 0 and 0.504 V at trim 15 (3 mV short at trim 0; the
*   window at the other trims is not measured).
*   No dead zone: the charge at +-5 ps and +-20 ps of error grows with the error on both sides
*   at every corner; at 5 ps the charge (about 0.02 fC) is of the size of the bench's own error
*   in a cycle's charge (docs note "Pump bench: the charge a cycle at 3 and 4 ps"), so the
*   figures at 5 ps scatter by up to 34 % about Icp; those at 20 ps are within 14 % and those at
*   200 ps within 0.7 %. The gain's fit over 20 ps and less is 5.0 % under Icp at tt, 1.0 % at
*   ss_hot and 11.4 % at ff_cold: the bench's 2 ps step, not the pump (the same bench at a 1 ps
*   step put the gain within 1 % of Icp at all three corners before the junctions:
*   docs/notes/cp-bench-step-gain.md); the model takes its charge table from a 1 ps run (bench
*   model, its pump stage).
*   Offset: the charge a cycle at zero error is that of pc's and nc's swing between their idle
*   levels and out, plus the skew of up/upb and dn/dnb (and at ss_hot the hold's leakage); it
*   moves by -3.8 to -4.5 fC per volt of vctrl and does not scale with the trim, so in time it is
*   larger at a smaller current. The loop's presets sit at 0.340 to 0.346 V.
*   Hold: the level is measured where the output current crosses zero with the hold on; with
*   the pump switched fully up or down (not what the band search does: the PFD is in reset) the
*   level moves by Icp times the source resistance. The release (hold falling through a kit
*   inverter pair, the pump idle, out into pasco_lpf) moves out by under 0.33 mV. The level
*   with up on at trim 15 and the chord to it are operating points with the output left to the
*   hold; the chord is within 0.5 % of the slope. In the band search the PFD is held in reset
*   (pfd_rstb low): with ref and fb running 2.9 % apart, out stays within 0.004 mV of the hold's
*   level over 240 ns; with the PFD running up or dn is high nearly every cycle and out is pulled
*   19 to 34 mV off it in the same 240 ns (docs/notes/pfd-reset-band-search.md).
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
* trim DAC: mirrors of vbn, 8 + t fins in all, sinking Iref from the p reference
Ndb ap vbn vss vss nmos_lvt nfin=8 asej={fj_area(8)} adej={fj_area(8)} psej={fj_perim(8)} pdej={fj_perim(8)}
Nd0 d0 vbn vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nd1 d1 vbn vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nd2 d2 vbn vss vss nmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Nd3 d3 vbn vss vss nmos_lvt nfin=8 asej={fj_area(8)} adej={fj_area(8)} psej={fj_perim(8)} pdej={fj_perim(8)}
Ns0 ap trim0 d0 vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Ns1 ap trim1 d1 vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Ns2 ap trim2 d2 vss nmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Ns3 ap trim3 d3 vss nmos_lvt nfin=8 asej={fj_area(8)} adej={fj_area(8)} psej={fj_perim(8)} pdej={fj_perim(8)}
* p reference (low-voltage cascode: the mirror's gate ap is the cascode's drain)
Nprm xr ap vdd vdd pmos_lvt nfin=378 l=42n asej={fj_area(378)} adej={fj_area(378)} psej={fj_perim(378)} pdej={fj_perim(378)}
Nprc ap vcp xr vdd pmos_lvt nfin=492 asej={fj_area(492)} adej={fj_area(492)} psej={fj_perim(492)} pdej={fj_perim(492)}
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
