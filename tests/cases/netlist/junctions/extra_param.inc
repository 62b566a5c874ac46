* A test input of tests/netlist/test_check_netlists.sh, put in a copy of the good folder as its
* pasco_junctions.inc: a .param beside the two definitions.
.func fj_area(n) {n*27n*34n}
.func fj_perim(n) {2*(n*27n+34n)}
.param cwire=0
