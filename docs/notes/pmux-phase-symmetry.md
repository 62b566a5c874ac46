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
branches; a dummy of pasco_outbuf's first stage on each of p1..p7. After the fix the same bench
and case read 0.76 ps rms at tt and 1.13 ps at ss_hot (`signoff sim signoff/pasco.toml divider
--corner tt`, `--corner ss_hot`; spice/pasco_pmux.sp has the rest), and 0.55 ps at ff_cold
(3.56 GHz, at a largest step of 2 ps: benches/divider.sh with signoff's ff_cold header and cell
netlist, run outside signoff; case b through `signoff sim signoff/pasco.toml divider --corner
ff_cold` read 0.51 ps).

Left: six of the eight steps are within 0.45 ps of Tvco/8, but p0 still reaches ck about
1.5 ps (tt) later than the other phases. The dummies do not copy two things of pasco_outbuf:
the wire load of its input port (one more {cwire} on p0's net) and the second stage that its
first stage drives. A development run of the divider bench's case-a deck at tt (ngspice on that
deck with a changed copy of pasco_pmux.sp; the copies are not kept, and spice/ was not changed)
tried both: one {cwire} more on each dummy's input net read 0.049 ps rms (largest step
0.098 ps); with a 4/4-fin inverter behind each dummy as well, 0.079 ps. So the wire load is the
whole of it, and the next change to pasco_pmux is seven capacitors, `Cw_dmi<k> p<k> vss {cwire}`
for k = 1..7 (no devices), measured again with the bench at the three corners. Mismatch is not
in these figures (the specification's row is for the mismatch bench, not built).
