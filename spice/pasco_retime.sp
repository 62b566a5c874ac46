* placeholder, replaced by the block design
.subckt pasco_retime
.ends
