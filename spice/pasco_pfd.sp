* pasco_pfd: tri-state phase-frequency detector of NAND gates, with a delay in its reset.
*
* Ports: vdd vss ref fb up upb dn dnb rstb. ref comes from a kit BUFx4, fb from the retiming
* flop, both at vdd levels. up rises on a rising edge of ref, dn on a rising edge of fb; when both
* are high the reset clears them. upb and dn drive the pump's switches (pmos and nmos); up and dnb
* are their complements. rstb low holds the PFD in its reset (up and dn low, the pump off); the
* loop releases it with the divider, so that the PFD starts from its idle state whatever the
* supply's ramp or fb did before (without it the PFD could wake with dn latched and pump the
* filter away from its preset before the first reference edge).
*
* Topology (58 FinFETs, one capacitor):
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
*   - outputs up = not ub (3 fins), upb = not up (4 fins, drives the pump's 38 pmos switch fins),
*     dn = not db (4 fins, drives the 38 nmos switch fins and the reset gate), dnb = not dn (1 fin).
*
* Sizes: two fins in the logic (enough at 250 MHz; the latches switch in about 10 ps), three
* fins on the series nmos of the three-input nands. The reset delay sets the shortest up and
* dn pulses to about 66 ps at tt (45 ps at ff_cold, 101 ps at ss_hot): long enough for the
* pump's switches and cascodes to settle (the charge at 5 ps of phase error is that of the
* pump's full current: no dead zone), short against the 4 ns period. The pulse runs through the
* reset loop ub fall -> up -> x -> l1 -> xd -> ub rise: six gate delays and the capacitor's ramp.
*
* Measured (bench pump: the PFD into pasco_cp at trim 6, biased by pasco_bias, loaded by
* pasco_lpf held at 0.325 V; ref and fb 250 MHz, 20 ps edges, through 100 ohm and kit BUFx4):
*   signoff sim signoff/pasco.toml pump --corner tt,ss_hot,ff_cold -j 3
*   run folders build/signoff/pasco.sim.pump/spec/pump/{tt,ss_hot,ff_cold}
*                                                           tt    ss_hot   ff_cold
*     up pulse at zero error (ps)                        66.26    101.04     45.24
*     dn pulse at zero error (ps)                        68.46    102.62     47.59
*     charge a cycle at -200 ps (fC)                   -5.3689   -5.3011   -5.6019
*     at -20 ps                                        -0.5400   -0.1480   -0.5689
*     at -5 ps                                         -0.1362    0.2891   -0.1471
*     at 0                                             -0.0006    0.4399   -0.0086
*     at +5 ps                                          0.1319    0.5841    0.1271
*     at +20 ps                                         0.5197    1.0036    0.5450
*     at +200 ps                                        5.1607    5.9779    5.5098
*     (q - q0)/error at -5 ps (uA)                      27.131    30.149    27.697
*     at +5 ps                                          26.497    28.846    27.152
*     gain, fit over |error| <= 20 ps (uA per 2 pi)    26.5095   28.8313   27.8219
*     pump current, static (uA)                        26.1265   27.8864   28.0300
*     static offset q0/Icp (ps)                         -0.022    15.773    -0.308
*   No dead zone at any of the three corners: the charge at +-5 ps is that of the pump's current.
*   The offset at ss_hot is the pump's leakage between pulses at 125 C (see pasco_cp), not the
*   PFD: its up and dn pulses differ by 1.6 ps there.
*   The dynamic deck steps at 2 ps at most: at 4 ps and more ngspice stopped in the PFD's
*   reset (docs/notes/pfd-timestep-limit.md).
.subckt pasco_pfd vdd vss ref fb up upb dn dnb rstb
.param cdly=2f
* input inverters
Nir_p r ref vdd vdd pmos_lvt nfin=2
Nir_n r ref vss vss nmos_lvt nfin=2
Niv_p v fb vdd vdd pmos_lvt nfin=2
Niv_n v fb vss vss nmos_lvt nfin=2
* a = nand(r, ub)
Na_p1 a r vdd vdd pmos_lvt nfin=2
Na_p2 a ub vdd vdd pmos_lvt nfin=2
Na_n1 a r a_s vss nmos_lvt nfin=2
Na_n2 a_s ub vss vss nmos_lvt nfin=2
* b = nand(a, c)
Nb_p1 b a vdd vdd pmos_lvt nfin=2
Nb_p2 b c vdd vdd pmos_lvt nfin=2
Nb_n1 b a b_s vss nmos_lvt nfin=2
Nb_n2 b_s c vss vss nmos_lvt nfin=2
* c = nand(b, xd)
Nc_p1 c b vdd vdd pmos_lvt nfin=2
Nc_p2 c xd vdd vdd pmos_lvt nfin=2
Nc_n1 c b c_s vss nmos_lvt nfin=2
Nc_n2 c_s xd vss vss nmos_lvt nfin=2
* ub = nand(a, b, xd)
Nu_p1 ub a vdd vdd pmos_lvt nfin=2
Nu_p2 ub b vdd vdd pmos_lvt nfin=2
Nu_p3 ub xd vdd vdd pmos_lvt nfin=2
Nu_n1 ub a u_s1 vss nmos_lvt nfin=3
Nu_n2 u_s1 b u_s2 vss nmos_lvt nfin=3
Nu_n3 u_s2 xd vss vss nmos_lvt nfin=3
* e = nand(v, db)
Ne_p1 e v vdd vdd pmos_lvt nfin=2
Ne_p2 e db vdd vdd pmos_lvt nfin=2
Ne_n1 e v e_s vss nmos_lvt nfin=2
Ne_n2 e_s db vss vss nmos_lvt nfin=2
* f = nand(e, g)
Nf_p1 f e vdd vdd pmos_lvt nfin=2
Nf_p2 f g vdd vdd pmos_lvt nfin=2
Nf_n1 f e f_s vss nmos_lvt nfin=2
Nf_n2 f_s g vss vss nmos_lvt nfin=2
* g = nand(f, xd)
Ng_p1 g f vdd vdd pmos_lvt nfin=2
Ng_p2 g xd vdd vdd pmos_lvt nfin=2
Ng_n1 g f g_s vss nmos_lvt nfin=2
Ng_n2 g_s xd vss vss nmos_lvt nfin=2
* db = nand(e, f, xd)
Nd_p1 db e vdd vdd pmos_lvt nfin=2
Nd_p2 db f vdd vdd pmos_lvt nfin=2
Nd_p3 db xd vdd vdd pmos_lvt nfin=2
Nd_n1 db e d_s1 vss nmos_lvt nfin=3
Nd_n2 d_s1 f d_s2 vss nmos_lvt nfin=3
Nd_n3 d_s2 xd vss vss nmos_lvt nfin=3
* x = nand(up, dn): the reset
Nx_p1 x up vdd vdd pmos_lvt nfin=2
Nx_p2 x dn vdd vdd pmos_lvt nfin=2
Nx_n1 x up x_s vss nmos_lvt nfin=2
Nx_n2 x_s dn vss vss nmos_lvt nfin=2
* reset delay: l1 = nand(x, rstb) (capacitor) -> xd; rstb low holds the reset
Nl1_p l1 x vdd vdd pmos_lvt nfin=1
Nl1_pr l1 rstb vdd vdd pmos_lvt nfin=1
Nl1_n l1 x l1_s vss nmos_lvt nfin=2
Nl1_nr l1_s rstb vss vss nmos_lvt nfin=2
Cd l1 vss {cdly*cscale}
Nl2_p xd l1 vdd vdd pmos_lvt nfin=3
Nl2_n xd l1 vss vss nmos_lvt nfin=3
* outputs
Nou_p up ub vdd vdd pmos_lvt nfin=3
Nou_n up ub vss vss nmos_lvt nfin=3
Noub_p upb up vdd vdd pmos_lvt nfin=4
Noub_n upb up vss vss nmos_lvt nfin=4
Nod_p dn db vdd vdd pmos_lvt nfin=4
Nod_n dn db vss vss nmos_lvt nfin=4
Nodb_p dnb dn vdd vdd pmos_lvt nfin=1
Nodb_n dnb dn vss vss nmos_lvt nfin=1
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
.ends pasco_pfd
