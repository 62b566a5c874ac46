* pasco_outbuf: the output clock buffer, p0 (0 to vreg) to y (0 to vdd), driving the
* serializer's clock input (50 fF).
*
* Topology (8 devices): four inverters, so y is in phase with p0.
*   stage 1  2/1 fins (NMOS/PMOS), the size of each phase input of pasco_pmux: the strong NMOS
*            puts its threshold below vreg/2, and with p0 high (0.55 V) the PMOS is only weakly
*            on, so it restores full vdd swing. p0 carries this stage besides its mux input;
*            pasco_pmux puts a dummy of this stage (2/1 fins, its output on its wire only) on
*            each of p1..p7, so that every phase carries the same two inverters (before the
*            dummies, p0 carried one inverter more than the others and its edge came late).
*   stages 2-4  4/4, 14/14, 48/48 fins: a taper of about 3.5 a stage up to the 50 fF load
*            (3/3, 10/10, 32/32 fins gave a 25 ps 20-80 % rise at tt,
*            docs/notes/divider-outbuf-rise.md)
* Measured with the divider bench, the ring at about 3.5 GHz (tt band 4 at 0.29 V, Tvco
*   287.0 ps; ss_hot band 1 at 0.38 V, 283.9 ps), `signoff sim signoff/pasco.toml divider
*   --corner tt` and `--corner ss_hot`, cases a and b (a: M 12, Fi 3; b: M 9, Fi 7):
*   ratio_err_ppm_a / _b = -0.43 / -0.21 (tt), 2.91 / 3.03 (ss_hot); ck_min_high_ps /
*   ck_min_low_ps = 145.3 / 132.8 (tt), 152.6 / 125.9 (ss_hot), no glitch; clkout_rise_ps =
*   17.1 (tt), 28.9 (ss_hot), 20-80 % into 50 fF; vreg 0.551 V (tt), 0.545 V (ss_hot).
*   Case d (M 12, F = 3 * 65536 + 23130, the MASH acting, `DIVIDER_CASES=d` in the same
*   command): the divider follows the reference MASH's sequence
*   (K_t = 98 to 100 at this x) in each of the 24 fb periods from the sixth after the reset,
*   mash_mismatches_d = 0 at tt and ss_hot (at tt also from the third; at ss_hot the third, in
*   the ring's settling, read 98.42 eighths of the window's Tvco against 99);
*   ratio_err_ppm_d = -28.7 (tt), -40.0 (ss_hot) over 16 divisions, over which the spacing
*   errors at the window's two ends do not cancel; ck_min_low_ps 132.8 (tt), 125.9 (ss_hot).
*   That run stopped on a fault of the bench's own alignment check (a best offset below zero
*   read as none), fixed since; its figures are the fixed figure code run on its waveforms.
*   Cases a and b ran in one run of the bench at each corner (DIVIDER_JOBS=1), which signoff's
*   30-minute limit for a bench stopped during case c: the figures of a and b are the bench's
*   own figure code run on their waveforms afterwards, and no figure of case c (integer) is from
*   this netlist. Case d ran in a run of its own. Not run: ff_cold, mismatch.
* every FinFET's source and drain junctions, by one rule (fj_area, fj_perim)
.include pasco_junctions.inc
.subckt pasco_outbuf vdd vss a y
* stage 1 the size of one mux input (2/1 fins, threshold below vreg/2), then a taper to 50 fF
Ns1n o1 a vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Ns1p o1 a vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Ns2n o2 o1 vss vss nmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Ns2p o2 o1 vdd vdd pmos_lvt nfin=4 asej={fj_area(4)} adej={fj_area(4)} psej={fj_perim(4)} pdej={fj_perim(4)}
Ns3n o3 o2 vss vss nmos_lvt nfin=14 asej={fj_area(14)} adej={fj_area(14)} psej={fj_perim(14)} pdej={fj_perim(14)}
Ns3p o3 o2 vdd vdd pmos_lvt nfin=14 asej={fj_area(14)} adej={fj_area(14)} psej={fj_perim(14)} pdej={fj_perim(14)}
Ns4n y o3 vss vss nmos_lvt nfin=48 asej={fj_area(48)} adej={fj_area(48)} psej={fj_perim(48)} pdej={fj_perim(48)}
Ns4p y o3 vdd vdd pmos_lvt nfin=48 asej={fj_area(48)} adej={fj_area(48)} psej={fj_perim(48)} pdej={fj_perim(48)}
* ---- wire load on every local net
Cw_o1 o1 vss {cwire}
Cw_o2 o2 vss {cwire}
Cw_o3 o3 vss {cwire}
Cw_a a vss {cwire}
Cw_y y vss {cwire}
.ends pasco_outbuf
