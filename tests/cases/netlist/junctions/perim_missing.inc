* A test input of tests/netlist/test_check_netlists.sh, put in a copy of the good folder as its
* pasco_junctions.inc: no perimeter.
.func fj_area(n) {n*27n*34n}
