* A test input of tests/netlist/test_check_netlists.sh: a copy of the junction rule beside the
* stand-ins, which is not the netlists folder's own and so not the rule.
.func fj_area(n) {n*27n*34n}
.func fj_perim(n) {2*(n*27n+34n)}
