* A test input of tests/netlist/test_check_netlists.sh, put in a copy of the good folder as its
* pasco_junctions.inc: the rule written another way (another argument name, factors reordered, the perimeter
* expanded), which keeps it.
.func fj_area(k) {34n * k * 27n}
.func fj_perim(k) {68n + k*54n}
