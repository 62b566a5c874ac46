# pasco_pmux: each phase had its own place in the combiner, and p0 an extra load

What was seen: the eight steps of ck's phase as the mux walks the eight phases (the divider
bench's case a, M = 12, Fi = 3, at about 3.5 GHz; `pasco_measure spacing`) were uneven by
5.15 ps rms at tt and 6.42 ps rms at ss_hot, against the specification's 3 ps for the
eight-phase spacing at the mux output. Two steps four phases apart were long (+9.5 and
+8.0 ps at tt, +12.1 and +9.5 ps at ss_hot), the others short by 1 to 5 ps.

Cause: the combiner was s_i = NOR(r_i, enb_i) into two NOR4 (s0..s3, s4..s7) and a NAND2.
A NOR4's series PMOS and its inner nodes sit in another place for each input, and the NAND2's
two inputs are not alike (the one next to its output charges the stack's middle node when the
other falls), so each phase reached ck through gates of its own; the two long steps are where
ck passes from one NOR4 to the other. p0 also drove pasco_outbuf's first stage, a load that
no other phase had.

Fix: eight identical tri-state inverters onto one node (enable devices next to it), so every
phase drives ck through the same devices in the same places and sees the same seven idle
branches; a dummy of pasco_outbuf's first stage on each of p1..p7. The figures after the fix
are in spice/pasco_pmux.sp, from `signoff sim signoff/pasco.toml divider --corner tt` and
`--corner ss_hot`.
