# spice/pasco_pfd.sp: the earlier cuts' shortest pulses, moved out of the block's header

The block's header gives the bench pump's figures on the current PFD. It carried these of
earlier cuts (the runs were not kept): with the junctions and the wire loads on every net (and
the lock detector's buffers) the shortest up / dn pulse rose from 70.0 / 106.4 / 47.8 ps (the
same cut without junctions, tt / ss_hot / ff_cold) to the header's figures; without the lock
detector's buffers the PFD gave 84.85 / 85.26 ps at tt (`signoff sim signoff/pasco.toml pump
--corner tt` on commit 40c518a, whose PFD is the current one less the buffers).

**Moved from the header's sizing of the lock detector's buffers** (the text came in with commit
f7582c7, which added the buffers; `signoff sim signoff/pasco.toml pump --corner tt`), as it stood:
"the shortest pulse moved by 0.6 ps at tt, 84.85 to 85.45 ps, against the same netlist without
them". 84.85 ps is the cut without the buffers (above); 85.45 ps is the header's up pulse at tt.
