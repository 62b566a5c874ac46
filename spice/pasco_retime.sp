* pasco_retime: the retiming flop. q samples d (the counter's tc) on the rising edge of ck (the
* phase mux's output), so fb = q rises on a mux edge, one flop delay after it, and not after
* the counter's delay; qb is its complement.
*
* Topology (13 devices): a true single-phase clock (TSPC) flop and two inverters.
*   stage 1  x = NOT d while ck is low (PMOS d, PMOS ck in series; NMOS d); while ck is high
*            x can only fall, so a late change of d cannot reach the output
*   stage 2  y precharged high while ck is low; at the rising edge y = NOT x = d
*   stage 3  qbi = NOT y while ck is high (PMOS y; NMOS ck and NMOS y in series); held while
*            ck is low (dynamic: ck runs at the VCO rate, 250-400 ps a period)
*   q = NOT qbi (2/2 fins: it drives the PFD's input and the logic's clock), qb = NOT q (1/1)
* Sizes: one fin everywhere but stage 2's pull-down (2 fins, so that y falls well before the
*   stage-3 pull-down conducts: the known TSPC dip of qbi at the edge where q stays low is
*   then kept small) and stage 3's PMOS (2 fins, restores qbi fast after that dip).
* Hold: d (tc) changes a counter flop's delay plus an inverter (about 25 ps at tt) after the
*   ck edge; stage 2 has decided by then.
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
.subckt pasco_retime vdd vss d ck q qb
* TSPC flop: d sampled on the rising edge of ck
Nfp10 f_a d vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nfpc1 f_x ck f_a vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nfn10 f_x d vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nfpc2 y ck vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nfn2 y f_x f_b vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nfnc2 f_b ck vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nfp3 qbi y vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nfnc3 qbi ck f_c vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nfn3 f_c y vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
* output inverters: q static, qb its complement
Noqn q qbi vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Noqp q qbi vdd vdd pmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Nobn qb q vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nobp qb q vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
* ---- wire load on every local net
Cw_f_a f_a vss {cwire}
Cw_f_b f_b vss {cwire}
Cw_f_c f_c vss {cwire}
Cw_f_x f_x vss {cwire}
Cw_qbi qbi vss {cwire}
Cw_y y vss {cwire}
Cw_d d vss {cwire}
Cw_ck ck vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
.ends pasco_retime
