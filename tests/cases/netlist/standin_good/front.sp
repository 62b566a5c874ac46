* A test input of tests/netlist/test_check_netlists.sh: a bench-side stand-in for a block, in a
* folder of its own, that includes the junction rule by a relative path (../good/, the folder the
* test names as the netlists' folder) and keeps every rule.
.include ../good/pasco_junctions.inc
.subckt front vdd vss p
Nn r p vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Np r p vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Cw_p p vss {cwire}
Cw_r r vss {cwire}
.ends front
