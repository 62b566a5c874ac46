* A test input of tests/netlist/test_check_netlists.sh: a top with a device in it.
.subckt pasco_pll vdd vss a y
Xi vdd vss a y inv
Cbad y vss 1f
.ends pasco_pll
