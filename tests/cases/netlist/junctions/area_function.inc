* A test input of tests/netlist/test_check_netlists.sh, put in a copy of the good folder as its
* pasco_junctions.inc: an area this check cannot evaluate (a function call).
.func fj_area(n) {max(n,1)*27n*34n}
.func fj_perim(n) {2*(n*27n+34n)}
