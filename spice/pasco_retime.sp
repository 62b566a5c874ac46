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
* Measured with the divider bench (the whole divider behind the ring, the logic under d_cosim):
*   `signoff sim signoff/pasco.toml divider --corner C`; not run on the current ring (its
*   figures at tt, ss_hot and ff_cold on the earlier ring: docs/notes/divider-bench-runs.md and
*   the README). Not run: mismatch.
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
