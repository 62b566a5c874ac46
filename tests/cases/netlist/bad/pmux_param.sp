* A test input of tests/netlist/test_check_netlists.sh: a .param inside a subcircuit that sets
* the wire load to zero there (every Cw line stays in place and loads nothing).
.include pasco_junctions.inc
.subckt pmux vdd vss a y
.param cwire=0
Nn y a vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Cw_a a vss {cwire}
Cw_y y vss {cwire}
.ends pmux
