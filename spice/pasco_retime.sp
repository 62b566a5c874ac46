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
* Measured: `signoff sim signoff/pasco.toml divider --corner tt --out build/signoff/divider_tt`
*   (run folder build/signoff/divider_tt/spec/divider/tt; the blocks as they stand, the last 16
*   fb periods averaged): ring at band 6, vctrl 0.325 V, Tvco 309.4 ps; ratio_err_ppm_a = -0.36
*   (M 12, Fi 3), _b = 2.12 (M 9, Fi 7), _c = -0.16 (M 14, integer); ck_min_high_ps = 153.4,
*   ck_min_low_ps = 145.5 (no glitch); clkout_rise_ps = 17.1 (20-80 %, 50 fF); vreg 0.551 V.
* An earlier run: `signoff sim signoff/pasco.toml divider --corner tt` (run folder
*   build/signoff/pasco.sim.divider/spec/divider/tt; first run, the last 12 fb periods averaged,
*   outbuf with 3/3, 10/10, 32/32 fins): ring at band 6, vctrl 0.325 V, Tvco 304.5 ps (3.28 GHz);
*   ratio_err_ppm_a = -41.2 (M 12, Fi 3), _b = -43.6 (M 9, Fi 7), _c = -2.0 (M 14, integer);
*   ck_min_high_ps = 151.0, ck_min_low_ps = 147.2 (no short pulse: no glitch from reset's
*   release on); clkout_rise_ps = 25.0. The fractional errors come from the ring's uneven phase
*   spacing over a window of 12 divisions (docs/notes/divider-ratio-window.md); the bench now
*   averages 16. Single stepped ck periods read 1.11 to 1.15 Tvco (9/8 nominal).
*   Own deck (ngspice -b in /tmp/pasco_runs/divider, static n = 12, sel = 3): fb period
*   3750 ps = 12.0 Tvco; ptr settled on the target.
*   Not run yet: ss_hot and ff_cold (started, cut short for time), mismatch.
.subckt pasco_retime vdd vss d ck q qb
* TSPC flop: d sampled on the rising edge of ck
Nfp10 f_a d vdd vdd pmos_lvt nfin=1
Nfpc1 f_x ck f_a vdd pmos_lvt nfin=1
Nfn10 f_x d vss vss nmos_lvt nfin=1
Nfpc2 y ck vdd vdd pmos_lvt nfin=1
Nfn2 y f_x f_b vss nmos_lvt nfin=2
Nfnc2 f_b ck vss vss nmos_lvt nfin=2
Nfp3 qbi y vdd vdd pmos_lvt nfin=2
Nfnc3 qbi ck f_c vss nmos_lvt nfin=1
Nfn3 f_c y vss vss nmos_lvt nfin=1
* output inverters: q static, qb its complement
Noqn q qbi vss vss nmos_lvt nfin=2
Noqp q qbi vdd vdd pmos_lvt nfin=2
Nobn qb q vss vss nmos_lvt nfin=1
Nobp qb q vdd vdd pmos_lvt nfin=1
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
