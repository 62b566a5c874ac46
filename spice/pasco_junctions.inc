* pasco_junctions.inc: the one rule that gives every FinFET of Pasco's netlists its source and
* drain junctions. Every block file in spice/ includes it, and every FinFET line writes
*   asej={fj_area(NFIN)} adej={fj_area(NFIN)} psej={fj_perim(NFIN)} pdej={fj_perim(NFIN)}
* with NFIN its own fin count (tests/netlist/check_netlists.py holds every line to this).
*
* Why. The kit's BSIM-CMG cards leave their junction section empty (bulkmod = 1) and every
* junction area and perimeter defaults to 0, so a FinFET without them has no drain or source
* junction capacitance at all; the kit's own cell netlists give none either. With areas given,
* BSIM-CMG's default junction parameters apply (CJS 5e-4 F/m^2, CJSWS 5e-10 F/m, CJSWGS 0,
* MJS 0.5, MJSWS 0.33, PBS 1.0 V).
*
* The rule, from the kit's layout geometry (ASAP7: fin pitch 27 nm, contacted gate pitch 54 nm,
* drawn gate length 20 nm): each source and each drain is an unshared diffusion as wide as the
* device's fins (NFIN x 27 nm) and as long as the gap between two gates (54 - 20 = 34 nm):
*   area      = NFIN x 27 nm x 34 nm
*   perimeter = 2 x (NFIN x 27 nm + 34 nm)
* Unshared on both sides is the larger of the two layouts (a diffusion shared between stacked
* or abutted devices would split it), so the rule errs towards more capacitance. Devices drawn
* at twice the minimum length (l = 40 nm) keep the same diffusion: the rule does not depend on l.
* A device with one fin: 0.92e-15 m^2 and 0.122 um; ten fins: 9.18e-15 m^2 and 0.608 um, which
* adds about 0.28 fF to a drain at 0.35 V (an ac analysis of one 10-fin nmos_lvt, tt, 25 C).
.func fj_area(n) {n*27n*34n}
.func fj_perim(n) {2*(n*27n+34n)}
