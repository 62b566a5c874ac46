* A test input of tests/netlist/test_check_netlists.sh: FinFET lines the check cannot read as
* the rule writes them: nfin given twice, l not in whole nanometres, a stray positional field,
* a node missing before the model.
.include pasco_junctions.inc
.subckt ff vdd vss a y
Nt y a vss vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)} nfin=1
Nl y a vss vss nmos_lvt nfin=1 l=0.04u asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nx y a vss vss nmos_lvt 2 nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Nm y a vss nmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)}
Cw_a a vss {cwire}
Cw_y y vss {cwire}
.ends ff
