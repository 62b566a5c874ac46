* A test input of tests/netlist/test_check_netlists.sh: an inverter that breaks four rules.
* Nn has no junctions; Np's perimeters name 2 fins where it has 3; y has no wire load; the
* capacitor on a is 2 fF, not {cwire}.
.include pasco_junctions.inc
.subckt inv vdd vss a y
Nn y a vss vss nmos_lvt nfin=2
Np y a vdd vdd pmos_lvt nfin=3 asej={fj_area(3)} adej={fj_area(3)} psej={fj_perim(2)} pdej={fj_perim(3)}
Cw_a a vss 2f
.ends inv
