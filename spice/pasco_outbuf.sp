* pasco_outbuf: the output clock buffer, p0 (0 to vreg) to y (0 to vdd), driving the
* serializer's clock input (50 fF).
*
* Topology (8 devices): four inverters, so y is in phase with p0.
*   stage 1  2/1 fins (NMOS/PMOS), the same as each phase input of pasco_pmux, so that p0 sees
*            the same load as every other phase; the strong NMOS puts its threshold below
*            vreg/2, and with p0 high (0.55 V) the PMOS is only weakly on, so it restores full
*            vdd swing
*   stages 2-4  4/4, 14/14, 48/48 fins: a taper of about 3.5 a stage up to the 50 fF load
*            (10/32 fins in the last two gave a 25 ps 20-80 % rise at tt)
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
*   (That clkout rise, 25 ps, was with the first taper; the 4/4, 14/14, 48/48 taper is
*   this file's and its figure follows from the bench's next run.)
.subckt pasco_outbuf vdd vss a y
* stage 1 as one mux input (2/1 fins, threshold below vreg/2), then a taper to 50 fF
Ns1n o1 a vss vss nmos_lvt nfin=2
Ns1p o1 a vdd vdd pmos_lvt nfin=1
Ns2n o2 o1 vss vss nmos_lvt nfin=4
Ns2p o2 o1 vdd vdd pmos_lvt nfin=4
Ns3n o3 o2 vss vss nmos_lvt nfin=14
Ns3p o3 o2 vdd vdd pmos_lvt nfin=14
Ns4n y o3 vss vss nmos_lvt nfin=48
Ns4p y o3 vdd vdd pmos_lvt nfin=48
* ---- wire load on every local net
Cw_o1 o1 vss {cwire}
Cw_o2 o2 vss {cwire}
Cw_o3 o3 vss {cwire}
Cw_a a vss {cwire}
Cw_y y vss {cwire}
.ends pasco_outbuf
