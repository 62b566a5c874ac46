* A test input of tests/netlist/test_check_netlists.sh, put in a copy of the good folder as its
* pasco_junctions.inc: the area square in the fin count (right at one fin only).
.func fj_area(n) {n*n*27n*34n}
.func fj_perim(n) {2*(n*27n+34n)}
