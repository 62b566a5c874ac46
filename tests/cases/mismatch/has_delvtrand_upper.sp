* has_delvtrand_upper: the good block with a DELVTRAND (upper case) already on its second
* FinFET; the draw must refuse it as it refuses a lower-case one.
.include ../../../spice/pasco_junctions.inc
.subckt mm_inv vdd vss a y
NinvN y a vss vss nmos_lvt nfin=2 asej={fj_area(2)} adej={fj_area(2)} psej={fj_perim(2)} pdej={fj_perim(2)}
ninvp y a vdd vdd pmos_lvt nfin=1 asej={fj_area(1)} adej={fj_area(1)} psej={fj_perim(1)} pdej={fj_perim(1)} DELVTRAND=0.01
Rk y vdd 10meg
Cw_y y vss {cwire}
.ends mm_inv
