* A test input of tests/netlist/test_check_netlists.sh: the one kind of .param a subcircuit may
* hold, pasco_lpf's own r1, c1 and c2 as plain numbers (as spice/pasco_lpf.sp sets them).
.subckt pasco_lpf vctrl vss
.param r1=20k c1=30p c2=0.25p
R1 vctrl mid {r1*rscale}
C1 mid vss {c1*cscale}
C2 vctrl vss {c2*cscale}
Cw_mid mid vss {cwire}
Cw_vctrl vctrl vss {cwire}
.ends pasco_lpf
