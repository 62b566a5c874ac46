* A test input of tests/netlist/test_check_netlists.sh: a FinFET block that does not include the rule.
.subckt nojunc vdd vss a
Nn a a vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Cw_a a vss {cwire}
.ends nojunc
