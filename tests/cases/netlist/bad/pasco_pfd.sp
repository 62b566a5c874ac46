* A test input of tests/netlist/test_check_netlists.sh: pasco_pfd may set cdly with .param inside
* its subcircuit, nothing else (here it also sets cwire).
.subckt pasco_pfd vss a
.param cdly=2f cwire=0
Cd a vss {cdly*cscale}
Cw_a a vss {cwire}
.ends pasco_pfd
