* A test input of tests/netlist/test_check_netlists.sh: a stand-in that includes the rule rightly
* and breaks the FinFET and wire-load rules: Nn has no junctions, Np carries m=2, r has no wire load.
.include ../good/pasco_junctions.inc
.subckt front_rules vdd vss p
Nn r p vss vss nmos_lvt nfin=2
Np r p vdd vdd pmos_lvt nfin=1 m=2 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Cw_p p vss {cwire}
.ends front_rules
