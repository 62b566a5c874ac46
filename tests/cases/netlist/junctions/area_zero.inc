* A test input of tests/netlist/test_check_netlists.sh, put in a copy of the good folder as its
* pasco_junctions.inc: the area set to zero (every junction gone).
.func fj_area(n) {0}
.func fj_perim(n) {2*(n*27n+34n)}
