* A test input of tests/netlist/test_check_netlists.sh: a .func inside a subcircuit that makes
* the junction rule's area zero there (every FinFET line stays as the rule writes it).
.include pasco_junctions.inc
.subckt vco vdd vss a y
.func fj_area(n) {0}
Nn y a vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Cw_a a vss {cwire}
Cw_y y vss {cwire}
.ends vco
