* A test input of tests/netlist/test_check_netlists.sh: what a block file may not hold outside
* its subcircuit (an .include of another file, .param, .option, .model, .func, an element) and
* parameters on its .subckt line; and a wire-load capacitor with a multiplier.
.include pasco_junctions.inc
.include other.inc
.param cwire=0
.option scale=0.5
.model nmos_lvt nmos level=72
.func fj_perim(n) {0}
.subckt outside vdd vss a cwire=0
Nn a a vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Cw_a a vss {cwire} m=0
.ends outside
Cstray a vss 1f
