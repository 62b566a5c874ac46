* A test input of tests/netlist/test_check_netlists.sh: an inverter that keeps every rule (its
* ports on a continuation line, one FinFET's parameters on another, one FinFET with l).
.include pasco_junctions.inc
.subckt inv vdd vss a
+ y
Nn y a vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
Np y a vdd vdd pmos_lvt nfin=3 l=40n asej={fj_area(3)} adej={fj_area(3)}
+ psej={fj_perim(3)} pdej={fj_perim(3)}
Cw_a a vss {cwire}
Cw_y y vss {cwire}
.ends inv
