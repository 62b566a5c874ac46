* placeholder, replaced by the block design
.subckt pasco_pmux
.ends
