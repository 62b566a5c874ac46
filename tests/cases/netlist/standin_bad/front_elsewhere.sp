* A test input of tests/netlist/test_check_netlists.sh: a stand-in that includes a file named
* pasco_junctions.inc beside it, not the netlists folder's own.
.include pasco_junctions.inc
.subckt front_elsewhere vdd vss p
Nn r p vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Cw_p p vss {cwire}
Cw_r r vss {cwire}
.ends front_elsewhere
