* A test input of tests/netlist/test_check_netlists.sh (the rule's file must exist; its body is not read).
.func fj_area(n) {n*27n*34n}
.func fj_perim(n) {2*(n*27n+34n)}
