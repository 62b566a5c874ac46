* placeholder
.subckt pasco_outbuf vdd vss a y
Nn1 y a vss vss nmos_lvt nfin=2
Np1 y a vdd vdd pmos_lvt nfin=2
.ends
