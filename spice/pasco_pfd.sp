* pasco_pfd: tri-state phase-frequency detector of NAND gates, with a delay in its reset.
*
* Ports: vdd vss ref fb up upb dn dnb rstb up_ld dn_ld. ref comes from a kit BUFx4, fb from the
* retiming flop, both at vdd levels. up rises on a rising edge of ref, dn on a rising edge of
* fb; when both are high the reset clears them. upb and dn drive the pump's switches (pmos and
* nmos); up and dnb are their complements. rstb low holds the PFD in its reset (up and dn low,
* the pump off); the logic releases it with the divider, on a reference edge, so that the PFD
* starts from its idle state whatever the supply's ramp or fb did before (without it the PFD
* could wake with dn latched and pump the filter away from its preset before the first
* reference edge). up_ld and dn_ld (added at the end) are up and dn again, through the block's
* own buffers, for the logic's lock detector (pasco_core's pfd_up and pfd_dn): each drives a
* logic cell's input over its route, so that up and dn, which steer the pump, carry the lock
* detector's path as a load in the product as on the bench.
*
* Topology (66 FinFETs, one capacitor besides the wire loads):
*   - input inverters r = not ref, v = not fb: the NAND core acts on falling edges of its inputs,
*     so the PFD acts on the rising edges of ref and fb (fb carries the mux's edge on its rise).
*   - per side the classic NAND state machine: a = nand(r, ub), the latch b = nand(a, c),
*     c = nand(b, xd), and ub = nand(a, b, xd) (active-low up); the same on fb with e, f, g, db.
*   - reset x = nand(up, dn) taken from the output inverters (in place of the 9-gate PFD's
*     four-input nand of the latch nodes): the output inverters are then part of the reset loop
*     and add to its delay, and the reset gate has two inputs, not four.
*   - reset delay x -> l1 -> xd: l1 = nand(x, rstb) into Cd (2 fF, scaled by cscale), then a
*     three-fin inverter. xd low forces c, g, ub and db high; it rises again once up and dn
*     have fallen, so the reset ends itself. rstb low holds l1 high and so xd low: the reset
*     is held. The nand's pull-up (one fin on x) is the one-fin inverter's, so the reset's
*     delay is unchanged; its series pull-down has two fins a device, as strong as one fin.
*   - outputs up = not ub (3 fins; drives the reset gate, the pump's 6-fin up-side dump
*     device and the lock detector's buffer), upb = not up (4 fins, drives the pump's 8-fin
*     pmos output switch), dn = not db (4 fins, drives the 8-fin nmos output switch, the reset
*     gate and the lock detector's buffer), dnb = not dn (1 fin, drives the pump's 1-fin
*     down-side dump device).
*   - the lock detector's outputs: per side two inverters, up -> uli -> up_ld and dn -> dli ->
*     dn_ld, the first of one fin, the second of two.
*
* Sizes: two fins in the logic (enough at 250 MHz; the latches switch in about 10 ps), three
* fins on the series nmos of the three-input nands. The reset delay sets the shortest up and
* dn pulses (85 ps at tt, 58 ps at ff_cold, 129 ps at ss_hot): long enough for the pump's
* switches and cascodes to settle (the charge at 5 ps of phase error is that of the pump's
* current: no dead zone), short against the 4 ns period. The pulse runs through the reset
* loop ub fall -> up -> x -> l1 -> xd -> ub rise: six gate delays and the capacitor's ramp.
* The lock detector's buffers: the first inverter is one fin so that the path loads up and dn
* by one fin pair each (two fins of gate, beside the reset gate's four on each and the pump's
* 6-fin dump device on up and 8-fin output switch on dn: the shortest pulse moved by 0.6 ps at
* tt against the same netlist without them, docs/notes/pfd-header-history.md); the second, of
* two fins, drives a kit buffer's input (four fins of gate) over a 1 fF route: from up to that
* buffer's output takes 35 ps at tt. The lock detector samples up and dn 2 ns after the
* reference's edge, so the path's delay and its pulse's width (within 1 ps of up's and dn's) do
* not matter to it.
*
* Measured (bench pump: the PFD into pasco_cp at trim 9, biased by pasco_bias, loaded by
* pasco_lpf held at 0.325 V; ref and fb 250 MHz, 20 ps edges, through 100 ohm and kit BUFx4;
* up_ld and dn_ld each over 1 fF into a kit BUFx2, the logic's input cell, whose output carries
* another 1 fF (the lock detector's flop and its wire); transistors, every
* FinFET with its junctions and every net with its wire load; rstb held high; largest step 2 ps):
*   signoff sim signoff/pasco.toml pump --corner tt      (and --corner ss_hot, --corner ff_cold)
*                                                           tt    ss_hot   ff_cold
*     up pulse at zero error (ps)                        85.45    129.28     58.38
*     dn pulse at zero error (ps)                        85.87    129.90     58.68
*     up_ld / dn_ld pulse at zero error, after the
*       kit buffer (ps)                            85.12/85.56 128.28/129.13 58.29/58.44
*     up_ld / dn_ld delay from up / dn, rising (ps)  35.31/34.15 49.18/47.54 26.03/25.23
*     charge a cycle at -200 ps (fC)                   -1.0582   -1.2966   -1.0137
*     at -20 ps                                        -0.0986   -0.2425    0.0363
*     at -5 ps                                         -0.0157   -0.1526    0.1111
*     at 0                                              0.0112   -0.1236    0.1387
*     at +5 ps                                          0.0326   -0.0959    0.1622
*     at +20 ps                                         0.1155   -0.0061    0.2497
*     at +200 ps                                        1.0900    1.0548    1.2972
*     (q - q0)/error at -5 / +5 ps (uA)              5.38/4.29  5.80/5.55  5.52/4.70
*     gain, fit over |error| <= 20 ps (uA per 2 pi)     5.3229    5.8982    5.3223
*       the pump's Icp, mean of up and down (uA)        5.4116    5.9199    5.8042
*   No dead zone at any of the three corners: the charge grows with the error at every step
*   from -20 to +20 ps, and (q - q0)/error at +-5 ps is 79 to 99 % of Icp (at 5 ps the charge,
*   about 0.02 fC, is of the size of the bench's own error in a cycle's charge: docs note "Pump
*   bench: the charge a cycle at 3 and 4 ps"). The gain near zero error is 1.6 % under Icp at
*   tt, 0.4 % at ss_hot and 8.3 % at ff_cold. The charge at zero error is the pump's offset
*   (spice/pasco_cp.sp gives the pump's side of these figures).
*   The junctions, the wire loads on every net and the lock detector's buffers each lengthen
*   the shortest pulse (the earlier cuts' figures: docs/notes/pfd-header-history.md).
*   The bench's dynamic deck steps at 2 ps (the pump's charge per cycle moves by 0.1 fC at 3 and
*   4 ps: docs/notes/cp-bench-step-error.md); with cshunt in every corner header it runs at 4 ps
*   too, where without it ngspice had stopped in the PFD's reset (docs/notes/pfd-timestep-limit.md,
*   docs/notes/loop-cshunt.md). The earlier figures, with the pump's earlier cuts, are in the
*   history of this file.
* every FinFET's source and drain junctions, by one rule (fj_area, fj_perim)
.include pasco_junctions.inc
.subckt pasco_pfd vdd vss ref fb up upb dn dnb rstb up_ld dn_ld
.param cdly=2f
* input inverters
Nir_p r ref vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nir_n r ref vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Niv_p v fb vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Niv_n v fb vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
* a = nand(r, ub)
Na_p1 a r vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Na_p2 a ub vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Na_n1 a r a_s vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Na_n2 a_s ub vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
* b = nand(a, c)
Nb_p1 b a vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nb_p2 b c vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nb_n1 b a b_s vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nb_n2 b_s c vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
* c = nand(b, xd)
Nc_p1 c b vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nc_p2 c xd vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nc_n1 c b c_s vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nc_n2 c_s xd vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
* ub = nand(a, b, xd)
Nu_p1 ub a vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nu_p2 ub b vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nu_p3 ub xd vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nu_n1 ub a u_s1 vss nmos_lvt nfin=3 asej={fj_area(3)} adej={fj_area(3)} psej={fj_perim(3)} pdej={fj_perim(3)}
Nu_n2 u_s1 b u_s2 vss nmos_lvt nfin=3 asej={fj_area(3)} adej={fj_area(3)} psej={fj_perim(3)} pdej={fj_perim(3)}
Nu_n3 u_s2 xd vss vss nmos_lvt nfin=3 asej={fj_area(3)} adej={fj_area(3)} psej={fj_perim(3)} pdej={fj_perim(3)}
* e = nand(v, db)
Ne_p1 e v vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Ne_p2 e db vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Ne_n1 e v e_s vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Ne_n2 e_s db vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
* f = nand(e, g)
Nf_p1 f e vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nf_p2 f g vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nf_n1 f e f_s vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nf_n2 f_s g vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
* g = nand(f, xd)
Ng_p1 g f vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Ng_p2 g xd vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Ng_n1 g f g_s vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Ng_n2 g_s xd vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
* db = nand(e, f, xd)
Nd_p1 db e vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nd_p2 db f vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nd_p3 db xd vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nd_n1 db e d_s1 vss nmos_lvt nfin=3 asej={fj_area(3)} adej={fj_area(3)} psej={fj_perim(3)} pdej={fj_perim(3)}
Nd_n2 d_s1 f d_s2 vss nmos_lvt nfin=3 asej={fj_area(3)} adej={fj_area(3)} psej={fj_perim(3)} pdej={fj_perim(3)}
Nd_n3 d_s2 xd vss vss nmos_lvt nfin=3 asej={fj_area(3)} adej={fj_area(3)} psej={fj_perim(3)} pdej={fj_perim(3)}
* x = nand(up, dn): the reset
Nx_p1 x up vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nx_p2 x dn vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nx_n1 x up x_s vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nx_n2 x_s dn vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
* reset delay: l1 = nand(x, rstb) (capacitor) -> xd; rstb low holds the reset
Nl1_p l1 x vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nl1_pr l1 rstb vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nl1_n l1 x l1_s vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nl1_nr l1_s rstb vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Cd l1 vss {cdly*cscale}
Nl2_p xd l1 vdd vdd pmos_lvt nfin=3 asej={fj_area(3)} adej={fj_area(3)} psej={fj_perim(3)} pdej={fj_perim(3)}
Nl2_n xd l1 vss vss nmos_lvt nfin=3 asej={fj_area(3)} adej={fj_area(3)} psej={fj_perim(3)} pdej={fj_perim(3)}
* outputs
Nou_p up ub vdd vdd pmos_lvt nfin=3 asej={fj_area(3)} adej={fj_area(3)} psej={fj_perim(3)} pdej={fj_perim(3)}
Nou_n up ub vss vss nmos_lvt nfin=3 asej={fj_area(3)} adej={fj_area(3)} psej={fj_perim(3)} pdej={fj_perim(3)}
Noub_p upb up vdd vdd pmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Noub_n upb up vss vss nmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Nod_p dn db vdd vdd pmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Nod_n dn db vss vss nmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Nodb_p dnb dn vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nodb_n dnb dn vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
* the lock detector's outputs: a buffer of two inverters from up and from dn, the first of one
* fin (the load that the lock detector's path puts on up and dn), the second of two fins
Nlu1_p uli up vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nlu1_n uli up vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nlu2_p up_ld uli vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nlu2_n up_ld uli vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nld1_p dli dn vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nld1_n dli dn vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nld2_p dn_ld dli vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nld2_n dn_ld dli vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
* wire load on every local net
Cw_r r vss {cwire}
Cw_v v vss {cwire}
Cw_a a vss {cwire}
Cw_as a_s vss {cwire}
Cw_b b vss {cwire}
Cw_bs b_s vss {cwire}
Cw_c c vss {cwire}
Cw_cs c_s vss {cwire}
Cw_ub ub vss {cwire}
Cw_us1 u_s1 vss {cwire}
Cw_us2 u_s2 vss {cwire}
Cw_e e vss {cwire}
Cw_es e_s vss {cwire}
Cw_f f vss {cwire}
Cw_fs f_s vss {cwire}
Cw_g g vss {cwire}
Cw_gs g_s vss {cwire}
Cw_db db vss {cwire}
Cw_ds1 d_s1 vss {cwire}
Cw_ds2 d_s2 vss {cwire}
Cw_x x vss {cwire}
Cw_xs x_s vss {cwire}
Cw_l1 l1 vss {cwire}
Cw_l1s l1_s vss {cwire}
Cw_xd xd vss {cwire}
Cw_uli uli vss {cwire}
Cw_dli dli vss {cwire}
* the ports' wires inside the block
Cw_ref ref vss {cwire}
Cw_fb fb vss {cwire}
Cw_rstb rstb vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_upld up_ld vss {cwire}
Cw_dnld dn_ld vss {cwire}
.ends pasco_pfd
