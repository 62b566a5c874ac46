* A test input of tests/netlist/test_check_netlists.sh: FinFET lines with instance parameters
* outside the allowed list: a multiplier m=2, nf=2 and delvtrand (each changes the device while
* its junctions stay those of one device of nfin fins).
.include pasco_junctions.inc
.subckt mx vdd vss a y
Nm y a vss vss nmos_lvt nfin=1 m=2 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nf y a vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)} nf=2
Nd y a vdd vdd pmos_lvt nfin=1 delvtrand=0.01 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Cw_a a vss {cwire}
Cw_y y vss {cwire}
.ends mx
