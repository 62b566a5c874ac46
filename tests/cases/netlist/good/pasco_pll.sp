* A test input of tests/netlist/test_check_netlists.sh: a top of wiring only.
.subckt pasco_pll vdd vss a y
Xi vdd vss a y inv
.ends pasco_pll
