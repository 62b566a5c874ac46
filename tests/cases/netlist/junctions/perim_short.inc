* A test input of tests/netlist/test_check_netlists.sh, put in a copy of the good folder as its
* pasco_junctions.inc: the perimeter with a 20 nm diffusion, not 34 nm.
.func fj_area(n) {n*27n*34n}
.func fj_perim(n) {2*(n*27n+20n)}
