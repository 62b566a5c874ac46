# pasco_outbuf: the first taper was too weak for 50 fF

What was seen: with stages of 2/1, 3/3, 10/10 and 32/32 fins (NMOS/PMOS) the divider bench
(`signoff sim signoff/pasco.toml divider --corner tt`) measured a 20-80 % rise of clkout into
50 fF of 25 ps, against under 20 ps wanted.

Cause: 32 fins of PMOS give about 1.2 mA at full drive; the mean current through the 20-80 %
swing is well below that, and 50 fF times 0.42 V over 20 ps needs about 1 mA on average.

Fix: stages of 4/4, 14/14 and 48/48 fins (the first stage stays 2/1, the size of each input
of pasco_pmux). That first stage is a load on p0 that the other phases did not have, which
made p0's edge late at the mux's output; pasco_pmux now carries a dummy of it on each of
p1..p7 (docs/notes/pmux-phase-symmetry.md).

**Earlier figures, moved from the block's header.** Measured with the divider bench at tt with
the phase mux before its Gray-code compare, the ring at band 5 and 0.325 V (Tvco 284.92 ps,
3.510 GHz), `DIVIDER_JOBS=1 DIVIDER_CASES=X signoff sim signoff/pasco.toml divider --corner tt`,
X = a, b, c, d, each a run of its own: clkout_rise_ps = 17.95 / 17.95 / 17.96 / 17.95; vreg
0.5506 V. At ss_hot (band 1 at 0.39 V, Tvco 286.01 ps; cases a and d only): 27.23 / 27.22 ps,
vreg 0.5453 V; ff_cold was not run on that cut. Before the junctions and the wire loads, the
ring at band 4 and 0.29 V: 17.1 ps at tt, 28.9 ps at ss_hot.
