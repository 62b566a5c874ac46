* A test input of tests/netlist/test_check_netlists.sh: the junction rule's two definitions, as
* spice/pasco_junctions.inc writes them (the check reads and evaluates them).
.func fj_area(n) {n*27n*34n}
.func fj_perim(n) {2*(n*27n+34n)}
